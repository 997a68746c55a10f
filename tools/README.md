| file | contents |
|---|---|
| liberty.tcl | a reader of Liberty files into nested groups and attributes |
| verilog.tcl | `tclsh tools/verilog.tcl LIBERTY OUTDIR` writes a Verilog model of every cell of a Liberty file |

The contention estimator and the supply-domain check will go here too; they are not written yet (signoff/pending: plan:study:contention_estimator, plan:tool:domaincheck).
