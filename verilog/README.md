Verilog models of the cells, generated from the typ Liberty by a generator in tools/. Not written yet (signoff/pending: plan:view:verilog).
