* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=0
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include cells.spice
XDUT ACP ACN VOUT VCTL 0 vigrect
VACP SRCP ACP 0
VACN SRCN ACN 0
VLOAD VOUT LOADP 0
RL LOADP 0 1k
VCTLJ VOUT VCTL 0
.control
set num_threads=1
tran 10p 15u
.endc
.end
