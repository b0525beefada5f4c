* The cells of bench rect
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
XSW IN VOUT GATE WELL pswitch
.ends active_diode
.subckt pswitch IN VOUT GATE WELL
XM1 IN GATE VOUT WELL sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.55 nf=50
.ends pswitch
