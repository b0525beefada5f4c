Vigrect datasheet
=================

Vigrect is a 13.56 MHz active full-wave rectifier for battery-less NFC sensor tags on SKY130. It turns the
voltage of the tag's tuned secondary coil into the tag's DC supply from 1.2 to 1.8 V differential peak and
0 to 70 C, and runs its own controller from that output. A cross-coupled NMOS pair grounds the low input, and
a PMOS active diode connects the high input to the output while the input is above it. Each active diode's
comparator sets an SR latch that holds the switch on through conduction, and a compensating offset raised a
blanking time after set resets the latch early enough that the switch is off before the current reverses.

Every figure here says where it comes from: *extracted* is the transistor netlist with the active diode drawn
and extracted (capacitance only) and the other blocks as schematics, *schematic* is a block that stays
schematic, and *model* is the Python model (vigrect/model.py) with its parameters from block runs on the
extraction at the same corner. Unless a figure names another run, it comes from ``signoff run
signoff/vigrect.toml`` as CI runs it on a clean clone.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - ACP, ACN
     - input
     - the coil and its tuning capacitor, differential
   * - VOUT
     - output
     - rectified supply, to the storage capacitor and the load
   * - VCTL
     - supply
     - the controller's supply and the comparators' sense of the output; join it to VOUT at the storage
       capacitor, so that the switch current stays out of the controller's wiring
   * - GND
     - ground
     - the tag's ground and the substrate

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - value
   * - carrier
     - 13.56 MHz (the model also covers 6.78 to 13.56 MHz with the coil retuned)
   * - input
     - 1.2 to 1.8 V differential peak at the rectifier's terminals; 1.0 V is a stretch goal
   * - coil
     - 1.5 uH with Q 20 at the carrier, tuned by 91.8 pF across ACP and ACN
   * - load
     - 1 kOhm in parallel with 470 pF (the model covers 500 Ohm to 2 kOhm)
   * - temperature
     - 0 to 70 C; the corners are tt at 27 C, ss_cold (slow, 0 C, resistors and capacitors high) and ff_hot
       (fast, 70 C, low)
   * - device rating
     - every terminal pair of a 1.8 V device at most 1.95 V over the whole run, start-up included

The EMF for each loaded peak is found at tt on the extraction (``make emf``) and held at the other corners, so
the measured peak moves with the corner. The output starts from zero in every rect run.

Electrical characteristics
--------------------------

Minimum, typical (tt) and maximum over tt, ss_cold and ff_hot. The rows of the specification that are missed
are listed, with their figures, in signoff/pending; the open ones are reverse charge and VCE at ss_cold and
1.2 V peak, the blanking and reset timing of the latch at some corners, and the model's reverse charge at
ss_cold.

.. include:: electrical.rst

The model's jitter figure is an estimate: ngspice has no periodic noise analysis and its devices are silent in
transient, so it is the comparator's integrated input noise from ``.noise`` at its switch-off trip point
divided by the model's input slope there. It is two to three orders of magnitude below the switch-off timing
error that sets the reverse charge.

Curves
------

PCE and VCE against the measured input peak at the three corners (extracted). The dashed lines are the
specification's 75% PCE at 1.8 V and 80% VCE at 1.2 V.

.. image:: efficiency.png

PCE against load and against carrier frequency, from the model (``make sweep``, parameters from block runs on
the extraction at each corner). Each point's EMF is set so that the loaded peak is 1.5 V, following the
operating branch out from 1 kOhm and 13.56 MHz; at lower carriers the coil is retuned with the same Q and C2.
PCE falls with lighter loads because the controller's power is a larger share of the load's. Held at the EMF of
the 1 kOhm fixture instead, 2 kOhm would lift the output to 2.2 V, past the devices' rating: the IP has no
limiter, so a tag with a light load needs one. build/sweep/CORNER.csv also holds the model over the input peak
from 1.0 to 1.8 V; its points below 1.2 V use the controller's parameters of VCTL 0.9 V, and the transistors do
not run at 1.0 V, so they are not characteristics.

.. image:: sweeps.png

Start-up with the EMF stepped on at tt and 1.2 V peak (extracted). While the reference is starting, each
switch gate follows the opposite input and the two switches form a cross-coupled PMOS bridge. Once READY rises
the latches take over.

.. image:: startup.png

One carrier cycle at tt and 1.5 V peak (extracted): input ACP, output, the gate of switch A and its channel
current. The switch turns on with an overshoot of the input above the output and turns off just before its
current's zero.

.. image:: cycle.png

Comparator offset over the 20 fixed-seed mismatch samples at tt (extracted, offset bench).

.. image:: offset.png

The drawn active diode (``make plots``): comparator, compensation block and the 1000 um switch.

.. image:: layout.png

Known limits
------------

At ss_cold and 1.2 V peak the switch turns off about 3 ns after its current's zero, because at VCTL 1.0 V the
comparator and latch are slow and the compensating offset does not grow to match. Reverse charge there is above
the 2% limit and VCE just below 80%. The same cause gives the rectifier a second, stalled state at that corner:
started with the output charged and the tank empty, it settles near 0.67 V, and with mismatch 5 of 20 samples
settle there even from zero output (extracted, ``make mismatch_drawn``; doc/failures.rst). At 1.0 V peak
and tt the controller does not take over from the start-up bridge. doc/failures.rst records the attempts.
