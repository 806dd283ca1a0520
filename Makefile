KIT ?= sky130
TCLSH ?= tclsh
BUILD := build/$(KIT)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

SIZES := $(BUILD)/sizes.tcl
NETLISTS := $(BUILD)/netlist/boot_switch.spice $(BUILD)/netlist/opamp.spice $(BUILD)/netlist/cap_array.spice $(BUILD)/netlist/sc_integrator.spice
BENCHES := $(BUILD)/benches/ron.sp $(BUILD)/benches/openloop.sp $(BUILD)/benches/caps.sp $(BUILD)/benches/deadstart.sp \
	$(BUILD)/benches/settle.sp $(BUILD)/benches/ratio.sp $(BUILD)/benches/standby.sp $(BUILD)/benches/startup.sp \
	$(BUILD)/benches/loop.sp $(BUILD)/benches/burst.sp $(BUILD)/benches/settle_neg.sp $(BUILD)/benches/settle_neg_next.sp
LAYOUTS := $(BUILD)/layout/boot_switch.gds $(BUILD)/layout/opamp.gds $(BUILD)/layout/cap_array.gds \
	$(BUILD)/layout/sc_integrator.gds

.PHONY: all sizes netlists layouts kits test unit rings signoff pending clean
.DELETE_ON_ERROR:

all: sizes netlists layouts

# SIZING
sizes: $(SIZES)

$(SIZES): spec/$(KIT).tcl size/kits/$(KIT).tcl $(wildcard size/*.tcl)
	$(TCLSH) size/size.tcl $(KIT) $(BUILD)

# Characterising the kit runs ngspice at every corner, so its output is
# committed and only this target remakes it.
kits:
	$(TCLSH) size/characterise.tcl $(KIT)

# NETLISTS AND BENCHES
netlists: $(NETLISTS) $(BENCHES)

$(NETLISTS) $(BENCHES) &: $(SIZES) spec/$(KIT).tcl size/netlist.tcl $(wildcard benches/*.sp)
	$(TCLSH) size/netlist.tcl $(KIT) $(BUILD)

# LAYOUT
layouts: $(LAYOUTS)

LAYOUT_SCRIPTS := layout/paint.tcl layout/stubs.tcl $(wildcard layout/leaf/$(KIT)/*.tcl)

$(BUILD)/layout/boot_switch.gds: $(SIZES) layout/tile.tcl $(LAYOUT_SCRIPTS)
	mkdir -p $(BUILD)/layout
	TILE_CELL=boot_switch TILE_SIZES=$(SIZES) TILE_OUT=$(BUILD)/layout \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/tile.tcl < /dev/null

$(BUILD)/layout/cap_array.gds: $(SIZES) layout/tile.tcl $(LAYOUT_SCRIPTS)
	mkdir -p $(BUILD)/layout
	TILE_CELL=cap_array TILE_SIZES=$(SIZES) TILE_OUT=$(BUILD)/layout \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/tile.tcl < /dev/null

# The op-amp's device list is read from size/netlist.tcl.
$(BUILD)/layout/opamp.gds $(BUILD)/layout/opamp.lef &: $(SIZES) size/netlist.tcl layout/opamp.tcl $(LAYOUT_SCRIPTS)
	mkdir -p $(BUILD)/layout
	OPAMP_SIZES=$(SIZES) OPAMP_OUT=$(BUILD)/layout \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/opamp.tcl < /dev/null

# The stage reads the other cells' GDS and LEF and draws its own leaves,
# whose device lists are read from size/netlist.tcl.
$(BUILD)/layout/sc_integrator.gds $(BUILD)/layout/sc_integrator.lef &: $(SIZES) size/netlist.tcl layout/stage.tcl \
		$(LAYOUT_SCRIPTS) $(BUILD)/layout/boot_switch.gds $(BUILD)/layout/opamp.gds $(BUILD)/layout/cap_array.gds
	mkdir -p $(BUILD)/layout
	STAGE_SIZES=$(SIZES) STAGE_IN=$(BUILD)/layout STAGE_OUT=$(BUILD)/layout \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/stage.tcl < /dev/null

# TESTS AND SIGN-OFF
# The unit tests' count closes the run, after signoff and the pending list.
test: all unit rings signoff pending
	@cat build/unit_summary.txt

unit:
	$(TCLSH) tests/all.tcl

# Dummy ring round the capacitor array, tap rings round every device, the
# stage's own leaves among them.
rings: layouts
	python3 checks/rings.py $(KIT) $(BUILD)/layout boot_switch:guard opamp:guard cap_array:dummy \
		sc_integrator:guard

# signoff's last line is the verdict, and only SIGNOFF PASS is signed off.
# Its exit status is 0 for PASS and OPEN, and not 0 for FAIL and ERROR.
signoff: all
	@start=$$(date +%s); \
	signoff run signoff/sc_integrator_$(KIT).toml; status=$$?; \
	echo "signoff run for $(KIT) took $$(( $$(date +%s) - start )) s"; \
	exit $$status

pending:
	@echo "signoff/pending, what is not met yet:"
	@cat signoff/pending

clean:
	rm -rf build
