sawtooth core alone with its bias, retrace as a share of the period
.include $ROOT/benches/loads.spice

.include $ROOT/benches/retrace_core.spice
.end
