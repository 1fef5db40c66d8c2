# Cambra build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
TCLSH ?= tclsh
YOSYS ?= yosys
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
export TMPDIR := /tmp

# ngspice's heap on transparent huge pages. A whole-macro run keeps about 250 MB there and reads
# its transistor data at every Newton iteration, and the huge pages saved 4 to 6% of its CPU time
# with eight runs sharing the machine. Iterations and results are unchanged.
export GLIBC_TUNABLES ?= glibc.malloc.hugetlb=1

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATED := cells/cambra_column.sp cells/cambra_decoder.sp cells/cambra_array.sp cells/cambra.sp \
	cells/cambra_path.sp cells/cambra_start.ic benches/readwrite.sp benches/readwrite_descending.sp \
	benches/checkerboard.sp benches/read_access.sp benches/read_path.sp benches/supply_current.sp \
	benches/leakage.sp benches/typical_short.sp benches/random_sequence.sp

.PHONY: all ctrl flow layout loads plots generated check-generated test tool-tests kit-rules signoff typical random crossings clean

all: ctrl layout loads check-generated

# CONTROL LOGIC
ctrl: build/ctrl/cambra_ctrl.sp

build/ctrl/cambra_ctrl.sp: rtl/cambra_ctrl.sv scripts/synth_ctrl.tcl scripts/spice_supplies.tcl
	mkdir -p build/ctrl
	$(YOSYS) -q -l build/ctrl/synth.log -c scripts/synth_ctrl.tcl
	$(TCLSH) scripts/spice_supplies.tcl build/ctrl

# Place and route of the control through the kit's stock OpenROAD flow, into build/flow
flow: ctrl
	$(TCLSH) scripts/flow_ctrl.tcl

# LAYOUT
# Every script in layout/ but the shared helpers draws one block; each runs in a folder of its own
# so that no script deletes or reads another's cells.
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(filter-out layout/draw.tcl,$(wildcard layout/*.tcl)))

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p build/layout/$*
	CAMBRA_LAYOUT_DIR=build/layout/$* $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl \
	  > build/layout/$*/magic.log 2>&1 || { tail -20 build/layout/$*/magic.log; exit 1; }
	test -s build/layout/$*/$*.gds
	cp build/layout/$*/$*.gds $@

# The decoder's schematic generator and its layout read one size table
build/layout/cambra_decoder.gds: scripts/decoder_sizes.tcl

# Wire loads that benches leaving the array out take from the current extraction of the column
loads: build/loads/cambra_wires.sp

build/loads/cambra_wires.sp: build/layout/cambra_column.gds scripts/extracted_loads.tcl \
		scripts/gen_macro.tcl cells/cambra_bitcell.sp
	signoff extract signoff/column.toml cambra_column
	$(TCLSH) scripts/extracted_loads.tcl build/extracted/cambra_column.spice $@

# Layout plots for the documents, committed with their generator
plots: layout
	$(TCLSH) scripts/plot_layout.tcl
	$(TCLSH) scripts/plot_curve.tcl doc/data/access.txt doc/access_supply.png -x vdd_v \
	  -y "transistor_ns:transistors (extracted blocks),model_ns:model" -where corner=tt \
	  -title "Read access, tt, 27 C" -xlabel "VDD (V)" -ylabel "CLK to Q (ns)"
	$(TCLSH) scripts/plot_curve.tcl doc/data/leakage_ff_temperature.txt doc/retention_current.png \
	  -x temp_c -y "array_na:array (VDD and VDDA),periphery_na:periphery (VDD)" -where vret_v=0.8 \
	  -log -values -title "Retention current, ff, VDDA 0.8 V" -xlabel "Temperature (C)" \
	  -ylabel "Current (nA)"

# GENERATED NETLISTS AND BENCHES
generated:
	$(TCLSH) scripts/gen_column.tcl
	$(TCLSH) scripts/gen_decoder.tcl
	$(TCLSH) scripts/gen_macro.tcl
	$(TCLSH) scripts/gen_benches.tcl

# Regenerates in place and fails if a committed file differs from its generator's output.
check-generated: generated
	git diff --exit-code -- $(GENERATED)

# CHECKS
tool-tests:
	$(TCLSH) tests/all.tcl

# LU.b and the wide-metal spacing rules, which the kit's deck leaves out, on every drawn block
kit-rules: layout
	$(TCLSH) scripts/kit_rules.tcl build/layout/cambra_column.gds
	$(TCLSH) scripts/kit_rules.tcl build/layout/cambra_colmux.gds
	$(TCLSH) scripts/kit_rules.tcl build/layout/cambra_decoder.gds

# The block configurations run beside the macro's, with their output printed when they end.
MACRO_CONFIG := signoff/cambra.toml
BLOCK_CONFIGS := $(filter-out $(MACRO_CONFIG),$(CONFIGS))

signoff: ctrl layout loads
	@mkdir -p build/signoff-logs
	@status=0; \
	for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); rm -f build/signoff-logs/$$name.*; \
	  ( signoff run $$config > build/signoff-logs/$$name.log 2>&1; \
	    echo $$? > build/signoff-logs/$$name.status ) & \
	done; \
	echo "== signoff run $(MACRO_CONFIG)"; \
	signoff run $(MACRO_CONFIG) || status=1; \
	wait; \
	for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/signoff-logs/$$name.log; \
	  test "$$(cat build/signoff-logs/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: tool-tests kit-rules signoff

# Main job: four words in two rows, both columns of a pair, written and read back at the typical
# corner in a few CPU minutes. The write and read of all 32 words runs in make test.
SIM_CONFIG ?= signoff/cambra.toml
typical: ctrl layout
	signoff sim $(SIM_CONFIG) typical_short --corner tt --out build/typical
	$(TCLSH) scripts/typical_table.tcl build/typical/spec/typical_short/tt/run.log

# Outside CI: a seeded random sequence of writes and reads from the start state at the ten
# checkerboard points, two runs at once unless RANDOM_JOBS says more. Results in build/random.
RANDOM_JOBS ?= 2
random: ctrl layout
	signoff sim $(SIM_CONFIG) random_sequence --corner tt,ss,ff,sf,fs --at vdd=1.08,1.32 \
	  -j $(RANDOM_JOBS) --out build/random

# Outside CI: each block's shortest bench at the crossings of the specified supply and
# temperature ends, two runs at once unless CROSSINGS_JOBS says more. Results in build/crossings.
crossings: ctrl layout loads
	$(TCLSH) scripts/crossings.tcl

clean:
	rm -rf build
