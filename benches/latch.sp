latch sequence of one active diode: start-up, arming, set, blanking, reset and lock

.include circuit/comparator.spice
.include circuit/compensation.spice
.include circuit/reader.spice
.include circuit/pump.spice
.include circuit/pswitch.spice
.include circuit/bulk_switch.spice
.include circuit/bias.spice
.include circuit/active_diode.spice

.param lvl=1.0

* sources, each through a resistance
* Every IN excursion rises at 90 mV/ns through VOUT to 150 mV above it and falls at
* 9 mV/ns to 30 mV below. The switch and the two 1 Ohm sources share the drop, so the
* comparator sees 6.9 to 7.9 mV/ns while the switch conducts (tt, ss_cold, ff_hot).
* The last three excursions then come back up to 100 mV above VOUT before IN drops
* below VCTL/2, and that second rise must find the latch locked.
* 0 ns: IN and READY low while the reference settles
* 200 ns: READY low, INX low, GATE follows INX
* 300 ns: READY low, INX high, the driver must stay off; READY rises at 309 ns with OUT high
* 400 and 500 ns: armed half cycles, INX low while IN is high
VOUTS VOUTS 0 {lvl}
ROUT VOUTS VOUT 1
VCTLJ VOUT VCTL 0
VINS INS 0 pwl(0 -0.1
+ 202n -0.1 204n {lvl-0.25} 208.44n {lvl+0.15} 228.44n {lvl-0.03} 240n {lvl-0.03} 242n -0.1
+ 300n -0.1 302n {lvl-0.25} 306.44n {lvl+0.15} 326.44n {lvl-0.03} 327.88n {lvl+0.1} 335.88n {lvl+0.028} 337.88n -0.1
+ 400n -0.1 402n {lvl-0.25} 406.44n {lvl+0.15} 426.44n {lvl-0.03} 427.88n {lvl+0.1} 435.88n {lvl+0.028} 437.88n -0.1
+ 500n -0.1 502n {lvl-0.25} 506.44n {lvl+0.15} 526.44n {lvl-0.03} 527.88n {lvl+0.1} 535.88n {lvl+0.028} 537.88n -0.1)
RIN INS IN 1
VINXS INXS 0 pwl(0 {lvl} 200n {lvl} 201n 0 230n 0 231n {lvl}
+ 397n {lvl} 398n 0 450n 0 451n {lvl} 497n {lvl} 498n 0 550n 0 551n {lvl})
RINX INXS INX 1
VRDYS RDYS 0 pwl(0 0 309n 0 310n {lvl})
RRDY RDYS READY 10k

* device under test with its bulk switch and reference
* The bench drives READY itself to walk start-up, so the reference's READY goes nowhere.
XBS IN VOUT WELL bulk_switch
XBIAS VCTL IBA IBB RDYREF 0 bias
XDUT IN INX VOUT VCTL WELL IBA READY IBA 0 active_diode
* the other comparator's reference diode, the real load on IBB
XLOAD IBB IBB 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

.option method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in) v(inx) v(vout) v(vctl) v(ready) v(xdut.out) v(xdut.ofs) v(xdut.gate)

tran 0.05n 580n 0 0.1n
let cmp = v(xdut.out)
let ofs = v(xdut.ofs)
let gate = v(xdut.gate)
wrdata latch_1v0.dat time v(in) v(inx) v(vout) v(vctl) v(ready) cmp ofs gate

alterparam lvl=1.6
reset
tran 0.05n 580n 0 0.1n
let cmp = v(xdut.out)
let ofs = v(xdut.ofs)
let gate = v(xdut.gate)
wrdata latch_1v6.dat time v(in) v(inx) v(vout) v(vctl) v(ready) cmp ofs gate
.endc
.end
