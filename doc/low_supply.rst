Controller at low supply
========================

At start-up the two switches run as a cross-coupled bridge until READY rises, and the controller then takes
over at whatever VCTL the bridge has reached, handing back to the bridge if VCTL then stays low (below). At
1.2 V peak the bridge's plateau on the schematic is 0.645 V (ff_hot) to 0.790 V (ss_cold). The adaptive loop can
only move a switch-off that ends before the current's zero, so the controller must finish a pulse there: one gate pulse per half cycle, with blanking plus the off path at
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
(Design failures, controller too slow below the bridge plateau). It stays listed in signoff/pending.

A takeover below the minimum does not last. The hand-back block (circuit/handback.spice) sits between the
reference's READY and the active diodes: while READY is high and VCTL stays below its level for 2 to 3 us (25 to
40 carrier cycles, counted on the inputs), it takes READY low for 0.4 to 0.6 us, so that the switches run as the
bridge, the pumps preset VADJ, and the controller takes over again from the bridge's plateau with the field that
is there. A start on a complete field lifts VCTL above the level well within the count, and at 1.2 V peak and
above the output stays above it, so the block then does nothing. Its level, with VCTL falling at 10 mV/us in the
handback bench (schematic; the CI runs at tt, ss_cold and ff_hot, and the corner crossings in
doc/crossings_handback.rst):

.. list-table::
   :header-rows: 1

   * - corner
     - level (V)
     - reads low down to (V)
   * - tt
     - 0.80
     - 0.40
   * - ss_cold
     - 0.89
     - 0.55
   * - ff_hot
     - 0.79
     - 0.40
   * - ff_cold
     - 0.83
     - 0.40
   * - fs
     - 0.87
     - 0.40
   * - ss_hot
     - 0.72
     - 0.67
   * - sf
     - 0.49
     - no hand-back down to 0.40

The level lies above the controller's minimum supply at tt, ss_cold, ff_hot, ff_cold and fs, and under the output
at 1.2 V peak everywhere. At sf it lies under the minimum, and at the ss_hot crossing the level reads high again
below 0.67 V, so a stall there would not be handed back. On a field that grows over 8 or 16 us the reference
completes its start before the field does and READY rises below the controller's minimum, at 0.60 to 0.76 V of
VCTL in its last rise with the field at 82 to 100% of its value; the stalled takeovers before it are handed back,
and every run reaches the stepped start's operating point (``make ramp``, doc/ramp.rst; Design failures, stall on
a growing field).
