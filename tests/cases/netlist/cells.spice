* cells
.include sub/inner.spice
.subckt top IN1 IN2 OUT SUP GND
XPAIR IN1 IN2 NET1 GND pair w = {2 * wn}
* comment between a line and its continuation
XLOAD NET1 OUT SUP
+ SUP load
XRES OUT GND sky130_fd_pr__res_generic_po w=1 l=2
.ends top
