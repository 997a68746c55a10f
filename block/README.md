Shadow register netlist, reference model, OpenROAD and OpenSTA scripts. Not written yet (signoff/pending: plan:block:*).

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

Two steps are unusual. The CLK pin of ivdfrbp2_1 is 0.16 wide and 0.18 from a VSS drop, so the router finds no Via1 on it, and floorplan.tcl widens the pin in the database (not in the GDS) by the strip on its left that a Via1 enclosure may use. The LVS of signoff's routed check confirms that every such via lands on the drawn pin. outputs.tcl writes the database, DEF and netlist before extraction, because extraction reorders the wires and drops the router's minimum-area patches from the database in memory, which leaves Metal2 and Metal3 pads that fail M2.d and M3.d.

### GDS

gds.py reads the routed DEF through the platform's layer map, empties each master's LEF abstract and reads the cell's layout into it, from the kit's sg13g2_stdcell.gds and from build/gds. The map puts each port's pin shape on datatype 2 and its name on datatype 25 of the same metal, where the kit's LVS and signoff look for it, and the script stops if a port has no label on drawn metal.

### Results

| figure | value |
|---|---|
| instances | 53 cells and 582 fill cells |
| utilisation | 58 % (2840 um2 of 4899 um2) |
| routed wire | 2426 um, 494 vias |
| detailed routing violations | 0 |
| signoff routed | drc/KLayout no violation, lvs 1334 devices match |
