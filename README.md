# Vigrect

Vigrect is a 13.56 MHz active full-wave rectifier for battery-less NFC sensor tags, drawn at transistor level
on the SKY130 kit and simulated in ngspice. It turns the voltage of the tag's tuned secondary coil into a DC
supply for the tag, over the range of field strengths a tag sees between a reader's face and the edge of
coupling (1.2 to 1.8 V differential peak at the coil, 0 to 70 C).

A cross-coupled NMOS pair grounds the low input terminal. The high terminal is connected to the output by a
PMOS active diode: a large PMOS switch driven by a source-input cross-coupled comparator through an SR latch
and a tapered gate driver. The latch is set when the comparator sees the input rise above the output, so the
switch is held on through conduction with one pulse per half cycle. A blanking time after set, the comparator
threshold is raised by a compensating offset, so the latch resets early and the switch is already off
when the input falls below the output (switch-off response compensation). The offset is not fixed: a clocked
reader compares the input with the output a fixed delay after each switch-off, and a charge pump moves the
voltage VADJ that sets the offset, up after a late opening and down after an early one, so each active diode
finds its own switch-off point over corners, mismatch, amplitude and load. A dynamic bulk regulator holds each
switch's n-well at the higher of its input and the output, and a self-biased reference with start-up biases
the comparators. The reference's start-up stays on until a ratio of two currents on its nodes shows the core
near its operating point, so it restarts from whatever charge a collapsed output left behind, and READY rises
only then. A hand-back block between the reference and the active diodes takes READY low again for about half a
microsecond when the output stays below its level for 2 to 3 us after READY rose, so that a controller that took
over below its minimum supply starts again from the bridge. Everything runs from the rectified output.

```
  coil (EMF, L2, R2)   C2                      VOUT ──┬── RL 1 kOhm ──┐
 ACP ───────┬─────────┬──── IN  active_diode A ───────┤   CL 470 pF ──┤
            │         │     INX ◄── ACN   ▲ WELLA     │              GND
            │         │               bulk_switch A   │
            │      nlower                             └── VCTL (joins VOUT at CL)
            │         │               bulk_switch B          │
            │         │     INX ◄── ACP   ▼ WELLB    bias ── IBA, IBB, READY0 ── handback ── READY
 ACN ───────┴─────────┴──── IN  active_diode B ───────┘
 active_diode = pswitch + comparator + compensation (latch, blanking, offset control, start-up, driver)
                + reader (clocked sign of IN - VOUT after each switch-off) + pump (VADJ, the offset's state)
```

## Results

The figures below come from `signoff run signoff/vigrect.toml` on this design as CI ran it, with the active diode (switch,
comparator, compensation, reader and pump) drawn and extracted (capacitance only) in both positions and the
other blocks (nlower, bulk switches, reference, hand-back) as schematics. The EMF is set at tt for each loaded peak on the
fixed design's extraction and held at the other corners, so the measured peak differs there. The rectifier
starts from zero output in every run, and the figures are taken over the last 10 carrier cycles of a 6 us
start at 1.0 and 1.2 V peak and a 5.5 us one above, long enough for settle_us to fail; at 1.2 V peak the same
run then goes on through the restart bench's field gap.

| row | limit | worst figure (extracted) | status |
|---|---|---|---|
| main_tt: PCE at 1.5 V, tt | at least 75% | 75.23% | met |
| main: VCE at 1.5 V | at least 80% | 86.6% (ss_cold) | met |
| vce_1v2: VCE at 1.2 V | at least 80% | 79.70% (ss_cold) | missed, listed |
| pce_1v8: PCE at 1.8 V | at least 75% | 72.40% (ff_hot) | missed, listed |
| reverse_1v2: reverse charge at 1.2 V | at most 2% | 0.30% (ff_hot) | met |
| reverse_1v8: reverse charge at 1.8 V | at most 2% | 0.25% (ff_hot) | met |
| startup_1v2: t90 at 1.2 V | at most 10 us | 1.66 us (ss_cold) | met |
| controller_power at 1.5 V, tt | at most 400 uW | 370 uW | met |
| comparator_offset, 20 samples at tt | within 15 mV | -5.3 to +8.1 mV | met |
| comparator_offset_drawn, 20 samples at tt (signoff/active_diode.toml) | within 15 mV | 8.06 mV | met |
| model_agreement: model minus transistor PCE at 1.2 and 1.8 V (model bench, against the rect run at the same point) | at most 3 points | 0.04 to 1.53 points (1.53 at tt, 1.2 V) | met |
| model_offsets: model PCE with each sample's offsets, 20 samples, tt, 1.5 V | at least 72% | 76.19% | met |
| project: model_pce_tt, model PCE at 1.5 V, tt, no mismatch | at least 75% | 76.23% | met |
| project: model_offsets_reverse, model reverse charge, 20 samples, tt, 1.5 V | at most 2% | 0.0021% | met |
| project: model_offsets_reverse_ss, the same at ss_cold, 1.2 V | at most 2% | 0.34% (sample 4) | met |
| project: reader_offset, both readers of each of 20 samples, tt, 1.5 V (model_offsets) | within 15 mV | -4.5 to +12.5 mV | met |
| vce_1v8_stretch | at least 90% | 89.5% (ss_cold) | missed (stretch) |
| operation_1v0_stretch | at least 80% at 1.0 V, tt | no figure: output not steady (0.58 to 0.61 V) | missed (stretch) |
| project: lead_window, lead at 1.2 and 1.8 V | 0.3 to 1.5 ns | -1.05 ns (ss_cold, 1.2 V) to 3.01 ns (tt, 1.8 V) | missed, listed |
| project: settle, READY to the last unsettled pulse | at most 3 us | 4.93 us (ff_hot, 1.8 V) | missed, listed |
| project: first_opening, largest IN - VOUT after an opening, first 40 pulses | at most 300 mV | 103.6 mV (ff_hot, 1.8 V) | met |
| project: largest device voltage | at most 1.95 V | 1.919 V (ss_cold, 1.8 V) | met |
| project: pulses per half cycle | exactly 1 | 1 at every corner and peak from 1.2 V | met |
| project: measured peak within 2% at tt | 1.0, 1.2, 1.5, 1.8 V | 1.191 and 1.474 V met, 1.761 V missed; no figure at 1.0 V (output not steady) | listed at 1.0 and 1.8 V |
| project: latch_pulses and latch_startup (latch bench) | one pulse a half cycle; none while READY is low | 1 and 0 at every corner | met |
| project: latch_blanking | 1.5 to 3 ns | 1.30 (ff_hot) to 3.83 ns (ss_cold) | missed, listed |
| project: latch_set_delay | at most 1.5 ns | 1.11 ns (ss_cold) | met |
| project: latch_reset_delay | at most 2.0 ns | 2.47 ns (ss_cold) | missed, listed |
| project: loop_step_late and loop_step_early, signed Vc step after a forced opening (loop bench) | above +0.1 and below -0.1 mV | +0.92 and -1.82 mV (ss_cold) | met |
| project: loop_hold, VADJ drift in 10 us without pulses, ff_hot (hold bench) | at most 1 fine step | 1.08 steps | missed, listed |
| project: stall_vce, from 0.99 V with the tank empty, ss_cold, 1.2 V (stall bench) | at least 80% | 79.74% (VOUT 0.996 V, after the hand-back) | missed, listed |
| project: stall_steady | steady | steady | met |
| project: restart_startup, after a 2.5 us field gap that empties the output, 1.2 V (restart bench) | at most 10 us from the return | 1.90 us (ss_cold) | met |
| project: restart_vce, 10.5 us after the return, 1.2 V | at least 80% | 79.76% (ss_cold; 81.3% tt, 83.1% ff_hot) | missed, listed |
| project: restart_reverse, 10.5 us after the return, 1.2 V | at most 2% | 0.30% (ff_hot) | met |
| bias_startup: reference within 10% of its final current after the output's ramp (schematic) | at most 2 us | 0.77 us (tt) | met |
| project: reference current and READY (schematic) | 2 to 10 uA, READY above 0.5 V | 3.74 to 5.71 uA, READY 0.79 V (after the field gap) | met |
| project: bias_ready_current, reference current as READY rises, both steps (schematic) | at least 2 uA | 5.20 uA (ss_cold) | met |
| project: handback_level, VCTL below which the hand-back runs (handback bench, schematic) | 0.6 to 0.95 V | 0.79 (ff_hot) to 0.89 V (ss_cold) | met |

The rect bench at each corner and peak (extracted active diode, `signoff run`):

| figure | tt 1.2 V | tt 1.5 V | tt 1.8 V | ss_cold 1.2 V | ss_cold 1.5 V | ss_cold 1.8 V | ff_hot 1.2 V | ff_hot 1.5 V | ff_hot 1.8 V |
|---|---|---|---|---|---|---|---|---|---|
| measured input peak (V) | 1.191 | 1.474 | 1.761 | 1.249 | 1.518 | 1.803 | 1.116 | 1.401 | 1.679 |
| VCE (%) | 81.4 | 87.6 | 90.2 | 79.70 | 86.6 | 89.5 | 83.1 | 88.6 | 91.1 |
| PCE (%) | 72.0 | 75.2 | 76.1 | 73.8 | 76.6 | 77.3 | 68.6 | 71.4 | 72.4 |
| reverse charge (%) | 0.002 | 0.002 | 0.002 | 0.010 | 0.000 | 0.000 | 0.30 | 0.27 | 0.25 |
| t90 (us) | 1.43 | 1.36 | 1.32 | 1.66 | 1.36 | 1.29 | 1.43 | 1.36 | 1.32 |
| controller power (uW) | 194 | 370 | 590 | 169 | 337 | 546 | 232 | 434 | 679 |
| largest device voltage (V) | 1.368 | 1.542 | 1.891 | 1.711 | 1.793 | 1.919 | 1.326 | 1.477 | 1.850 |
| input overshoot (mV) | 249 | 223 | 224 | 282 | 245 | 241 | 214 | 199 | 200 |
| switch-off lead, window (ns) | 2.48 to 2.55 | 1.54 to 2.72 | 1.01 to 3.01 | -1.05 to -0.00 | 1.83 to 2.76 | 1.44 to 2.91 | 2.26 to 2.74 | 1.03 to 2.68 | 0.58 to 2.68 |
| settle (us) | 2.67 | 4.83 | 4.92 | 4.64 | 4.78 | 4.90 | 3.95 | 4.81 | 4.93 |
| first opening (mV) | 35 | 75 | 95 | -27 | 83 | 89 | 58 | 66 | 104 |

At tt and 1.0 V peak the run gives no figure: READY rises at 1.3 us with VCTL at 0.70 V, below the
controller's minimum supply, the output falls to about 0.55 V, and the hand-back gives the switches back to the
bridge every 2 us or so, so the output swings between the bridge's 0.68 to 0.70 V and the stalled controller,
and the last 10 cycles (0.609 V) and the 10 before (0.576 V) differ by more than the steady-state check allows.

On a field that grows from zero over 8 or 16 us to the 1.2 V setting (`make ramp`, outside CI, doc/ramp.rst,
extracted active diode) READY rises before the field is complete and below the controller's minimum supply, and
the controller stalls until the hand-back gives the switches back to the bridge; every run then reaches the
stepped start's operating point. Over the last 10 cycles, 10.5 us after the field is complete, reverse charge is
at most 0.30% (ff_hot) with one pulse per half cycle at every corner, and VCE is 79.77 to 79.79% at ss_cold,
81.30% at tt and 83.12% at ff_hot; ramp_vce is listed beside vce_1v2 in signoff/pending (Design failures, stall on a
growing field).

The adaptive loop removes the reverse charge at ss_cold and 1.2 V peak (4.96% with the fixed sink, 0.01% now)
but costs efficiency: the reader and pump add about 30 uW to each active diode's controller at 1.8 V, and the
drawn reader's sample delay makes the loop settle with the switch-off 1 to 3 ns early from tt upwards, so PCE at
ff_hot and 1.8 V falls from 75.5% to 72.85%, and to 72.40% with the hand-back, which draws about 19 uW there in
a block run (Design failures, sample delay on the early side; stall on a growing field). At ss_cold the loop is
still climbing at the end of the run, held back by the comparator's Vc range and the pump's small UP step at
low VCTL. The controller's minimum supply, the hand-over and the hand-back are in doc/low_supply.rst. The mismatch
runs (doc/mismatch.rst, doc/mismatch_drawn.rst) and the corner crossings of the rect, offset and bias_start
benches (doc/crossings_rect.rst, doc/crossings_offset.rst, doc/crossings_bias.rst) were made on the fixed sink and
have not been run on this design; the handback bench was run at the crossings on this design alone
(doc/crossings_handback.rst, its part of `make crossings`). The delay budget of the switching path is in doc/timing.rst, also from
the fixed sink.

What is not met or not built yet is listed, with its figure and reason, in `signoff/pending`. The design's
failures and fixes are in doc/failures.rst, and the plan's review in doc/design_review.rst.

## Model

vigrect/model.py is a time-domain model of the rectifier: the coil and C2 as the source, the switches and the
NMOS pair as resistances against their gate drive, the load, and each active diode's controller as a set
threshold, an on delay against the input slope, a blanking time, a reset threshold and an off delay against
the slope, with the controller's current against VOUT and the off switch's leakage. scipy's solve_ivp
integrates it with events at the switch edges, and its waveforms go through the same measurement code as the
transistor runs. Its parameters come from block runs inside the bench runs, at their corner, on the extracted
active diode: a DC sweep of the switch and the NMOS pair (vigrect/devices.py), and one
transient of two active diodes that reads both comparators' offsets on the offset bench's slow ramps, the gate
edges on fast ramps, blanking and the supply charge per pulse (vigrect/controller.py), with VADJ held at its
preset. The adaptive loop is a state of each side in the model: a time after each switch-off the model reads
the sign of IN - VOUT against the reader's offset and moves VADJ by one fine or coarse step, and VADJ shifts the
reset threshold by a slope in V/V. Steps, sample delay, reader offset and that slope come from a block run of
the same pair with forced late and early openings and one with VADJ forced (vigrect/loop.py). A mismatch
sample of model_offsets runs only what mismatch moves: one transient of the pair, VADJ forced to IB, that reads both comparators'
set and reset thresholds on the same slow ramps and both readers' offsets on the forced-opening ladder. It takes
everything else from the point's parameters without mismatch, which the first run of the point makes once in a
signoff run and the others read, and its switching thresholds move with its set and reset thresholds, so that
its delays are the nominal ones.

| bench | what it runs | prints |
|---|---|---|
| model | block runs, the model, a `.noise` run of the comparator at its switch-off trip point, and the PCE of the rect run at the same point of the same signoff run; run alone, the whole rectifier on transistors from an output charged 10% above the model's level, judged steady at 3 us or else on one run to 5 us at 4 and 5 us | pce_error_pp, pce_model_pct, pce_transistor_pct, jitter_ps_estimate |
| model_offsets | the point's parameters without mismatch, and in a mismatch sample the run of what mismatch moves; then the model with that sample's two comparators and two readers | pce_pct, reverse_pct, vce_pct, reader_offset_mv |
| latch | one extracted active diode walked through start-up, arming, set, blanking, reset and lock, at VCTL 1.0 and 1.6 V, VADJ held at its preset | pulses per half cycle, start-up pulses, blanking, OUT-to-GATE delays |
| loop | the extracted pair with forced late and early openings at VCTL 1.0 and 1.6 V, and Vc read at forced VADJ | step_late_mv and step_early_mv (signed Vc steps), coarse steps, sample_ns |
| hold | the same forced openings, each level followed by 10 us without pulses after an early reading (ff_hot, the row's corner) | drift_steps |
| stall | the whole rectifier at ss_cold from an output charged to 0.99 V with the tank empty, for 10 us, so that a stall below the hand-back level is handed back and read again | vce_pct, steady |
| handback | the reference and the hand-back block alone, VCTL held at 1.1 V for 3 us and then falling at 10 mV/us, the inputs as ideal half waves 0.1 V above VCTL | level_v, timer_us, handback_us, held_to_v |
| restart | the whole rectifier from zero output for 6 us, the field taken away for 2.5 us with 50 ns edges (the output falls to about 5 mV), and back for 10.5 us: in a signoff run this is the rect run at 1.2 V peak, which goes on through the gap and reads its own rows up to the field's end | t90_us from the return to 90% of the plain start's output, and vce_pct, pce_pct and reverse_pct over the last 10 cycles |

Every transient runs at a relative tolerance of 1e-3, ngspice's default where a deck sets none: the rect deck, the decks built on it (stall, restart and the
model's own transistor runs), the model's block runs and the loop and hold benches (Design failures, CI past its
time limit). The jitter figure is an estimate: ngspice has no periodic noise analysis, so it is the comparator's integrated
input noise from `.noise` divided by the input slope at switch-off. `make sweep` runs the model over amplitude,
and over load and carrier (coil retuned) at a 1.5 V loaded peak, at the three corners, into build/sweep (CSV files and
their curves); it has not been run on the design with the adaptive loop. `make plots` draws the datasheet's curves and
writes its electrical table from the last `make test` (doc/datasheet.rst).

## Layout

The active diode is drawn by layout/active_diode.py (gdstk) from one cell each for the switch, the comparator, the
compensation block, the reader and the pump, with the primitives in layout/kit.py and the two-row channel
router in layout/channel.py. It measures 536.4 x 70.3 um (37716 um² by signoff's figure), passes the kit's KLayout
deck and Magic's full rules with no error, and matches its schematic in LVS. From left to right: the comparator
(its input pair in one row, dummy, MA11, MB11, MA12, MB11, MA11, dummy, with the loads matched the same way, and
the 20 x 20 um MIM of GA), the compensation block (pfets in one n-well row at VCTL, nfets below, the start-up
device in its own n-well at GATE), the 1000 um switch in its n-well at WELL, the reader (its standard-Vt input
pair as dummy, M1A, M2A, M2B, M1B, dummy in a ring of its own, the 60 um sample resistor along its top edge) and
the pump (the 31 x 31 um VADJ capacitor over its devices). The 500 um resistor of the pump's transfer delay runs
straight along the top and sets the block's width. LATE, EARLY and COARSE join the reader to the pump on short
met3 straps; the other nets run on met3 trunks above the cells. `make plots` draws doc/layout.png from the built
GDS.

![layout](doc/layout.png)

## Use

Two commands do all the set-up on a fresh machine that has ngspice, the SKY130 kit under `$PDK_ROOT` and the
sign-off tool `signoff` on its path:

```
make setup sim      # the rectifier at tt and 1.5 V peak, printing its figures
make setup test     # tables, layout, pytest, signoff run on each configuration in signoff/, pending list
```

`make layout` writes build/gds/active_diode.gds. Outside CI, `make mismatch` runs the whole rectifier with 20
mismatch samples at tt and ss_cold on the schematic and `make mismatch_drawn` the same on the extracted active
diode, `make sweep` runs the model over amplitude, load and carrier, `make crossings` runs the benches at the corner crossings, `make ramp`
runs the rectifier on a field that grows over 8 and 16 us at the three corners into doc/ramp.rst, and `make delays`
writes the delay budget of the switching path into doc/timing.rst.

`make tables` sweeps the gm/ID, switch and inverter-delay tables from the kit into `build/tables/`, which the
device sizes in `circuit/` were chosen from. `make emf` finds the EMF that gives each loaded peak at tt and
rewrites `benches/emf.spice` (5 to 15 minutes on four cores). Both tools run ngspice directly, without the settings that
the benches get under `signoff` (`ngbehavior=hsa`, one thread), so the EMF is found under other simulator
settings than the rect bench uses; the measured peaks in CI are 1.0 to 2.2% below their settings (1.191, 1.474 and
1.761 V at tt), so emf_1v8 misses its 2% by 3 mV and is listed, and the search has not been run again under the
benches' settings.

## Sign-off

The project needs `signoff`, its sign-off tool (`signoff help`). It runs the benches in
`benches/` at the corners and rows locked in `signoff/vigrect.limits.toml`, plus the project's own rows in
`signoff/vigrect.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`, which is the one list of what is not met or
not built yet; `make test` prints it.

CI runs `make setup test` through .ci/run, which prints its own CPU time at the end. The last run, on a clean
clone with an empty HOME, alone on 8 cores, took 51 minutes (3055 s), with 319.5 CPU-minutes of user time and 2.0 of
system time. One rect run at tt and 1.5 V peak alone took 5.1 CPU-minutes on the same host after it (304 s user,
2 s system, 305 s wall), so the run came to about 63 rect-run units. CI thus fits its 120 minutes on this host with
8 cores, and stays past the budget of 25 rect-run units; a host with 2 cores, or one three times slower, would run
past 120 minutes (Design failures, CI past its time limit). The three rect runs at 1.2 V peak, which carry the
restart bench's field gap, the 40 model_offsets samples, the seven other rect runs and the 10 us stall run are most
of it. In that run the vigrect spec check took 43 minutes and its four planted faults 250 s, and the faults check
of signoff/active_diode.toml 95 s. That run ended with SIGNOFF PASS for signoff/active_diode.toml and SIGNOFF OPEN
for signoff/vigrect.toml, every failure on signoff/pending; the run before it, on the same design with emf_1v8 not
yet listed, printed the same figures, and ended with SIGNOFF FAIL on that row alone.

The planted faults are patches in tests/faults/ that `signoff run` applies to a copy of the project; each is
a deliberate test bug, and the run must see it fail the row named. In the last run:

| fault | what it changes | caught by |
|---|---|---|
| comparator_input_width (signoff/active_diode.toml) | comparator input device MB11 32 um wide, in schematic and layout script | comparator_offset_drawn: 46.7 to 59.8 mV over the 20 samples |
| layout_input_finger (signoff/active_diode.toml) | the right half of MA11 drawn as one finger, in the layout script alone | LVS: W=16 in the schematic, 12 in the layout |
| bias_startup_gate | the start-up's pull-down (MSI) gate on GND | bias_startup: 7.5 to 10 us, the current below 0.01 uA |
| latch_arm_uncleared | the arming latch left uncleared by ON, in schematic and layout script | latch_pulses: 2 to 3 a half cycle |
| switch_width | the switch 100 um wide instead of 1000, in schematic and layout script | model_pce_tt: model PCE 64.7% |
| reader_inputs_swapped | the reader's input pair on swapped inputs, in schematic and layout script | loop_step_late: -2.7 to -6.1 mV |

## Layout of the project

| folder | contents |
|---|---|
| circuit/ | one SPICE subcircuit a block |
| layout/ | the gdstk layout of the active diode and its channel router |
| benches/ | ngspice testbenches, the coil fixture and the generated EMF table |
| vigrect/ | measurement code, the command benches, the model and its block runs |
| tools/ | table sweep, EMF search, run tables, delay budget, datasheet plots and electrical table |
| tests/ | pytest tests of the measurement code; inputs written here in tests/cases/ |
| signoff/ | sign-off configurations (the rectifier, the drawn active diode), locked limits, the pending list, and in extra/ the configurations run outside CI (corner crossings, model sweep, growing field) |
| doc/ | design review, design failures, plots |
