Design failures
===============

Each failure met while building the blocks, with its cause and the fix. Every figure is from the schematic.
Figures of the bias reference and of the comparator and compensation alone come from their own plain ngspice
testbenches at the corner named (tt unless said). Figures of the whole rectifier or the offset bench come from
``signoff run signoff/vigrect.toml`` or ``signoff sim`` of the rect and offset benches, as each entry says.

Bias reference spread over corners
----------------------------------

A first reference with two nfet_01v8_lvt devices at 8:1 gave -20% at ss_cold and +32% at ff_hot, outside the
+-30% budget. Its current goes as temperature over resistance, and at ff_hot the hot temperature and the low
resistance add up. The pair is now a standard-Vt diode against a low-Vt device, so the resistor carries the
threshold step (about 0.1 V), which moves little with process and temperature: -12% and +15%.

Bias current against supply
---------------------------

With devices of 1 to 2 um length the current rose 20% from VCTL 1.0 to 1.65 V, mostly through DIBL of the
low-Vt device, whose drain-induced shift adds straight to the 0.1 V across the resistor. That device and the
PMOS mirror are now 4 um long, for +7.5%.

READY high with the reference off
---------------------------------

On the supply ramp READY followed VCTL high while the core was still off. The weak pull-up on the start-up
node could not keep that node up with the ramp, and a balanced lvt inverter in weak inversion trips close to
VCTL. A MIM capacitor from the start-up node to VCTL makes it track the ramp, and the READY driver is skewed
towards low.

Start-up device left on
-----------------------

With a sense device a quarter the size of the diode it copies, the start-up stayed on at 1.65 V and ff_hot.
The sense device is now an exact copy of the diode.

Bias model warning
------------------

The kit model warned of a negative Pdibl2 for a 0.42 um wide pfet_01v8_lvt at ss. The start-up pull-up is now
0.5 um wide.

Bias start-up bench too short
-----------------------------

The post script takes the final current as the mean over the last 5% of the run, which on the 100 us ramp
began before the ramp's end, so the bench failed with "run ends too soon". The slow transient now runs 10 us
past the ramp.

Comparator too slow to switch on
--------------------------------

With matched W 16 um L 1 um input devices, about 19 fF on OA is charged by a current that only starts to grow
at the crossing, and the switch-on delay was well over the 1.5 ns budget. A follower that holds OA near 0.3 V
while IN is low (the OA floor) saves about 0.6 ns. The delay is still 2.07 ns at 1.2 V peak in the controller's
own tt run, against the 1.5 ns budget, and the input overshoots VOUT by 160 to 211 mV over the corners in
the last signoff run. Not fixed.

Load in triode
--------------

The L 2 um load went into triode when OA fell to 0 V and showed about 35 fF to OA. The OA floor keeps it in
saturation.

Push-pull threshold above the balance point
-------------------------------------------

A mis-sized push-pull stage put the OA threshold above the core's balance point, for a +30 mV offset. MPN and
MPP were resized.

Floor too close to the threshold
--------------------------------

With the floor within 0.1 V of the push-pull threshold the comparator could not reset at VCTL 1.6 V. At
ff_hot the same margin closed again: the push-pull node reached only 1.1 V of a 1.6 V supply with IN far below
VOUT, the comparator's falling threshold sat near -25 mV, and at 1.8 V peak the switch turned off 4.2 ns late
(10.97% reverse charge, 71.0% PCE). Widening the floor's two diodes from 3 to 12 um lowers the floor by about
55 mV, and ff_hot at 1.8 V now reads 0.26% and 75.8% (rect, schematic, signoff run).

Systematic offset in the rectifier
----------------------------------

The in-circuit offset (+6 to +8 mV) differed from the DC bench, because the switch's well floats about 0.14 V
above VOUT when the bulk switch is off. The loads were trimmed to 1.7 units in the offset bench.

Comparator lag on the conduction slope
--------------------------------------

While the switch conducts IN - VOUT falls at only 5 to 10 mV/ns, and the comparator lags about 30 mV behind it,
so the static compensating offset had to be 45 to 55 mV for a switch-off lead of about 1 ns. The lead is right
in the rectifier, but the static Vc is above the 10 to 25 mV budget.

Lead growing with amplitude
---------------------------

The lead grew from 0.8 to 2.3 ns with amplitude, because the logic and comparator speed up with VCTL. A capped
PMOS path (MQ, MQL) hands part of the OFS current back once VCTL is well above VF.

Slow reset through series PMOS
------------------------------

An AOI22 reset path with series PMOS gave a 1.7 ns off delay. The latch is now a jam latch with its own 12 um
reset PMOS.

Late pull-up turn-off
---------------------

The 160 um pull-up turned off late, with shoot-through and extra pre-driver charge. One NAND stage into a
100 um pull-up saved about 25 uW and 0.1 ns.

Controller power over its budget
--------------------------------

At 1.5 V peak and tt the controller takes 348 uW in the last signoff run (limit 400 uW, design budget
330 uW). The controller's own tt run split it into 164 uA of gate drive, about 25 uA of pre-driver and
2 x 29 uA of comparators. Not fixed.

Start-up plateau below 0.8 V
----------------------------

While READY is low the cross-coupled bridge conducts backwards near the zero crossings, and VOUT settles at
0.73 V at 1.2 V peak. A stronger start-up device did not raise it. The reference raises READY at about 0.5 to
0.7 V of VCTL, so the rectifier still starts, but READY must not wait for 0.8 V.

Start-up device in the offset bench
-----------------------------------

Grounding INX while READY was low let the start-up device turn the switch on backwards (about 10 mA). The bench
holds INX high until the ramp starts.

READY above VCTL
----------------

At 1.8 V peak READY reached 2.14 V at tt and 2.21 V at ss_cold, over the 1.95 V rating. The UP node's edge
couples into the gates hung on READY, and the reference's READY driver is weak. The driver and start-up gates
now hang on a local READY buffer in each compensation block. With the EMF found again after the floor change,
the largest device voltage at 1.8 V peak is 1.915 V at tt and 1.949 V at ss_cold. What is left is the set
stack's middle node, which swings below ground as OUT switches.

Reset on a partial dip of OUT
-----------------------------

At ff_hot the latch resets while OUT dips only to 0.54 VCTL (1.0 V) or 0.77 VCTL (1.6 V), because the
inverter that starts the reset path trips near 0.6 VCTL. The offset bench then sees no crossing of VCTL/2 at
the reset, and its post script fails at ff_hot (the comparator_offset row runs at tt only, where OUT swings
fully). Skewing that inverter low (0.48 to 0.51 VCTL at 1.0 V over corners) fixed the reading, but made the
reset 1.3 ns later at ss_cold and raised the reverse charge at 1.2 V peak there from 0.79% to 4.32%, so it was
reverted. With the lowered OA floor the same happens at tt in 3 of the 20 mismatch samples of the offset
bench, so comparator_offset has no value there. Not fixed.

Lead measurement and the driver kick
------------------------------------

The first lead measurement fitted the channel current over the 1 ns before the gate rose by 10%, and failed
with "current not falling", because the driver's turn-off edge lifts the current by about 1 mA in the 0.2 ns
before the gate moves. The fit now ends 0.3 ns before that point.

Offset readings on the bench's sequence
---------------------------------------

The offset bench re-arms and steps IN between the set and the reset ramps, and at 1.6 V the latch sets on the
slow rising ramp and OFS resets it at once. The measurement first took the step as the ramp, then read the
reset on the rising ramp. It now takes the first rise of OUT after IN has been low, and the first fall with OFS
high on a falling input.

EMF at 1.0 V peak
-----------------

No EMF gives a loaded peak of 1.0 V at tt: an EMF of 0.2899 V gives 0.80 V with the controller not running, and
0.2905 V gives 1.033 V with it running. The controller needs about 0.72 V of VCTL. On the extracted active diode the
same EMF leaves the rectifier in its start-up bridge for the whole run (no switch pulse in the rect bench at tt),
so neither the 1.0 V EMF row nor the 1.0 V stretch row has a figure. The controller's minimum supply at ss_cold
(below 0.9 V in the plan) is not met either: it stalled at VCTL 0.66 V before the detector fix above.

Reset threshold read on a partial dip of OUT
--------------------------------------------

The offset bench read the reset threshold where OUT fell through VCTL/2. The reset is self-timed, so OUT often
dipped only part of the way and 3 of 20 mismatch samples gave no reading. The reset is now read where GATE rises
through VCTL/2 on the slow falling ramp, which every sample reads. As the gate starts to rise, the dying switch
current through the bench's 1 Ohm sources lifts IN - VOUT by 3 to 7 mV, so the reading is taken 2 ns before the
crossing (0.2 mV of ramp).

Switch-off lead over corners
----------------------------

The switch-off lead was -1.6 ns at ss_cold and 1.2 V peak and +2.4 ns at ff_hot and 1.8 V (rect, schematic,
``signoff sim`` at each corner). Stage timing from the ss_cold run showed where the time goes: the comparator
trips about 3.5 ns before GATE rises, when IN - VOUT has fallen to only 18 mV, and it spends 1.9 ns of that in
its push-pull and output stages. The reset direction is slow because OA is pulled down by a few uA into about
30 fF, 14 fF of which was the 8 um push-pull nfet. Recorded attempts, each run with ``signoff sim`` at the corners
named (schematic):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Lead (ns): ss_cold 1.2 V, ss_cold 1.8 V, ff_hot 1.2 V, ff_hot 1.8 V, tt 1.5 V
     - Outcome
   * - 1
     - push-pull nfet 8 um to 3 um
     - -0.09, 1.03, 2.67, 3.87, 2.60
     - every lead up by about 1.4 ns, spread unchanged; reverse charge at most 0.30%
   * - 2
     - as 1, offset sink 4.8 um behind a second OFS switch, return source 16 um
     - -0.51, -1.39, 1.10, -2.98, 0.63
     - the return at high VCTL overshoots: 5.7% reverse charge at ff_hot 1.8 V
   * - 3
     - as 2 with a 5.6 um sink and a 10 um return source
     - -0.08, 2.51, 2.83, 4.58, 4.53
     - the lead is not monotonic in amplitude (tt 4.53 ns at 1.5 V, 3.75 ns at 1.8 V)
   * - 4
     - as 1 with blanking resistor 14 to 11 um, a second OFS switch and a 6 um return source
     - -1.00, 0.18, no value, no value, -4.15
     - two gate pulses per half cycle at tt 1.5 V and 8.1% reverse charge (see the next entry)

Attempt 1 is kept, because it moves the late corner (ss_cold) furthest from the 2% reverse-charge limit before
the layout adds delay. The spread of about 4 ns over corners and amplitude stays, against the plan's window of
0.3 to 1.5 ns: a compensating offset set by a mirrored current scales with n UT over the input pair's gm, which
is smallest at ss_cold where the delay is longest. The lead window is listed as unmet with its best figures.

Hold-down on the set stack
--------------------------

To stop the set stack's middle node (ONB_S) from swinging below ground, a small nfet gated by ARMB held it at
ground while the latch was disarmed. That made the stack conduct on OUT alone, bypassing ARM, and the latch set a
second time in the same half cycle (attempt 4 above, and a run of attempt 1 with the second OFS switch: two
pulses per half cycle and 4.3% reverse charge at ff_hot 1.2 V). It was removed. An nfet gate capacitor from
ONB_S to ground (XCNS), which accumulates below ground, now holds the node, and the largest device voltage at
ss_cold and 1.8 V fell from 1.954 V to 1.896 V with the faster push-pull stage.

Start-up stall at ss_cold on the drawn block
--------------------------------------------

With the extracted active diode in the rect bench, the output at ss_cold and 1.2 V peak rose to 0.88 V after
READY and then fell back to 0.68 V, where it stayed. The blanking time had grown from 4.1 to about 6.8 ns with
the wiring, so the switch-off came later every cycle. The reverse current pulled the output down, which slowed
the controller further. At VCTL 0.66 V the input level detector's L 1 pull-up lifted INLO to only 0.37 V, so the
unconditional reset never came either, and the latch stayed on. Three changes mended it: the reset now takes INLO
from the first detector stage (its two following inverters are gone) with that stage at L 0.5 um, the blanking
resistor is 8 um instead of 14 um, and the ON, BLR and OFS stages are two to three times wider. The same corner
now settles at 1.00 V (rect, extracted, CI run of ``signoff run``), with the switch-off still late (see below).

PCE at ff_hot on the drawn block
--------------------------------

The extraction took PCE at ff_hot and 1.8 V peak from 75.8% to 74.5%, below the 75% limit, with 651 uW in the
controller. Schematic trials at that corner (no wire loads) gave: switch 900 um +0.6 points, switch 800 um +1.0
points but 1.958 V on a device, a smaller offset-return source and a longer push-pull pfet +0.2 points, and gate
drivers of 120 um (pull-down) and 80 um (pull-up) instead of 160 um and 100 um +1.1 points. The smaller drivers
are kept. The extracted figure is now 75.5% (rect, extracted, CI run of ``signoff run``), short of the 77%
design margin at 1.8 V peak.

Late switch-off at ss_cold and 1.2 V peak on the drawn block
------------------------------------------------------------

On the extraction the switch-off lead at ss_cold and 1.2 V peak is -3.0 ns, and reverse charge is 4.96%
against the 2% limit (CI run of ``signoff run``; -2.3 ns and 2.65% before the EMF was found again on the
extraction, which lowered that corner's peak from 1.28 to 1.25 V). The comparator output falls when IN - VOUT is
down to 6 mV, and the latch and driver then take another 2.5 ns (doc/timing.rst). A wider offset sink (6 um
instead of 4.1 um, about 15 uA) moved that corner to -0.34 ns and 0.00% reverse charge with the earlier EMF,
but the same extra offset at high VCTL put the lead at ff_hot and 1.8 V peak to 8.1 ns, PCE there to 72.8% and a
device to 1.986 V (rect, extracted, ``signoff sim`` at each corner). It was not kept; it was the fifth recorded
attempt on the lead. The compensating offset must grow as VCTL falls much more steeply than the present return
path (MQ, MQL) makes it, and that path costs static current at high VCTL unless it is switched with OFS.
This row is listed as unmet with its figure.

Once the rest of the specification was built, the trade was tried four more times on a copy of the extracted
netlist with only the widths changed (no new drawing or extraction), each point a rect bench command under signoff's ngspice
settings (``set ngbehavior=hsa``, one thread); the unchanged copy gives the CI figures exactly. Sink and MQL are
total widths in um.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - ss_cold 1.2 V: reverse, VCE, lead
     - ff_hot 1.8 V: PCE, lead
     - Outcome
   * - 6
     - sink 6, MQL 10 (MQL 3.2 before)
     - 0.33%, 80.87%, -1.31 ns
     - 74.65%, 4.45 ns
     - pce_1v8 missed at ff_hot
   * - 7
     - sink 5, MQL 6
     - 1.78%, 80.60%, -2.04 ns
     - 75.17%, 3.31 ns
     - both rows met by less than 0.25 points, which the mismatch spread at ss_cold (reverse charge 2.7 to
       6.5% around 4.96%) cannot hold
   * - 8
     - sink 5.5, MQL 8
     - 0.86%, 80.77%, -1.61 ns
     - 74.93%, 3.82 ns
     - pce_1v8 missed at ff_hot; tt at 1.2 and 1.8 V and ss_cold at 1.5 and 1.8 V met; ff_hot 1.2 V and 1.5 V
       run (71.5 and 73.8% PCE, no row there); tt 1.5 V not run
   * - 9
     - sink 6, MQL 10 or 20, a second OFS switch under the sink so that the return costs no static current
     - no figure: not steady at 0.67 V, or current not falling at switch-off
     - 76.32%, -1.30 ns (MQL 10); 74.75%, -4.71 ns and 14% reverse charge (MQL 20)
     - with OFS low the sink node is left floating, the likely cause of the failure at ss_cold (not traced);
       the return at high VCTL overshoots, as in attempt 2 on the schematic

None was kept. In this topology attempts 6 to 8 trade reverse_1v2 at ss_cold against pce_1v8 at ff_hot with
less than 0.25 points to spare on either; a next design wants an offset that tracks the comparator's
lag by corner (for example a sink current that rises with threshold voltage) rather than by VCTL alone.

Set reading on the switch current step
--------------------------------------

With the offset bench's maximum step raised from 0.2 to 1 ns (to save CPU time), the set offset of some samples
moved by up to 2.2 mV (sample 10 at tt: 3.2 against 5.4 mV). At VCTL 1.6 V the latch sets and the switch starts
to conduct while OUT is still below half supply, and its current through the bench's 1 Ohm sources lifts
IN - VOUT by up to 9 mV just where OUT crosses. The reading depended on where the time steps fell on that step.
The set figure is now read 2 ns before the crossing and moved on by the ramp, as the reset figure already was.
Both step sizes then give the same 20 readings within 0.05 mV (offset bench, extracted, ``signoff sim`` at tt
with 20 samples, read again from the same runs), so the bench runs with 1 ns.

Stall at ss_cold from a charged output
--------------------------------------

The model bench first started its transistor run with the output charged to the model's level and the tank
empty. At ss_cold and 1.2 V peak the output then fell from 0.99 V to about 0.8 V while the tank built up, the
controller at that VCTL switched off late, and the reverse current held the output between 0.65 and 0.69 V with
a PCE of 37% (model bench, extracted, ``signoff sim`` at ss_cold). The start from zero output reaches the normal
state at 1.00 V through the start-up bridge. The same cause as the late switch-off below (the compensating offset
does not grow enough at low VCTL) makes this second state possible, so a tag whose field drops out for a few
cycles and returns can stay in it at the slow corner. The model bench now charges the output 10% above the
model's level, so that the sag ends near the normal state (75.44% against 75.47% from zero at ss_cold, 75.58%
against 75.59% at tt, 1.2 V peak, extracted, plain ngspice runs of the bench's deck), and the stall is listed in
signoff/pending until the switch-off at low VCTL is mended.

Sweep points outside the operating range, and on the stalled branch
-------------------------------------------------------------------

The model sweep first held the EMF of the 1 kOhm fixture's 1.5 V peak over load and carrier. At 1.5 and 2 kOhm
the output then rose to 1.8 and 2.2 V, past the devices' 1.95 V rating, and at 6.78 MHz the peak fell to 0.92 V,
below the 1.03 V where the transistor controller still runs, so those PCE points described no usable state
(``make sweep``, model, parameters from the extracted block). With each point's EMF found for a 1.5 V loaded
peak, starting from the 1 kOhm EMF, the point at 500 Ohm and ss_cold was accepted at a 1.506 V peak with VOUT at
0.76 V, 53% PCE and 6.8% reverse charge: the model's form of the stall above. The sweep now follows the operating branch
outward from the nominal fixture, each point starting from the EMFs of its neighbours carried on in a straight
line in conductance or period, and finds the same point at 0.713 V EMF: a 1.505 V peak with VOUT at 1.20 V, 81.4%
PCE and 1.99% reverse charge (``make sweep``).

Stall from zero output under mismatch at ss_cold
------------------------------------------------

The rect bench on the extracted active diode with 20 fixed-seed mismatch samples at ss_cold and 1.2 V peak
(``make mismatch_drawn``, doc/mismatch_drawn.rst) starts every sample from zero output. Samples 7, 9, 12, 17 and
20 settle at 0.65 to 0.67 V instead of about 1.0 V, and sample 14 is not steady by the end of the run (0.996 then
0.998 V); the bench reports no figure for them. The 14 that settle have 2.7 to 6.5% reverse charge, all over the
2% row, and switch off 2.6 to 4.1 ns after the current's zero. On the schematic the same 20 samples all met the
rows (doc/mismatch.rst); the extraction's later switch-off at low VCTL turns the stalled state of the entry
above into one that a cold start can reach. The cause is the late switch-off at ss_cold and VCTL 1.0 V, which is
not mended (signoff/pending: reverse_1v2, stall_ss_cold). At tt the same run gives at most 0.51% reverse charge
and every sample settles.

VADJ preset from the reference's own current
--------------------------------------------

The first pump held VADJ on a 1.94 pF capacitor to ground and preset it to IB through a switch while READY was
low. In the rectifier the reference starts with READY, so IB was still near zero while the preset switch was
on, and after READY the capacitor could only charge from IB's own 5 uA. At ss_cold and 1.2 V peak VADJ started
0.35 V below IB, the sink was off, the switch opened 5.8 ns late and the loop had climbed only half way by the
end of the 6 us run (rect, schematic, ``signoff sim ... --schematic``). The capacitor now sits across IB, so
VADJ rises with IB as the reference starts and the preset only has to hold their difference at zero. From zero
output the same run then settled in 2.1 us with a lead of 1.95 to 2.0 ns and no reverse charge.

Controller too slow below the bridge plateau
--------------------------------------------

The loop can only move the switch-off where the pulse can end before the current's zero, so the controller's
minimum supply must lie below the start-up bridge's plateau at 1.2 V peak (0.645 V at ff_hot to 0.790 V at
ss_cold on the schematic). Swept in the latch bench, the lowest VCTL with one pulse per half cycle and blanking
plus off path within 8 ns was 0.800 V at tt and 0.925 V at ss_cold, above the plateau at every corner. Blanking
was the slow part: the 0.5 um pull-down of the blanking RC outweighed its 8.6 kOhm below VCTL 0.9 V, and
blanking grew from 1.7 ns at 1.0 V to 4.1 ns at 0.8 V (tt). With that pull-down at 2 um, the resistor at 13 um
to keep blanking at 1.0 V, and the blanking NAND, reset stack and pull-up pre-driver widened, the minimum fell to
0.725 V at tt and 0.825 V at ss_cold (0.625 to 0.825 V over the seven corners and crossings), below the
plateau only at ff_hot and ff_cold. A VCTL level detector for READY with 45 mV of hysteresis was tried in the
bias block, but its threshold moved about three times as far over corners as the plateau does (0.66 V at tt,
0.86 V at ss_cold, below the core's own start at ff_hot and fs), so at ss_cold and sf it would hold the
rectifier in the bridge. It was not kept, and the hand-over stays listed in signoff/pending.

Reader offset of the first cut
------------------------------

The first reader had a 12/0.5 um low-Vt nfet pair and 2/0.15 um cross-coupled nfets. Over 20 fixed-seed samples
at tt, 9 read an offset beyond +-8 mV (the reader's own testbench, schematic), against a sigma budget of 4 mV.
The pair itself was the larger part: at the latch's current density a low-Vt pair mismatched by about 4.8 mV
sigma against 2.7 mV for a standard-Vt pair of the same size. The pair is now standard-Vt, 24/0.5 um in two halves
each, the cross-coupled nfets 4/0.15 um, and 36 fF of MIM on each of its drains stretches the integration so
that the latch refers less than half of its mismatch to the input: sigma 2.90 mV and at most 6.5 mV over the
same 20 samples. It costs power (14 uW at tt and 1.5 V peak for the reader alone) and speed at ss_cold.

Loop wiring through the top channel
-----------------------------------

The first drawing of the loop ran the reader's outputs, its sample clock and the pump's delay nodes through the
active diode's top channel. The extraction put 86 and 88 fF on LATE and EARLY, 70 fF on COARSE, 43 fF on SAMPLE
and 60 fF on the pump's delay return, and on the whole rectifier at ss_cold and 1.2 V peak the loop ran down to
VADJ 50 mV below IB with the switch opening 4 to 6 ns late. LATE, EARLY and COARSE now run on short straps
between the reader and the pump (42, 39 and 34 fF), SAMPLE is only labelled at the reader (27 fF), and each
delay resistor sits at its own devices.

Pump interlock too slow on the drawn block
------------------------------------------

The first pump ran one sequence per reading: release the reset of its sharing nodes, precharge SHU behind an
interlock that waited for every transfer gate, share, and reset again. On the extraction at ss_cold and VCTL
1.0 V the reset let go 11 ns after the reading and the precharge then lasted 3 ns at a weak gate drive, so UP
steps were lost while DN steps were not (rect, extracted, 1.2 V peak). SHU and SHUC are now held at VCTL, and
SHD and SHDC at ground, whenever no reading is being served, and the sequence only times the transfer.

Reader reset held past the conduction pulse
-------------------------------------------

With the wiring shortened, the loop on the extraction at ss_cold and 1.2 V peak still held VADJ still. The reader's
clock gate pulled GB up through 0.42 um pfets into 30 fF of wire, so GB rose 8 ns after GATE fell, and 0.5 um
precharge devices refilled the 36 fF on each latch drain. Within a 12 ns conduction pulse the latch was never
reset, LATE stayed high from one pulse to the next, and the pump, which steps once per edge, saw no new reading.
The clock gate's pull-ups are 2 um and the precharge devices 2 um (drains) and 1 um (outputs). The same run then
moved VADJ up steadily and ended with 0.025% reverse charge.

Sample delay on the early side
------------------------------

With an 80 um sample resistor the loop settled with the switch-off 1.3 to 1.6 ns ahead of the current's zero at tt
and 2.0 ns at ss_cold (rect, schematic, 1.2 V peak), at or past the 1.5 ns end of the lead window, since the
reader's delay and aperture grow at ss_cold (ts 4.0 ns at VCTL 1.0 V against 2.25 ns at tt and 1.5 V). At 60 um
the same runs gave 1.03 to 1.51 ns at tt, 1.66 to 1.73 ns at ss_cold and 0.00 to 0.56 ns at ff_hot and 1.8 V
peak. One RC cannot hold the window at both ends; the spread is the reader's, and it stays listed.

Compensating offset short of its range at ss_cold
-------------------------------------------------

On the extracted block at ss_cold and 1.2 V peak the loop raised VADJ steadily after READY but had not settled by
the end of the 6 us run, with VADJ 130 mV above IB and the switch-off still 0.9 to 1.1 ns late (0.025% reverse
charge, VCE 79.88%). Two things slow it there. The comparator's Vc flattens with VADJ at ss_cold and VCTL 1.0 V
(76 mV at 150 mV above IB, 89 mV with VADJ at VCTL, against a plan range of at least 120 mV), because the sink
through the 0.42 um OFS switch approaches the input branch's 10 uA. The pump's UP step shares charge from VCTL,
so it shrinks as VADJ rises towards a low VCTL (about 1 mV of VADJ, 0.3 mV of Vc, per fine step). Neither is
mended; settle and the lead window at ss_cold stay listed.

Restart after a field gap
-------------------------

With the field taken away for 2.5 us after a start from zero and then given back (restart, schematic blocks and
extracted active diode, ss_cold, 1.2 V peak), the rectifier stalled at 0.716 V against 0.997 V for the plain
start, with 53.9% VCE and 43% reverse charge. The collapse left VN at 0.32 V, since it drains only through
MN1's subthreshold current. The old start-up node was pulled up by a weak pfet and down by a copy of MN1, so
the retained VN held it low as VCTL came back. MSI then pulled VP down slowly and READY rose with the core
half on. In bias_start, with VCTL decayed over 2.5 us and brought back to 0.79 V, READY rose with 0.04 uA and
the current needed 5.6 us.

Three start-up tests were tried before the one kept. A pfet copy of MP2 against an undegenerated copy of MN2
was fooled while VP slewed, because MN2 then also discharges VP's 7 pF, and it tripped with the core at a few
nA. A replica of MN2 pulling the node down against a mirrored undegenerated copy stuck with the start-up on at
ss_cold and VCTL 0.79 V, since the 2 um mirror could not carry the copy's current. Mirroring the replica
instead, with the weak pull-up still gated by VN, let the start-up come back on above VCTL 1.4 V at the hot
corners. The kept circuit mirrors the replica (with twice MN2's resistor, through L 4 um pfets) against the
undegenerated copy, and gates the weak pull-up with READY. READY then rises with 4.9 to 10.4 uA on both
steps at every corner and crossing, and the restart recovers like a plain start.

CI past its time limit
----------------------

With the restart bench added, .ci/run did not finish within CI's 120 minutes on a host about three times slower
than the one where the budget was last measured: one rect run at tt and 1.5 V peak alone took 32.1 CPU-minutes
there against 10.1. On that host, with 8 cores, the vigrect sign-off had run for 3.5 hours when it was stopped: 41
model_offsets runs of 15 to 21 minutes each, ten rect runs of 14 to 56 minutes, six model runs of 48 minutes and
more, and three restart runs still going (73 CPU-minutes alone at ss_cold). The model run at tt and 1.8 V reached
its 120-minute time-out, having run its transistor deck from zero to 3, to 4 and then to 5 us. Every transient ran
with a relative tolerance of 1e-4.

The rect deck and the decks built on it (restart, stall and the model's transistor runs) and the model's block
runs now take a relative tolerance of 1e-3, which runs them in less than half the CPU time. On the extraction this
moved PCE by 0.11 to 0.14 points (75.32 against 75.43% at tt and 1.5 V peak, 74.01 against 74.14% at ss_cold and
1.2 V, 72.85 against 72.99% at ff_hot and 1.8 V) and VCE by 0.06 to 0.21 points (the CI run after the change
against the stopped one, both with the mended reference), and the model_offsets figures at tt by less than 0.01
points with the same reader offset (signoff sim against the stopped run). The block runs keep trtol at 1: at its
default the reader offset read -1.5 mV against 4.5 mV. The loop bench keeps 1e-4, since its Vc steps lie within
0.06 mV of their limits. A transistor run of the model bench that is not steady at 3 us is run once more, to 5 us,
and judged at 4 and 5 us on that one run. Two solver options were tried on a 2 us piece of the rect deck and not
kept: KLU ran it 15% faster with the same output but stopped the loop's threshold deck on a too-small time step,
and device bypass saved nothing.

With these, .ci/run on the same host and 8 cores took 2 hours 44 minutes (1047.6 CPU-minutes of user time and 3.2
of system time, about 72 rect runs), its vigrect spec check 126 minutes, one rect run at tt and 1.5 V peak alone
14.6 CPU-minutes: still past CI's 120 minutes on a host this slow and past the budget of 25 rect runs. The 41
model_offsets runs (about 7 CPU-minutes each), the ten rect runs, the six model runs and the three restart runs
(34 CPU-minutes alone at ss_cold) are most of it. The CI host did not finish that run within its 7200 s either.

The benches now share the whole-rectifier runs. The rect run at 1.2 V peak goes on through the restart bench's
field gap and reads its own rows up to the field's end, and the restart bench reads it: at tt the figures of both
are those of the separate runs (VCE 81.43%, restart t90 1.82 us and VCE 81.36%, ``signoff sim``). The model bench
takes its transistor figure from the rect run at its point, which also gives it a figure at ss_cold and 1.2 V
peak, where its own precharged run was never steady. A model_offsets sample runs one transient of what mismatch
moves, both comparators' thresholds and both readers' offsets, against the point's parameters without mismatch,
which the first run of the point makes and the others read: 3 CPU-minutes a sample against about 7, with the
same reader offsets and the samples' PCE within 0.2 points. The hold runs at ff_hot alone, and the loop and hold
benches at the model's tolerance. .ci/run on the same host and 8 cores then took 1 hour 49 minutes (674.9
CPU-minutes of user time and 2.6 of system time, about 50 rect runs, one rect run at tt and 1.5 V peak alone
13.5 CPU-minutes), its vigrect spec check 87 minutes and the faults 18, of which the comparator fault's 20
offset samples, run one at a time on the one core that signoff gives each of five faults, took 16. That fault
now runs under signoff/active_diode.toml (268 s there). CI fits its 120 minutes on this host with little to
spare and is still past the budget of 25 rect runs; the three 19 us rect runs at 1.2 V peak and the 40 samples
are most of it. This is not mended.
The hand-back lengthened the stall bench from 4 to 10 us at ss_cold, so that a stall is handed back and read
again; the last clean-clone run took 321.5 CPU-minutes, about 63 rect runs of 5.1 CPU-minutes on its host.

Loop step after the reference's mend
------------------------------------

With the reference's new start-up (Restart after a field gap), the loop bench's smallest early Vc step at ff_hot
read -0.0945 mV against the row's -0.1 mV, where it had read -0.12 mV; bias.spice alone moved it (-0.118 mV with
the previous reference, ``signoff sim``, extracted pair). The fault was the bench's: it read its first level,
VCTL 1.0 V, while the reference was still settling. 300 ns after the 200 ns rise IB stood at 0.75 V and was still
falling to 0.64 V (ff_hot), so the two Vc ramps at VADJ = IB and IB + 15 mV read 60.83 and 61.01 mV, a slope of
0.0125 V/V, and a third ramp back at VADJ = IB read 51.72 mV. The VADJ steps were the same with both references
(-7.57 mV early); the small change in the reference's settling moved the slope. Between its levels the bench also
stepped VCTL from 1.0 to 1.6 V in 2 ns, which through the start-up capacitor held S at 0.4 V and bent IB for about
100 ns. The loop's decks now wait 1 us after each rise, move between levels at the rise's pace, and read Vc again
with VADJ back at IB. At ff_hot the slope at 1.0 V then reads 0.444 V/V (Vc 49.65, 56.05 and 49.12 mV) and the fine
Vc steps +3.69 and -3.60 mV (``signoff sim``, extracted pair), and the model's loop parameters, which come from the
same decks, changed with them.

Stall on a growing field
------------------------

Every rect run steps the EMF on, the restart bench steps it back and the stall bench starts from a charged
output, so no bench let the field grow. With the EMF of the 1.2 V setting ramped from zero over 8 or 16 us
(``make ramp``, doc/ramp.rst, extracted active diode), the reference completes its start while the field is still
short of its value, and READY rises below the controller's minimum supply (Controller at low supply). At ss_cold
it rises at 6.92 us with VCTL at 0.720 V and the field at 87% on the 8 us ramp, and at 12.38 us with 0.690 V and
77% on the 16 us one, against a minimum of 0.825 V. The controller then cannot finish its pulses, and the output
holds near 0.7 V with the switches conducting backwards. After the 8 us ramp this lasted about 7.5 us past the
field's end, and the last 10 cycles of the run read 0.993 V, not steady, with 0.66% reverse charge and 79.52% VCE;
after the 16 us ramp the output was still stalled 10.5 us past the field's end: 0.724 V, 52.95% VCE, 37.2% PCE,
39.8% reverse charge and two pulses in a half cycle. At ff_hot READY rises at 0.571 and 0.496 V (68% and 59% of
the field), against a minimum of 0.625 V, and after both ramps the output settles, steady, at 0.478 V with 45.6%
VCE, 18.3% PCE and 55.3% reverse charge. At tt READY rises at 0.631 and 0.621 V and the rectifier reaches the
stepped start's figures (81.35% VCE, no reverse charge). It is the state the stall bench reaches from a charged
output at ss_cold.

Attempt 1, not kept: a hand-back watchdog inside the reference. A low-Vt pfet and nfet diode stack (4/1 um each,
through a 200 nA limit from VP), mirrored 1.5 times onto a node with 50 nA from VP and 0.1 pF (0.2 pF in the first
cut), set a VCTL level that follows the controller's minimum over corners (between 0.85 and 0.9 V at ss_cold, 0.6
and 0.7 V at tt, below 0.6 V at ff_hot; the schematic reference alone with VCTL held for 12 us, run once outside
make), and while VCTL stayed below it with READY high, that node charged for about 2 us until a six-transistor
Schmitt trigger took READY low for 0.5 to 1 us, discharging it with 200 nA from VN, so that the switches ran as
the bridge and the pump preset VADJ before READY returned. On the whole rectifier at ss_cold and 1.2 V peak (plain
ngspice runs of the benches' decks, extracted active diode) it ended the stall from a charged output, 5.3 us into
the run with 0.2 pF (then 0.997 V, VCE 79.8%) and 2.9 us in with 0.1 pF (0.995 V and VCE 79.6% at 7 us, not yet
steady); with 0.2 pF it brought the 8 us ramp to 0.997 V, steady, with no reverse charge; with either it did not
trip on the stepped start; it was not run at ff_hot, where its level lay below 0.6 V and the stall sits at 0.48 V.
It was withdrawn before landing: the offset bench instantiates the reference ahead of the active diode, so its 21
new devices moved the fixed-seed mismatch draws of the comparator, and the 20 new samples read -3.8 to +16.7 mV
(``signoff run signoff/active_diode.toml`` on a clean clone), missing comparator_offset_drawn, which had been met.
The comparator's offset sigma (3.78 mV over the draws that pass, against a 3 mV budget) leaves the 15 mV row to
the luck of the draw. A watchdog in a block of its own, beside the reference and after the active diodes in the
rectifier, where no sampled bench holds it, is not built yet, and the ramp rows stay listed in signoff/pending.

Attempt 2, kept: the hand-back in a block of its own (circuit/handback.spice), after the reference and both
active diodes in the rectifier, so that the offset bench and the block runs, which hold the reference and the
active diodes alone, draw the same samples. While READY is high and VCTL stays below its level for 2 to 3 us it
takes READY low for 0.4 to 0.6 us; the switches run as the bridge, the pumps preset VADJ, and the controller takes
over again from the bridge's plateau with the field that is there. With the EMF ramped over 8 and 16 us (``make
ramp``, extracted) every run recovers: at ss_cold 0.996 V, 79.79 and 79.77% VCE and 0.00001% reverse charge, at
ff_hot 0.927 V, 83.12% VCE and 0.30% reverse charge, at tt 81.30% VCE, with one pulse per half cycle everywhere;
the stall bench at ss_cold reads 0.996 V and 79.74% VCE, steady by 8 us, where it had read 0.81 V (``signoff
sim``, extracted), and the stepped start at ss_cold and 1.2 V peak hands nothing back (79.70% VCE). The
failures met while drawing it up, on the block with the reference, VCTL held or stepped and the two inputs as
ideal half waves (plain ngspice runs outside make, schematic), unless said:

- A level from a stack of a low-Vt pfet and nfet, as in attempt 1, spread by 0.3 to 0.45 V from ss_cold to
  ff_hot over the stack sizes tried (DC sweeps): placed at 0.9 V at ss_cold, it lay near 0.5 V at ff_hot,
  where the stall sits at 0.48 V. The level is now the drop of a quarter of the comparator's bias current over
  eleven 20.5 kOhm folds of the reference's resistor type, plus a threshold; it spreads by 0.1 V.
- Below about 0.8 V the reference's current falls, the drop shrinks and the detector's gate stays near its
  threshold, so with the pull-up also from the reference a low VCTL read high again (no low reading below
  0.69 V at ff_hot). The pull-up is now a switched capacitor clocked by the two inputs, which needs no reference,
  and the detector is capped by a reference mirror, which falls below it.
- The capacitor's pfet switches, gated by ACN and ACP themselves, both conducted around each zero crossing and
  read every VCTL as low; they are now clocked from inverters that switch at half VCTL and never overlap. nfet
  transfer switches alone stopped 0.4 V short at VCTL 0.7 V, so the transfers are transmission gates.
- With a 2.2 um square capacitor the level was 0.95 V at ss_cold, within 50 mV of the output at 1.2 V peak; at
  1.5 um it is 0.89 V.
- A six-transistor Schmitt trigger on the timer switched at 0.8 to 0.86 of VCTL, and at ff_hot and 0.47 V its
  hysteresis vanished, so the hand-back chattered in 0.1 us bursts. A latch and a second counted timer now set
  and end the hand-back.
- Three low-Vt 1/0.15 um resets on the timer leaked about 10 nA at ff_hot, as much as the packets bring near
  VCTL, and held it at 0.39 V under VCTL 0.47 V: the 8 us ramp at ff_hot stayed stalled at 0.479 V with 45.7% VCE
  (``signoff sim``, extracted). The resets are 0.42/1 um.
- The second timer, let go when QB fell, counted while READYIN was still low and held the latch unset (ff_hot,
  0.47 V); let go by HB instead, it was reset as HB began to fall and the latch chattered (fs, 0.75 V). It is now
  held by QB and by READYIN low.

What is left: at the sf crossing the level is 0.49 V, under the controller's minimum supply (0.725 V there), and
at the ss_hot crossing it reads high again below 0.67 V, so a stall there would not be handed back; at ss_cold
the level reads low only down to 0.55 V, below which the reference has little current left (handback bench,
doc/crossings_handback.rst and the CI runs). VCE at ss_cold after the ramps misses 80% only as vce_1v2 does.
The block also costs power: it draws 3.8 uA at tt and VCTL 1.5 V and 10.4 uA at ff_hot and 1.8 V (the block with
the reference, inputs as ideal half waves 0.2 V above VCTL, 3 us, plain ngspice, schematic), and in the CI run
the controller took 370 uW at tt and 1.5 V peak (368 before) and 679 uW at ff_hot and 1.8 V (669), with PCE
there at 72.40% (72.85%). The two inverters that square the inputs carry 1.3 and 6.3 uA of it in slow crowbar
across each sine: with 0.42/2 um devices in them the block drew 2.5 and 4.1 uA in the same runs. That change
is not made, since it would need the ramps and CI run again.

Measured peak at 1.8 V off its setting
--------------------------------------

With the hand-back in, the rect run at tt and 1.8 V peak measured 1.761 V against emf_1v8's 1.764 V floor
(``signoff run`` on a clean clone, extracted); it had read 1.764 V, on the edge. The EMF file comes from
tools/emf.py, which runs ngspice under its own settings, where the same EMF gave 1.804 V; under signoff the rect
bench reads every peak 1.0 to 2.2% lower (1.191, 1.474 and 1.761 V at tt), and the hand-back's few uA on VCTL took
the last 3 mV. Not mended: a search under the benches' own settings would find the EMF again; the row is listed.
