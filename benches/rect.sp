Vigrect whole rectifier, EMF stepped on from zero output
* Leaves, levels above, coil fixture. The EMF for the loaded peak vpk comes from emf.spice.
* vigrect.rectbench runs it with the run's models and cells, and writes the saves below from
* that netlist, so that the switch probes and device terminals survive extraction.
.include circuit/nlower.spice
.include circuit/pswitch.spice
.include circuit/comparator.spice
.include circuit/compensation.spice
.include circuit/reader.spice
.include circuit/pump.spice
.include circuit/bulk_switch.spice
.include circuit/bias.spice
.include circuit/handback.spice
.include circuit/active_diode.spice
.include circuit/vigrect.spice
.include benches/emf.spice
.include benches/source.spice

XDUT ACP ACN VOUT VCTL 0 vigrect

* saves

.control
set num_threads=1
* reltol 1e-3 against 1e-4 (two CI runs of signoff run, extracted active diode): PCE 75.32
* against 75.43% at tt and 1.5 V peak, VCE 79.78 against 79.88% at ss_cold and 1.2 V, PCE 72.85
* against 72.99% at ff_hot and 1.8 V, in less than half the CPU time
option method=gear maxord=2 reltol=1e-3 abstol=1e-12 vntol=1e-6
tran 0.1n 5u 0 0.2n
set filetype=binary
write rect.raw
.endc
.end
