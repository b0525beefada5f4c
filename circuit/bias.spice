* bias
* Beta multiplier on the threshold step between nfet_01v8 and nfet_01v8_lvt.
.subckt bias VCTL IBA IBB READY GND

* pmos mirror
* L 4 um keeps the outputs within 8% from 1.0 to 1.65 V; weak inversion leaves
* them in saturation down to VCTL 0.8 V with the pins at 0.65 V
XMP1 VN VP VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2 VP VP VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* threshold-step pair
* MN1 is standard Vt and MN2 low Vt, so R sees the Vt difference (about 0.1 V)
* rather than n*UT*ln(K). The step moves little with process and temperature,
* and the current follows 1/R: -12% at ss_cold, +15% at ff_hot.
* wide enough to hold VN at 0.54 V, leaving MP1 0.26 V at VCTL 0.8 V
XMN1 VN VN GND GND sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* L 4 um because DIBL of MN2 adds straight to the 0.1 V across R
XMN2 VP VN VR GND sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=4
+ ad=4.64 as=4.64 pd=33.16 ps=33.16

* 85 kOhm in four folds: 1.25 uA a branch at tt
XR1 VR R1 GND sky130_fd_pr__res_high_po w=0.69 l=44
XR2 R1 R2 GND sky130_fd_pr__res_high_po w=0.69 l=44
XR3 R2 R3 GND sky130_fd_pr__res_high_po w=0.69 l=44
XR4 R3 GND GND sky130_fd_pr__res_high_po w=0.69 l=44

* outputs
* four times MP2 in the same 10 um fingers
XMPA IBA VP VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=8
+ ad=11.6 as=11.6 pd=82.32 ps=82.32
XMPB IBB VP VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=8
+ ad=11.6 as=11.6 pd=82.32 ps=82.32

* start-up
* S stays high, and MSI pulls VP down, until the core carries its current. The
* test is a ratio of two currents on VN, so it holds whatever charge a collapse
* of VCTL left there. With no current MRD and MSD carry the same per width; at
* the operating point MSD, with no resistor under it, carries 10 to 20 times more.
* copy of MN2 over twice its resistor
XMRD X VN RR GND sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=4
+ ad=4.64 as=4.64 pd=33.16 ps=33.16
XRR1 RR RR1 GND sky130_fd_pr__res_high_po w=0.69 l=44
XRR2 RR1 RR2 GND sky130_fd_pr__res_high_po w=0.69 l=44
XRR3 RR2 RR3 GND sky130_fd_pr__res_high_po w=0.69 l=44
XRR4 RR3 RR4 GND sky130_fd_pr__res_high_po w=0.69 l=44
XRR5 RR4 RR5 GND sky130_fd_pr__res_high_po w=0.69 l=44
XRR6 RR5 RR6 GND sky130_fd_pr__res_high_po w=0.69 l=44
XRR7 RR6 RR7 GND sky130_fd_pr__res_high_po w=0.69 l=44
XRR8 RR7 GND GND sky130_fd_pr__res_high_po w=0.69 l=44
* its current onto S at a quarter
* L 4 um: at 1 um DIBL about doubled the copy at VCTL 1.0 V
XMPX X X VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=8 l=4
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPY S X VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* trips at a current ratio of 32 x 0.25 / 2.5 = 3.2: with no current the pull-up
* is 3.2 times ahead, at the operating point MSD 3.1 times or more (ss_hot)
XMSD S VN GND GND sky130_fd_pr__nfet_01v8_lvt w=2.5 l=4
+ ad=0.725 as=0.725 pd=5.58 ps=5.58
* holds S up while READY is low, where all the currents above may be leakage,
* and lets go once READY is high, which gives the test its hysteresis
* w 0.5 um: the 0.42 um bin warns of a negative Pdibl2 at ss
XMSU S READY VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* The pull-ups alone cannot follow a ramp at low VCTL, and S would lag far
* enough for READY to rise with the core still off. The cap is about four times
* the node's own capacitance, so S tracks VCTL from the start.
XCS S VCTL sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* pulls VP down while S is high
XMSI VP S GND GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ready driver
* Skewed low, because a balanced lvt inverter in weak inversion trips close to
* VCTL and would pass the early ramp through as a high READY.
XMRN READY S GND GND sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* READY rises in about 15 ns into its 30 fF load at 1.0 V
XMRP READY S VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
* VP crosses six gates, about 60 um of met1 at 0.05 fF/um
CVP VP 0 3f
CVN VN 0 2f
CS S 0 1f
CX X 0 1f
* each output runs about 150 um of met2 to its comparator
CIBA IBA 0 8f
CIBB IBB 0 8f
CREADY READY 0 1f
.ends bias
