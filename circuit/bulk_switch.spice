* bulk_switch
* Ties the switch's n-well to the higher of IN and VOUT. Each device only has to
* follow the well capacitance at the carrier rate, so both are small.
.subckt bulk_switch IN VOUT WELL

* on while VOUT is above IN: holds the well at VOUT for most of the cycle
* L 0.5 um keeps off leakage at ff_hot near 30 nA
XM1 WELL IN VOUT WELL sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
* on while IN is above VOUT: start-up and turn-on overshoot
XM2 WELL VOUT IN WELL sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* wire load: 40 um of met1 to the well tap ring
CWELL WELL 0 3f
.ends bulk_switch
