# Vigrect: build, simulate and sign off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup tables emf sim layout plots delays mismatch mismatch_drawn crossings sweep ramp test signoff pending clean

all: tables

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

tables:
	$(PYTHON) tools/tables.py --out build/tables --png doc/gmid.png

# slow (20 to 40 minutes on 4 cores): run after any circuit change that moves the input peak
emf: layout
	$(SIGNOFF) extract signoff/active_diode.toml active_diode
	$(PYTHON) tools/emf.py --out build/emf --write benches/emf.spice

layout:
	$(PYTHON) layout/active_diode.py --out build/gds/active_diode.gds

# the rectifier at tt and 1.5 V peak on the extracted active diode, printing its figures
sim: layout
	$(SIGNOFF) sim signoff/vigrect.toml rect --corner tt --at vpk=1.5 --out build/sim

# the datasheet's pictures and electrical table in doc/: the layout from the built GDS, the rest from
# the runs of the last `make test` (build/signoff)
plots: layout
	$(PYTHON) tools/layoutplot.py build/gds/active_diode.gds --cell active_diode --out doc/layout.png
	$(PYTHON) tools/plots.py --runs build/signoff/vigrect --out doc
	$(PYTHON) tools/electrical.py --runs build/signoff/vigrect --report build/signoff/active_diode/report.json \
		--out doc/electrical.rst

# the delay budget in doc/, from rect runs on the drawn block at VCTL about 1.0 and 1.6 V. At 1.0 V
# peak (VCTL 0.8 V) the controller does not take over, so there is no pulse to time.
delays: layout
	rm -rf build/delays
	-$(SIGNOFF) sim signoff/vigrect.toml rect --at vpk=1.2,1.8 --out build/delays
	$(PYTHON) tools/delays.py build/delays/spec/rect/tt_vpk_1.2 build/delays/spec/rect/tt_vpk_1.8 \
		build/delays/spec/rect/ss_cold_vpk_1.2 build/delays/spec/rect/ss_cold_vpk_1.8 \
		build/delays/spec/rect/ff_hot_vpk_1.2 build/delays/spec/rect/ff_hot_vpk_1.8 --out doc/timing.rst \
		--intro "Stage delays of active diode A in the rect bench on the extracted active diode (make delays, the same runs as the rect rows of signoff run). The set path runs from IN crossing VOUT to GATE falling through VCTL/2, the reset path from OUT falling to GATE rising through VCTL/2, and blanking from GATE falling to OFS rising. At 1.0 V peak (VCTL about 0.8 V) the controller does not take over, so there is no pulse to time."

# outside CI: the whole rectifier with 20 fixed-seed mismatch samples at tt and ss_cold, 1.2 V peak
# (about 100 CPU-minutes). signoff sim exits non-zero when a row is missed, which is recorded, not a stop.
mismatch:
	rm -rf build/mismatch
	-$(SIGNOFF) sim signoff/vigrect.toml rect --schematic --corner tt --at vpk=1.2 --samples 20 --out build/mismatch/tt
	-$(SIGNOFF) sim signoff/vigrect.toml rect --schematic --corner ss_cold --at vpk=1.2 --samples 20 --out build/mismatch/ss_cold
	$(PYTHON) tools/runtable.py build/mismatch/tt build/mismatch/ss_cold --bench rect --summary \
		--figures reverse_pct,lead_ns,vce_pct,pce_pct,pulses_per_half_cycle --out doc/mismatch.rst \
		--title "Whole-rectifier mismatch" \
		--intro "The rect bench on the schematic (no wire loads, since the drawn block carries its own), 20 fixed-seed mismatch samples at tt and at ss_cold, 1.2 V peak (make mismatch). The first run of each set is the nominal one. The schematic switches off about 3 ns earlier at ss_cold than the extracted block, which misses the reverse-charge row there without mismatch (signoff/pending)."

# outside CI: the same on the extracted active diode, the transistor check of the model's
# model_offsets_reverse_ss row (about 100 CPU-minutes)
mismatch_drawn: layout
	rm -rf build/mismatch_drawn
	-$(SIGNOFF) sim signoff/vigrect.toml rect --corner tt --at vpk=1.2 --samples 20 --out build/mismatch_drawn/tt
	-$(SIGNOFF) sim signoff/vigrect.toml rect --corner ss_cold --at vpk=1.2 --samples 20 --out build/mismatch_drawn/ss_cold
	$(PYTHON) tools/runtable.py build/mismatch_drawn/tt build/mismatch_drawn/ss_cold --bench rect --summary \
		--figures reverse_pct,lead_ns,vce_pct,pce_pct,pulses_per_half_cycle --out doc/mismatch_drawn.rst \
		--title "Whole-rectifier mismatch, extracted active diode" \
		--intro "The rect bench with the active diode drawn and extracted (capacitance only) in both positions, 20 fixed-seed mismatch samples at tt and at ss_cold, 1.2 V peak (make mismatch_drawn). The first run of each set is the nominal one. This is the transistor check of the model's reverse charge with the comparators' offsets at ss_cold (model_offsets_reverse_ss)."

# outside CI: each block's shortest bench at the corner crossings (about 40 CPU-minutes)
crossings:
	rm -rf build/crossings
	-$(SIGNOFF) sim signoff/extra/crossings.toml rect --at vpk=1.2,1.8 --out build/crossings/rect
	-$(SIGNOFF) sim signoff/extra/crossings.toml offset bias_start handback --out build/crossings/blocks
	$(PYTHON) tools/runtable.py build/crossings/rect --bench rect \
		--figures vce_pct,pce_pct,reverse_pct,lead_ns,controller_uw,max_device_v,pulses_per_half_cycle \
		--out doc/crossings_rect.rst --title "Corner crossings: whole rectifier" \
		--intro "The rect bench on the schematic at the corner crossings of signoff/extra/crossings.toml (make crossings)."
	$(PYTHON) tools/runtable.py build/crossings/blocks --bench offset --figures offset_mv,offset_reset_mv,vc_mv \
		--out doc/crossings_offset.rst --title "Corner crossings: comparator offset" \
		--intro "The offset bench on the schematic, no mismatch, at the corner crossings (make crossings)."
	$(PYTHON) tools/runtable.py build/crossings/blocks --bench bias_start --figures t_start_us,iref_ua,ready_v,ready_iref_ua \
		--out doc/crossings_bias.rst --title "Corner crossings: bias reference start-up" \
		--intro "The bias_start bench on the schematic at the corner crossings (make crossings)."
	$(PYTHON) tools/runtable.py build/crossings/blocks --bench handback --figures level_v,timer_us,handback_us,held_to_v \
		--out doc/crossings_handback.rst --title "Corner crossings: hand-back" \
		--intro "The handback bench on the schematic at the corner crossings (make crossings)."

# outside CI: the model over amplitude, load and carrier at the three corners, with its
# parameters from block runs on the drawn block (CSV and the curves in build/sweep)
sweep: layout
	rm -rf build/sweep build/sweep_runs
	-$(SIGNOFF) sim signoff/extra/sweep.toml sweep --out build/sweep_runs
	$(PYTHON) tools/plots.py --sweep build/sweep --out build/sweep

# outside CI: the rect deck with the field growing over 8 and 16 us, at the three corners, on the
# extracted active diode (signoff/extra/ramp.toml; about 300 CPU-minutes). signoff sim exits non-zero
# when a row is missed, which is recorded, not a stop.
ramp: layout
	rm -rf build/ramp
	-$(SIGNOFF) sim signoff/extra/ramp.toml ramp --out build/ramp
	$(PYTHON) tools/runtable.py build/ramp --bench ramp \
		--figures reverse_pct,pulses_per_half_cycle,vce_pct,pce_pct,vout_v,ready_us,ready_vctl_v,ready_field_pct \
		--out doc/ramp.rst --title "Growing field" \
		--intro "The rect bench with the EMF of the 1.2 V setting multiplied by min(t / T, 1) for T of 8 and 16 us, from zero output, read over the last 10 cycles 10.5 us after the field is complete, with the active diode drawn and extracted (capacitance only) in both positions (make ramp)."

test: tables layout
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@$(MAKE) --no-print-directory pending

signoff:
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

pending:
	@echo "== signoff/pending: not met or not built yet"
	@cat signoff/pending

clean:
	rm -rf build
