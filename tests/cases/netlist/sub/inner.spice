.subckt pair A B D GND params: w=1
XM1 D A TAIL GND sky130_fd_pr__nfet_01v8
+ w={w} l=0.15
XM2 D B TAIL gnd sky130_fd_pr__nfet_01v8 w={w} l=0.15 ; second
XT TAIL BIAS 0 0 sky130_fd_pr__nfet_01v8_lvt l=1 w=1
.ends pair

.subckt load D OUT VDD WELL
XM3 OUT D VDD WELL sky130_fd_pr__pfet_01v8 w=2 l=0.5
.ends
