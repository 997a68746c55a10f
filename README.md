# ivlsreg

ivlsreg is a cell kit for IHP SG13G2 with which 1.2 V control logic drives 3.3 V output-stage enables. Its cells sit in ordinary 3.78 um rows beside sg13g2_stdcell, take VDDH on a Metal3 pin of their own on the 1.26 um track, and keep every thick-oxide NWell island 1.80 um from any NWell of another net. The plan holds up- and down-shifters, flip-flops whose Q leaves on VDDH, multi-bit flops, an hv buffer and a 16-bit shadow register block built from them. So far the three central cells and a first shadow register built from them are done; signoff/pending lists every part that is not.

| cell | function | area (um2) | nearest kit area (um2) | status |
|---|---|---|---|---|
| ivls_lh_1 | X = A, VDD to VDDH | 54.43 | 65.3 (sg13g2_LevelUp) | layout, schematic, LEF, Liberty, Verilog, measure set |
| ivdfrbp2_1 | two D flip-flops with reset, Q and Q_N | 105.24 | 105.24 (two sg13g2_dfrbp_1) | as above, and 0.77 of two sg13g2_dfrbp_1's clock energy |
| ivlsdfrbp_1 | D flip-flop with reset, Q on VDDH | 83.46 | 117.92 (sg13g2_dfrbp_1 and sg13g2_LevelUp) | as above |

Areas are signoff's CELL.area_um2 (the cell boundary) from the run recorded in doc/ci_time.rst. doc/cells.rst describes each cell with its pins and measured figures.

## Supplies and corners

VDD is the sg13g2_stdcell row rail, VDDH the output-stage supply, and VSS is shared.

| corner | models | VDD (V) | VDDH (V) | temperature (C) |
|---|---|---|---|---|
| typ | tt | 1.20 | 3.30 | 25 |
| slow | ss | 1.08 | 3.00 | 125 |
| fast | ff | 1.32 | 3.60 | -40 |
| sf_cold | sf | 0.95 | 3.60 | -40 |

sf_cold is the contention point of the up-shifters and has no Liberty. The up-shifters are specified down to VDDL_min = 0.95 V at -40 C and VDDH = 3.6 V, which doc/shifter_study.rst derives.

## Set-up

The machine needs Magic 8.3.613 or newer, ngspice 45, KLayout with its Python module, OpenROAD, OpenSTA (`sta`), Yosys, Icarus Verilog, the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` with PDK_ROOT exported, the flow's ihp-sg13g2 platform under `$FLOW_HOME/platforms` with FLOW_HOME exported, and `signoff`. On a fresh machine:

    git clone <this repository> ivlsreg && cd ivlsreg
    .ci/install

`.ci/install` adds the Debian packages that the project uses (make, tcl, patch, git) and fails, naming what is missing, when one of the machine's EDA tools or kit files is absent.

## Use

    make -j2      # layout, extraction, characterisation, Liberty and Verilog of every cell, the routed block and the studies, in build/
    make block    # the shadow register placed and routed in OpenROAD, in build/block/
    make study    # the up-shifter studies (doc/shifter_study.rst), in build/study/
    make test     # the project's own tests, then signoff run signoff/ivlsreg.toml
    make mismatch # after make test: each Monte Carlo row's statistics and failing samples by seed, read from signoff's sample folders
    make lef      # copies build/lef into the committed lef/
    make lib      # copies build/lib and build/verilog into the committed lib/ and verilog/

The Makefile exports `PDK=ihp-sg13g2`, which the project's .spiceinit needs. A cell whose layout script fails leaves no view in build/, and make stops with the script's message. Characterisation runs one job for each cell and corner, so `-j2` gives two workers; it took 728 s on two cores in the .ci/run of commit 1bfc3f9 (doc/ci_time.rst). `make block` needs OpenROAD and the kit's platform files of the flow under `$FLOW_HOME`, and block/README.md describes the block, its strobe limits, its timing script and its gate-level simulation. char/README.md says how to check that OpenSTA and Yosys read the Liberty with no warning.

## Sign-off

`signoff` is a tool that the project needs and does not contain: the machine provides it. `signoff run signoff/ivlsreg.toml` judges the library, and only a last line that reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, SIGNOFF FAIL or SIGNOFF ERROR fails CI. signoff/ivlsreg.limits.toml is the specification and signoff/ivlsreg.toml names the cells, views and faults.

## Repository

| folder | contents |
|---|---|
| cells/CELL/ | CELL.spice (schematic, written by hand), CELL.tcl (Magic layout script) |
| layout/ | template.tcl (the one-row template), devices.tcl (transistor rows, contacts, vias), logic.tcl (lv logic rows placed by rule), flop.tcl (a flip-flop bit and the clock pair), upshift.tcl (the hv stage of the up-shifters), build.tcl (writes the views) |
| lef/ | LEF abstracts written by Magic, committed |
| benches/ | ngspice decks that signoff runs: the measure set of each cell and of the kit cells beside them, the lowest switching VDD of ivls_lh_1, the Monte Carlo switching and margin benches, and the clock-energy bench with its generator; and the study's sweeps, the flip bench and the schematic switch bench of ivls_lh_1, which the project's own runner and tests run |
| signoff/ | ivlsreg.toml, ivlsreg.limits.toml, pending |
| tests/ | tcltest suites (`tclsh tests/all.tcl`), cases/, fixtures/, faults/ |
| doc/ | template.rst, cells.rst, shifter_study.rst, design_review.rst, ci_time.rst |
| lib/, verilog/ | Liberty at three corners and Verilog models, written by char/ and tools/verilog.tcl, committed |
| char/ | the Tcl characteriser (char/README.md) |
| tools/ | the Liberty reader, the Liberty-to-Verilog generator and the study scripts (tools/README.md) |
| block/ | the shadow register: its netlist generator and netlist, reference model, OpenROAD scripts, OpenSTA script, strobe limits and Icarus bench (block/README.md) |
| .ci/ | install and run |
