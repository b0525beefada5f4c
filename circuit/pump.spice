* pump
* Between readings SHU and SHUC are held at VCTL and SHD and SHDC at ground. Each UP or
* DN edge lets them go and, one delay later, shares SHU (UP) or SHD (DN) with VADJ for a
* second delay. A step is the charge of SHU or SHD (with SHUC or SHDC while COARSE is
* high), so it does not depend on how long UP or DN stays high.
.subckt pump UP DN COARSE READY IB VADJ VCTL GND

* adjustment capacitor
* 1.94 pF, so that 6 to 9 fF of sharing capacitance gives steps of 1 to 3 mV
* Held across IB rather than to ground, so VADJ follows IB as the reference starts
* with READY. To ground it had to be charged from IB's own 5 uA after READY rose,
* and at ss_cold VADJ started 0.35 V below IB (rect, schematic). The top plate is
* on VADJ, which keeps the bottom plate's parasitic on the stiff node.
XCADJ VADJ IB sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* UP transfer
* Off, the gate and SHU are at VCTL and the source at VADJ. At L 0.35 a low-Vt
* pfet leaks 4 pA/um there at ff_hot and VCTL 1.0 V, which moves VADJ by a fine step
* in 2 us; at L 1 it is 2.5 fA/um. Standard Vt left most of the step on SHU at ss_cold.
XPXU SHU XFERUB VADJ VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* DN transfer
* SHD stays between ground and VADJ, so the well can sit on VADJ. With the well on
* VCTL, the body bias at 1.5 V left the DN step at a tenth of the UP step.
* The well adds its junction to the substrate to the leakage of VADJ.
* 4 um: 1 um carried only 1.2 uA at Vgs = VADJ and shared a third of SHD in 6 ns.
* Its gate couples to the well, so VADJ dips by 11 mV (25 mV coarse) during the
* transfer and comes back as the gate rises.
XPXD SHD XFERDB VADJ VADJ sky130_fd_pr__pfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* sharing capacitors
* With the switch junctions SHU is about 6 fF and SHD about 9 fF: at tt an UP step is
* 1.2 mV at VCTL 1.0 V and 3.1 mV at 1.5 V, a DN step 3.2 mV.
XCSHU SHU GND sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCSHD SHD GND sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
* coarse: 2.5 times the fine nodes
* SHDC has its own transfer switch, because a transmission gate between SHD and
* SHDC hardly conducts in mid-rail at VCTL 1.0 V and ss_cold.
XCSHUC SHUC GND sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCSHDC SHDC GND sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XPXDC SHDC XFERDCB VADJ VADJ sky130_fd_pr__pfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* SHU and SHUC swing rail to rail, so a transmission gate serves there
XNCU SHU COARSE SHUC GND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XPCU SHU COARSEB SHUC VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge and reset, on while TRIG is low
* They used to run inside the sequence behind an interlock on the transfer gates. On the
* extracted block at ss_cold the interlock let SHU go 11 ns after the reading and the
* precharge then lasted 3 ns, so UP steps were lost and the loop ran down (rect, 1.2 V
* peak). Held between readings they need no timing of their own.
* L 0.5: at L 0.35 it leaked 0.5 uA at ff_hot and 1.8 V, which added 1.3 mV to each
* UP step through the open transfer switch. A wider one throws more channel charge
* onto SHU as it turns off (1.7 mV more per step at 1.5 V with 4 um).
XPPRE SHU TRIG VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* SHUC sits apart from SHU while COARSE is low, so it has its own
XPPREC SHUC TRIG VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* the resets empty their nodes in well under 1 ns
XNRSD SHD TRIGB GND GND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XNRSDC SHDC TRIGB GND GND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* preset to IB while READY is low
* The nfet barely conducts at VCTL 1.0 V and ss_cold (Vgs 0.33 V), so the pfet with
* its gate at ground carries the preset there. L 0.5 leaks 24 fA/um at ff_hot with its
* gate at VCTL 1.0 V and 20 mV across, and carries 3 times the current of L 1 at
* ss_cold. More width would throw more channel charge onto VADJ as READY rises.
XPPS IB READYD VADJ VCTL sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
XNPS IB READYB VADJ GND sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* input inverters
XNRB READYB READY GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPRB READYB READY VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XNRD READYD READYB GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPRD READYD READYB VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XNCB COARSEB COARSE GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPCB COARSEB COARSE VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* trigger, TRIG = UP or DN
* minimum logic from here on unless noted; the NOR pfets are doubled for the stack
XNTA TRIGB UP GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XNTB TRIGB DN GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPTA TRIG_M UP VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35
+ ad=0.487 as=0.487 pd=3.94 ps=3.94
XPTB TRIGB DN TRIG_M VCTL sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35
+ ad=0.487 as=0.487 pd=3.94 ps=3.94
XNTR TRIG TRIGB GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPTR TRIG TRIGB VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* first delay, from the release of the sharing nodes to the transfer
* Only the falls of A1 and A3 are slow: a long nfet into a MIM sets the delay, and a
* pfet restores the node within a few ns, since the next reading may follow in 4 ns.
* One L 2 reader per slow node limits the crossbar current as it passes mid-rail.
XNA1 A1 TRIG GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPA1 A1 TRIG VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XCA1 A1 GND sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XNA2 A2 A1 GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPA2 A2 A1 VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XNA2A A2A A2 GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPA2A A2A A2 VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XNA2B A2B A2A GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPA2B A2B A2A VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* second delay, ends the transfer
* 500 kOhm of res_high_po on 15 fF: the transfer lasts 5 to 11 ns over corners and
* supplies. A gate-limited delay that ended by 19 ns at ss_cold and 0.9 V gave only
* 1.3 ns at ff_hot and 1.8 V, too short to share the coarse capacitors.
* The resistor sits on the drain side: on the source it gave the nfet a body bias,
* and at ss_cold and 0.9 V the nfet rather than the resistor set the current.
XRA3 A3 A3R GND sky130_fd_pr__res_high_po w=0.35 l=500
* 1 um is a switch against the 500 kOhm at 0.9 V
XNA3 A3R A2 GND GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA3 A3 A2 VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XCA3 A3 GND sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XNA4 A4 A3 GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPA4 A4 A3 VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XNA5 A5 A4 GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPA5 A5 A4 VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* XFERUB = not (UP and A2B and A5), XFERDB the same with DN
* UP or DN in the gate ends a transfer that a short reading would otherwise leave on
* into the precharge or reset. UP and DN sit at the bottom of the stacks: with them at the top, the
* floating stack nodes were kicked to -0.46 V by A2B and A5 at ff_hot, 2.26 V across
* the top nfet.
XNXU0 XFERUB A2B XFERU_N GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XNXU1 XFERU_N A5 XFERU_M GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XNXU2 XFERU_M UP GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPXU0 XFERUB UP VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPXU1 XFERUB A2B VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPXU2 XFERUB A5 VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XNXD0 XFERDB A2B XFERD_N GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XNXD1 XFERD_N A5 XFERD_M GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XNXD2 XFERD_M DN GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPXD0 XFERDB DN VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPXD1 XFERDB A2B VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPXD2 XFERDB A5 VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* XFERDCB = not (COARSE and not XFERDB)
XNXDI XFERD XFERDB GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPXDI XFERD XFERDB VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XNXC1 XFERDCB XFERD XFERC_M GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XNXC2 XFERC_M COARSE GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPXC1 XFERDCB XFERD VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPXC2 XFERDCB COARSE VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends pump
