* reader
.subckt reader IN VOUT GATE READY UP DN COARSE CLK VCTL GND

* clock input, the only load on GATE
* GB = not (GATE and ARMED). The 1 um series nfets drop GB within 0.15 ns of GATE at tt,
* and the gate load they put on GATE is under 3 fF next to the 4.4 pF switch gate.
XNRDY READYB READY GND GND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XPRDY READYB READY VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNGBA GB GATE GB_N GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNGBB GB_N ARMED GND GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* The pull-ups are 2 um: GB runs the length of the sample resistor (30 fF drawn), and at
* 0.42 um it rose 8 ns after GATE fell at ss_cold, so the latch was never reset within
* a 12 ns conduction pulse, held its late reading and the pump saw no new edge (rect,
* extracted, 1.2 V peak).
XPGBA GB GATE VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XPGBB GB ARMED VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ready gate
* ARMED follows READY up only while GATE is low, so READY rising during a pulse
* never starts a reading. The keeper holds ARMED high while GB is low.
XPARMA ARMED_P GATE VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPARMB ARMED READYB ARMED_P VCTL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNARM ARMED READYB GND GND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XPKEEP ARMED GB VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sample delay
* res_high_po on 18 fF of MIM, read by the NOR that
* makes CLK. The 2 um nfet on D pulls the trip point toward the nfet threshold, which
* lengthens the delay at high VCTL and partly offsets the faster gates there.
* At 80 um ts was 2.25 ns at tt and 1.5 V, 1.95 ns at ff_hot and 1.6 V and 4.02 ns at
* ss_cold and 1.0 V, and the settled lead sat at 1.3 to 1.6 ns at tt and 2.0 ns at ss_cold
* (rect, schematic, 1.2 V peak), on the early side of the window, so it is 60 um.
XRD GB D GND sky130_fd_pr__res_high_po w=0.35 l=60
XCD D GND sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XNCKG CLK GB GND GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCKD CLK D GND GND sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XPCKG CLK_P GB VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XPCKD CLK D CLK_P VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* strongarm latch
* nfet_01v8 input pair, 24/0.5. It matches about twice as well as the lvt device at the
* latch's current density, which sets most of the 3 mV offset sigma, and at ss_cold and
* 1.0 V it still decides faster. M3/M4 at 4/0.15 and 36 fF of MIM on X and Y stretch
* the integration so that the cross-coupled pair refers under half its mismatch to the
* input. Longer M3/M4 or a weaker tail slow the ss_cold decision for less gain.
* The gates sit on IN and VOUT directly. With IN at -0.2 V and X precharged to 1.8 V
* M1 sees 2.0 V from gate to drain, exactly as the switch sees VOUT - IN.
* UP: IN below VOUT (late), ON falls. DN: IN above VOUT (early), OP falls.
* The decision holds without static current until CLK falls after GATE falls.
XMT TAIL CLK GND GND sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* each input device in two halves, drawn as a common centroid between dummies
XM1A X IN TAIL GND sky130_fd_pr__nfet_01v8 w=12 l=0.5
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
XM1B X IN TAIL GND sky130_fd_pr__nfet_01v8 w=12 l=0.5
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2A Y VOUT TAIL GND sky130_fd_pr__nfet_01v8 w=12 l=0.5
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2B Y VOUT TAIL GND sky130_fd_pr__nfet_01v8 w=12 l=0.5
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
XMD1 GND GND GND GND sky130_fd_pr__nfet_01v8 w=12 l=0.5
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
XMD2 GND GND GND GND sky130_fd_pr__nfet_01v8 w=12 l=0.5
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
XM3 OP ON X GND sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 ON OP Y GND sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5 OP ON VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 ON OP VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* precharge, sized to refill the 36 fF on X and Y within a few ns at ss_cold and 1.0 V
XPCX X CLK VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XPCY Y CLK VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XPCP OP CLK VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCN ON CLK VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* integration caps
XCX X GND sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
XCY Y GND sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2

* outputs, 10 fF of charge pump load each
XNUP UP ON GND GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPUP UP ON VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDN DN OP GND GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDN DN OP VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XNVALA VALID OP VALID_N GND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XNVALB VALID_N ON GND GND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XPVALA VALID OP VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPVALB VALID ON VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* history clock
* FCLK rises as GATE falls while a reading is held. The latch resets three gate delays
* later, so the flops still see this reading.
XNFCBA FCLKB GB FCLKB_N GND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XNFCBB FCLKB_N VALID GND GND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XPFCBA FCLKB GB VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPFCBB FCLKB VALID VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNFC FCLK FCLKB GND GND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XPFC FCLK FCLKB VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* history, H1 the previous reading and H2 the one before (high = late)
* READY low clears H1 to late and H2 to early, so that the first reading never counts as
* a run. Note that two late readings right after the clear do raise COARSE.
XNTD1 UP FCLKB M1 GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPTD1 UP FCLK M1 VCTL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNMB1A M1B M1 GND GND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XNMB1B M1B READYB GND GND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XPMB1A M1B_P M1 VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPMB1B M1B READYB M1B_P VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNMF1 M1F M1B GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPMF1 M1F M1B VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNTM1 M1F FCLK M1 GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPTM1 M1F FCLKB M1 VCTL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNTS1 M1B FCLK S1 GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPTS1 M1B FCLKB S1 VCTL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNSB1A H1 S1 H1_N GND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XNSB1B H1_N READY GND GND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XPSB1A H1 S1 VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPSB1B H1 READY VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNSF1 H1B H1 GND GND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XPSF1 H1B H1 VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTF1 H1B FCLKB S1 GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPTF1 H1B FCLK S1 VCTL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNTD2 H1 FCLKB M2 GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPTD2 H1 FCLK M2 VCTL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNMB2A M2B M2 M2B_N GND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XNMB2B M2B_N READY GND GND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XPMB2A M2B M2 VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPMB2B M2B READY VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNMF2 M2F M2B GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPMF2 M2F M2B VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNTM2 M2F FCLK M2 GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPTM2 M2F FCLKB M2 VCTL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNTS2 M2B FCLK S2 GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPTS2 M2B FCLKB S2 VCTL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNSB2A H2 S2 GND GND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XNSB2B H2 READYB GND GND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XPSB2A H2_P S2 VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPSB2B H2 READYB H2_P VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNSF2 H2B H2 GND GND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XPSF2 H2B H2 VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTF2 H2B FCLKB S2 GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPTF2 H2B FCLK S2 VCTL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* coarse
* COARSE = CLK and (UP and H1 and H2, or DN and not H1 and not H2). CLK drops one gate
* after GATE falls, ahead of the history shift, so COARSE does not glitch as H1 and H2 move.
XNCA1 COARSEB UP CA1 GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCA2 CA1 H1 CA2 GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCA3 CA2 H2 CE GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCB1 COARSEB DN CB1 GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCB2 CB1 H1B CB2 GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCB3 CB2 H2B CE GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCE CE CLK GND GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCA1 CP UP VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCA2 CP H1 VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCA3 CP H2 VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCB1 COARSEB DN CP VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCB2 COARSEB H1B CP VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCB3 COARSEB H2B CP VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCE COARSEB CLK VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XNCO COARSE COARSEB GND GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCO COARSE COARSEB VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends reader
