* small rectifier with the cell hierarchy of vigrect
.subckt vigrect ACP ACN VOUT VCTL GND
XNL ACP ACN GND nlower
XADA ACP VOUT VCTL WELLA active_diode
XADB ACN VOUT VCTL WELLB active_diode
.ends vigrect

.subckt nlower ACP ACN GND
XM1 ACN ACP GND GND sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15
XM2 ACP ACN GND GND sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15
.ends nlower

* gate held at half of VCTL, well tied to VOUT
.subckt active_diode IN VOUT VCTL WELL
XSW IN VOUT GATE WELL pswitch
RTOP VCTL GATE 100k
RBOTTOM GATE 0 100k
RWELL WELL VOUT 1
.ends active_diode

.subckt pswitch IN VOUT GATE WELL
XM1 IN GATE VOUT WELL sky130_fd_pr__pfet_01v8_lvt
+ w=20 l=0.55
.ends pswitch
