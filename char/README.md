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

Every table point of a combinational cell is one transient in which the input rises and falls once; all points run in one ngspice process and are measured from the written waveforms. A delay runs from the input's 50 % crossing to the output's, each of its own supply, and a transition from 20 to 80 %. An internal energy is the energy that each supply gives in the half period after an edge, less that supply's leakage, and less the load's CV² on a rising output from the supply of the output pin. Input capacitance is the input's charge over its swing. Leakage comes from a DC operating point for each input state, from each supply, and counts the current that the input's driver gives, which is drawn from the input's own supply.

Every internal energy, of an output or of an input pin, is kept for each supply from that supply's own current in the same transient, and the Liberty has one `internal_power` group for each supply of the cell, with its `related_pg_pin`, under the same pin and `related_pin`. In ivls_lh_1 and ivlsdfrbp_1 the VDD group holds the core's energy and the VDDH group the output stage's, with the load's CV² taken from VDDH alone. ivdfrbp2_1 has one group, on VDD. Added together, the groups give the energy of all supplies, the figure that OpenSTA's report_power and signoff's energy comparison use.

A flip-flop's table points are simulated with every bit switching the same way, which is the slowest side state, and the reset arcs with the clock low for Q and high for Q_N, for the same reason. The points at a slew of 0.08 ns and a load of 4 fF are interpolated, not simulated (at most 3.5 % from a full table where it was compared). Setup, hold, recovery and removal are one-dimensional tables over clock slew, and the constrained pin is driven at the clock's slew, as signoff drives it when it simulates a constraint again. Each is searched for the earliest passing time, within 4 ps of a failing one. A bit passes when, at the settle time after the last edge, each output is within 10 % of its swing of the level it should hold and no output that should hold has moved half its swing. Minimum pulse widths are searched the same way.

A constraint of a multi-bit flop must hold whatever the other bits do, and each table point takes the worst of these side states:

| side state | other bits | transients a probe |
|---|---|---|
| together | data moves with this bit's, within 4 ps | one for all bits |
| static | data held at 0 or 1, storing 0 or 1 (four states), as signoff simulates a constraint again | one for each bit |
| alone (recovery and removal) | D at 0, while the bit at stake has D at 1 | one for each bit |

In ivdfrbp2_1 the other bit's data edge couples onto the shared clock pair and moves the capture by up to 10 ps, one way for rising data and the other for falling data, while the four static states lie within 1.5 ps of each other. At typ and a clock slew of 0.3 ns, rising data at D0 needs a setup of 185 ps with both bits together and 176 ps beside a static bit, and a hold of −185 ps together and −176 ps beside a static bit, so that its setup is set together and its hold by a static state. A search runs in the side state that set its table at the slew before. At the first slew, setup and recovery start together, and hold and removal in the other kind of state from their partner's. The value that it finds is then simulated in the other side states: from the state together in one static state, which stands in for all four, and from any other state in every other one. A state that fails there takes the search over, with that value as its failing side. A one-bit flop has the state together alone and no such check.

Each bench's maximum time step keeps its delays within 1 % of a run at a tenth of it, and a test holds that: 1 ns for the combinational tables (the test time-step in tests/char.test, on ivls_lh_1 at the slow corner) and 3 ns for the flip-flops (sequential-time-step in tests/sequential.test, on both flops at the slow corner, at the smallest and largest slew and load). Where anything moves, ngspice's truncation tolerance sets a much smaller step than either.

A run that fails, a measure that finds no crossing and a missing netlist stop the characteriser with the cell and corner named, and no result is written.

To check that OpenSTA and Yosys read a Liberty file with no warning:

    echo 'read_liberty lib/ivlsreg_typ_1p20V_3p30V_25C.lib' | sta -no_init -exit
    yosys -p 'read_liberty -lib lib/ivlsreg_typ_1p20V_3p30V_25C.lib'
