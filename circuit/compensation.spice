* compensation
.subckt compensation IN INX OUT OFS GATE VCTL READY GND

* input level detector, INLO high while IN is below about VCTL/2
* L 0.5 keeps the crossbar current low, since IN passes mid-rail slowly twice a
* cycle. With L 1 the pull-up lifted INLO to only 0.37 V at ss_cold and VCTL 0.66 V.
XNDET INLO IN GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPDET INLO IN VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5
+ ad=0.487 as=0.487 pd=3.94 ps=3.94
* 1 um: at ss_cold and VCTL 0.6 V a 0.5 um device left INHI half way for a whole cycle
XNINH INHI INLO GND GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPINH INHI INLO VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* inverted READY and comparator output, minimum logic unless noted
XNRDY READYB READY GND GND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XPRDY READYB READY VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* local READY for the driver and start-up gates
* The UP edge couples about 2 fF per 8 um gate into whatever drives READY. On the
* shared line from the reference's weak driver that lifted READY 0.4 V above VCTL
* (2.14 V, over the device rating), so those gates hang on this buffer instead.
XNRDL READYL READYB GND GND sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XPRDL READYL READYB VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* twice minimum, it starts the reset path
* It trips near 0.6 VCTL at 1.0 V. Skewing it below VCTL/2 made the reset 1.3 ns
* later at ss_cold (4.3% reverse charge at 1.2 V peak), so it stays balanced.
XNCMPB CMPB OUT GND GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCMPB CMPB OUT VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* arming latch
* SETA = INLO and READY; ARM is cleared by ON or by READY low
XNSAA SETA INHI GND GND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XNSAB SETA READYB GND GND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XPSAA SETA INHI SA_M VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPSAB SA_M READYB VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNARBA ARMB SETA GND GND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XNARBB ARMB ARM GND GND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XPARBA ARMB SETA ARB_M VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPARBB ARB_M ARM VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNARMA ARM ON GND GND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XNARMB ARM READYB GND GND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XNARMC ARM ARMB GND GND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XPARMA ARM ON ARM_M1 VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPARMB ARM_M1 READYB ARM_M2 VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPARMC ARM_M2 ARMB VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* on latch
* ONB is pulled low by OUT and ARM (set) and high by RB (reset); a weak keeper
* holds it in between. The set stack is the critical path to switch-on, so it is
* wide (6 um each) and only one stage away from the driver.
XNS1 ONB OUT ONB_S GND sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XNS2 ONB_S ARM GND GND sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
* ONB_S floats while disarmed, and the falling OUT edge pulled it to -0.18 V, which put
* 1.95 V across XNS1. The gate of this nfet accumulates below ground and holds the node up.
XCNS GND ONB_S GND GND sky130_fd_pr__nfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* 12 um: lifts the 70 fF on ONB within 0.2 ns at 1.0 V
XPRS ONB RB VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
* keeper, L 1 so that both set and reset overpower it tenfold
XNKP ONB ON GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPKP ONB ON VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XNON ON ONB GND GND sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XPON ON ONB VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* reset, RB = not (OFS and CMPB, or INLO, or READYB)
* INLO comes straight from the first detector stage. Behind two more inverters the
* unconditional reset did not arrive at VCTL 0.6 V at ss_cold on the extracted block,
* the latch stayed on, and the output settled at 0.68 V instead of about 1.0 V.
* the OFS and CMPB stack is 4 um, it is on the switch-off path and drives the
* 12 um XPRS; at 2 um RB fell 0.6 ns late at VCTL 0.7 V, tt
XNR1 RB OFS RB_S GND sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XNR2 RB_S CMPB GND GND sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XNR3 RB INLO GND GND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR4 RB READYB GND GND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XPR1 RB_P1 OFS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XPR2 RB_P1 CMPB VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XPR3 RB_P2 INLO RB_P1 VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XPR4 RB READYB RB_P2 VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* blanking, OFS = ON and ON delayed by an RC
* 13 um of res_high_po (about 14 kOhm) on 100 fF of MIM. The drawn block's wiring
* (15 fF on ON alone) stretched the 14 um version from 2.4 to 4.1 ns at tt and to
* 6.8 ns at ss_cold, which let the ss_cold start-up stall with the switch-off late,
* so the RC is shorter and ON, BLR's inverter and OFS are driven harder.
* OFS drops with ON at once.
* XNBL1 is 2 um so that the RC, not the inverter, sets the delay. At 0.5 um its
* channel outweighed the resistor below VCTL 0.9 V and blanking grew from 1.7 ns
* at 1.0 V to 4.1 ns at 0.8 V (tt); the longer resistor restores the 1.0 V value.
XNBL1 BLA ON GND GND sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XPBL1 BLA ON VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XRBL BLA BLR GND sky130_fd_pr__res_high_po w=0.35 l=13
XCBL BLR GND sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XNBL2 DEL BLR GND GND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XPBL2 DEL BLR VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 um NAND stack, it pulled OFSB down in 2.6 ns at ss_cold and VCTL 0.8 V at 0.5 um
XNOFNA OFSB ON OFN_M GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOFNB OFN_M DEL GND GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPOFNA OFSB ON VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPOFNB OFSB DEL VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOFS OFS OFSB GND GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPOFS OFS OFSB VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* pull-down driver, switch-on
* DN rises through one 36 um pfet into the 120 um nfet, which pulls the 4.4 pF
* gate down. 160 um cost 30 uW more at ff_hot and 1.8 V peak in a schematic
* trial, about 1.1 points of PCE.
* The latch is held reset while READY is low, so ONB is high and DN low.
XNDN DN ONB GND GND sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XPDN DN ONB VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35
+ ad=10.4 as=10.4 pd=72.6 ps=72.6
XMNG GATE DN GND GND sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=12
+ ad=17.4 as=20.3 pd=123.5 ps=144
* pull-up driver, switch-off
* UP = not (ONB and READY): high turns the pull-up off while on and during start-up.
* One NAND stage of 12 um drives the gate of the 80 um pfet (8 um took 1.1 ns
* at VCTL 0.7 V, tt). ONB to GATE takes
* about 1.1 ns at VCTL 1.0 V on the extraction (doc/timing.rst). A larger pfet only
* adds pre-driver charge, since Vc absorbs the switch-off delay.
XNUPA UP ONB UP_M GND sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
XNUPB UP_M READYL GND GND sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
XPUPA UP ONB VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XPUPB UP READYL VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPG GATE UP VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8
+ ad=11.6 as=14.5 pd=82.4 ps=99.2

* start-up device
* While READY is low GATE follows INX, so the two switches form a cross-coupled
* bridge. Its well is GATE: GATE can sit above VCTL during start-up and INX swings
* below ground, so neither well choice of VCTL or INX keeps both junctions off.
* W 10 um is enough: a stronger device does not raise the start-up plateau of
* VOUT, because the bridge then conducts backwards near the zero crossings.
XMSU GATE READYL INX GATE sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends compensation
