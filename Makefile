# andante build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
export TMPDIR := /tmp
comma := ,

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
RTL := $(wildcard rtl/*.sv)

.PHONY: all netlists logic model synth extraction dc-inputs convert test-mode reference crossings unit-caps model-bench flow line-delays test signoff cpu-time plots clean

all: netlists logic model synth layout extraction

# leaf cells
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@

# logic in Icarus, and its co-simulation view for ngspice's d_cosim
logic: build/logic/andante_logic.vvp build/logic/andante_logic_cosim.vvp

build/logic/andante_logic.vvp: $(RTL)
	@mkdir -p build/logic
	iverilog -g2012 -s andante_logic -o $@ $(RTL)

build/logic/andante_logic_cosim.vvp: $(RTL) rtl/cosim/held_inputs.sv rtl/cosim/andante_logic_cosim.sv
	@mkdir -p build/logic
	iverilog -g2012 -s andante_logic_cosim -o $@ $(RTL) rtl/cosim/held_inputs.sv rtl/cosim/andante_logic_cosim.sv

# the real-number model around the same RTL, built by Verilator for the model bench
MODEL := model/andante_side.sv model/andante_comparator.sv model/andante_timer.sv model/andante_model.sv model/model_bench.sv
model: build/model/obj/Vmodel_bench

build/model/obj/Vmodel_bench: $(RTL) $(MODEL)
	@mkdir -p build/model
	verilator --binary --timing -O3 -j 2 -Wall -Wno-fatal --top-module model_bench -Mdir build/model/obj $(RTL) $(MODEL) > build/model/verilator.log 2>&1 || { cat build/model/verilator.log; exit 1; }
	@test -x $@

# synthesised logic, the kit cells' netlist that the power bench cuts into parts
synth: build/synth/andante_logic.json

build/synth/andante_logic.json: $(RTL) flow/synth.tcl
	@mkdir -p build/synth
	LIBERTY=$(LIBERTY) SYNTH_OUT=build/synth yosys -q -l build/synth/yosys.log -c flow/synth.tcl

# layout of the DAC array, painted by Magic into build/layout/
.PHONY: layout
layout: build/layout/dac_array.gds

build/layout/dac_array.gds: layout/dac_array.tcl
	@mkdir -p build/layout
	OUT=build/layout magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/dac_array.tcl > build/layout/magic.log 2>&1
	@grep -q '^wrote build/layout/dac_array.gds' build/layout/magic.log || { cat build/layout/magic.log; exit 1; }

# the drawn array as the macro's benches simulate it: Magic's extraction, with couplings under
# 1 fF between two lines (not the top plate) moved to VSS at both ends
extraction: build/extracted/dac_array_lumped.spice
build/extracted/dac_array_lumped.spice: build/layout/dac_array.gds flow/lump_couplings.tcl
	signoff extract signoff/dac_array.toml dac_array
	tclsh flow/lump_couplings.tcl build/extracted/dac_array.spice $@ 1 VSS TOP

# each unit's extracted capacitance to the top plate and its ratio to the mean
unit-caps: extraction
	tclsh layout/unit_caps.tcl > build/layout/unit_caps.txt
	@tail -n 5 build/layout/unit_caps.txt

# one conversion at typical: make convert VD=0.3
VD ?= 0.3
OFFSET ?= 0
convert: all
	signoff sim signoff/adc.toml single --corner tt --at vd=$(VD)

# TEST conversions of P unit 0 and N unit 0 at typical, each after its own scan, side by side
# on two cores: make test-mode OFFSET=-0.00234
test-mode: all
	signoff sim signoff/adc.toml test_mode_p test_mode_n -j 2 --corner tt --at vd=$(OFFSET)

# the dc bench at tt with the sign-off settings and with the reference settings, codes side by side
reference: all
	signoff sim signoff/reference/adc_reference.toml dc --corner tt --samples 0
	signoff sim signoff/adc.toml dc --corner tt --samples 0
	@for config in adc_reference adc; do \
	  log=build/signoff/$$config.sim.dc/spec/dc/tt/post.log; \
	  echo "== $$config"; grep '^codes: sample' $$log; \
	  [ "$$(grep -c '^codes: sample' $$log)" -eq 17 ] || { echo "reference: $$config printed no seventeen codes"; exit 1; }; \
	done

# the dc bench's inputs, from the model's transfer at each corner with its own block simulations
DC_CORNERS := tt ss_cold ff_hot
dc-inputs: all
	signoff sim signoff/adc.toml model --corner $(subst $(eval) ,$(comma),$(DC_CORNERS)) -j 3 --out build/dc_inputs/model
	tclsh benches/model/dc_inputs.tcl benches/dc_inputs.spice \
	  $(foreach corner,$(DC_CORNERS),$(corner)=build/dc_inputs/model/spec/model/$(corner)/blocks/parameters.txt)

# every block bench, the macro's single bench and its convert bench at the crossings of the
# ranges, outside CI
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_rc_low,ff_rc_high
crossings: all
	@status=0; for config in sampling comparator timer; do \
	  benches=$$(awk '/^\[\[bench\]\]/ { getline; gsub(/"/, "", $$3); print $$3 }' signoff/$$config.toml); \
	  signoff sim signoff/$$config.toml $$benches -j 4 \
	    -D corners=crossings/corners --corner $(CROSSINGS) --out build/crossings/$$config || status=1; \
	done; \
	signoff sim signoff/crossings/macro.toml single -j 4 --at vd=0.3,-0.7,1.18 --out build/crossings/macro || status=1; \
	signoff sim signoff/crossings/macro.toml convert -j 4 --corner $(CROSSINGS) --out build/crossings/convert || status=1; \
	exit $$status

# the model bench at one corner, block simulations and 20 array draws: make model-bench CORNER=tt
CORNER ?= tt
model-bench: all
	signoff sim signoff/adc.toml model --corner $(CORNER)

# the logic through the stock OpenROAD flow and its timing at the slow and fast corners,
# in build/flow
flow:
	tclsh flow/flow.tcl

# the delays of the logic's outputs in the macro benches, from the routed layout in build/flow
ROUTED = build/flow/results/sky130hd/andante_logic/base
line-delays:
	LINE_DELAYS_ODB=$(ROUTED)/6_final.odb LINE_DELAYS_SPEF=$(ROUTED)/6_final.spef \
	LINE_DELAYS_SDC=flow/andante_logic.sdc LINE_DELAYS_OUT=spice/andante_logic_delays.spice \
	openroad -threads 4 -no_init -no_splash -exit flow/line_delays.tcl

# the project's own tests
test: all
	tclsh tests/run.tcl

# every sign-off configuration, whole. The macro's runs take every core, longest first, and the
# block configurations run one after another beside them, one run at a time: the blocks hold
# about a tenth of the CPU time, so one run more than the cores costs less than cores left idle
# once the blocks are done.
CORES ?= $(shell nproc)
BLOCKS = $(filter-out adc %.limits corners macro macro_spice logic model,$(basename $(notdir $(wildcard signoff/*.toml))))
signoff: all
	@mkdir -p build
	@status=0; \
	signoff run signoff/adc.toml -j $(CORES) > build/signoff-adc.log 2>&1 & adc=$$!; \
	for name in $(BLOCKS); do \
	  signoff run signoff/$$name.toml -j 1 > build/signoff-$$name.log 2>&1 || status=1; \
	done; \
	wait $$adc || status=1; \
	for name in $(BLOCKS) adc; do \
	  echo "== build/signoff-$$name.log"; cat build/signoff-$$name.log; \
	done; \
	echo "== verdicts"; for name in $(BLOCKS) adc; do tail -n 1 build/signoff-$$name.log; done; \
	exit $$status

# doc/cpu_time.rst from the ngspice logs of the last whole `make signoff`; RUN names that run
RUN ?= the last whole sign-off run in build/signoff
cpu-time:
	tclsh flow/cpu_times.tcl build/signoff doc/cpu_time.rst "$(RUN)"

# the datasheet's plots, from a model bench run at tt and the sign-off's runs, each named:
# make plots MODEL=... MODEL_NOTE="..." SIGNOFF_RUN=build/signoff/adc POWER=... CORNERS_NOTE="..."
MODEL ?= build/signoff/adc/spec/model/tt/draws
SIGNOFF_RUN ?= build/signoff/adc
POWER ?= build/power_corners
plots:
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install --quiet matplotlib
	python3 doc/plots.py --model $(MODEL) --model-note "$(MODEL_NOTE)" --signoff $(SIGNOFF_RUN) \
	  --power $(POWER) --corners-note "$(CORNERS_NOTE)"

clean:
	rm -rf build
