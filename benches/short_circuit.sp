output shorted through 1 ohm for 100 us at 10 mA in run mode, then released
.param iload=1e-2
.param supply_start={vdd}
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/runmode.inc
.include $ROOT/analog/ldo_core.spice
.include $ROOT/benches/core_wiring.inc
xcore vin vddl 0 ibias ref clk cal half trim0 trim1 trim2 trim3 trim4 trim5 dout pin ldo_core
.include $ROOT/benches/run_state.inc
.nodeset v(vout)=1.2 v(pin)=1.2 v(xcore.fbd)=0.6 v(xcore.fba)=0.6 v(xcore.out1)=0.8 v(xcore.gate)={vdd-1}

* the regulator's own output current, apart from the capacitor's
vsense pin vout 0

* 1 ohm, switched in and out over 1 us
vshort short 0 pwl(0 0 20u 0 21u 1 120u 1 121u 0)
bshort vout 0 i = v(vout) * v(short)

.control
set num_threads=1
save v(vout) i(vsense) v(xcore.out1)
tran 0.1u 321u 0 0.25u
* a transient that stopped early prints no figure
let finished = time[length(time) - 1] ge 320e-6
if finished
  meas tran before avg v(vout) from=15u to=20u
  meas tran short_current avg i(vsense) from=100u to=120u
  meas tran shorted_vout avg v(vout) from=100u to=120u
  meas tran after avg v(vout) from=319u to=321u
  let short_circuit_mA = short_current * 1000
  let shorted_mV = shorted_vout * 1000
  let recovered_error_mV = abs(after - 1.2) * 1000
  let shift_mV = abs(after - before) * 1000
  echo "short_circuit_mA = $&short_circuit_mA"
  echo "shorted_mV = $&shorted_mV"
  echo "recovered_error_mV = $&recovered_error_mV"
  echo "shift_mV = $&shift_mV"

  * curve for the datasheet
  set wr_singlescale
  set wr_vecnames
  wrdata short_circuit.txt v(vout) i(vsense)
end
.endc
.end
