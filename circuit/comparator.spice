* comparator
* Source-input cross-coupled comparator after Li, Study on High Efficiency CMOS
* Rectifiers for Energy Harvesting and Wireless Power Transfer Systems, section 4.3.2.
* OUT is high while IN - SENSE is above the threshold. OFS adds a sink to OA, which
* raises the threshold by Vc as in section 4.3.3.
.subckt comparator IN SENSE OFS OUT VCTL WELL IB VADJ GND

* bias reference, fixed by the bias interface
XMREF IB IB GND GND sky130_fd_pr__nfet_01v8_lvt w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate bias of the input pair
* one unit of the input device, so its own mismatch cancels between MA11 and MB11
XMA12 GA GA SENSE WELL sky130_fd_pr__pfet_01v8_lvt w=8 l=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* copy of the reference, 5 uA
XMSA GA IB GND GND sky130_fd_pr__nfet_01v8_lvt w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds GA to SENSE while IN steps, since MA11 couples some tens of fF from IN
XCGA GA SENSE sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* input pair, sources at IN and SENSE
* W 16 L 1 each: 2.7 mV of Vt sigma per device (10.9 mV um), 10 uA at balance
* two fingers with the drain between them keep the OA and OB junctions small
XMA11 OA GA IN WELL sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16
XMB11 OB GA SENSE WELL sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16

* current-source loads
* L 2 like the reference; 1.5 units (7.5 uA) of the 10 uA branch, the rest goes to
* the cross-coupled pair. Trimmed with the 3 um push-pull nfet for a nominal set
* offset of +2.5 mV in the offset bench (3.4 um read +7.7 mV), where the floating
* well sits about 0.14 V above VOUT.
XMLA OA IB GND GND sky130_fd_pr__nfet_01v8_lvt w=3 l=2
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XMLB OB IB GND GND sky130_fd_pr__nfet_01v8_lvt w=3 l=2
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* diode and cross-coupled loads, K23 = K13 for high gain without hysteresis
* small so that OA and OB stay light; they share the remaining 1.5 uA
XMA13 OA OA GND GND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA23 OA OB GND GND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB13 OB OB GND GND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB23 OB OA GND GND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* OA floor
* While IN is low the load would pull OA to ground and into the triode region of
* MLA, whose channel charge then delays the next switch-on by about 0.6 ns. The
* follower holds OA near 0.3 V instead and lets go as MA11 takes over.
XMFP VF GA VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* 12 um diodes: with 3 um the floor sat within 50 mV of the push-pull threshold
* at ff_hot, and the comparator's falling threshold moved to about -25 mV
XMF1 VF VF VF2 GND sky130_fd_pr__nfet_01v8_lvt w=12 l=1
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
XMF2 VF2 VF2 GND GND sky130_fd_pr__nfet_01v8_lvt w=12 l=1
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
XMFA VCTL VF OA GND sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* compensating offset
* 4.1 um, about 10 uA out of OA while OFS is asserted: Vc for a switch-off lead
* near 0.8 ns at 1.2 V peak. The latch and this comparator get faster as VCTL
* rises, and the lead grows with them, so MQ returns part of the sink current
* once VCTL is well above VF (none at 1.0 V). MQL caps that share near 2 uA.
XMOS OA OFS OX GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMOI OX VADJ GND GND sky130_fd_pr__nfet_01v8_lvt w=4.1 l=2
+ ad=1.19 as=1.19 pd=8.78 ps=8.78
XMQL QM GA VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=3.2 l=1
+ ad=0.928 as=0.928 pd=6.98 ps=6.98
XMQ OX VF QM VCTL sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
+ ad=2.9 as=2.9 pd=20.6 ps=20.6

* push-pull stage
* MPN against a 4 uA MPP puts the OA threshold near 0.57 V, above the floor. 3 um
* rather than 8: its gate was half of OA's capacitance, and OA falls on a few uA at
* the reset. The switch-off came 1.3 to 1.5 ns earlier at tt, ss_cold and ff_hot
* (rect, schematic with its former wire loads).
XMPN OP OA GND GND sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPP OP GA VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverter, drives the set stack and one inverter in the compensation block
XMON OUT OP GND GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOP OUT OP VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends comparator
