ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2)
endif
PDK := ihp-sg13g2
export PDK_ROOT PDK

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
BUILD := build
CELLS := ivls_lh_1 ivdfrbp2_1 ivlsdfrbp_1
LAYOUT_SOURCES := $(wildcard layout/*.tcl)

.DELETE_ON_ERROR:
.PHONY: all layout lef test tests signoff clean

all: layout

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

# the committed LEF is refreshed from the build by hand, and signoff holds the two equal
lef: layout
	cp $(foreach cell,$(CELLS),$(BUILD)/lef/$(cell).lef) lef/

test: tests signoff

# each prints its wall time, which doc/ci_time.rst keeps
timed = start=$$(date +%s); $(2); status=$$?; echo "make: $(1) took $$(( $$(date +%s) - start )) s"; exit $$status

tests: layout
	@$(call timed,tests,tclsh tests/all.tcl)

signoff: layout
	@$(call timed,signoff,signoff run signoff/ivlsreg.toml)

clean:
	rm -rf $(BUILD)
