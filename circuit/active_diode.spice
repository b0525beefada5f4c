* active_diode
.subckt active_diode IN INX VOUT VCTL WELL IB READY VADJ GND
XSW IN VOUT GATE WELL pswitch
XCMP IN VCTL OFS OUT VCTL WELL IB VADJ GND comparator
XCOMP IN INX OUT OFS GATE VCTL READY GND compensation
XRD IN VOUT GATE READY LATE EARLY COARSE SAMPLE VCTL GND reader
XPU LATE EARLY COARSE READY IB VADJ VCTL GND pump
.ends active_diode
