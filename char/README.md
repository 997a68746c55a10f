# Characteriser

char/ writes the Liberty of ivlsreg at the corners typ, slow and fast. It simulates, in ngspice, the netlists that `signoff extract` writes to build/extracted, with the kit's models, the corner's temperature and supplies, and the solver options and input ramps that signoff uses when it simulates an arc again. `make` runs one job for each cell and corner (`make -j2` gives two workers, each ngspice run has one thread), then writes build/lib/ivlsreg_CORNER.lib, and `make lib` copies the Liberty and the Verilog models into lib/ and verilog/.

| file | contents |
|---|---|
| char.tcl | entry: `tclsh char/char.tcl CELL CORNER NETLIST RESULT` writes one cell's results at one corner |
| cells.tcl | each cell's pins, supplies, arcs and bits, and the table axes |
| spice.tcl | corners, the deck header, the ngspice runner, straight input ramps |
| wave.tcl | waveform files, crossings, integrals and means |
| combinational.tcl | delay, transition and energy tables, pin capacitance and leakage of a combinational cell |
| sequential.tcl | the same for the flip-flops, with their constraints |
| liberty.tcl | `tclsh char/liberty.tcl CORNER LIBERTY RESULT LEF ...` writes one corner's Liberty |

Every table point of a combinational cell is one transient in which the input rises and falls once; all points run in one ngspice process and are measured from the written waveforms. A delay runs from the input's 50 % crossing to the output's, each of its own supply, and a transition from 20 to 80 %. An internal energy is the energy the supplies give in the half period after an edge, less leakage, less the load's CV² on a rising output. Input capacitance is the input's charge over its swing. Leakage comes from a DC operating point for each input state, from each supply, and counts the current that the input's driver gives, which is drawn from the input's own supply.

A run that fails, a measure that finds no crossing and a missing netlist stop the characteriser with the cell and corner named, and no result is written.

To check that OpenSTA and Yosys read a Liberty file with no warning:

    echo 'read_liberty lib/ivlsreg_typ_1p20V_3p30V_25C.lib' | sta -no_init -exit
    yosys -p 'read_liberty -lib lib/ivlsreg_typ_1p20V_3p30V_25C.lib'
