Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it and read only the
specification and the plan. Each finding below was fixed in the plan. The last column names the run that covers
the finding and what that run shows now. Figures come from the extracted active diode (the other blocks
schematic) at the corner named, from ``signoff run signoff/vigrect.toml`` unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and result now
   * - 1
     - Vc sized from the open input slope (60 to 70 mV/ns). While the switch conducts, IN - VOUT falls at only
       Ron VOUT/L2 (5 to 11 mV/ns) from a 50 to 95 mV plateau, so a Vc of 60 to 150 mV resets the latch on the
       turn-on spike or never, and the zero-crossing backstop had no detector.
     - serious
     - Vc = (off delay + lead) Ron VOUT/L2, about 10 to 25 mV. OFS is asserted a blanking time after set, and
       the latch resets when the comparator falls with OFS asserted. The backstop is an unconditional reset
       when IN falls below VCTL/2.
     - rect at every corner at 1.2 and 1.8 V (vce_1v2, pce_1v8, reverse_1v2, reverse_1v8) with
       pulses_per_half_cycle and lead_ns, on the extracted active diode. At 1.2 V VCE is 79.77 to 83.2% (ss_cold
       listed) and reverse charge 0.002 to 0.30%; at 1.8 V PCE is 72.85 to 77.5% (ff_hot listed) and reverse
       charge at most 0.25%. One pulse per half cycle everywhere from 1.2 V; lead -0.97 to 3.17 ns (listed). The static Vc is
       53 mV, above the planned 10 to 25 mV, because the comparator lags on the conduction slope (listed).
   * - 2
     - EMF stepped on at 1.8 V. With each gate at VOUT the switches act as PMOS diodes and the input rides 0.6
       to 0.8 V above the output, to 2.3 to 2.6 V before READY.
     - serious
     - While READY is low each GATE follows the opposite input through a start-up device, so the switches form
       a cross-coupled PMOS bridge. The latch starts locked when READY rises.
     - Project row device_voltage (max_device_v at most 1.95 V at 1.2 and 1.8 V, every corner, whole run from
       zero output). Met on the extraction: 1.137 to 1.848 V. The set stack's middle node, which had put 1.954 V
       across XNS1 on the schematic, is held by an nfet gate capacitor (doc/failures.rst).
   * - 3
     - Offset bench with IN fed through 1 kOhm. The switch pulls IN to VOUT before GATE moves, so a 40 mV
       offset reads under 4 mV, and the reset figure is undefined.
     - serious
     - IN and VOUT are each driven through 1 Ohm. The set figure is read where the comparator output crosses
       VCTL/2, and the reset figure on a falling ramp after set and blanking.
     - offset bench and the row comparator_offset, both on the extraction. All 20 samples read: -5.0 to
       +9.2 mV at tt. The reset is read on GATE, and reads at ss_cold and ff_hot too (nominal: set +8.2 and
       +2.7 mV, Vc 44 and 57 mV). The comparator fault reads about 57 mV; a test checks a 30 mV offset on both
       ramps, and the clamped-waveform test refuses a clamped input.
   * - 4
     - Reverse charge taken from the VOUT pin current. Each gate edge moves about 2 pC of gate displacement,
       twice the 2% budget.
     - serious
     - Forward and reverse charge come from the switch devices' channel current, directed by the sign of
       IN - VOUT. The transient uses gear integration.
     - Measurement tests with a known displacement pulse and a probe whose sign is not the direction; rect rows
       reverse_1v2 and reverse_1v8 on the extraction, whose switch channel currents are summed over its 50
       extracted devices. Reverse charge is at most 0.31% everywhere but ss_cold at 1.2 V (4.96%, listed).
   * - 5
     - 20 mismatch samples at 1.8 V. At about 5 mV/ns a 4 mV offset sigma is 0.8 ns of timing sigma, and the
       worst sample switches off 1.6 to 2.2 ns late.
     - moderate
     - A systematic switch-off lead of 0.3 to 1.5 ns at every corner and amplitude, and an offset sigma of at
       most 3 mV. The model prints reverse charge over the 20 samples.
     - lead_ns in rect; ``make mismatch`` on the schematic (doc/mismatch.rst): at 1.2 V the lead spans 0.78 to
       1.65 ns at tt and -1.19 to -0.07 ns at ss_cold over the 20 samples, and reverse charge stays at most
       0.11%. On the extraction ss_cold at 1.2 V already misses the 2% row without mismatch (4.96%, listed). The
       model_offsets bench reads both comparators' offsets on the extraction in each of the 20 samples and gives
       the model's reverse charge with them: 0.002 to 0.51% at tt and 1.5 V peak (row model_offsets_reverse,
       met), and 8.4 to 13.6% at ss_cold and 1.2 V peak (row model_offsets_reverse_ss, listed). Its transistor
       check, ``make mismatch_drawn`` on the extraction at 1.2 V peak: at tt every sample settles with at most
       0.51% reverse charge and a lead of -1.69 to -0.19 ns; at ss_cold 5 of 20 samples stall at 0.65 to
       0.67 V, one is not steady, and the other 14 have 2.7 to 6.5% (listed).
   * - 6
     - ss_cold at 1.2 V with a 3 ns switch-on delay. IN keeps rising at 75 to 110 mV/ns until the switch
       closes, an overshoot of 0.28 to 0.35 V.
     - moderate
     - Switch-on delay of at most 1.5 ns at every corner and amplitude, so the overshoot stays at most 0.15 V.
     - rect at ss_cold (vce_1v2, main) with overshoot_mv printed. Overshoot is 194 to 280 mV on the
       extraction, over the planned 150 mV (listed); VCE at ss_cold is 79.96% at 1.2 V (listed) and 87.4% at
       1.5 V.
   * - 7
     - bias_start on the 100 us ramp with the reference stuck at zero. The final current is leakage, the trace
       is within 10% of it from the ramp's end, and the figure reads zero, a pass.
     - serious
     - The bench fails unless the final current lies within 2 to 10 uA and READY is high.
     - bias_start on both ramps, with iref_ua and ready_v held by their own rows; the planted fault that puts
       the start-up pull-down's gate on GND is caught by bias_startup (t_start_us reads the whole run, 10 us).
       bias_start passes at every corner (0.56 to 0.60 us, 4.36 to 5.71 uA).
   * - 8
     - Steady state at ff_hot. An 800 um pfet_01v8_lvt at 0.35 um leaks 58 uA from VOUT into the grounded
       input, 5.6 to 6.0% reverse charge.
     - serious
     - Off-state leakage of at most 5 uA at ff_hot and VSD 1.65 V, with the on-resistance relaxed to 20 Ohm
       and the gate to 4.5 pF so that a longer channel fits.
     - rect rows reverse_1v2 and reverse_1v8 at ff_hot, with leakage in the channel current: 0.26 to 0.31% on
       the extraction.
   * - 9
     - controller_power from VCTL alone misses the switches' gate coupling into VOUT and the bulk switches.
     - moderate
     - controller_uw is the mean of VOUT times the net channel current less the load power. vctl_uw is
       printed beside it.
     - rect row controller_power; the measurement test with a known gate-coupling loss. controller_uw is
       329 uW at tt and 1.5 V on the extraction (limit 400 uW, plan budget 330 uW), after the gate drivers were
       made smaller for PCE at ff_hot.
   * - 10
     - The rect rows are held only on the schematic. If layout capacitance adds 2.3 ns to the comparator,
       latch and driver, a switch that is off 0.3 ns early on the schematic is 2 ns late when drawn (about 3%
       reverse charge), while the slow-ramp offset row, the only row of the analog configuration, cannot see
       delay.
     - serious
     - The drawn active diode has its layout key in signoff/vigrect.toml, so every rect row and the offset row
       simulate its extraction in both positions; signoff/active_diode.toml holds DRC, LVS and the offset row
       on the block alone.
     - Every locked rect row on the extraction (``signoff run`` in CI). The case happened as predicted: the
       extraction made the switch-off 0.5 to 2.5 ns later and at first stalled the start-up at ss_cold. After
       the fixes in doc/failures.rst every rect row is met at every corner but two at ss_cold and 1.2 V peak:
       reverse charge 4.96% (limit 2%) and VCE 79.96% (limit 80%), both listed.

Second review: the drawn active diode, faults, model and CI time
================================================================

One more reviewer read the specification, the plan, the landed circuits and benches, and the plan of the next
work, by reading only. The findings and their fixes are below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and result now
   * - 11
     - A comparator fault planted in the schematic after the block is drawn is never seen, because every bench
       simulates the extraction of the unchanged layout.
     - serious
     - A fault in a drawn block patches the layout script too and rebuilds it (``make layout``), so the
       extraction carries it and LVS still matches.
     - The planted fault tests/faults/comparator_input_width.patch (MB11 at 32 um in schematic and layout script) rebuilds the layout, which still matches, and comparator_offset must fail on the extraction (the ``faults`` check of ``signoff run signoff/vigrect.toml``). A nominal run of it read a set offset of 57 mV.
   * - 12
     - A fault that stops a bench is a crash, not a catch: a dead reference made the post script print nothing,
       and a 30 mV offset fell outside the set ramp and took the set figure down with the failed reset reading.
     - serious
     - Misbehaving circuits print failing figures. bias_start prints t_start_us up to the end of the run,
       iref_ua and ready_v, each with its own row. The offset bench prints each figure on its own, its set ramp
       spans 60 mV either side of VOUT and its reset ramp starts 130 mV above VOUT.
     - bias_start prints failing figures for a dead reference: the planted fault tests/faults/bias_startup_gate.patch read t_start_us 10, iref_ua 0.0001 and ready_v 0 at tt, and is caught by bias_startup. Measurement tests cover a partial OUT dip, a 30 mV offset on both ramps, a reset that only the unconditional path makes, and a failed reset that leaves the set figure printed.
   * - 13
     - Ten extracted rect runs, the model's comparisons and the mismatch runs come to about 400 CPU-minutes,
       past CI's limit on a 2-core machine.
     - serious
     - A budget of about 150 CPU-minutes for the whole of .ci/run: the rect transient cut from 8 to 5 us at
       1.0 and 1.2 V peak and to 4 us above (no figure moved by more than 0.03 points on the extraction), the
       offset bench cut from 4.6 to 3.3 us and its largest step raised to 1 ns. The model bench takes its
       transistor figure from the rect run at its point, and the restart bench reads the rect run at 1.2 V
       peak, which goes on through the field gap. Each model_offsets sample runs only what mismatch moves
       (both comparators' thresholds and both readers' offsets in one transient) against the point's
       parameters without mismatch, made once in a signoff run. The hold figure runs at ff_hot alone.
     - .ci/run on a clean clone with an empty HOME, on 8 cores of the slowest host met so far (one rect run at tt
       and 1.5 V peak alone: 13.5 CPU-minutes): 1 hour 49 minutes, 674.9 CPU-minutes of user time and 2.6 of
       system time (about 50 rect runs), within CI's 120 minutes there but past the budget of 25 rect runs
       and of 150 CPU-minutes (Design failures, CI past its time limit).
   * - 14
     - The extraction is flat and renumbered, so the rect bench's fixed switch probe does not exist, and the
       switch may come out as one device a finger.
     - serious
     - rect is a command bench (vigrect.rectbench) that reads the netlist it simulates, finds the switch devices
       by their connection between IN and VOUT, sums their channel currents, saves every device terminal, and
       fails when it finds no switch.
     - Every rect row in ``signoff run`` simulates the extraction, where the switch comes out as 50 renumbered devices and is found and summed. Tests cover renumbered fingers drawn either way round and a netlist with no switch, which fails.
   * - 15
     - A layout fault that cannot fail: a broken common centroid or an open strap moves no figure here, since the
       kit's mismatch has no gradient and the extraction has no resistance.
     - serious
     - The layout fault is a slip that LVS compares: the right half of MA11 placed as one finger, so the drawn
       device is 12 um against 16 um.
     - tests/faults/layout_input_finger.patch in signoff/active_diode.toml, caught by lvs (XCMP/XMA11 is W=16 in the schematic and W=12 in the layout).
   * - 16
     - A start from zero output at ff_hot and 1.8 V peak with VADJ at the early end of its range: every pulse
       ends at blanking plus the off path with several mA still flowing, and the tail lifts IN past the 1.95 V
       rating.
     - serious
     - VADJ starts at the fixed design's sink. The capacitor that holds it sits across IB and is shorted to IB
       while READY is low, so it starts at zero difference whatever IB does as the reference starts. A coarse
       step serves while three readings agree.
     - rect from zero output at every corner and peak on the extracted active diode (``signoff run``): the
       largest IN - VOUT after an opening over the first 40 pulses (first_opening) is at most 100 mV (ff_hot,
       1.8 V) and max_device_v at most 1.92 V (ss_cold, 1.8 V).
   * - 18
     - A reader built from the main comparator's OUT, which lags 3 ns or more on slow signals, so the loop would
       settle 1.5 to 3 ns late.
     - serious
     - A separate clocked latch compares IN with VOUT a fixed delay after GATE rises, with a resolution budget
       of +-2 mV in 0.5 ns at ss_cold and VCTL 1.0 V and an aperture that moves by at most 0.3 ns over corners.
     - The loop bench (latch bench's companion) forces late and early openings and reads the sign of each Vc
       step at every corner (loop_step_late, loop_step_early). The aperture rows are not built: in the reader's
       own testbench on the schematic, run once outside CI, it decided +-2 mV in 0.58 ns at tt and 1.5 V but
       2.54 ns at ss_cold and 1.0 V, and its aperture moved from +0.12 to +1.06 ns over corners (listed). In the
       rect bench at ss_cold and 1.2 V peak the extracted switch-off ends 0.0 to 1.0 ns late with 0.002% reverse
       charge, limited by the range of Vc rather than the reader (Design failures, compensating offset short of
       its range at ss_cold).
   * - 19
     - Twenty mismatch samples once the loop runs: the loop cancels the comparator's reset offset, so the model's
       samples all give one lead, while the reader's own offset, which nothing reads, sets the spread.
     - serious
     - Reader offset sigma at most 4 mV, its input pair drawn as a common centroid with dummies; each sample's
       reader offsets are read in a block run of the extracted pair and carried by the model as the reading's
       threshold.
     - model_offsets reads both readers' offsets in each of its samples and prints them (reader_offset: -4.5 to
       +12.5 mV over the 20 samples at tt, limit 15 mV); the model carries them, and its reverse charge at ss_cold
       and 1.2 V peak is at most 0.34% over the 20 samples (model_offsets_reverse_ss, limit 2%). The offset bench
       itself does not print them, since the block
       run of model_offsets already holds the pair with the sample's mismatch. The reader's own testbench read a
       sigma of 2.90 mV over 20 samples at tt (schematic). The planted fault swaps the reader's inputs in
       schematic and layout script and is caught by loop_step_late; a fault that only unbalances the pair is not
       planted.
   * - 20
     - A field drop-out of 20 cycles takes the output to zero and READY low, so the loop is preset again and the
       hold of VADJ is never exercised, though a 0.42 um pump switch leaks about 30 nA at ff_hot.
     - serious
     - The field-step run uses a two-cycle drop-out with READY high, and the hold is shown in a short bench: 10 us
       without pulses at ff_hot, less than one step of drift.
     - The hold bench holds the pair 10 us without pulses after its last reading, with DN held high, and
       loop_hold judges the drift in fine steps at ff_hot: 1.08 steps on the extraction, VADJ
       rising 10.0 mV in 10 us at VCTL 1.6 V against a fine step of 9.25 mV, so it is listed.
       The pump's switches are L 1 um low-Vt pfets (2.5 fA/um at ff_hot). The field-step run is not built.
   * - 21
     - Field gap emptying the output at ss_cold: the reference keeps VN, READY rises half on, output stalls.
     - serious
     - Start-up held by a replica current ratio; READY waits.
     - restart at 1.2 V: back to 90% in 1.56 to 2.23 us, reverse charge at most 0.30%, VCE 79.86% at ss_cold
       (listed). bias_start gap case: READY rises with at least 5.20 uA (schematic).
   * - 22
     - Field growing over 8 or 16 us: READY rises below the controller's minimum supply; output stalls.
     - serious
     - Hand-back block: below its level for 2 to 3 us, READY falls and the bridge runs again.
     - make ramp: recovers at every corner, reverse charge at most 0.30%, one pulse; VCE 79.77% at ss_cold
       (listed beside vce_1v2).
