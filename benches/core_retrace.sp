drawn sawtooth core with its bias, retrace as a share of the period
.include $ROOT/benches/loads.spice

* The bias blocks are no cells of this configuration, so their schematic netlists are read here.
.include $ROOT/build/netlist/vtoi.spice
.include $ROOT/build/netlist/bias_bank.spice

.include $ROOT/benches/retrace_core.spice
.end
