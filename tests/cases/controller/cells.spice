* The cells of bench controller, with an active diode as a flat extraction writes it
.subckt active_diode IN INX VOUT VCTL WELL IB READY VADJ GND
X0 IN gate VOUT WELL sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.55
X3 VOUT gate IN WELL sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.55
X9 IN gate VOUT WELL sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.55
X1 xcmp_oa xcmp_ga IN WELL sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X2 VOUT gate xcmp_ob WELL sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X4 IN gate VOUT GND sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X5 gate xcomp_readyl INX gate sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.35
X6 out xcmp_op VCTL VCTL sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
Cw0 GND gate 4.99e-14
Cw1 GND ofs 5.69e-15
Rw0 xcmp_ga IB 1
Rw1 xcomp_readyl READY 1
Rw2 ofs OUT 1
.ends active_diode
.subckt bulk_switch IN VOUT WELL
XM1 WELL IN VOUT WELL sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2 WELL VOUT IN WELL sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends bulk_switch
.subckt bias VCTL IBA IBB READY GND
R1 VCTL IBA 100k
R2 VCTL IBB 100k
R3 VCTL READY 1k
.ends bias
