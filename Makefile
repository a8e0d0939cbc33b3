PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/wasp.toml
SEQ := build/seq/wasp_seq.spice

.PHONY: all setup build layout layout-plot main test seq quad-op ddofa-loop bias-wake seq-tt events op-check offset-share cm-harmonic plan-stopband crossings flow vc-top-step vc-top-loop model-corners model-tt loop-injection clean

# set up, build and run the filter at tt with its figures and plots
all: setup main model-corners model-tt

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

build: $(SEQ)

$(SEQ): rtl/wasp_seq.sv scripts/synth_seq.tcl scripts/seq_spice.py
	mkdir -p build/seq
	TMPDIR=/tmp yosys -q -c scripts/synth_seq.tcl > build/seq/synth.log
	$(PYTHON) scripts/seq_spice.py build/seq/wasp_seq.json $(SEQ)

# the drawn leaves, each from its own script on the kit's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl $(wildcard layout/lib/*.tcl)
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	test -s $@

layout-plot: $(LAYOUTS) layout/plot.py
	for gds in $(LAYOUTS); do \
	  cell=$$(basename $$gds .gds); \
	  klayout -zz -rd gds=$$gds -rd png=doc/plots/$${cell}_layout.png -r layout/plot.py; \
	done

main: build layout
	$(PYTHON) scripts/main_job.py

test: build layout
	$(PYTHON) -m pytest -q
	signoff run $(CONFIG)
	signoff run signoff/ddofa.toml
	signoff run signoff/bias.toml
	signoff run signoff/triode_pair.toml
	signoff run signoff/banks.toml

# the sequencer's gate netlist through the kit's OpenROAD flow, with its figures and
# doc/plots/seq_layout.png from the routed GDS
FLOW_GDS := build/flow/results/sky130hd/wasp_seq/base/6_final.gds

flow: build
	$(PYTHON) benches/flow.py
	klayout -zz -rd gds=$(FLOW_GDS) -rd png=doc/plots/seq_layout.png -r layout/plot.py

# the sequencer's RTL against its cycle model, and the reset test of its gate netlist
seq: build
	$(PYTHON) benches/seq.py

# record runs outside sign-off: each runs in records/ or build/records/ beside a copy of
# records/.spiceinit, which gives ngspice the kit's start-up settings as signoff does
RECORDS := build/records
KIT_LIB := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice

# why the quad is lvt: its operating point at ss, 1.62 V, -40 C beside the standard device
quad-op:
	cd records && ngspice -b quad_op.sp

# block benches at tt: the amplifier's loops, the bias block's start-up
ddofa-loop: $(RECORDS)/ddofa_loop_tt.sp
	cd $(RECORDS) && ngspice -b ddofa_loop_tt.sp

bias-wake: $(RECORDS)/bias_wake_tt.sp
	cd $(RECORDS) && ngspice -b bias_wake_tt.sp

$(RECORDS)/%_tt.sp: records/%.sp records/.spiceinit circuits/*.sp
	mkdir -p $(RECORDS)
	cp records/.spiceinit $(RECORDS)/
	{ echo '* $* at tt'; echo '.lib $(KIT_LIB) tt'; echo '.temp 27'; echo '.param vdd=1.8'; \
	  tail -n +2 $< | sed 's#^\.include circuits/#.include $(CURDIR)/circuits/#'; } > $@

# the sequencer's gate netlist at transistor level, tt
seq-tt: build
	cd records && ngspice -b seq_tt.sp

# mode changes of the macro at tt: en glitch, en falling, power-up with en high, vc at
# the rails and a 2x overload
events: build
	$(PYTHON) records/events.py

# second harmonic of the X and output common modes at tt and ff_cold, before the X hold
# (its circuits unpacked from the commit that preceded it) and now
BEFORE_X_HOLD := 26a2345
cm-harmonic:
	rm -rf build/before && mkdir -p build/before
	git archive $(BEFORE_X_HOLD) circuits | tar -x -C build/before
	$(PYTHON) records/cm_harmonic.py --tree build/before --label before
	$(PYTHON) records/cm_harmonic.py --label now

# each corner's operating point against the end of a power-up transient
op-check:
	$(PYTHON) records/op_check.py

# each transistor group's share of the offset variance at tt, the cost of a larger area for
# the dominant group, and the folding stage's two halves behind the systematic offset
offset-share:
	$(PYTHON) records/offset_share.py

# a 20 mV input step with vc at vdd, where the first loop has its least margin
vc-top-step:
	$(PYTHON) records/vc_top_step.py

# the first loop at vc = vdd with node a free and held at ac ground, which tells the
# filter's own resonance from the amplifier's loop
vc-top-loop:
	$(PYTHON) records/vc_top_loop.py

# the stopband of the architecture's first topology, kept for the design review
plan-stopband:
	$(PYTHON) records/plan_stopband.py

# each block's shortest benches once at the corner crossings, outside ci; a crossing is a
# corner of records/crossings.toml or of the limits, with @VDD for a supply other than its own
# slow and cold is the sign-off corner ss_cold, so its figures come from the whole run
CROSSINGS ?= ff_hot@1.62 ss_cold_rclow ss_hot_rclow ff_cold_rchigh ff_hot_rchigh
CROSSING_BENCHES ?= ac stab hd3
CROSSING_DIR := build/crossings
CROSSING_RUNS := $(foreach c,$(CROSSINGS),$(foreach b,$(CROSSING_BENCHES),$(CROSSING_DIR)/$(b)_$(c).log))

# one run a bench and crossing, so that make -j runs them side by side
$(CROSSING_DIR)/%.log: build layout
	mkdir -p $(CROSSING_DIR)
	run=$*; bench=$${run%%_*}; crossing=$${run#*_}; corner=$${crossing%@*}; at=; \
	case $$crossing in *@*) at="--at vdd=$${crossing#*@}";; esac; \
	signoff sim records/crossings.toml $$bench --corner $$corner --samples 0 -j 1 \
	  $$at --out $(CROSSING_DIR)/$$run > $@.part 2>&1; mv $@.part $@

crossings: $(CROSSING_RUNS)
	printf '| Crossing | Bench | Figures (extracted DDOFA in both integrators) | Rows missed |\n|---|---|---|---|\n' > $(CROSSING_DIR)/summary.md
	for crossing in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    log=$(CROSSING_DIR)/$${bench}_$${crossing}.log; \
	    figures=$$(grep -m1 "^$$bench " $$log | cut -d: -f2-); \
	    missed=$$(grep "^row .*, missed" $$log | cut -d' ' -f2 | tr -d , | tr '\n' ' '); \
	    echo "| $$crossing | $$bench |$${figures:- no figures, see $$log} | $$missed|" >> $(CROSSING_DIR)/summary.md; \
	  done; \
	done
	cat $(CROSSING_DIR)/summary.md

# the model of errors and noise against the transistors: f0 and Q against VC at the five
# corners, and HD3 against amplitude and the noise densities at tt, each through the model
# bench in signoff sim (the extracted DDOFA), into doc/plots
model-corners: build layout
	$(PYTHON) records/model_corners.py

model-tt: build layout
	$(PYTHON) records/model_tt.py

# every loop by voltage and by double injection at every point, and their difference, at
# tt and ss_cold (extracted DDOFA), into build/loops
LOOP_CORNERS ?= tt ss_cold
loop-injection: build layout
	mkdir -p build/loops
	for corner in $(LOOP_CORNERS); do \
	  signoff sim records/loops.toml stab_record --corner $$corner --samples 0 -j 1 \
	    --out build/loops/stab_$$corner > build/loops/stab_$$corner.log 2>&1 & \
	  signoff sim records/loop_block.toml loop_record --corner $$corner --samples 0 -j 1 \
	    --out build/loops/loop_$$corner > build/loops/loop_$$corner.log 2>&1 & \
	done; wait
	for log in build/loops/*/spec/*/*/command.log; do echo "$$log"; grep "pm_" $$log; done

clean:
	rm -rf build spec
