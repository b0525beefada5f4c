Vigrect datasheet
=================

Vigrect is a 13.56 MHz active full-wave rectifier for battery-less NFC sensor tags on SKY130. It turns the
voltage of the tag's tuned secondary coil into the tag's DC supply from 1.2 to 1.8 V differential peak and
0 to 70 C, and runs its own controller from that output. A cross-coupled NMOS pair grounds the low input, and
a PMOS active diode connects the high input to the output while the input is above it. Each active diode's
comparator sets an SR latch that holds the switch on through conduction, and a compensating offset raised a
blanking time after set resets the latch early enough that the switch is off before the current reverses. The
offset adapts: a clocked reader takes the sign of the input against the output a fixed delay after each
switch-off, and a charge pump moves the voltage that sets the offset up after a late opening and down after an
early one. Until its reference has started the two switches run as a cross-coupled bridge, and a hand-back block
returns them to the bridge for a fresh takeover whenever the controller holds the output below its level.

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
     - 13.56 MHz
   * - input
     - 1.2 to 1.8 V differential peak at the rectifier's terminals; 1.0 V is a stretch goal
   * - coil
     - 1.5 uH with Q 20 at the carrier, tuned by 91.8 pF across ACP and ACN
   * - load
     - 1 kOhm in parallel with 470 pF
   * - temperature
     - 0 to 70 C; the corners are tt at 27 C, ss_cold (slow, 0 C, resistors and capacitors high) and ff_hot
       (fast, 70 C, low)
   * - device rating
     - every terminal pair of a 1.8 V device at most 1.95 V over the whole run, start-up included

The EMF for each loaded peak is found at tt on the extraction (``make emf``) and held at the other corners, so
the measured peak moves with the corner. The output starts from zero in every rect run.

Electrical characteristics
--------------------------

Minimum, typical (tt) and maximum over tt, ss_cold and ff_hot. signoff/pending lists, with their figures, the
rows that this design misses or that are not built. Of the specification's rows: VCE at 1.2 V peak, from zero
output and after a field gap (ss_cold), PCE at 1.8 V peak (ff_hot), and the EMF setting for 1.0 V peak, which
gives no steady output. Of the project's rows and the plan's budgets: the latch's blanking time and reset delay,
the switch-off lead window, the loop's settling time and its drift without pulses, VCE from a charged output at
ss_cold, the hand-over above the controller's minimum supply, operation from VCTL 0.8 V, the 77% PCE margin at
1.8 V peak, and the budgets of switch-on overshoot, compensating-offset range, offset sigma, reader, loop power,
switch and CI time, the reader's early coarse step after a clear, and the sign-off tool's netlist label. Outside
CI, on a field that grows over 8 or 16 us (``make ramp``): VCE at ss_cold.

.. include:: electrical.rst

The model's jitter figure is an estimate: ngspice has no periodic noise analysis and its devices are silent in
transient, so it is the comparator's integrated input noise from ``.noise`` at its switch-off trip point
divided by the model's input slope there. It is two to three orders of magnitude below the spread of the
switch-off lead.

Curves
------

PCE and VCE against the measured input peak at the three corners (extracted). The dashed lines are the
specification's 75% PCE at 1.8 V and 80% VCE at 1.2 V.

.. image:: efficiency.png

The model's sweep over load and carrier (``make sweep``) has not been run on this design, so its curves are not
shown. The IP has no limiter: a lighter load than 1 kOhm at the same EMF lifts the output, so a tag with a light
load needs one to keep its devices within their rating.

Start-up with the EMF stepped on at tt and 1.2 V peak (extracted). While the reference is starting, each
switch gate follows the opposite input and the two switches form a cross-coupled PMOS bridge. Once READY rises
the latches take over. If the output then stays below the hand-back level (0.79 to 0.89 V at the three
corners, handback bench, schematic) for 2 to 3 us, as when READY rises on a field still growing, READY falls for
0.4 to 0.6 us and the bridge runs again before the next takeover (doc/low_supply.rst).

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

At ss_cold and 1.2 V peak VCE is just under 80%, both from zero output and after a field gap: the adaptive loop
is still climbing at the end of the run, held back by the compensating offset's short range and the pump's small
up step at VCTL 1.0 V. The same holds after a field that grows over 8 or 16 us and after a start from an output
charged to 0.99 V with the tank empty (``make ramp``, doc/ramp.rst, and the stall bench, extracted): the
controller first takes over below its minimum supply and stalls, the hand-back ends the stall, and the output
reaches the stepped start's operating point. At ff_hot and 1.8 V peak PCE is under 75%: the reader and pump add
to the controller's power, and the drawn reader's sample delay sets the loop with the switch-off 1 to 3 ns early.
The hand-back's level follows the corners only in part: at the sf crossing it lies at 0.49 V, under the
controller's minimum supply there, and at the ss_hot crossing it reads high again below 0.67 V, so a stall at
those corners would not be handed back (doc/crossings_handback.rst, schematic). At 1.0 V peak and tt the
controller does not hold the output: it takes over below its minimum supply, the output falls to about 0.55 V,
and the hand-back returns the switches to the bridge every 2 us or so, so the output swings between 0.55 and
0.70 V. The hand-back draws 3.8 uA at tt and VCTL 1.5 V and 10.4 uA at ff_hot and 1.8 V (a plain ngspice run
of the block with the reference, inputs as ideal half waves, outside make, schematic), most of the latter in the
inverters that square the inputs.
