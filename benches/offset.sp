comparator offset and reset threshold of one active diode

.include circuit/comparator.spice
.include circuit/compensation.spice
.include circuit/reader.spice
.include circuit/pump.spice
.include circuit/pswitch.spice
.include circuit/bulk_switch.spice
.include circuit/bias.spice
.include circuit/active_diode.spice

* sources, each through 1 Ohm so that the switch cannot move IN
* IN: arm while the reference starts, slow rise from -60 to +60 mV (set), arm again,
* step to +130 mV so that the latch sets and OFS comes up, slow fall to +10 mV (reset,
* read on GATE).
* Both ramps run at 0.1 mV/ns, and their spans leave room for a 30 mV offset.
* INX is the other input: high while IN is low at the start, low afterwards.
VOUTS VOUTS 0 1.0
ROUT VOUTS VOUT 1
VCTLJ VOUT VCTL 0
VINS INS 0 pwl(0 -0.1 0.6u -0.1 0.62u 0.94 1.82u 1.06 1.84u -0.1 1.94u -0.1
+ 1.96u 1.13 2u 1.13 3.2u 1.01 3.22u -0.1 3.3u -0.1)
RIN INS IN 1
VINXS INXS 0 pwl(0 1.0 0.5u 1.0 0.52u 0)
RINX INXS INX 1

* device under test with its bulk switch and reference
XBS IN VOUT WELL bulk_switch
XBIAS VCTL IBA IBB READY 0 bias
XDUT IN INX VOUT VCTL WELL IBA READY IBA 0 active_diode
* the other comparator's reference diode, the real load on IBB
XLOAD IBB IBB 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

.option method=gear
* 1 ns maximum step: the 20 samples at tt read within 0.05 mV of a 0.2 ns run
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in) v(vout) v(vctl) v(xdut.out) v(xdut.ofs) v(xdut.gate)

tran 0.1n 3.3u 0 1n
let cmp = v(xdut.out)
let ofs = v(xdut.ofs)
let gate = v(xdut.gate)
wrdata offset_1v0.dat time v(in) v(vout) v(vctl) cmp ofs gate

alter vouts dc=1.6
alter @vins[pwl] = [ 0 -0.1 0.6u -0.1 0.62u 1.54 1.82u 1.66 1.84u -0.1 1.94u -0.1 1.96u 1.73 2u 1.73 3.2u 1.61 3.22u -0.1 3.3u -0.1 ]
alter @vinxs[pwl] = [ 0 1.6 0.5u 1.6 0.52u 0 ]
tran 0.1n 3.3u 0 1n
let cmp = v(xdut.out)
let ofs = v(xdut.ofs)
let gate = v(xdut.gate)
wrdata offset_1v6.dat time v(in) v(vout) v(vctl) cmp ofs gate
.endc
.end
