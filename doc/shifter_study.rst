Up-shifter study
================

ivls_lh_1 is a cross-coupled up-shifter. A and its lv inverse A_N drive two hv NMOS pull-downs, a cross-coupled hv PMOS latch on VDDH holds nodes n1 and n2, and an hv inverter on VDDH drives X from n1. The latch must lose to a pull-down driven from VDD alone, so the pull-downs are wide and the latch PMOS are narrow and long.

.. list-table::
   :header-rows: 1

   * - device
     - model
     - W/L (um)
     - fingers
   * - pull-downs MN1, MN2
     - sg13_hv_nmos
     - 2.00/0.45
     - 2
   * - latch MP1, MP2
     - sg13_hv_pmos
     - 0.30/2.00
     - 1
   * - output PMOS MP3
     - sg13_hv_pmos
     - 1.08/0.40
     - 2
   * - output NMOS MN3
     - sg13_hv_nmos
     - 1.00/0.45
     - 1

The study sets VDDL_min, the lowest VDD at which the up-shifters are specified, measures how far the square-law contention condition lies from ngspice for this circuit, and puts the measure set of the ivlsreg cells beside the kit's own cells. ``make study`` writes the three tables to build/study (contention.txt, minimum_vddl.txt and kit_cells.txt), and CI runs it. Every study figure below is from ``make study`` on commit 6ca4af8, and every figure of a signoff bench from ``signoff run signoff/ivlsreg.toml --only spec`` on the same commit, both on the extracted netlists that ``signoff extract`` writes, except the clock-energy figures, whose run is named with them.

Minimum VDDL
------------

The minimum VDDL exercise of *Level Shifter Principles: the Cross-Coupled Up-Shifter* takes VDDL_min as the NMOS threshold plus an overdrive plus a spread. For SG13G2 the threshold is the constant-current threshold of sg13_hv_nmos at W/L = 1.0/0.45 um, the VGS at which the drain current is 100 nA per square (222 nA) at VDS = 0.1 V, read from a DC sweep in 1 mV steps (benches/hv_nmos_threshold.sp, run by tools/minimum_vddl.tcl). The pull-down is weakest at -40 C, so that is where it is taken.

.. list-table::
   :header-rows: 1

   * - models
     - temperature (C)
     - threshold (V)
   * - ss
     - -40
     - 0.716
   * - sf
     - -40
     - 0.680
   * - ss
     - 125
     - 0.596
   * - tt
     - 25
     - 0.604

The spread is the sigma of that threshold in a DC Monte Carlo of the bare device with the kit's mismatch libraries (mos_ss_mismatch and mos_sf_mismatch), 500 samples from seed 11, each sample's threshold read from its own sweep (benches/hv_nmos_threshold_spread.sp). ``signoff sim`` refuses a deck that instantiates none of the cells, so this runs in the project's own ngspice runner. The kit gives the threshold a sigma of delvto_mm / sqrt(W L) = 0.007 / sqrt(1.0 x 0.45) = 10.4 mV, and the Monte Carlo gives 10.0 mV at both ss and sf. 500 samples fix sigma to about 3 %.

.. list-table::
   :header-rows: 1

   * - models
     - threshold (V)
     - overdrive (V)
     - 3 sigma (V)
     - VDDL_min (V)
   * - ss
     - 0.716
     - 0.200
     - 0.030
     - 0.946
   * - sf
     - 0.680
     - 0.200
     - 0.030
     - 0.910

The sf hv NMOS is 36 mV stronger than the ss one, so ss is the worse case and VDDL_min is 0.946 V. The specification's 0.95 V rests on this reasoning. The extracted cell itself switches both ways within 10 ns into 10 fF down to a lower VDD, found by the bench minimum_vddl (benches/ivls_lh_1_minimum_vddl.sp) by bisection to 2 mV:

.. list-table::
   :header-rows: 1

   * - corner
     - lowest switching VDD (V)
     - below 0.95 V (mV)
   * - slow at -40 C, VDDH 3.6 V (ss)
     - 0.868
     - 82
   * - sf_cold (sf, -40 C, VDDH 3.6 V)
     - 0.836
     - 114

So the cell has about 80 mV more than the reasoning asks of it at ss, and more at sf, which agrees with the sf NMOS being the stronger. The row vddl_min (at most 0.95 V) is met at both corners.

Contention estimator
--------------------

tools/contention.tcl evaluates the square-law condition I_N(VDDL) > I_P(VDDH), with I = (k/2)(W/L)(VGS - Vt)^2 for each device in saturation. ``tclsh tools/contention.tcl examples`` reproduces the contention exercise of *Level Shifter Principles* (356 uA against 896 uA) and the worked example of *Level Shifters* (121.5 uA against 313.6 uA, and a (W/L)_N bound of 15.5). Note that the first document gives mu Cox / 2 and the second k with k/2 in the formula, so k is 200 uA/V^2 in both.

k and Vt of the two devices were fitted to ngspice DC sweeps at the sizes that ivls_lh_1 draws (benches/contention_sweep.sp). The NMOS drain is at 3.6 V, where its node starts, and the PMOS drain at 0 V with its source at 3.6 V, so both are saturated over their windows. Each fit is a least-squares line of the square root of the current against VGS, inside a window around the device's working point at the switching instant: VGS from 0.85 to 1.05 V for the NMOS, which sees VDD, and |VGS| from 3.0 to 3.6 V for the PMOS, which sees VDDH.

.. list-table::
   :header-rows: 1

   * - device
     - models
     - temperature (C)
     - window, abs(VGS) (V)
     - k (uA/V^2)
     - Vt (V)
     - largest fit error (%)
   * - sg13_hv_nmos 2.00/0.45
     - tt
     - 25
     - 0.85 to 1.05
     - 128.8
     - 0.509
     - 0.6
   * - sg13_hv_nmos 2.00/0.45
     - ss
     - -40
     - 0.85 to 1.05
     - 170.7
     - 0.611
     - 1.7
   * - sg13_hv_nmos 2.00/0.45
     - sf
     - -40
     - 0.85 to 1.05
     - 169.7
     - 0.569
     - 1.6
   * - sg13_hv_pmos 0.30/2.00
     - tt
     - 25
     - 3.00 to 3.60
     - 22.8
     - 0.267
     - 0.2
   * - sg13_hv_pmos 0.30/2.00
     - ss
     - -40
     - 3.00 to 3.60
     - 25.7
     - 0.256
     - 0.3
   * - sg13_hv_pmos 0.30/2.00
     - sf
     - -40
     - 3.00 to 3.60
     - 29.1
     - 0.218
     - 0.3

build/study/contention.txt also gives tt, ss and sf at -40 C and 25 C for both devices. The fitted NMOS Vt at -40 C (0.57 to 0.61 V) lies 0.1 V below the constant-current threshold, as a fit in moderate inversion is expected to, which is why VDDL_min does not use it.

With the -40 C fits the square law predicts the lowest VDD at which the latch flips, and the (W/L)_N that the pull-downs need at VDDL_min = 0.95 V. I_N > I_P is a static condition, so ngspice judges both by a flip within 1 us: X crosses VDDH/2 within 1 us of A crossing VDD/2, on both edges, into 10 fF, at -40 C and VDDH = 3.6 V, starting from the state that A low sets (benches/ivls_lh_1_flip.sp). The lowest VDD is bisected to 2 mV, and the bound by scaling both pull-down widths together, lengths and fingers kept, at 0.95 V. The extracted cell's flip point and the 10 ns figure of the row vddl_min stand beside them.

.. list-table::
   :header-rows: 1

   * - models
     - figure
     - square law
     - schematic, 1 us
     - extracted, 1 us
     - extracted, 10 ns
   * - ss
     - lowest flipping VDD (V)
     - 0.849
     - 0.815
     - 0.815
     - 0.868
   * - ss
     - (W/L)_N bound at 0.95 V
     - 2.19
     - 1.42
     -
     -
   * - sf
     - lowest flipping VDD (V)
     - 0.826
     - 0.778
     - 0.778
     - 0.836
   * - sf
     - (W/L)_N bound at 0.95 V
     - 2.03
     - 1.00
     -
     -

This separates the three shares of the distance. The square law puts the flip point 34 mV (ss) and 48 mV (sf) too high and asks for 1.5 and 2.0 times the (W/L)_N that ngspice needs, although each fit is within 1.7 % inside its window. Most of that error is the saturation assumption. At the flip point the latch PMOS has only about 0.9 V across it and carries 14.2 uA against the 21.5 uA that it carries saturated, at ss and -40 C, in a one-off ngspice run of the two devices that was not kept. The parasitics move the flip point by less than the 2 mV of the bisection. The 10 ns window costs 53 mV at ss and 58 mV at sf, because near its flip point the latch takes far longer than 10 ns to turn over. The drawn (W/L)_N of 4.44 is 3.1 times the ngspice bound at ss, which is the margin that the mismatch rows draw on.

Mismatch
--------

Two rows of the specification hold the up-shifter against mismatch at -40 C, VDD 0.95 V (VDDL_min) and VDDH 3.6 V, with the ss models (slow) and the sf models (sf_cold). signoff draws each sample from the kit's mismatch libraries with a fixed seed, the sample's number, so that sample N is the same draw in every bench and at both corners. A sample switches when X crosses VDDH/2 within 10 ns of A crossing VDD/2, on both edges, into 10 fF.

switching_yield runs one two-edge transient a sample (benches/ivls_lh_1_switching.sp) over 300 samples, and every sample must switch. With no failure in 300, the yield is at least 99.0 % at 95 % confidence (0.05 to the power 1/300). A stays high 2 ns past the rising edge's window before it falls, because a latch that has not settled falls early: with A falling right at the end of the window, the nominal extracted cell fell in 1.8 ns where it takes 9.5 ns once settled. The bench also prints the lv input inverter's delay, which every sample has, so that a run in which no sample switches still shows its mismatch and fails the row instead of being refused.

contention_margin bisects VDD within each of 100 samples (benches/ivls_lh_1_margin.sp), keeping the sample's mismatch across the runs, for the lowest VDD at which the sample switches, to 4 mV. The margin is VDDL_min less that VDD. The search starts at 0.95 V plus or minus 60 mV and widens by 60 mV, up to four times, until it holds a VDD that switches and one that does not, and a sample that ends at a search limit prints no margin, which fails the row. It took 6 or 7 transients a sample. The row requires the mean less 3 sigma to be at least 0 mV, which assumes a normal tail (0.13 % of samples beyond 3 sigma).

Both benches use a 50 ps maximum step, which kept both delays within 0.5 % of a 5 ps run on the nominal extracted cell at both corners, where 100 ps moved them by up to 1.3 %.

.. list-table:: ivls_lh_1, signoff inside the .ci/run of commit 1bfc3f9
   :header-rows: 1

   * - corner
     - yield (failing of 300)
     - 95 % lower bound
     - margin mean (mV)
     - sigma (mV)
     - mean less 3 sigma (mV)
     - least margin (mV), seed
   * - slow (ss)
     - 100 % (0)
     - 99.0 %
     - 77.7
     - 6.8
     - 57.5
     - 56.3, 86
   * - sf_cold (sf)
     - 100 % (0)
     - 99.0 %
     - 109.1
     - 6.8
     - 88.7
     - 90.0, 86

The nominal cell's lowest switching VDD is 0.868 V at ss and 0.836 V at sf (Minimum VDDL above), 82 and 114 mV below 0.95 V. The mean margins lie about 5 mV below those, and about 2 mV of that is the bisection's, since each sample's figure is taken at the switching end of a bracket up to 4 mV wide. A sigma of 6.8 mV puts the worse corner's mean less 3 sigma at 57 mV. tools/mismatch.tcl reads each sample's output that signoff leaves (``make mismatch``, which CI runs after signoff) and lists failing samples by seed, which the signoff report, keeping only each row's worst value, cannot.

ivlsdfrbp_1's hv stage has a latch of its own (0.30/1.50 um), so it has its own yield row, switching_yield_lsdfrbp, over 300 samples on a 23.6 ns bench (benches/ivlsdfrbp_1_switching.sp) in which two CLK edges move the slave both ways, with Q crossing VDDH/2 within 10 ns of CLK crossing VDD/2. The extracted cell switches down to 0.853 V with the ss models and 0.819 V with the sf models (bisection to 2 mV at -40 C and VDDH 3.6 V), so the row runs at slow alone. All 300 samples switch in the signoff run inside the .ci/run of commit 1bfc3f9. Its margin row waits for a trim of that latch.

The planted fault tests/faults/lh_1_latch_pmos_widened.patch widens ivls_lh_1's latch PMOS from 0.30/2.00 um to 0.54/1.50 um in the schematic and the layout alike. The nominal faulted cell still switches at 0.95 V (its lowest switching VDD is 0.944 V at ss and 0.916 V at sf, with delays of 7.9 and 7.6 ns at ss), but 86 of 300 samples fail at slow and none at sf_cold, so switching_yield fails, which the fault check requires.

Measure set beside the kit
--------------------------

The kit cells run in the same benches with the same stimulus into 10 fF. sg13g2_inv_1 and sg13g2_dfrbp_1 are extracted by signoff from the kit's layout (benches/sg13g2_inv_1_measure.sp, benches/sg13g2_dfrbp_1_measure.sp), and their rows are stretch rows that gate nothing. signoff looks up every sg13g2_ name in the standard-cell library alone, so sg13g2_LevelUp, which belongs to the IO library and has no layout in a row, runs as its schematic in the text of benches/ivls_lh_1_measure.sp through the project's own runner (tools/kit_cells.tcl). Its figures are from the schematic, so they carry no wiring capacitance. Delays are in ns, from the input crossing half its supply to the output crossing half its supply.

.. list-table:: ivls_lh_1 against sg13g2_LevelUp
   :header-rows: 1

   * - corner
     - tpd_rise, ivls_lh_1 / LevelUp
     - ratio
     - tpd_fall, ivls_lh_1 / LevelUp
     - ratio
     - static VDDH current (nA), ivls_lh_1 / LevelUp
   * - typ
     - 0.341 / 0.548
     - 0.62
     - 1.591 / 0.635
     - 2.51
     - 0.0005 / 0.0012
   * - slow
     - 0.684 / 1.333
     - 0.51
     - 2.726 / 1.251
     - 2.18
     - 0.049 / 0.092
   * - fast
     - 0.204 / 0.288
     - 0.71
     - 1.036 / 0.421
     - 2.46
     - 0.0008 / 0.0074
   * - ff, 125 C
     -
     -
     -
     -
     - 0.853 / 1.007

Both cells settle at the rails. At the three corners the VOH drop is 0 mV for both, and VOL is below 0.001 mV. ivls_lh_1 rises faster than sg13g2_LevelUp but falls 2.2 to 2.5 times slower, because X falls only when n1 is pulled up by a 0.30/2.00 um latch PMOS, where sg13g2_LevelUp's latch PMOS are 0.30/0.45 um. That long PMOS is what lets ivls_lh_1 switch at the cold point, where sg13g2_LevelUp does not:

.. list-table:: at -40 C, VDD 0.95 V, VDDH 3.6 V
   :header-rows: 1

   * - models
     - ivls_lh_1 tpd_rise / tpd_fall
     - sg13g2_LevelUp
   * - ss
     - 1.874 / 2.275
     - does not switch (switched = 0)
   * - sf
     - 1.271 / 1.803
     - does not switch (switched = 0)

At both points sg13g2_LevelUp's X stays below 25 uV through the high hold, so it fails outright, not by a late edge.

ivlsdfrbp_1 does the work of a sg13g2_dfrbp_1 followed by a sg13g2_LevelUp, so its CLK to Q is set beside the sum of the two.

.. list-table:: ivlsdfrbp_1, CLK to Q
   :header-rows: 1

   * - corner
     - sg13g2_dfrbp_1 rise / fall
     - ivlsdfrbp_1 rise / fall
     - against dfrbp_1 plus LevelUp
   * - typ
     - 0.201 / 0.199
     - 0.813 / 1.437
     - 1.09 / 1.72
   * - slow
     - 0.306 / 0.309
     - 1.457 / 2.467
     - 0.89 / 1.58
   * - fast
     - 0.137 / 0.138
     - 0.489 / 0.911
     - 1.15 / 1.63

ivlsdfrbp_1's fall is slow for the same reason as ivls_lh_1's. sg13g2_inv_1 takes 0.062 ns to rise and 0.057 ns to fall at typ (0.084 and 0.077 at slow, 0.047 and 0.045 at fast). No ivlsreg cell has a bare lv output inverter yet, so it has no ratio.

ivdfrbp2_1 is set beside two sg13g2_dfrbp_1 in the clock_energy bench (benches/clock_energy.sp, written by benches/clock_energy.tcl). Each cell group has its own VDD and CLK source with the same waveform, a 0.1 ns ramp with a 5 ns period, and 10 fF on every Q and Q_N. The first clock edges move D both ways for CLK to Q. Then RESET_B is high and D is held at each value for four periods, with every output settled, and the costlier value is taken. The energy per bit is the energy drawn from VDD over the four periods plus VDD times the charge that the CLK source gives on each rising edge, over four periods and the number of bits. The figures below are from ``signoff sim signoff/ivlsreg.toml clock_energy`` on commit f285415, after ivdfrbp2_1 was redrawn (doc/cells.rst). Energies are in fJ per bit, delays in ns, the slower bit of ivdfrbp2_1 against sg13g2_dfrbp_1.

.. list-table:: ivdfrbp2_1 against sg13g2_dfrbp_1, clock energy and CLK to Q
   :header-rows: 1

   * - corner
     - ivdfrbp2_1 energy (VDD + CLK pin)
     - sg13g2_dfrbp_1 energy (VDD + CLK pin)
     - energy ratio (at most 0.9)
     - ivdfrbp2_1 CLK to Q rise / fall
     - sg13g2_dfrbp_1 CLK to Q rise / fall
     - delay ratios (goal at most 1.3)
   * - typ
     - 20.25 (17.90 + 2.36)
     - 26.43 (21.65 + 4.78)
     - 0.766
     - 0.242 / 0.225
     - 0.201 / 0.199
     - 1.20 / 1.13
   * - slow
     - 16.33 (14.48 + 1.85)
     - 21.29 (17.56 + 3.73)
     - 0.767
     - 0.378 / 0.350
     - 0.306 / 0.309
     - 1.23 / 1.13
   * - fast
     - 24.78 (21.84 + 2.95)
     - 32.61 (26.61 + 6.00)
     - 0.760
     - 0.164 / 0.153
     - 0.137 / 0.138
     - 1.20 / 1.11

Before the redraw the same bench gave 34.35, 27.80 and 41.64 fJ (ratios 1.300, 1.306 and 1.277) and CLK to Q ratios of 2.07 to 2.36 (on commit a82c1d2). The shared clock pair halves the CLK pin's share against two kit flops, and the rest of the saving is on the clock nets: cp and cn now carry 6.3 and 7.0 fF of wiring, 0.34 fF of it between them, against 12.9 and 9.9 fF with 5.9 fF between them before. The aim of 0.7 is not reached. Each clock track still runs about 18 um, past the input gate between the master's clocked columns and the clock pair, and a scratch run of the schematic with the clock wiring halved by hand, not kept, gave about 0.6.

.. list-table:: area
   :header-rows: 1

   * - cell
     - area (um2)
     - kit counterpart (um2)
     - ratio
   * - ivls_lh_1
     - 54.43
     - sg13g2_LevelUp, 65.3
     - 0.83
   * - ivdfrbp2_1
     - 105.24
     - two sg13g2_dfrbp_1, 105.24
     - 1.00
   * - ivlsdfrbp_1
     - 83.46
     - sg13g2_dfrbp_1 and sg13g2_LevelUp, 117.92
     - 0.71

The ivlsreg areas are signoff's CELL.area_um2 (the cell boundary). sg13g2_LevelUp has no cell boundary in the kit's GDS. Its Metal1 spans 3.51 by 18.71 um (65.7 um2), and the table and the goal on ivls_lh_1's area use 65.3 um2 (3.51 by 18.6 um).
