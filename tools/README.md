| file | contents |
|---|---|
| liberty.tcl | a reader of Liberty files into nested groups and attributes |
| verilog.tcl | `tclsh tools/verilog.tcl LIBERTY OUTDIR` writes a Verilog model of every cell of a Liberty file |
| contention.tcl | the square-law contention estimator: `tclsh tools/contention.tcl examples` prints the reference documents' worked examples, and `make build/study/contention.txt` fits it to the kit's hv devices and compares its predictions with ngspice on ivls_lh_1 |
| minimum_vddl.tcl | the constant-current threshold of sg13_hv_nmos and its mismatch spread, and VDDL_min from them (`make build/study/minimum_vddl.txt`) |
| kit_cells.tcl | sg13g2_LevelUp's schematic in the text of ivls_lh_1's measure bench, at each corner and at the contention point (`make build/study/kit_cells.txt`) |
| mismatch.tcl | `make mismatch` reads the samples that signoff leaves for each Monte Carlo row and prints, for each corner, the yield with its exact one-sided 95 % lower bound or the margin's mean, sigma and mean less 3 sigma, and every failing sample with its seed |

The supply-domain check will go here too; it is not written yet (signoff/pending: plan:tool:domaincheck).
