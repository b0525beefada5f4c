* The cells of bench rect, with an active diode whose switch is missing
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
X7 WELL IN VOUT WELL sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
X8 GATE IN WELL WELL sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
.ends active_diode
