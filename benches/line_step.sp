line step in run mode at 10 mA, the supply from 2.5 V to 3.6 V in 10 us and back
.param iload=1e-2
.param supply_start={vdd}
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/runmode.inc
.include $ROOT/analog/ldo_core.spice
.include $ROOT/benches/core_wiring.inc
xcore vin vddl 0 ibias ref clk cal half trim0 trim1 trim2 trim3 trim4 trim5 dout vout ldo_core
.include $ROOT/benches/run_state.inc
.nodeset v(vout)=1.2 v(xcore.fbd)=0.6 v(xcore.fba)=0.6 v(xcore.out1)=0.8 v(xcore.gate)=1.5

.control
set num_threads=1
save v(vout) v(vin)
* the step spans the whole supply range at every corner
alter @vsupply[pwl] = [ 0 2.5 20u 2.5 30u 3.6 130u 3.6 140u 2.5 ]
tran 0.1u 240u 0 0.25u
* a transient that stopped early prints no figure
let finished = time[length(time) - 1] ge 239e-6
if finished
  meas tran before avg v(vout) from=15u to=20u
  meas tran high_point max v(vout) from=20u to=240u
  meas tran low_point min v(vout) from=20u to=240u
  meas tran at_high avg v(vout) from=120u to=130u
  meas tran at_low avg v(vout) from=230u to=240u
  let up_mV = (high_point - before) * 1000
  let down_mV = (before - low_point) * 1000
  let excursion_mV = up_mV * (up_mV ge down_mV) + down_mV * (down_mV gt up_mV)
  let line_mV = (at_high - before) * 1000
  echo "up_mV = $&up_mV"
  echo "down_mV = $&down_mV"
  echo "excursion_mV = $&excursion_mV"
  echo "line_mV = $&line_mV"

  * waveform for the datasheet
  set wr_singlescale
  set wr_vecnames
  wrdata line_step.txt v(vout) v(vin)
end
.endc
.end
