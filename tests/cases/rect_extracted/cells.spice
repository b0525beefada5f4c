* The cells of bench rect, with an active diode as a flat extraction writes it
.subckt vigrect ACP ACN VOUT VCTL GND
XNL ACP ACN GND nlower
XADA ACP VOUT WELLA active_diode
XADB ACN VOUT WELLB active_diode
.ends vigrect
.subckt nlower ACP ACN GND
XM1 ACN ACP GND GND sky130_fd_pr__nfet_01v8_lvt w=320 l=0.15 nf=32
XM2 ACP ACN GND GND sky130_fd_pr__nfet_01v8_lvt w=320 l=0.15 nf=32
.ends nlower
.subckt active_diode IN VOUT WELL
X0 IN GATE VOUT WELL sky130_fd_pr__pfet_01v8_lvt w=20 l=0.55
X5 VOUT GATE IN WELL sky130_fd_pr__pfet_01v8_lvt w=20 l=0.55
X12 IN GATE VOUT WELL sky130_fd_pr__pfet_01v8_lvt w=20 l=0.55
X7 WELL IN VOUT WELL sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
C0 GATE VOUT 1.5f
C1 IN 0 0.8f
.ends active_diode
