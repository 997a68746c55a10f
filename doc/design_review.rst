Design review
=============

Each finding of the plan's design review, each case of the second review, and each fault of the plan found while ivls_lh_1 was drawn has a row here. A row is closed when the run or test that covers it exists and passes. Where that run does not exist yet, the row names the signoff/pending row that tracks it. "The CI run" is the ``signoff run signoff/ivlsreg.toml`` inside the run of .ci/run recorded in ci_time.rst.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 26 26

   * - finding
     - failing case
     - fix
     - covered by
   * - S1
     - An hv NMOS gate at y = 1.90 lies 0.22 um from the island's pSD, which must reach 1.68 (pSD.i1), where pSD.j1 needs 0.40.
     - The NMOS band starts at y = 2.08, and the island's pSD is merged with the tie strip's.
     - signoff drc and abutment on ivls_lh_1, passing in the CI run.
   * - S2
     - An island 2.04 um from a side edge is 1.747 to 1.797 um from the NWell of sg13g2_slgcp_1, sg13g2_dlhq_1, sg13g2_o21ai_1 or sg13g2_nor2b_1 beside it (NW.b1, 1.80).
     - Islands lie 2.10 um or more from each side edge. ``library.abuts`` adds those four cells to signoff's three.
     - signoff abutment with the seven kit cells, passing in the CI run.
   * - S3
     - ThickGateOx from y = 0.42 to 3.36 is 0.84 um from its flipped twin across a rail (TGO.e, 0.86).
     - Oxide within y = 0.43 to 3.35. See also N2 below.
     - signoff abutment, which lays flipped rows, passing in the CI run.
   * - S4
     - en_h bits through ivls_lh_1, ivls_lh_2 or ivlsdfrbp_1 ignore oe_h and come up at random when VDDH rises before VDD.
     - Every en_h bit goes through ivls_lh_en_1; the other VDDH cells drive only the ungated status outputs.
     - Not yet: the first block routes its en_h bits through ivls_lh_1, which ignores oe_h (plan:block:oe_h_gating), and the power-up bench is not written (plan:bench:power_up). The block's Icarus run (tests/block.test) checks the registers, not power-up.
   * - S5
     - Square-law fits put the hv NMOS threshold anywhere from 0.40 to 0.54 V, so VDDL_min moves from 0.63 to 0.77 V.
     - VDDL_min comes from the constant-current threshold; the fit serves only the estimator, with its window stated.
     - The minimum-VDDL study (doc/shifter_study.rst, ``make study`` on commit 6ca4af8): a constant-current threshold of 0.716 V at ss and -40 C, a sigma of 10.0 mV against 10.4 mV by hand, and VDDL_min = 0.946 V. The estimator's fits give 0.57 to 0.61 V at -40 C, each with its window. tests/minimum_vddl.test and tests/contention.test hold both.
   * - S6
     - With no time limit a stand-in "switches" at 0.88 V after 174 ns.
     - A sample switches when X crosses VDDH/2 within 10 ns of A crossing VDD/2, on both edges, into 10 fF.
     - benches/ivls_lh_1_switch.sp uses the definition on the schematic (tested in tests/bench.test), and the benches switching, margin and minimum_vddl use it on the extracted cell (tests/mismatch.test and tests/minimum_vddl.test run them on the schematic). switching_yield and contention_margin are met at slow and sf_cold in the signoff run inside the .ci/run of commit 1bfc3f9 (doc/shifter_study.rst, Mismatch).
   * - S7
     - A 99.5 % mean row over 200 samples passes one failure, which shows only 97.6 % at 95 % confidence.
     - 300 samples that must all switch, and a 100-sample margin row (mean less 3 sigma at least 0).
     - switching_yield (300 samples at each corner, all switching) and contention_margin (mean less 3 sigma 57.5 mV at slow and 88.7 mV at sf_cold) in the signoff run inside the .ci/run of commit 1bfc3f9, and the fault lh_1_latch_pmos_widened, which fails 86 of 300 samples at slow, so the row can fail.
   * - S8
     - The Monte Carlo and characterisation of the first plan need 40 to 100 CPU-minutes and about 23 hours on 2 cores.
     - One transient a yield sample, bisection on 100 samples, 3-point constraint tables, one thread a run, stage times printed by CI.
     - open: ci_time.rst gives every stage of the .ci/run of commit 1bfc3f9, characterisation and the Monte Carlo rows included (2,514 s in all). The Monte Carlo share is 11.3 minutes against 8 (plan:ci:monte_carlo_share), and by count the nine cells' characterisation would take about 35 minutes against 16 (plan:ci:nine_cells).
   * - S9
     - A VDDH-to-VDD strap drawn only in the layout stops at lvs, since ``signoff extract`` then writes no netlist, so it never reaches the domain check.
     - The fault ties the island and latch PMOS bodies to VDD in layout and schematic alike, so only the domain check fails.
     - Not written yet: plan:tool:domaincheck, plan:fault:vddh_tied_to_vdd.
   * - S10
     - A bench patched to drop the mismatch models changes nothing, because signoff loads them itself for a row with samples.
     - No such fault; signoff refuses samples that all agree.
     - signoff's own spec check; nothing of the project's tests it.
   * - S11
     - With its input stage on VDDH and VDDH at 0 V, ivls_hl_1's lv latch keeps its power-up state, so ``fault`` can read 1.
     - The input stage is an hv inverter supplied from VDD; the cell has no VDDH pin.
     - Not built yet: plan:cell:ivls_hl_1, plan:bench:hl_1_vddh_off.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - finding
     - fix
     - covered by
   * - ss and sf disagree on the lowest switching VDD by up to 40 mV.
     - The study states both and takes the worse. The corner sf_cold carries the sf rows.
     - Rows vddl_min, switching_yield and contention_margin at slow and sf_cold; benches not written yet.
   * - The static VDDH current peaks at ff and 125 C.
     - Rows ``*_static_vddh_hot`` at the fast corner and 125 C.
     - Rows written; benches not written yet (ivlsreg:spec:lh_1_* and the other cells' rows).
   * - The up-shifter is slowest at ss, -40 C and VDDL_min, not at the slow corner.
     - Rows ``*_tpd_*_vddl_min`` at slow and sf_cold, -40 C, 0.95 V and 3.6 V.
     - As above.
   * - signoff drives VDDH-side inputs at 1.2 V by default.
     - Every VDDH-side input gets VDDH levels.
     - ivls_lh_1 has none. Its output X is judged against VDDH through ``levels``.
   * - Every kit Liberty says ``nom_process 1``.
     - The STA script compares corner names, nominal VDD, temperature and VDDH.
     - Not written yet: plan:block:timing, plan:fault:sta_corner_mismatch.
   * - VDDH stripes alternate 5.04 and 2.52 um apart.
     - Two pdngen stripe sets at a 7.56 um pitch, core origin on the 0.42 um grid.
     - Not written yet: plan:block:place_route.
   * - ngspice 45 runs two threads a deck by default.
     - ``set num_threads=1`` in .spiceinit and in ``[spice] init``.
     - Both files; every run of this issue used them.
   * - A margin bracket that stops at VDDL_min clips failing samples to 0.
     - The bracket reaches above VDDL_min. See case 5 below, which widens it further.
     - benches/ivls_lh_1_margin.sp starts at VDDL_min plus or minus 60 mV; tests/mismatch.test runs it on the schematic.
   * - The gap between an lv section and the island holds one hv NMOS finger.
     - Other fingers go in the band.
     - ivls_lh_1 puts every hv NMOS finger in the band; signoff drc passes.
   * - ivbuf_hv_4 needs 11 to 19 um of hv PMOS.
     - Accepted, with its area reported against the kit.
     - Not built yet: plan:cell:ivbuf_hv_4.

Cases of the second review
--------------------------

Each case was read against the plan and, where one serves, the shortest run that shows it was made.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - case
     - what held for the plan
     - action
     - state
   * - 1
     - ivls_hl_1's hv PMOS has its body on VDD. Drawn in an island like the others, its VDD island would lie 0.78 um from a VDDH island across the VSS rail of a flipped row, where NW.b1 needs 1.80 um. No run was made, since ivls_hl_1 is not drawn.
     - The rule is in plan:cell:ivls_hl_1: that PMOS sits in a VDD NWell starting at y = 1.75 (2.14 um from a VDDH island across a rail). signoff's abutment already lays every pair of the library's own cells in every flip, so the pair is checked once ivls_hl_1 is listed.
     - not built yet
   * - 2
     - The domain check runs on each cell, so a kit buffer on oe_h or fault_h wired to a kit flop passes every check.
     - The rule is in plan:tool:domaincheck: it also runs on the routed block netlist, with the port table's domains, and fails a net whose driver and receiver domains differ other than through a shifter's specified input.
     - not built yet
   * - 3
     - The port table gives no timing between strobe and clk, so a strobe a few hundred picoseconds after a writing clk edge can load a word that is neither the old nor the new one.
     - block/README.md states the least time from a writing clk edge to strobe (1.01 ns) and from strobe to the next writing clk edge (-0.16 ns), block/sta.tcl constrains both at every corner on the routed block, and block/shadow_register_tb.v simulates both limits in Icarus.
     - closed by tests/block.test (limits met at each corner and violated 1 ps past the least time, the Icarus run at both limits), passing in the CI run of commit db2e850
   * - 4
     - The yield and margin rows ran only at ss.
     - The corner sf_cold (sf models, -40 C, 0.95 V, VDDH 3.6 V) was added, and switching_yield, contention_margin, contention_margin_sigma and vddl_min run at slow and sf_cold. On ivls_lh_1's schematic (benches/ivls_lh_1_switch.sp with the models and VDD changed by hand, 10 mV steps) the lowest VDD that switches both ways within 10 ns is 0.87 V at ss and 0.84 V at sf, so for this sizing sf is the easier corner, not the harder one: the kit's hv NMOS is stronger at sf, and the 2 um latch PMOS moves little.
     - closed: the rows run at both corners in the signoff run inside the .ci/run of commit 1bfc3f9, and the extracted cell agrees (0.868 V at ss against 0.836 V at sf in the row vddl_min)
   * - 5
     - A margin search bounded at VDDL_min plus or minus 60 mV clips every sample that still switches at the lower end. A 200,000-sample Tcl run (seed 20261220, not kept) of a normal margin with mean 60 mV and sigma 22 mV, clipped at 60 mV, gave a mean of 51.2 mV, a sigma of 12.9 mV and a mean less 3 sigma of +12.6 mV, which passes, while 0.34 % of samples fail and all 300 yield samples switch 36 % of the time.
     - The rule is in the row contention_margin and in benches/ivls_lh_1_margin.sp: the search widens by 60 mV up to four times until every sample has a VDD that switches and one that does not, and a sample that ends at a search limit prints no margin, which fails the row (signoff reports it as not measured, naming the sample).
     - closed: tests/mismatch.test runs the bench on the schematic with a limit that it reaches and requires the failure; in the signoff run inside the .ci/run of commit 1bfc3f9 every sample found a bracket within 6 or 7 transients

Faults found while drawing ivls_lh_1
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - finding
     - failing case
     - fix
     - covered by
   * - N1
     - The lv NWell of an hv cell ends inside the cell (x = 1.44 in ivls_lh_1), while the band region above has no NWell. With an offset hv cell in the flipped row above, the two NWells face each other 0.48 um apart across the VDD rail (NW.b, 0.62). The first abutment run reported it.
     - A VDD NWell strip from y = 3.39 to 4.17 over the whole width, as kit cells have at the rail, with the well tie under VDD over the whole width. It keeps 0.31 um from the hv NMOS band (NW.d1 inside DigiBnd) and 1.80 um from the island.
     - signoff abutment, passing in the CI run.
   * - N2
     - Magic widens ThickGateOx narrower than 0.86 um (TGO.f) about its centre, so the oxide of a 0.30 um PMOS active from y = 0.70 starts at 0.42, 0.84 um from its flipped twin (TGO.e). The first abutment run reported it.
     - The template's oxide check counts the widening, and ivls_lh_1's island actives start at y = 0.74 (oxide from 0.46).
     - tests/template.test and signoff abutment.

Review of the first block and the characterisation plan
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - finding
     - failing case
     - fix
     - covered by
   * - R1
     - 600 yield runs and 200 margin runs of about 8 transients at 2.4 s each, with the widened-PMOS fault's rerun, come to about 68 minutes on 2 cores against 25 for signoff.
     - A 50 ps maximum step in the Monte Carlo benches and a coarser margin bisection.
     - The benches take a 50 ps maximum step (within 0.5 % of 5 ps; 100 ps moved a delay by 1.3 %) and the margin bisection stops at 4 mV. The Monte Carlo share is counted in ci_time.rst and exceeds 8 minutes on 2 cores (plan:ci:monte_carlo_share).
   * - R2
     - The flip-flops cost about ten times the up-shifter a nanosecond, so three cells times three corners is not a budget.
     - Characterisation is budgeted by count times the cost of one transient, each bench's step is chosen against a run at a tenth of it, and counts are cut where a table is smooth.
     - The characterisation time table in ci_time.rst (the .ci/run of commit ded1288), with the count of transients for each cell and corner and the extrapolation to nine cells. Since the multi-bit flop's constraints are searched in the worst side state, the extrapolation from the run of commit 1bfc3f9 is about 35 minutes against 16 (plan:ci:nine_cells). The step comparisons are the tests time-step in tests/char.test (ivls_lh_1) and sequential-time-step in tests/sequential.test (both flops, at the slow corner).
   * - R3
     - A limit between strobe and clk derived at typ is 0.12 ns short at slow, and an Icarus test that accepts either word passes a limit of 0 ns.
     - Limits derived from the routed block at the corner that sets each, constrained by OpenSTA at every corner, and Icarus asked for the new word at one limit and the old word at the other. See F3 for the corner.
     - tests/block.test: the limit tests at typ, slow and fast, the tests 1 ps past each least time, and the Icarus run of the routed netlist with its typ SDF, passing in the CI run of commit db2e850.
   * - R4
     - ivdfrbp2_1's Q_N rises on reset, so an arc list without RESET_B to Q_N leaves signoff's liberty check reporting it missing.
     - RESET_B to Q and to Q_N are both characterised.
     - The preset arcs RESET_B to Q_N0 and Q_N1 in ivdfrbp2_1's Liberty at every corner. signoff's liberty check, which reports a missing arc, passes in the CI runs of commits ded1288 and db2e850.
   * - R5
     - With VDD taken from the corner, the slow corner's margin reads 210 mV instead of 80 mV, so the 3-sigma gate rests on sf_cold alone.
     - ``vdd = 0.95`` in the ``at`` of contention_margin and contention_margin_sigma, as switching_yield has. The locked specification carries it, and signoff/ivlsreg.limits.toml was copied from it (commit dc39d70).
     - signoff lock passes on the copy. The margin bench that reads it is not written yet (ivlsreg:spec:contention_margin).

Found while drawing the flip-flops and routing the block
--------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - finding
     - failing case
     - fix
     - covered by
   * - F1
     - The plan shares one local clock inverter pair between the bits of a multi-bit flop. Drawn with 0.42 um devices, the pair drives two cp tracks and a cn track across the whole of ivdfrbp2_1, which couple by about 6 fF, and cp rose 0.53 ns after CLK at the slow corner, so CLK to Q falling was 0.99 ns on the extracted netlist against the 1.0 ns of dfrbp2_tpd_fall.
     - The clock pair is 0.64 um NMOS and 0.84 um PMOS (layout/flop.tcl), which brings the delay to 0.73 ns. ivdfrbp4_1 will load it twice as much and needs its own sizing.
     - Row dfrbp2_tpd_fall at the slow corner, met in the CI run of commit e15afe0.
   * - F2
     - The hv stage's ThickGateOx must keep 0.27 from thin-oxide Activ (TGO.b) and its NMOS band 0.34 (TGO.d), but the template does not know where an lv section's Activ lies, so only the rule that lv Activ ends 0.31 left of the lv NWell's edge holds them. A band placed at that edge plus 0.31 would clear TGO.d by 0.01 um.
     - layout/upshift.tcl starts the band at least 1.28 um right of the lv NWell's edge. The template has no check of its own for it.
     - signoff drc and abutment on ivlsdfrbp_1, passing in the CI run of commit e15afe0. No template test holds the rule.
   * - F3
     - The plan derives both strobe limits at the slow corner, where the path is longest. That holds for the least time from a writing clk edge to strobe, a setup check, but the least time from strobe to the next writing clk edge is a hold check, which is tightest where CLK to Q is shortest. Derived at slow it is -0.61 ns on the routed block, which the fast corner misses by 0.44 ns.
     - t_clk_strobe is derived at slow and t_strobe_clk at fast, each from the routed block's worst path with a 0.10 ns margin (block/README.md).
     - tests/block.test, whose limit tests run at all three corners, passing in the CI run of commit db2e850.
   * - F4
     - The first routing of the block found no Via1 landing on ivdfrbp2_1's CLK pin: its Metal1 was 0.16 wide, narrower than a Via1 with its enclosure (0.21), and 0.18 from a VSS drop, so the router could not widen it.
     - Every input pin of the flip-flops is 0.26 wide from y = 0.55 up (layout/flop.tcl), placed so that it crosses a line of the 0.48 grid.
     - The routed block (make block) with no change to the cells' pins in the database, signoff routed passing in the CI run of commit db2e850. The redrawn ivdfrbp2_1 keeps the 0.26 um width (F6).
   * - F5
     - ivdfrbp2_1's shared clock pair drove cp and cn across the whole cell on adjacent Metal2 tracks (12.9 and 9.9 fF of wire and coupling, 5.9 fF of it between the two, against 2.2 and 1.9 fF a bit in sg13g2_dfrbp_1), and the two switch in opposite directions. The cell drew 1.28 to 1.31 times sg13g2_dfrbp_1's clock energy per bit, and its CLK to Q was 2.1 to 2.4 times as long, because each slave NAND of 0.42 um devices drove the Q inverter and its feedback directly.
     - ivdfrbp2_1 redrawn with flop::paired_bit: each clocked poly is whole, cn and cp run on one Metal2 track each, 2.4 um apart with static nets between them (6.3 and 7.0 fF, 0.34 fF between them), the clocked feedback devices are 0.30 um, and Q leaves on one inverter after a slave transmission gate driven by a 0.88/1.24 um inverter.
     - The row clock_energy_dfrbp2, met at 0.760 to 0.767, and the CLK to Q ratios at 1.11 to 1.23 against the goal of 1.3, from the clock_energy bench (``signoff sim`` on commit f285415; doc/shifter_study.rst).
   * - F6
     - The block's VDDH Metal3 stripe lies at y = 1.16 to 1.36 of an R0 row and 2.42 to 2.62 of a flipped one, so a Via2 can sit on a cell only where its Metal3 lands at cell y 1.57 or more, or 0.95 or less. The redrawn ivdfrbp2_1 first put cn on Metal2 at y = 0.69 under its input pins and RESET_B at 2.06 above them, and the router ended with about 100 Metal2 violations at those pins (and found no access to CLK at all).
     - RESET_B's track moved to 2.14 and the high lane to 2.56, the D pins reach up to 1.83 and CLK down to 1.20, so that a Via1 and a Via2 stack on each pin at 1.68.
     - ``make block`` with no routing violation and signoff routed passing, on commit f285415.

Review of the study, the flop repair and the Monte Carlo rows
-------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - finding
     - failing case
     - fix
     - covered by
   * - T1
     - The study, the clock-energy repair and the Monte Carlo rows together needed about 1,676 s of signoff's time on 2 cores, before six more cells, and the Monte Carlo alone at least 1,750 CPU-seconds.
     - Margin bisection to 4 mV, a yield row only for ivlsdfrbp_1 on a bench of at most 25 ns, and a Monte Carlo share of at most 8 minutes on 2 cores, fault included.
     - open: the count table in doc/ci_time.rst gives about 1,360 CPU-seconds, 11.3 minutes on 2 cores against the 8, and the .ci/run of commit 1bfc3f9 agrees (switching 396 s, margin 170 s, switching_lsdfrbp_1 159 s, faults 378 s of wall time). signoff starts one ngspice a sample, and start-up took 0.46 of a switching sample's 0.59 CPU-seconds in 20 runs after that CI run (plan:ci:monte_carlo_share in signoff/pending). The study itself costs about 50 CPU-seconds in ``make study`` (27 s on two workers, commit 6ca4af8).
   * - T2
     - A VDD that does not switch leaves its measures empty, and signoff voids a run in which a failed measure is used again, so a failing sample gives no value instead of a failing one.
     - Measures that a search or a failing sample leaves empty are preset and listed in the bench's may_fail.
     - The benches minimum_vddl, switching, margin and switching_lsdfrbp_1 list trise and tfall in may_fail and preset them. tests/minimum_vddl.test, tests/mismatch.test and tests/lsdfrbp_switching.test run them on the schematic through VDDs and samples that do not switch, and tools/mismatch.tcl reads every sample's output, with failing seeds, from signoff's spec folder.
   * - T3
     - With D steady, Q never moves, so a clock-energy bench cannot give CLK to Q, and toggling D inside the energy window adds 14.4 fJ per output edge.
     - The first clock edges move D both ways for CLK to Q, then D is steady for the four measured periods.
     - The clock_energy bench (benches/clock_energy.tcl writes benches/clock_energy.sp): D moves both ways on the first clock edges for CLK to Q, then each D value is held for four measured periods, the costlier one is taken, and a run in which an output moves inside a window prints no figure. tests/clock_energy.test holds the CLK part against the Liberty's CLK capacitance and the VDD part over four periods against eight.
   * - T4
     - signoff finds no sg13g2_LevelUp, which belongs to the IO library, and ``signoff sim`` refuses a DC Monte Carlo of a bare device.
     - sg13g2_LevelUp and the threshold spread run in the project's own ngspice runner, in ``make study``, which CI runs.
     - tools/kit_cells.tcl and tools/minimum_vddl.tcl in ``make study``, with tests/kit_cells.test (LevelUp's printed delays against its waveform) and tests/minimum_vddl.test (the spread against the kit's mismatch parameter by hand).
   * - T5
     - The square law is a static flip condition, while vddl_min is a switch within 10 ns, so comparing the two mixes 50 mV or so of definition into the square law's error.
     - Both predictions are compared with ngspice on the schematic by a flip within 1 us, with the extracted flip point and the 10 ns figure beside them.
     - doc/shifter_study.rst (Contention estimator), from ``make study`` on commit 6ca4af8: the square law is 34 mV high at ss and 48 mV at sf, the parasitics move the flip point by less than 2 mV, and the 10 ns window costs 53 and 58 mV.
