* pswitch
* Sized from the switch table (tools/tables.py): at L 0.55 um a pfet_01v8_lvt gives
* about 20.7 kOhm um at VSG 1.0 V ss_cold and leaks 4.1 nA/um at VSD 1.65 V ff_hot.
.subckt pswitch IN VOUT GATE WELL

* 1000 um: 20.7 Ohm at ss_cold, 4.1 uA off leakage at ff_hot, about 4.4 pF of gate
* L 0.55 um rather than 0.35 um, which leaks 25 times more at ff_hot
* 50 fingers of 20 um; drains shared in pairs, so each side has half the strips
XM1 IN GATE VOUT WELL sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.55 nf=50
+ ad=145 as=145 pd=1014.5 ps=1014.5

.ends pswitch
