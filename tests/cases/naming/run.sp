* raw file naming of voltages, branch currents and device probes
.include header.spice
.include cells.spice
XDUT ACP ACN VOUT VCTL 0 vigrect
VSRC SRCP SRCN sin(0 1.5 13.56e6)
RBLEED SRCN 0 10meg
VACP SRCP ACP 0
VACN SRCN ACN 0
VLOAD VOUT LOADP 0
RL LOADP 0 1k
CL VOUT 0 1n
VCTLJ VOUT VCTL 0
.control
set num_threads=1
save all @m.xdut.xada.xsw.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xadb.xsw.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
tran 0.5n 100n
set filetype=binary
write rect.raw
set filetype=ascii
write rect_ascii.raw
.endc
.end
