hand-back level and timer, VCTL falling slowly
.include circuit/bias.spice
.include circuit/handback.spice

XBIAS vctl iba ibb ready0 0 bias
XDUT acp acn vctl ibb ready0 ready 0 handback

* the comparators' bias diodes
XLA iba iba 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XLB ibb ibb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* READY's wire and the logic gates it drives in the two active diodes
CREADY ready 0 30f

* VCTL up in 1 us and held while the reference starts, then down at 10 mV/us, so that
* the level is crossed slowly and the timer runs out about 0.4 V further down
Vramp vs 0 pwl(0 0 1u 1.1 3u 1.1 73u 0.4)
Rsrc vs vctl 10

* the two inputs as the bridge leaves them: each a half wave of the carrier peaking 0.1 V
* above VCTL, near ground for the other half
Bacp acp 0 v = max(0, (v(vctl) + 0.1) * sin(2 * 3.14159265 * 13.56e6 * time))
Bacn acn 0 v = max(0, -(v(vctl) + 0.1) * sin(2 * 3.14159265 * 13.56e6 * time))

.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 73u 0 2n
wrdata handback.dat v(vctl) v(xdut.lowb) v(ready)
.endc
.end
