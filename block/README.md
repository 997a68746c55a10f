# Shadow register

The shadow register holds the 16 output-stage enables. A staging register takes d on a rising clk edge while wr_en is high, a rising strobe edge copies the staging word into the shadow register, and every shadow bit leaves on VDDH through an up-shifter. rst_n clears both registers. block/netlist.tcl writes the netlist, block/shadow_register.v, of ivlsreg and sg13g2_stdcell cells, and block/shadow_register_model.v is its behavioural reference.

## Ports

| port | direction | domain | function |
|---|---|---|---|
| clk | input | VDD | staging register clock |
| rst_n | input | VDD | asynchronous reset, active low, clears both registers |
| wr_en | input | VDD | staging register write enable |
| d[15:0] | input | VDD | data |
| strobe | input | VDD | rising edge loads the shadow register from the staging register, kept clear of a writing clk edge by the limits below |
| oe_h | input | VDDH | output enable, holding every en_h bit low while it is low, also while VDD is off |
| fault_h | input | VDDH | output-stage fault flag |
| en_h[15:0] | output | VDDH | output-stage enables, each through ivls_lh_en_1 and, for the heavy loads, ivbuf_hv_4 |
| strobe_h | output | VDDH | strobe shifted up (ivls_lh_2), not gated by oe_h |
| valid_h | output | VDDH | set by the first strobe after reset (ivlsdfrbp_1), not gated by oe_h |
| rst_h | output | VDDH | rst_n shifted up (ivls_lh_1), not gated by oe_h |
| fault | output | VDD | fault_h shifted down and synchronised to clk |

The first block is built from ivdfrbp2_1, ivls_lh_1, ivlsdfrbp_1 and kit cells alone. It has no oe_h, fault_h, strobe_h or fault yet, because ivls_lh_en_1, ivls_lh_2 and ivls_hl_1 are not drawn, and its en_h bits leave through ivls_lh_1 and ignore oe_h, which is unsafe while VDDH rises before VDD.

## Strobe timing

Both registers load on rising edges, so strobe must keep clear of a writing clk edge (one with wr_en high). Otherwise the shadow register can load a word that is neither the old one nor the new one.

| limit | value (ns) | the shadow register loads |
|---|---|---|
| t_clk_strobe, least time from a writing clk edge to strobe | 0.77 | the new word |
| t_strobe_clk, least time from strobe to the next writing clk edge | -0.11 | the old word |

t_strobe_clk is negative because the staging register's CLK to Q is longer than the shadow register's hold time. A writing clk edge may therefore come up to 0.11 ns before strobe and the old word is still loaded. Put the other way, strobe must not rise between 0.11 ns and 0.77 ns after a writing clk edge.

Each limit is the least time at which the shadow flop's setup or hold check is met with a margin of 0.10 ns, rounded up to 10 ps. The margin stands for the skew between the drivers of clk and strobe outside the block and for on-chip variation, neither of which the analysis sees. clk and strobe are taken as driven by sg13g2_buf_2, whose delay is part of each arrival. The terms below are those of the worst path of the routed block (build/block/shadow_register.v with its SPEF, from `make block`).

| term (ns) | t_clk_strobe at slow | t_strobe_clk at fast |
|---|---|---|
| clk arrival at the staging flop | 0.093 | 0.040 |
| CLK to Q of the staging flop | 0.425 (Q rising) | 0.146 (Q falling) |
| wire from staging Q to shadow D | 0.001 | 0.001 |
| strobe arrival at the shadow flop | 0.100 | 0.044 |
| setup or hold of the shadow flop | 0.246 (setup) | -0.071 (hold) |
| margin | 0.10 | 0.10 |
| least time | 0.766 | -0.114 |

t_clk_strobe is the clk arrival plus CLK to Q plus the wire, less the strobe arrival, plus setup and the margin. t_strobe_clk is the strobe arrival plus hold and the margin, less the clk arrival, CLK to Q and the wire. t_clk_strobe is set by the slow corner, where CLK to Q is longest, and t_strobe_clk by the fast corner, where it is shortest. Derived at the slow corner alone, t_strobe_clk would be -0.48 ns, which the fast corner misses by 0.36 ns. The limits are kept for the scripts in block/strobe_limits.tcl.

| corner | t_clk_strobe slack (ns) | t_strobe_clk slack (ns) |
|---|---|---|
| typ | 0.268 | 0.143 |
| slow | 0.004 | 0.365 |
| fast | 0.412 | 0.004 |

## Static timing

    CORNER=slow NETLIST=block/shadow_register.v sta -no_init -no_splash -exit block/sta.tcl

| variable | value |
|---|---|
| CORNER | typ, slow or fast |
| NETLIST | the block's Verilog netlist, top module shadow_register |
| SPEF | its parasitics, if any |
| SDF | an SDF file to write, if any |
| LIBERTY | Liberty files read in this order in place of the corner's kit and ivlsreg Liberty |
| CLK_TO_STROBE, STROBE_TO_CLK | limits in ns in place of those of block/strobe_limits.tcl |

The script reads the kit's Liberty from `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib` and ivlsreg's from lib/. It takes each corner's VDD, VDDH, temperature and ivlsreg library name from the characteriser's corner table in char/spice.tcl, and names the kit's Liberty of each corner itself. It refuses to time a pair unless each file names the corner in its library and default operating conditions, gives the corner's VDD and temperature as nominal and operating values, and, for ivlsreg, maps VDD and VDDH to the corner's values. Every kit Liberty says `nom_process 1`, so the process is compared through the names. Only the header ahead of the first cell is read for this, and a missing attribute is refused too.

Both limits are constrained as path delays from clock clk to clock strobe (`set_max_delay` of t_clk_strobe and `set_min_delay` of minus t_strobe_clk), with the margin as inter-clock uncertainty and propagated clocks. Every input is driven by sg13g2_buf_2 and every output carries 10 fF. The script prints both worst paths, the longest crossing arcs (strobe to en_h and valid_h, rst_n to rst_h), which gate nothing, and a table of each limit with its slack and least time. It exits with status 1 when a limit is violated, when it refuses the libraries, when a file is missing, when the paths from clk to strobe do not reach every en_h bit, and when a SPEF leaves a connected net without parasitics.

The routed netlist and SPEF from build/block are given as NETLIST and SPEF here, as the netlist argument of block/simulate.tcl, and in the first lines of tests/block.test.

With SDF set, the SDF is written with `sta_preset_clear_arcs_enabled` set, without which every RESET_B IOPATH is written as 0, and with `-include_typ`, because Icarus reads the typical value. Note that the sg13g2_buf_2 delay is written on the INTERCONNECT entries from the input ports.

## Gate-level simulation

    CORNER=typ NETLIST=block/shadow_register.v SDF=build/sta/shadow_register_typ.sdf \
        sta -no_init -no_splash -exit block/sta.tcl
    tclsh block/simulate.tcl block/shadow_register.v build/sta/shadow_register_typ.sdf

block/simulate.tcl takes the netlist, the SDF and optionally another reference model. It compiles block/shadow_register_tb.v with the netlist, the reference model, the models in verilog/ and the kit's sg13g2_stdcell.v and sg13g2_udp.v (`iverilog -gspecify -ginterconnect`), annotates the SDF onto the netlist and compares en_h, rst_h and valid_h with the reference model after every step. A mismatch prints the time, the step, the port and both values, and fails the run.

| step | checks |
|---|---|
| reset, then release | all outputs low, then rst_h high |
| write 3c96, strobe | staging and shadow words differ before strobe, valid_h set by strobe |
| clk edge with wr_en low | the staging word is kept |
| write a55a, strobe | both registers hold unequal words until strobe |
| write 5aa5 with strobe t_clk_strobe after the clk edge | en_h is 5aa5 |
| write 0ff0, then write f00f with the clk edge t_strobe_clk after strobe | en_h is 0ff0, then f00f after the next strobe |
| reset, release, strobe | outputs cleared, then valid_h set with en_h 0000 |

Icarus does not evaluate $setup or $hold, so the two limit cases rest on propagation delays alone. In the netlist the staging Q changes one CLK to Q after clk reaches the staging flops (0.23 to 0.26 ns at typ), and Icarus takes the new word for any strobe that reaches the shadow flops after that and the old word for any strobe before it. Setup and hold are held by the static timing only. The reference model has no delays, so the testbench moves its clk edge to the middle of the window between the two limits, where the limit cases fall on the side that the port table promises.

Icarus reads the SDF that OpenSTA writes. It reports the empty typical values of VOLTAGE and TEMPERATURE in the header as errors, skips the TIMINGCHECK entries with a warning, and drops the `ifnone` edge paths of the kit's models (among them the S input of sg13g2_mux2_1) at compile time. The runner accepts exactly those messages and fails on any other SDF message.

## Place and route

`make block` places and routes block/shadow_register.v with OpenROAD and writes everything to build/block/. Each stage is a script of its own that reads the database of the stage before it and writes its log beside it, and make prints the time that each stage took. OpenROAD runs on two threads with its fixed seeds, and a rerun gives the same DEF.

| stage | script | output in build/block/ |
|---|---|---|
| floorplan | floorplan.tcl | 1_floorplan.odb |
| power grid | power.tcl | 2_power.odb |
| placement | place.tcl | 3_place.odb |
| routing | route.tcl | 4_route.odb, route_drc.rpt |
| outputs | outputs.tcl | shadow_register.odb, .def, .v (routed netlist without fill cells), .spef |
| GDS | gds.py (KLayout) | shadow_register.gds |

setup.tcl holds the paths and the Liberty that every stage reads, the kit's and ivlsreg's at typ. The technology, cell LEF, layer map and extraction rules are read from the ORFS platform in $FLOW_HOME and the stdcell GDS from the kit in $PDK_ROOT. signoff/ivlsreg.toml names shadow_register.odb and shadow_register.gds in `[routed]`.

### Floorplan

The core holds 18 CoreSite rows of 150 sites, flipped alternately and starting with an R0 row at the bottom. Its origin lies on the 0.48 site grid and a whole number of rows above the die origin, so every VDDH track is a Metal3 track. Tracks on Metal1 to Metal5 are 0.48 apart in x and 0.42 in y.

| item | value (um) |
|---|---|
| die | 92.16 by 90.72 |
| core | 72.00 by 68.04, origin (10.08, 11.34) |
| VDDH track | row + 1.26 in R0 rows, row + 2.52 in flipped rows |

The VDD-domain inputs (clk, rst_n, wr_en, d, strobe) are on the left edge and the VDDH outputs (en_h, rst_h, valid_h) on the right edge. Each is a Metal3 pin on a track clear of the VDDH tracks, labelled with its name.

### Power grid

| net | shapes |
|---|---|
| VDD, VSS | Metal1 rails 0.44 wide under every row (followpins), Metal4 straps 1.00 wide in VDD and VSS pairs every 24.00, via stacks where they cross |
| VDDH | Metal3 stripes 0.20 wide on the VDDH track of every row, in two sets at a 7.56 pitch, and Metal4 straps 1.00 wide every 24.00, joined by Via3 |
| all three | rings on Metal4 and Metal5, 1.8 wide and 0.6 apart, VDDH outermost, whose Metal5 sides are the block's supply pins |

The VDDH stripes overlap the full-width Metal3 VDDH pins of the ivlsreg cells and run over the kit cells, which have no Metal3. VDDH has no shape on Metal1 or Metal2 outside a cell and never reaches a row rail. Beyond the ring the VDDH tracks are blocked on Metal3 out to the die edge, which keeps signal wires off every VDDH track.

### Placement and routing

Global placement aims at a density of 0.70, and detailed placement is followed by mirroring and fill with sg13g2_fill_2 and sg13g2_fill_1. The fill keeps the wells and ties of every row whole for the DRC deck. Decap cells are not used, since the platform notes that they can break M1.b. No clock tree is built, because clk drives only the eight staging flop pairs and strobe the eight shadow pairs and the valid flop, each straight from its port. Signals are routed on Metal2 to Metal5 by the global and the detailed router, which must end with no violation.

One step is unusual. outputs.tcl writes the database, DEF and netlist before extraction, because extraction reorders the wires and drops the router's minimum-area patches from the database in memory, which leaves Metal2 and Metal3 pads that fail M2.d and M3.d.

### GDS

gds.py reads the routed DEF through the platform's layer map, empties each master's LEF abstract and reads the cell's layout into it, from the kit's sg13g2_stdcell.gds and from build/gds. The map puts each port's pin shape on datatype 2 and its name on datatype 25 of the same metal, where the kit's LVS and signoff look for it, and the script stops if a port has no label on drawn metal.

### Results

| figure | value |
|---|---|
| instances | 53 cells and 531 fill cells |
| utilisation | 62 % (3014 um2 of 4899 um2) |
| routed wire | 2381 um, 542 vias |
| detailed routing violations | 0 |
| signoff routed | drc/KLayout no violation, lvs 1398 devices match |
