Verilog models of the cells, written by tools/verilog.tcl from lib/ivlsreg_typ_1p20V_3p30V_25C.lib (`make verilog`, copied here by `make lib`). Each delay and timing check is the typ Liberty's value at the middle index of every table axis.
