# least times around a writing clk edge, in ns (block/README.md)
set clk_to_strobe 0.77
set strobe_to_clk -0.11
set strobe_margin 0.10
