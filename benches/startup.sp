start-up from the supply ramp and enable, whole circuit with the synthesised trim logic
.include $ROOT/analog/ldo_core.spice
.include $ROOT/benches/core_wiring.inc
.include $ROOT/benches/startup.inc
.end
