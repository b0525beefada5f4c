# Vigrect

Vigrect is a 13.56 MHz active full-wave rectifier for battery-less NFC sensor tags, drawn at transistor level
on the SKY130 kit and simulated in ngspice. It turns the voltage of the tag's tuned secondary coil into a DC
supply for the tag, over the range of field strengths a tag sees between a reader's face and the edge of
coupling (1.2 to 1.8 V differential peak at the coil, 0 to 70 C).

A cross-coupled NMOS pair grounds the low input terminal. The high terminal is connected to the output by a
PMOS active diode: a large PMOS switch driven by a source-input cross-coupled comparator through an SR latch
and a tapered gate driver. The latch is set when the comparator sees the input rise above the output, so the
switch is held on through conduction with one pulse per half cycle. A blanking time after set, the comparator
threshold is raised by a small compensating offset, so the latch resets early and the switch is already off
when the input falls below the output (switch-off response compensation). A dynamic bulk regulator holds each
switch's n-well at the higher of its input and the output, and a self-biased reference with start-up biases
the comparators. Everything runs from the rectified output.

```
  coil (EMF, L2, R2)   C2                      VOUT ──┬── RL 1 kOhm ──┐
 ACP ───────┬─────────┬──── IN  active_diode A ───────┤   CL 470 pF ──┤
            │         │     INX ◄── ACN   ▲ WELLA     │              GND
            │         │               bulk_switch A   │
            │      nlower                             └── VCTL (joins VOUT at CL)
            │         │               bulk_switch B          │
            │         │     INX ◄── ACP   ▼ WELLB         bias ── IBA, IBB, READY
 ACN ───────┴─────────┴──── IN  active_diode B ───────┘
 active_diode = pswitch + comparator + compensation (latch, blanking, offset control, start-up, driver)
```

## Results

Every figure below comes from the schematic (transistor netlists with estimated wire loads, no layout), from
`signoff run signoff/vigrect.toml` at the corner and loaded input peak named. The EMF is set at tt for each
peak and held at the other corners, so the measured peak differs there. The rectifier starts from zero output
in every run, and the figures are taken over the last 10 carrier cycles of an 8 us transient.

| row | limit | worst figure | status |
|---|---|---|---|
| main_tt: PCE at 1.5 V, tt | at least 75% | 78.5% | met |
| main: VCE at 1.5 V | at least 80% | 89.8% (ss_cold) | met |
| vce_1v2: VCE at 1.2 V | at least 80% | 85.3% (ss_cold) | met |
| pce_1v8: PCE at 1.8 V | at least 75% | 75.8% (ff_hot) | met |
| reverse_1v2, reverse_1v8: reverse charge | at most 2% | 1.00% (ss_cold, 1.2 V) | met |
| startup_1v2: t90 at 1.2 V | at most 10 us | 1.73 us (ss_cold) | met |
| controller_power at 1.5 V, tt | at most 400 uW | 348 uW | met |
| comparator_offset, 20 samples at tt | within 15 mV | -5.6 to +5.3 mV in 17 samples; 3 give no reading | pending |
| bias_startup | at most 2 us | 0.60 us (ss_cold), reference 4.36 to 5.71 uA | met |
| vce_1v8_stretch | at least 90% | 91.8% (ss_cold) | met (stretch) |
| operation_1v0_stretch | at least 80% at 1.0 V, tt | 76.4% (the controller drops out near 1.03 V) | missed (stretch) |
| model_agreement, model_offsets | | the model is not built yet | pending |
| project: measured peak within 2% at tt | 1.0, 1.2, 1.5, 1.8 V | 1.202, 1.504, 1.805 V met; 1.029 V at 1.0 V | pending at 1.0 V |
| project: largest device voltage at 1.2 and 1.8 V | at most 1.95 V | 1.949 V (ss_cold, 1.8 V) | met |
| project: pulses per half cycle | exactly 1 | 1 at every corner and peak | met |

The rect bench at each corner and peak (schematic, `signoff run`):

| figure | tt 1.2 V | tt 1.5 V | tt 1.8 V | ss_cold 1.2 V | ss_cold 1.5 V | ss_cold 1.8 V | ff_hot 1.2 V | ff_hot 1.5 V | ff_hot 1.8 V | tt 1.0 V |
|---|---|---|---|---|---|---|---|---|---|---|
| measured input peak (V) | 1.202 | 1.504 | 1.805 | 1.243 | 1.542 | 1.845 | 1.139 | 1.435 | 1.725 | 1.029 |
| VCE (%) | 86.8 | 90.4 | 92.3 | 85.3 | 89.8 | 91.8 | 87.9 | 91.5 | 93.5 | 76.4 |
| PCE (%) | 77.1 | 78.5 | 78.8 | 78.4 | 80.2 | 80.3 | 73.4 | 75.2 | 75.8 | 70.1 |
| reverse charge (%) | 0.002 | 0.002 | 0.002 | 1.004 | 0.000 | 0.000 | 0.301 | 0.273 | 0.256 | 11.230 |
| t90 (us) | 1.54 | 1.40 | 1.36 | 1.73 | 1.43 | 1.36 | 1.47 | 1.40 | 1.32 | 2.21 |
| controller power (uW) | 186 | 348 | 558 | 158 | 311 | 508 | 226 | 404 | 633 | 88 |
| largest device voltage (V) | 1.309 | 1.589 | 1.915 | 1.673 | 1.731 | 1.949 | 1.170 | 1.506 | 1.818 | 1.254 |
| pulses per half cycle | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| input overshoot (mV) | 187 | 184 | 190 | 211 | 198 | 203 | 164 | 162 | 162 | 261 |
| switch-off lead (ns) | 0.52 | 1.31 | 1.31 | -1.59 | 0.23 | -0.29 | 1.39 | 2.19 | 2.42 | -4.68 |
| ripple (mV) | 69 | 91 | 113 | 70 | 90 | 111 | 69 | 92 | 115 | 60 |

What is not met or not built yet is listed, with its figure and reason, in `signoff/pending`. The design's
failures and fixes are in doc/failures.rst, and the plan's review in doc/design_review.rst.

## Use

Two commands do all the set-up on a fresh machine that has ngspice, the SKY130 kit under `$PDK_ROOT` and the
sign-off tool `signoff` on its path:

```
make setup sim      # the rectifier at tt and 1.5 V peak, printing its figures
make setup test     # pytest, signoff run on each configuration in signoff/, and the pending list
```

`make tables` sweeps the gm/ID, switch and inverter-delay tables from the kit into `build/tables/`, which the
device sizes in `circuit/` were chosen from. `make emf` finds the EMF that gives each loaded peak at tt and
rewrites `benches/emf.spice` (5 to 15 minutes on four cores).

## Sign-off

The project needs `signoff`, its sign-off tool (`signoff help`). It runs the benches in
`benches/` at the corners and rows locked in `signoff/vigrect.limits.toml`, plus the project's own rows in
`signoff/vigrect.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`, which is the one list of what is not met or
not built yet; `make test` prints it.

## Layout of the project

| folder | contents |
|---|---|
| circuit/ | one SPICE subcircuit a block |
| benches/ | ngspice testbenches, the coil fixture and the generated EMF table |
| vigrect/ | measurement code used by the benches' post scripts |
| tools/ | table sweep, EMF search and save-list generator |
| tests/ | pytest tests of the measurement code; inputs written here in tests/cases/ |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review, design failures, plots |
