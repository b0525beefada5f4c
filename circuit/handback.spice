* handback
* Gives the switches back to the bridge when VCTL has stayed below a level for
* 2 to 3 us (25 to 40 carrier cycles) with READYIN high, and hands them to the
* controller again 0.4 to 0.6 us later, so that a controller that has
* taken over below its minimum supply and stalled starts again from the
* bridge's plateau. READY follows READYIN otherwise. In the handback bench
* (schematic, VCTL falling at 10 mV/us) the level is 0.80 V at tt, 0.89 V at
* ss_cold and 0.79 V at ff_hot, under the output at 1.2 V peak and above the
* stalled states. ACP and ACN clock the level's load and both timers, so the
* timers count cycles and the low side of the level needs no reference.
.subckt handback ACP ACN VCTL IB READYIN READY GND

* clocks
* CKPB is low while ACP is above about half VCTL and CKNB while ACN is, so the
* charging and sharing switches below never conduct together. Minimum devices:
* each drives three switch gates. Their crowbar across each slow sine is most of
* the block's 10.4 uA at ff_hot and 1.8 V (block run, schematic).
XNCP CKPB ACP GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPCP CKPB ACP VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNCN CKNB ACN GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPCN CKNB ACN VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* level
* A sits 11 x 20.5 kOhm times 1.25 uA (about 0.28 V) below VCTL. The reference's
* current is a threshold step over the same resistor type, so the drop moves
* little with corner: the level spreads over 0.1 V at the three corners, where
* trial stacks of two thresholds spread by 0.3 to 0.45 V (DC sweeps, schematic).
* XND pulls N1 down once A is above its threshold. Below about 0.8 V the
* reference's current falls, the drop shrinks and A stays near that threshold;
* XNDL then caps XND.
XR1 VCTL R1 GND sky130_fd_pr__res_high_po w=0.69 l=44
XR2 R1 R2 GND sky130_fd_pr__res_high_po w=0.69 l=44
XR3 R2 R3 GND sky130_fd_pr__res_high_po w=0.69 l=44
XR4 R3 R4 GND sky130_fd_pr__res_high_po w=0.69 l=44
XR5 R4 R5 GND sky130_fd_pr__res_high_po w=0.69 l=44
XR6 R5 R6 GND sky130_fd_pr__res_high_po w=0.69 l=44
XR7 R6 R7 GND sky130_fd_pr__res_high_po w=0.69 l=44
XR8 R7 R8 GND sky130_fd_pr__res_high_po w=0.69 l=44
XR9 R8 R9 GND sky130_fd_pr__res_high_po w=0.69 l=44
XR10 R9 R10 GND sky130_fd_pr__res_high_po w=0.69 l=44
XR11 R10 A GND sky130_fd_pr__res_high_po w=0.69 l=44
* a quarter of the comparator's 2/2 diode, long for a close copy
XNL A IB GND GND sky130_fd_pr__nfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* narrow and long, so that it turns on over a few tens of mV of A
XND N1 A DL GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Caps the pull-down at about 375 nA, which falls with the reference's current
* below the packets' pull-up, so a low VCTL still reads low: down to 0.4 V at tt
* and ff_hot, to 0.55 V at ss_cold.
XNDL DL IB GND GND sky130_fd_pr__nfet_01v8_lvt w=0.6 l=8
+ ad=0.174 as=0.174 pd=1.78 ps=1.78
* N1's load: CL1 charged to VCTL while ACP is high and shared with N1 while ACN
* is: a pull-up in proportion to VCTL - N1, with no reference. At 2.2 x 2.2 um
* it set the level at 0.95 V at ss_cold. The switches are 1 um wide: nfet
* transfers of 0.42 um stopped 0.4 V short at VCTL 0.7 V.
XPL1 PL CKPB VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL1 PL ACN N1 GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPL2 PL CKNB N1 VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL1 PL GND sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
* about twenty times CL1, so that a packet moves N1 by a twentieth
XCN1 N1 GND sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* LOWB is high while VCTL is above the level; L 1 um limits the crowbar while N1
* crosses slowly, and the wider pfet puts the threshold near half VCTL
XNLW LOWB N1 GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPLW LOWB N1 VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* timer
* Each half cycle with ACP high charges CU to VCTL, and each one with ACN high
* shares it with D: D rises as 1 - exp(-n CU/CD) towards VCTL and sets the latch
* after 25 to 40 cycles, time for a start on a complete field to lift VCTL
* above the level: CD is about 40 times CU with its switches' junctions.
* LOWB, HB and RIB hold D at zero. The switches are long
* and narrow: at 1/0.15 um three of them leaked about 10 nA at ff_hot, as much as
* the packets bring near VCTL, and held D under the latch's threshold.
XPU PU CKPB VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNU PU ACN D GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPU2 PU CKNB D VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XCU PU GND sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCD D GND sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XNR D LOWB GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNRH D HB GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC D RIB GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hand-back timer
* E counts the same way from zero once QB has fallen and ends the hand-back after
* 5 to 8 cycles (CE about 7 times CUE), while the bridge lifts VCTL and the
* pumps preset VADJ. QB and RIB hold it at zero otherwise: held by HB instead,
* E was let go as HB began to fall and the latch chattered (fs, VCTL 0.75 V).
XPE PE CKPB VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNE PE ACN E GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPE2 PE CKNB E VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XCUE PE GND sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCE E GND sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
XNER E QB GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNER2 E RIB GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch: QB = not (D or HB), HB = not (QB or E or RIB)
* D and E reach it slowly; the feedback snaps it over. The D input's nfet is
* long, so that D must climb towards VCTL before it sets.
XNQ1 QB D GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNQ2 QB HB GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQ1 QB D QP VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPQ2 QP HB VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNH1 HB QB GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNH2 HB E GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNH3 HB RIB GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPH1 HB QB HP1 VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPH2 HP1 E HP2 VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPH3 HP2 RIB VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* READYIN inverted, minimum logic
XNI RIB READYIN GND GND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XPI RIB READYIN VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* READY = not (RIB or HB), driving the 30 fF of READY in the two active diodes
XNO1 READY RIB GND GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO2 READY HB GND GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPO1 READY RIB OP VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO2 OP HB VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
CD D 0 1f
CE E 0 1f
CHB HB 0 1f
CREADY READY 0 2f
.ends handback
