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

RESULTS_TABLE

## Use

Two commands do all the set-up on a fresh machine that has ngspice, the SKY130 kit under `$PDK_ROOT` and the
sign-off tool `signoff` on its path:

```
make setup sim      # the rectifier at tt and 1.5 V peak, printing its figures
make setup test     # pytest, signoff run on each configuration in signoff/, and the pending list
```

`make tables` sweeps the gm/ID, switch and inverter-delay tables from the kit into `build/tables/`, which the
device sizes in `circuit/` were chosen from. `make emf` finds the EMF that gives each loaded peak at tt and
rewrites `benches/emf.spice` (about 15 minutes).

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace (`signoff help`). It runs the benches in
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
