Cell template
=============

Every ivlsreg cell is one row of sg13g2_stdcell high and a whole number of CoreSite widths wide, and abuts kit cells on both sides and across both rails in flipped rows. Thin-oxide logic sits in an lv section with the kit's own well plan. Thick-oxide PMOS sit in an NWell island on VDDH low in the cell, and thick-oxide NMOS in a band above it. VDDH arrives on a Metal3 pin of its own. DigiBnd over the whole cell brings in the layout rules' digital values, which make a one-row island possible.

layout/template.tcl holds every number below as a variable, once, and refuses a drawing that breaks one of them. layout/devices.tcl draws transistor rows, contacts and vias on top of it. Coordinates are in um, in the cell's own frame (origin at the lower left of the boundary, R0), and the kit cells' extremes were taken over every sg13g2_stdcell cell.

Sign-off of the one-row template
--------------------------------

The one-row DigiBnd template is signed off for drc, abutment, lvs, pex, lef and original on ivls_lh_1 in the run of .ci/run recorded in ci_time.rst: every item of those checks passed, with the abutment rows laying ivls_lh_1 beside itself and beside sg13g2_nand2_1, sg13g2_dfrbpq_1, sg13g2_fill_1, sg13g2_slgcp_1, sg13g2_dlhq_1, sg13g2_o21ai_1 and sg13g2_nor2b_1, side by side and in flipped rows. The two-row fallback was not needed and was not built. The signoff verdict of that run is OPEN, not PASS, because the Liberty, Verilog, spec benches and routed block are still on signoff/pending.

Outline, rails and pins
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 22 14 30 34

   * - item
     - layer
     - value
     - reason
   * - height, site
     - prBoundary (189/4)
     - 3.78, CoreSite 0.48
     - sg13g2_stdcell rows
   * - VSS rail
     - Metal1
     - y = -0.22 to 0.22, full width
     - as kit cells
   * - VDD rail
     - Metal1
     - y = 3.56 to 4.00, full width
     - as kit cells
   * - VDDH pin
     - Metal3
     - y = 1.16 to 1.36, full width
     - the 1.26 track of the 0.42 Metal3 pitch; 0.20 is M3.a, and the Via2 under it is enclosed by 0.005 across the track and 0.05 along it
   * - signal pins
     - Metal1
     - each crosses a vertical line on the 0.48 grid
     - as kit cells
   * - DigiBnd
     - DigiBnd (16/0), Magic ``digisub``
     - the whole boundary
     - the digital values of NW.c1, NW.d1, NW.e1 and NW.f1; ``digisub`` also takes the cell out of Magic's global substrate, so every NMOS body reaches VSS through the cell's own tie

Wells and ties
--------------

.. list-table::
   :header-rows: 1
   :widths: 22 14 30 34

   * - item
     - layer
     - value
     - reason
   * - substrate tie
     - Activ, pSD
     - y = -0.15 to 0.15, full width, thin oxide; contacts every 0.48 from x = 0.16; pSD y = -0.18 to 0.18, 0.07 past each side
     - as kit cells
   * - top NWell strip
     - NWell
     - y = 3.39 to 4.17, 0.24 past each side
     - keeps the NWell at the VDD rail whole along a row (NW.b, design review N1); 0.31 from the hv NMOS band (NW.d1 in DigiBnd)
   * - VDD well tie
     - Activ
     - y = 3.63 to 3.93, full width, contacts as the substrate tie
     - 0.24 inside the strip (NW.e)
   * - lv NWell
     - NWell
     - y = 1.75 to 4.17, 0.24 past a side edge that it meets
     - as kit cells
   * - lv pSD
     - pSD
     - y = 1.76 to 3.60, 0.07 past a side edge that it meets
     - as kit cells, so a kit neighbour's pSD merges with it (pSD.b)
   * - hv island
     - NWell on VDDH
     - y = 0.39 to 1.59; 2.10 or more from each side edge; 1.80 or more from every lv NWell
     - NW.b1 (1.80) against a kit NWell of the row above (y = 3.39), of the row below (y = -1.595) and of a side neighbour (x = -0.30); NW.f (0.24) to the substrate tie
   * - island tie
     - N+ Activ inside the island, on VDDH
     - 0.24 inside the island
     - NW.e1 in DigiBnd

Every cell ties its own wells, so no tap cell is needed and LU.a and LU.b hold inside the cell.

Thick-oxide devices
-------------------

.. list-table::
   :header-rows: 1
   :widths: 22 14 30 34

   * - item
     - layer
     - value
     - reason
   * - hv PMOS active
     - Activ
     - y = 0.70 to 1.28, so at most 0.58 a finger
     - 0.31 inside the island (NW.c1 in DigiBnd)
   * - island pSD
     - pSD
     - from the substrate tie's pSD up to y = 1.68, over every hv PMOS of the island
     - 0.40 round every hv PFET gate (pSD.i1), merged with the tie strip's pSD (pSD.b), and one shape, which leaves no small hole (pSD.l)
   * - hv NMOS band
     - Activ
     - y = 2.08 to 3.08, 0.70 or more from each side edge and 0.31 or more from every lv NWell
     - 0.40 from the island's pSD (pSD.j1), and 0.40 from a kit neighbour's pSD, which overhangs 0.30. NW.d1 in DigiBnd against the lv NWell, checked by ``template::hv_nmos_clear``
   * - ThickGateOx
     - ThickGateOx (44/0)
     - within y = 0.43 to 3.35 and 0.43 from each side edge
     - two hv cells side by side or across a rail keep TGO.e (0.86)

Magic draws ThickGateOx itself, 0.27 round each thick-oxide Activ (TGO.a), and widens a narrower oxide about its centre to 0.86 (TGO.f). The template's check counts both, so a 0.30 um active must start at y = 0.74, not 0.70 (design review N2).

Drawing rules of the cells
--------------------------

Metal1 that runs beside a rail for more than 1 um keeps 0.22 from it (M1.e, the rail being wider than 0.30): ivls_lh_1's lowest Metal1 row lies at y = 0.44 to 0.60, and its track under the VDD rail at y = 3.17 to 3.33. Magic cuts a via in any area of the cut plus 0.005 a side, so devices.tcl draws via areas with the enclosure that the metals need. Contacts in the NMOS band stop at y = 2.97, which leaves room for one Metal1 track above them.

lv logic rows
-------------

Thin-oxide logic with more than a few transistors (the flip-flops) is drawn by layout/logic.tcl from a list of nodes and gates, left to right, with the NMOS row at the bottom and the PMOS row at the top. Each gate is a column of poly. A node names the net of each row's diffusion between two gates, contacted, shared without a contact, or empty, and two contacted nodes in a row end one diffusion island and start another. The procedure places every column as far left as the layout rules allow against every column already placed, and refuses a wire that comes within its spacing of another net. layout/flop.tcl describes a flip-flop bit in these terms.

.. list-table::
   :header-rows: 1
   :widths: 22 14 30 34

   * - item
     - layer
     - value
     - reason
   * - lv NMOS active
     - Activ
     - from y = 0.48, 0.42 wide (0.74 for an output inverter)
     - pSD.j (0.30 from an NFET gate) against the tie strip's pSD, which ends at y = 0.18
   * - lv PMOS active
     - Activ
     - up to y = 3.30, 0.42 wide (1.12 for an output inverter)
     - pSD.i (0.30 past a PFET gate) inside the lv pSD, which ends at y = 3.60
   * - contact stripes
     - Metal1
     - 0.26 wide, as tall as the contacts
     - M1.c1 taken across the row, which leaves 0.18 to the middle lanes
   * - middle lanes
     - Metal1 and Metal2
     - flop::bit: y = 1.16 (RESET_B), 1.58 (cp), 2.06 (cn), 2.54 (cp); flop::paired_bit: 1.22, 1.64, 2.14 (RESET_B), 2.56, with cn at 0.69 and cp at 3.09
     - a poly contact with a Via1 on it sits on each lane; lanes carrying the two pieces of one split gate are 0.48 apart, so that the pieces keep Gat.b
   * - Via1
     - Via1
     - a 0.21 square area, with its Metal1 landing lengthened along y and its Metal2 landing along x
     - Magic cuts the via in the area and takes it as the landing on both metals, and Metal2 tracks 0.42 apart keep Mn.b with landings 0.21 tall
   * - pins
     - Metal1
     - crossing a line of the 0.48 grid; flop::bit input pins are 0.26 wide from y = 0.55 up, flop::paired_bit input pins 0.26 wide from 0.55 to 1.83
     - a router must reach Metal3 at y = 1.57 or more, or 0.95 or less, to keep clear of the VDDH stripe of either row orientation; below flop::bit's Metal2 it lands a Via1 low, and on flop::paired_bit's pins it stacks a Via1 and a Via2 at 1.68, under RESET_B's track

A clocked gate of a transmission-gate flip-flop has cn on one row and cp on the other, so its poly is cut in the middle and each piece reaches its own lane. Both clocks' pieces must reach a lane in the order of their rows in every split column, and the master and slave use the two clocks the other way round, so cp runs on two Metal2 tracks (1.58 and 2.54) on either side of cn. The clock pair joins them at its cp node. That is flop::bit, which ivlsdfrbp_1 uses.

cp and cn switch in opposite directions, so a long run of the two side by side charges their coupling twice each period. flop::paired_bit, which ivdfrbp2_1 uses, avoids the split poly instead. Each clocked column holds a latch's transmission-gate device on one row and the same latch's feedback device on the other, which take the same clock (the master's transmission-gate NMOS and its feedback PMOS, both on cn, for example), so its poly is whole and its pad can sit on any lane. cn then runs on one Metal2 track over the NMOS row (y = 0.69) and cp on one over the PMOS row (y = 3.09), with the static RESET_B and data tracks between them.

hv stage of the up-shifters
---------------------------

layout/upshift.tcl draws the hv part of an up-shifter to the right of its lv section: the pull-down NMOS on s and sb, the cross-coupled latch PMOS, the output inverter on VDDH, the island tie and the VDDH pin with a via stack on every VDDH source. ``upshift::place x0 sizes`` computes the stage without drawing it, so that the cell width is known before ``template::start``. ``upshift::stage x0 sizes ?pin?`` draws it after the rails, the ties, the top NWell strip and the lv NWell (``template::lv_well 0 x0``), and names the output pin (Q unless given). x0 is the right edge of the lv NWell, and the thin-oxide Activ of the lv section must end at x0 - 0.31 or further left.

``sizes`` is a dict with one entry a device, each written as in the schematic (``w`` is the total width, ``ng`` defaults to 1). The latch PMOS have one finger each.

.. list-table::
   :header-rows: 1

   * - key
     - devices
     - ivlsdfrbp_1
   * - pull_down
     - MN1 on s, MN2 on sb, each
     - ``{w 3.00 l 0.45 ng 3}``
   * - latch
     - MP1, MP2, each
     - ``{w 0.30 l 1.50}``
   * - output_pmos
     - MP3
     - ``{w 0.54 l 0.40 ng 1}``
   * - output_nmos
     - MN3
     - ``{w 2.00 l 0.45 ng 2}``

Both procedures return a dict with the keys below, and ``upshift::place`` also returns the positions that ``upshift::stage`` draws from.

.. list-table::
   :header-rows: 1

   * - key
     - value
   * - width
     - cell width that the stage needs, the right edge of the island plus 2.10 rounded up to a whole site, and never less than the band's right end plus 0.70
   * - s
     - y of the s stub, 1.79
   * - sb
     - y of the sb stub, 3.25

s and sb arrive as Metal2 stubs 0.20 wide that reach left to x0, where the lv section continues them. Apart from these stubs and the full-width VDDH pin, the stage draws nothing left of x0 + 0.31.

From left to right the island holds the output PMOS, the latch and the N+ tie, and starts 1.80 right of x0. The band starts with MN3 under the first output drain and its VSS contact left of the island, followed by MN1 and MN2, which share a VSS contact with the device before them where the finger width and count allow. MN3's gate is joined to MP3's by poly below the band. The n1 gates meet on the low row under the island, and n2 on the high row above it. s reaches the MN1 gates through a contact under the band, and sb reaches the MN2 gates along the Metal1 track over the band. The band sources meet on Metal2 and reach VSS at the band's first contact and at any contact right of the island. The output pin is a Metal1 bar at y = 1.42 to 1.72, at least 0.48 wide, so it crosses a line of the grid wherever x0 falls.

With ivlsdfrbp_1's sizes the island is 6.41 wide and the stage needs 10.31 right of x0 before the width is rounded to a site. ``upshift::place`` stops with a template error when a sizing leaves no room for one of its contacts.

ivls_lh_1
---------

ivls_lh_1 is 30 sites wide (14.40 by 3.78 um, 54.43 um2 against 65.3 um2 for sg13g2_LevelUp). From left to right: the lv inverter that makes A_N, a gap of 1.80 um, then the island (x = 3.24 to 11.94) holding the latch PMOS (0.30/2.00 um), the output PMOS (two fingers of 0.54/0.40 um) and the island tie, and above it the band with MN1 and MN2 (two fingers of 1.00/0.45 um each) and the output NMOS (1.00/0.45 um). A reaches the MN1 gates in poly under the band, and A_N reaches the MN2 gates on the Metal1 track over it. The band's sources meet on Metal2 and reach VSS left of the island. The last 2.46 um hold no device, because the island must lie 2.10 from the side edge.

The delays below come from benches/ivls_lh_1_switch.sp (10 fF, 100 ps input edges), with the models, temperature and supplies changed by hand and, for the extracted column, the netlist that ``signoff extract signoff/ivlsreg.toml ivls_lh_1`` wrote to build/extracted. These runs were made while the cell was drawn; they are not repeated in CI, where the spec rows that will hold them are still pending.

.. list-table::
   :header-rows: 1

   * - point
     - schematic, rise / fall (ns)
     - extracted, rise / fall (ns)
   * - ss, -40 C, VDD 0.95 V, VDDH 3.6 V
     - 1.62 / 1.98
     - 1.88 / 2.28
   * - tt, 25 C, VDD 1.2 V, VDDH 3.3 V
     - 0.31 / 1.38
     - 0.34 / 1.59

The lowest VDD that switches both ways within 10 ns at -40 C and VDDH 3.6 V, in 10 mV steps, is 0.87 V with the ss models on both the schematic and the extracted netlist, and 0.84 V with sf on the schematic (0.85 V switched on the extracted netlist; lower points were not run). The falling edge waits for the 2 um latch PMOS to pull n1 up, which is the price of switching 80 mV below VDDL_min.
