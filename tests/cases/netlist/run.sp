* netlist case with includes, continuations and comments
.include /nokit/sky130A/libs.tech/combined/continuous/models_fet.spice
.param wn = 2
.include "cells.spice"
XDUT A B OUT SUP 0 top $ device under test
VSUP SUP 0 1.8 ; supply
.control
XFAKE a b c d sky130_fd_pr__nfet_01v8
.endc
.end
XAFTER a b c d sky130_fd_pr__nfet_01v8
