load regulation, run mode at 0.1 and 10 mA
.param iload=1e-4
.param supply_start={vdd}
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/runmode.inc
.include $ROOT/analog/ldo_core.spice
.include $ROOT/benches/core_wiring.inc
xcore vin vddl 0 ibias ref clk cal half trim0 trim1 trim2 trim3 trim4 trim5 dout vout ldo_core
.include $ROOT/benches/run_state.inc
.nodeset v(vout)=1.2 v(xcore.fbd)=0.6 v(xcore.fba)=0.6 v(xcore.out1)=0.8 v(xcore.gate)={vdd-1}

.control
set num_threads=1
op
alterparam iload = 1e-2
reset
op
let delta = abs(op1.v(vout) - op2.v(vout)) * 1000
echo "delta_mV = $&delta"
.endc
.end
