Controller at low supply
========================

At start-up the two switches run as a cross-coupled bridge until READY rises, and the controller then takes
over at whatever VCTL the bridge has reached. At 1.2 V peak the bridge's plateau on the schematic is 0.645 V
(ff_hot) to 0.790 V (ss_cold). The adaptive loop can only move a switch-off that ends before the current's zero,
so the controller must finish a pulse there: one gate pulse per half cycle, with blanking plus the off path at
most 8 ns, since a conduction pulse lasts 10 to 13 ns.

The table gives, for each corner, the lowest VCTL at which the latch bench still met that budget, and the
stage delays at that supply. The figures come from a copy of the latch bench with VCTL swept down from 1.0 V in
25 mV steps, on the schematic with the present compensation, run once outside ``make`` and CI. Set runs from
OUT rising to GATE falling, blanking from GATE falling to OFS rising, and the off path from OUT falling after
OFS to GATE rising, each the worst of the bench's two armed half cycles.

.. list-table::
   :header-rows: 1

   * - corner
     - minimum VCTL (V)
     - bridge plateau at 1.2 V peak (V)
     - set (ns)
     - blanking (ns)
     - off path (ns)
     - blanking + off path (ns)
   * - tt
     - 0.725
     - 0.724
     - 2.15
     - 3.35
     - 4.04
     - 7.38
   * - ss_cold
     - 0.825
     - 0.790
     - 1.68
     - 3.89
     - 3.46
     - 7.35
   * - ff_hot
     - 0.625
     - 0.645
     - 2.69
     - 2.35
     - 4.49
     - 6.84
   * - ss_hot
     - 0.775
     - 0.741
     - 2.02
     - 3.68
     - 3.93
     - 7.61
   * - ff_cold
     - 0.675
     - 0.688
     - 2.12
     - 2.79
     - 4.04
     - 6.84
   * - sf
     - 0.725
     - 0.732
     - 1.97
     - 3.56
     - 4.19
     - 7.75
   * - fs
     - 0.775
     - 0.736
     - 2.17
     - 2.72
     - 3.79
     - 6.51

The minimum lies below the plateau only at ff_hot and ff_cold, level with it at tt and sf, and 35 to 40 mV
above it at ss_cold, ss_hot and fs. At the next 25 mV step down every corner fails on the 8 ns budget, with
blanking and the off path growing together as the logic enters weak inversion. READY still rises when the
reference's current is established, not at the controller's minimum: at 0.65 to 0.86 V of VCTL in the rect runs of
``signoff run signoff/vigrect.toml`` (its last rise, extracted active diode, every corner and peak) and at 0.41 to
0.60 V on the 100 us ramp of bias_start (schematic). The hand-over with hysteresis above the controller's minimum is
not built; a VCTL detector tried for it moved about three times as far over corners as the plateau
(Design failures, controller too slow below the bridge plateau). It stays listed in signoff/pending. On a field
that grows over microseconds the reference completes its start before the field does, and READY then rises below
the controller's minimum: at 0.69 to 0.72 V of VCTL with the field at 77 to 87% of its value at ss_cold, and at
0.50 to 0.57 V with 59 to 68% at ff_hot. The rectifier then stalls, near 0.7 V at ss_cold and at 0.48 V at
ff_hot, and stays there after the field is complete (``make ramp``, doc/ramp.rst; Design failures, stall on a
growing field).
