PYTHON ?= python3
CORNER ?= tt_1p20V_27C
LEVEL ?= 0.25
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LEAF_CONFIGS := $(filter-out signoff/vibsig.toml,$(CONFIGS))
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CTRL := build/ctrl
LEAVES := vibsig_dac_core vibsig_dac_rest vibsig_int1 vibsig_int2 vibsig_comp vibsig_bias
LAYOUTS := $(LEAVES:%=build/layout/%.gds)
MERGED := $(LEAVES:%=build/extracted/%_merged.spice)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
RECORDS := benches/records.toml

.PHONY: all build layout rules picture test signoff signoff-whole signoff-leaves ci wakeup-ends modulator loop sine powerup mismatch crossings trim overload plots logic clean
.DELETE_ON_ERROR:

all: build

build: $(CTRL)/vibsig_ctrl.spice $(CTRL)/vibsig_ctrl.vvp $(MERGED)
	$(PYTHON) -m compileall -q vibsig benches

# drawn leaves, their extraction by signoff, and the form that the benches simulate
# resistor segments are joined, and couplings under 0.1 fF go to ground except on the nets that
# carry the loop's signals and the bit's edges
KEEP_vibsig_dac_core := ns nw well
KEEP_vibsig_dac_rest := iout ns nw bit bitb
KEEP_vibsig_int1 := vin vout vcm
KEEP_vibsig_int2 := vin vout vcm
KEEP_vibsig_comp := inp inn
KEEP_vibsig_bias := vcm

.SECONDARY: $(LAYOUTS) $(LEAVES:%=build/extracted/%.spice)

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.py layout/draw.py
	$(KLAYOUT_PYTHON) $<

build/extracted/%.spice: build/layout/%.gds spice/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $*

build/extracted/%_merged.spice: build/extracted/%.spice vibsig/extracted.py
	$(PYTHON) -m vibsig.extracted $< --series --lump --keep $(KEEP_$*) --output $@

rules: $(LAYOUTS)
	@for gds in $(LAYOUTS); do $(PYTHON) layout/rules.py $$gds || exit 1; done

picture: $(LAYOUTS)
	$(KLAYOUT_PYTHON) layout/picture.py $(LAYOUTS)

# control logic, mapped to the kit's cells and compiled for co-simulation
$(CTRL)/vibsig_ctrl.json: rtl/vibsig_ctrl.sv rtl/vibsig_ctrl.tcl
	mkdir -p $(CTRL)
	TMPDIR=/tmp yosys -q -l $(CTRL)/yosys.log -c rtl/vibsig_ctrl.tcl -- $@

$(CTRL)/vibsig_ctrl.spice: $(CTRL)/vibsig_ctrl.json vibsig/netlist.py
	$(PYTHON) -m vibsig.netlist $< $(STDCELL)/spice/sg13g2_stdcell.spice --top vibsig_ctrl --output $@

$(CTRL)/vibsig_ctrl.vvp: rtl/vibsig_ctrl.sv
	mkdir -p $(CTRL)
	iverilog -g2012 -o $@ $<

test: build rules
	$(PYTHON) -m pytest -q tests

# the leaves' configurations run one after another on one core, beside the whole circuit's
signoff: build
	@echo "open items (signoff/pending):"; cat signoff/pending
	$(MAKE) --no-print-directory -j2 -O signoff-whole signoff-leaves

signoff-whole: build
	signoff run signoff/vibsig.toml

signoff-leaves: build
	@for config in $(LEAF_CONFIGS); do echo "signoff run $$config -j 1"; signoff run $$config -j 1 || exit 1; done

# pytest runs beside signoff, which keeps to its own folders under build/signoff
ci: build rules
	@echo "open items (signoff/pending):"; cat signoff/pending
	$(MAKE) --no-print-directory -j3 -O test signoff-whole signoff-leaves

modulator: build
	signoff sim signoff/vibsig.toml modulator --corner $(CORNER) --at level=$(LEVEL)

loop: build
	$(PYTHON) -m vibsig.loop

# recorded runs outside CI, each in a folder of its own under build/records
sine: build
	signoff sim $(RECORDS) sine --corner $(CORNER) -D run=sine-$(CORNER) --out build/records/sine-$(CORNER)

mismatch: build
	signoff sim $(RECORDS) mismatch --corner tt_1p20V_27C,ss_1p08V_m20C --at level=0.25 --samples 10 \
		-D run=mismatch --out build/records/mismatch

powerup: build
	signoff sim $(RECORDS) powerup --corner ss_1p08V_m20C --at ramp=100e-6,1e-3 -D run=powerup \
		--out build/records/powerup
	signoff sim $(RECORDS) powerup --corner ss_1p08V_m20C --at pdlow=1 -D run=powerup-pdlow \
		--out build/records/powerup-pdlow

# the trim script on the whole modulator at tt, beside the sign-off trim search at the same corner
trim: build
	signoff sim $(RECORDS) dac_trim trim --corner tt_1p20V_27C --samples 0 -j 1 -D run=trim \
		--out build/records/trim

# an input step above full scale and back, at one corner
overload: build
	signoff sim $(RECORDS) overload --corner $(CORNER) -D run=overload-$(CORNER) \
		--out build/records/overload-$(CORNER)

# the wake-up at 5 and 95 % of full scale in a longer run, and at the row's levels, at ss and ff
# a level whose run does not settle is recorded too, so the second command runs whatever the first gave
wakeup-ends: build
	-signoff sim $(RECORDS) wakeup_ends --corner ss_1p08V_m20C,ff_1p32V_85C --at level=0.05,0.95 \
		--at window=120e-6 -j 2 -D run=wakeup-ends --out build/records/wakeup-ends
	signoff sim $(RECORDS) wakeup --corner ss_1p08V_m20C,ff_1p32V_85C --at level=0.125,0.875 -j 2 \
		-D run=wakeup-rows --out build/records/wakeup-rows

# the datasheet's curves in doc/, from runs of their own in build/records/plots
plots: build
	$(PYTHON) doc/plots.py

# the control logic's bench, reset test and flow, outside signoff
logic: build
	$(PYTHON) benches/logic.py
	$(PYTHON) benches/logic_flow.py

CROSSINGS := ss_1p08V_m20C,ff_1p08V_85C,ff_1p32V_85C_passives_wcs,ss_1p08V_m20C_passives_bcs
crossings: build
	signoff sim $(RECORDS) dac_rout dac_loop int1_loop int2_loop comp_check bias_startup \
		--corner $(CROSSINGS) -D run=crossings --out build/records/crossings

clean:
	rm -rf build
