* active_diode
.subckt active_diode IN INX VOUT VCTL WELL IB READY GND
XSW IN VOUT GATE WELL pswitch
XCMP IN VCTL OFS OUT VCTL WELL IB GND comparator
XCOMP IN INX OUT OFS GATE VCTL READY GND compensation
.ends active_diode
