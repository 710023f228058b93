start-up of the assembled core from its own extraction, with the synthesised trim logic
.include $ROOT/analog/ldo_core.spice
* no core_wiring.inc here, because the core's extraction holds the wiring between its blocks
.include $ROOT/benches/startup.inc
.end
