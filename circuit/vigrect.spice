* vigrect
.subckt vigrect ACP ACN VOUT VCTL GND
XNL ACP ACN GND nlower
XADA ACP ACN VOUT VCTL WELLA IBA READY VADJA GND active_diode
XADB ACN ACP VOUT VCTL WELLB IBB READY VADJB GND active_diode
XBSA ACP VOUT WELLA bulk_switch
XBSB ACN VOUT WELLB bulk_switch
XBIAS VCTL IBA IBB READY0 GND bias
XHB ACP ACN VCTL IBB READY0 READY GND handback
.ends vigrect
