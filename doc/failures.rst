Design failures
===============

Each failure met while building the blocks, with its cause and the fix. Figures are from plain ngspice runs of
the block's own bench at the corner named, on the schematic.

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
