ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2)
endif
PDK := ihp-sg13g2
export PDK_ROOT PDK

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
BUILD := build
CELLS := ivls_lh_1 ivdfrbp2_1 ivlsdfrbp_1
LAYOUT_SOURCES := $(wildcard layout/*.tcl)

CORNERS := typ slow fast
LIBRARY_typ := ivlsreg_typ_1p20V_3p30V_25C
LIBRARY_slow := ivlsreg_slow_1p08V_3p00V_125C
LIBRARY_fast := ivlsreg_fast_1p32V_3p60V_m40C
CHAR_SOURCES := $(wildcard char/*.tcl) .spiceinit

.DELETE_ON_ERROR:
.PHONY: all layout extract characterise verilog lef lib block study test tests signoff mismatch clean

all: layout characterise verilog block study

layout: $(foreach cell,$(CELLS),$(BUILD)/gds/$(cell).gds)

$(MAGICRC):
	@echo "make: no Magic startup file $(MAGICRC); PDK_ROOT must hold $(PDK)" >&2
	@exit 1

# Magic's own output goes to the log; a failure prints the script's message
define cell_layout
$(BUILD)/gds/$(1).gds $(BUILD)/mag/$(1).mag $(BUILD)/lef/$(1).lef &: cells/$(1)/$(1).tcl $(LAYOUT_SOURCES) | $(MAGICRC)
	@mkdir -p $(BUILD)/log
	@CELL=$(1) BUILD=$(BUILD) magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl \
		</dev/null >$(BUILD)/log/$(1).magic.log 2>&1 \
		|| { grep -h '^layout:' $(BUILD)/log/$(1).magic.log >&2 || tail -n 5 $(BUILD)/log/$(1).magic.log >&2; exit 1; }
	@grep -h '^layout:' $(BUILD)/log/$(1).magic.log
endef
$(foreach cell,$(CELLS),$(eval $(call cell_layout,$(cell))))

# the netlist that signoff simulates is the one characterised
extract: $(foreach cell,$(CELLS),$(BUILD)/extracted/$(cell).spice)

# one run for every cell, since signoff keeps one work folder
$(foreach cell,$(CELLS),$(BUILD)/extracted/$(cell).spice) &: $(foreach cell,$(CELLS),$(BUILD)/gds/$(cell).gds cells/$(cell)/$(cell).spice)
	@mkdir -p $(BUILD)/log
	@signoff extract signoff/ivlsreg.toml $(CELLS) >$(BUILD)/log/extract.log 2>&1 \
		|| { tail -n 5 $(BUILD)/log/extract.log >&2; exit 1; }

# one job a cell and corner, so make -j sets the worker count
define cell_corner
$(BUILD)/char/$(2)/$(1).tcl: $(BUILD)/extracted/$(1).spice $(CHAR_SOURCES)
	@mkdir -p $(BUILD)/char/$(2)
	@$$(call timed,char $(1) $(2),tclsh char/char.tcl $(1) $(2) $$< $$@)
endef
$(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),$(eval $(call cell_corner,$(cell),$(corner)))))

define corner_library
$(BUILD)/lib/$(LIBRARY_$(1)).lib: $(foreach cell,$(CELLS),$(BUILD)/char/$(1)/$(cell).tcl $(BUILD)/lef/$(cell).lef)
	@mkdir -p $(BUILD)/lib
	@tclsh char/liberty.tcl $(1) $$@ $(foreach cell,$(CELLS),$(BUILD)/char/$(1)/$(cell).tcl $(BUILD)/lef/$(cell).lef)
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_library,$(corner))))

characterise: $(foreach corner,$(CORNERS),$(BUILD)/lib/$(LIBRARY_$(corner)).lib)

# models from the typ Liberty
verilog: $(foreach cell,$(CELLS),$(BUILD)/verilog/$(cell).v)

$(foreach cell,$(CELLS),$(BUILD)/verilog/$(cell).v) &: $(BUILD)/lib/$(LIBRARY_typ).lib tools/verilog.tcl tools/liberty.tcl
	@mkdir -p $(BUILD)/verilog
	@tclsh tools/verilog.tcl $< $(BUILD)/verilog

# the committed LEF and Liberty are refreshed from the build by hand, and signoff holds them equal
lef: layout
	cp $(foreach cell,$(CELLS),$(BUILD)/lef/$(cell).lef) lef/

lib: characterise verilog
	cp $(foreach corner,$(CORNERS),$(BUILD)/lib/$(LIBRARY_$(corner)).lib) lib/
	cp $(foreach cell,$(CELLS),$(BUILD)/verilog/$(cell).v) verilog/

# shadow register, placed and routed by OpenROAD on two threads
BLOCK := $(BUILD)/block
PLATFORM := $(FLOW_HOME)/platforms/ihp-sg13g2
OPENROAD := openroad -threads 2 -no_init -exit
PYTHON_EXE ?= python3
BLOCK_INPUTS := block/setup.tcl block/shadow_register.v $(foreach cell,$(CELLS),lef/$(cell).lef) lib/$(LIBRARY_typ).lib

block: $(BLOCK)/shadow_register.gds

$(PLATFORM)/lef/sg13g2_tech.lef:
	@echo "make: no $@; FLOW_HOME must hold the ORFS platforms" >&2
	@exit 1
$(BLOCK)/1_floorplan.odb: | $(PLATFORM)/lef/sg13g2_tech.lef

define block_stage
$(BLOCK)/$(1).odb: block/$(2).tcl $(3) $(BLOCK_INPUTS)
	@mkdir -p $(BLOCK)
	@$$(call timed,block $(2),$(OPENROAD) block/$(2).tcl >$(BLOCK)/$(1).log 2>&1 || { grep -h 'ERROR' $(BLOCK)/$(1).log >&2 || tail -n 5 $(BLOCK)/$(1).log >&2; false; })
endef
$(eval $(call block_stage,1_floorplan,floorplan,))
$(eval $(call block_stage,2_power,power,$(BLOCK)/1_floorplan.odb))
$(eval $(call block_stage,3_place,place,$(BLOCK)/2_power.odb))
$(eval $(call block_stage,4_route,route,$(BLOCK)/3_place.odb))

$(BLOCK)/shadow_register.odb $(BLOCK)/shadow_register.def $(BLOCK)/shadow_register.v $(BLOCK)/shadow_register.spef &: block/outputs.tcl $(BLOCK)/4_route.odb $(BLOCK_INPUTS)
	@$(call timed,block outputs,$(OPENROAD) block/outputs.tcl >$(BLOCK)/5_outputs.log 2>&1 || { tail -n 5 $(BLOCK)/5_outputs.log >&2; false; })

$(BLOCK)/shadow_register.gds: block/gds.py $(BLOCK)/shadow_register.def $(foreach cell,$(CELLS),$(BUILD)/gds/$(cell).gds)
	@$(call timed,block gds,$(PYTHON_EXE) block/gds.py --def $(BLOCK)/shadow_register.def --top shadow_register \
		--map $(PLATFORM)/sg13g2.map --lef $(PLATFORM)/lef/sg13g2_tech.lef $(PLATFORM)/lef/sg13g2_stdcell.lef $(foreach cell,$(CELLS),lef/$(cell).lef) \
		--gds $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds $(foreach cell,$(CELLS),$(BUILD)/gds/$(cell).gds) \
		--out $@ >$(BLOCK)/6_gds.log 2>&1 || { tail -n 5 $(BLOCK)/6_gds.log >&2; false; })

# studies of the up-shifter, each writing its table to build/study
STUDY := $(BUILD)/study
study: $(STUDY)/contention.txt $(STUDY)/minimum_vddl.txt $(STUDY)/kit_cells.txt

# contention estimator
CONTENTION_SOURCES := tools/contention.tcl benches/contention_sweep.sp benches/ivls_lh_1_flip.sp \
	char/spice.tcl char/wave.tcl .spiceinit cells/ivls_lh_1/ivls_lh_1.spice

$(STUDY)/contention.txt: $(CONTENTION_SOURCES) $(BUILD)/extracted/ivls_lh_1.spice
	@$(call timed,study contention,tclsh tools/contention.tcl study $(STUDY)/contention $@)

# minimum VDDL
$(STUDY)/minimum_vddl.txt: tools/minimum_vddl.tcl tools/mismatch.tcl benches/hv_nmos_threshold.sp benches/hv_nmos_threshold_spread.sp char/spice.tcl char/wave.tcl .spiceinit
	@mkdir -p $(STUDY)
	@$(call timed,study minimum_vddl,tclsh tools/minimum_vddl.tcl $(STUDY)/minimum_vddl $@)

# kit cells beside ours
KIT_IO_NETLIST := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_io/spice/sg13g2_io.spi

$(STUDY)/kit_cells.txt: tools/kit_cells.tcl benches/ivls_lh_1_measure.sp cells/ivls_lh_1/ivls_lh_1.spice char/spice.tcl .spiceinit $(KIT_IO_NETLIST)
	@mkdir -p $(STUDY)
	@$(call timed,study kit cells,tclsh tools/kit_cells.tcl $(STUDY)/kit_cells $@)

test: tests signoff

# each prints its wall time, which doc/ci_time.rst keeps
timed = start=$$(date +%s); $(2); status=$$?; echo "make: $(1) took $$(( $$(date +%s) - start )) s"; exit $$status

tests: layout extract block
	@$(call timed,tests,tclsh tests/all.tcl)

signoff: layout block
	@$(call timed,signoff,signoff run signoff/ivlsreg.toml)

# failing samples by seed and the statistics of each Monte Carlo row, read from
# the samples that the last signoff run left
mismatch:
	@tclsh tools/mismatch.tcl signoff/ivlsreg.toml $(BUILD)/signoff/ivlsreg/spec

clean:
	rm -rf $(BUILD)
