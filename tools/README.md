| file | contents |
|---|---|
| liberty.tcl | a reader of Liberty files into nested groups and attributes |
| verilog.tcl | `tclsh tools/verilog.tcl LIBERTY OUTDIR` writes a Verilog model of every cell of a Liberty file |
| contention.tcl | the square-law contention estimator: `tclsh tools/contention.tcl examples` prints the reference documents' worked examples, and `make build/study/contention.txt` fits it to the kit's hv devices and compares its predictions with ngspice on ivls_lh_1 |

The supply-domain check will go here too; it is not written yet (signoff/pending: plan:tool:domaincheck).
