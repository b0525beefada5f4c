bias start-up from a ramped supply
.include circuit/bias.spice

XDUT vctl iba ibb ready 0 bias

* supply ramp through 10 Ohm
Vramp vs 0 pwl(0 0 1u 1.0)
Rsrc vs vctl 10

* comparator bias devices
Viref iba iba_load 0
XLA iba_load iba_load 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XLB ibb ibb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* READY wire and the two logic inputs it drives
CREADY ready 0 10f
XRN1 rdy1 ready 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP1 rdy1 ready vctl vctl sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN2 rdy2 ready 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP2 rdy2 ready vctl vctl sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
CRDY1 rdy1 0 2f
CRDY2 rdy2 0 2f

.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* fast ramp: 1 us, then 5 us to settle
tran 2n 6u 0 5n
wrdata bias_start_1us.dat time v(vctl) i(viref) v(ready)

* slow ramp: 100 us, then 10 us to settle; the final value is the last 5% of the run
alter @vramp[pwl] = [ 0 0 100u 1.0 ]
tran 20n 110u 0 50n
wrdata bias_start_100us.dat time v(vctl) i(viref) v(ready)

* supply collapse: up in 1 us, down for 2.5 us as the output decays through RL·CL (470 ns)
* after the field goes, and back in 0.5 us to 0.79 V, the bridge's plateau at 1.2 V peak and
* ss_cold. The nodes keep whatever charge the collapse leaves them.
alter @vramp[pwl] = [ 0 0 1u 1 3.5u 1 3.75u 0.5875 4u 0.3451 4.25u 0.2028 4.5u 0.1191 4.75u 0.06998 5u 0.04111 5.25u 0.02415 5.5u 0.01419 5.75u 0.008335 6u 0.004897 6.5u 0.79 ]
tran 2n 14u 0 5n
wrdata bias_start_gap.dat time v(vctl) i(viref) v(ready)
.endc
.end
