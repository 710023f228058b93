load step in run mode, 0.1 mA to 10 mA in 1 us and back
.param iload=1e-4
.param supply_start={vdd}
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/runmode.inc
.include $ROOT/analog/ldo_core.spice
.include $ROOT/benches/core_wiring.inc
xcore vin vddl 0 ibias ref clk cal half trim0 trim1 trim2 trim3 trim4 trim5 dout vout ldo_core
.include $ROOT/benches/run_state.inc
.nodeset v(vout)=1.2 v(xcore.fbd)=0.6 v(xcore.fba)=0.6 v(xcore.out1)=0.8 v(xcore.gate)={vdd-1}

* the extra 9.9 mA, collapsing with the output like the fixture's load
vstep step 0 pwl(0 0 20u 0 21u 9.9m 220u 9.9m 221u 0)
bstep vout 0 i = v(step) * tanh(v(vout) / 0.05)

.control
set num_threads=1
save v(vout) v(xcore.out1)
tran 0.1u 420u 0 0.25u
* a transient that stopped early prints no figure
let finished = time[length(time) - 1] ge 419e-6
if finished
  let rise_at = 20e-6
  let fall_at = 220e-6

  * levels before each edge
  meas tran before_rise avg v(vout) from=15u to=20u
  meas tran low_point min v(vout) from=20u to=220u
  meas tran high_point max v(vout) from=220u to=420u

  * final value after each edge, with the tail fitted as one exponential
  * through three averages 50 us apart; a tail below 10 uV a step, or one
  * that does not fall monotonically, is below what the fit resolves, and the
  * last average stands
  meas tran rise_a1 avg v(vout) from=110u to=120u
  meas tran rise_a2 avg v(vout) from=160u to=170u
  meas tran rise_a3 avg v(vout) from=210u to=220u
  meas tran fall_a1 avg v(vout) from=310u to=320u
  meas tran fall_a2 avg v(vout) from=360u to=370u
  meas tran fall_a3 avg v(vout) from=410u to=420u
  let rise_step1 = rise_a1 - rise_a2
  let rise_step2 = rise_a2 - rise_a3
  let fall_step1 = fall_a1 - fall_a2
  let fall_step2 = fall_a2 - fall_a3
  let rise_final = rise_a3
  let fall_final = fall_a3
  if rise_step1 * rise_step2 gt 0 and abs(rise_step2) lt 0.9 * abs(rise_step1)
    let rise_ratio = rise_step2 / rise_step1
    let rise_final = rise_a3 - rise_step2 * rise_ratio / (1 - rise_ratio)
  end
  if fall_step1 * fall_step2 gt 0 and abs(fall_step2) lt 0.9 * abs(fall_step1)
    let fall_ratio = fall_step2 / fall_step1
    let fall_final = fall_a3 - fall_step2 * fall_ratio / (1 - fall_ratio)
  end
  * a tail that grows or holds its step is not settling, and no recovery is printed
  let settling = 1
  if rise_step1 * rise_step2 gt 0 and abs(rise_step2) ge 0.9 * abs(rise_step1) and abs(rise_step2) gt 1e-5
    let settling = 0
  end
  if fall_step1 * fall_step2 gt 0 and abs(fall_step2) ge 0.9 * abs(fall_step1) and abs(fall_step2) gt 1e-5
    let settling = 0
  end

  * peak excursion from the level before each edge
  let rise_peak_mV = (before_rise - low_point) * 1000
  let fall_peak_mV = (high_point - rise_a3) * 1000

  * last time outside 1 mV of the final value, from the start of each edge
  let rise_window = (time gt rise_at) * (time lt fall_at)
  let fall_window = time gt fall_at
  let rise_out = rise_window * (abs(v(vout) - rise_final) gt 1e-3) * time
  let fall_out = fall_window * (abs(v(vout) - fall_final) gt 1e-3) * time
  let rise_recovery_us = (vecmax(rise_out) - rise_at) * 1e6
  let fall_recovery_us = (vecmax(fall_out) - fall_at) * 1e6
  * an output that never leaves the band has recovered at the edge
  if rise_recovery_us lt 0
    let rise_recovery_us = 0
  end
  if fall_recovery_us lt 0
    let fall_recovery_us = 0
  end
  let rise_tail_mV = (rise_a3 - rise_final) * 1000
  let fall_tail_mV = (fall_a3 - fall_final) * 1000

  * the common source's gate at each load, which the lag network must follow
  meas tran out1_light_V avg v(xcore.out1) from=15u to=20u
  meas tran out1_full_V avg v(xcore.out1) from=210u to=220u

  echo "rise_peak_mV = $&rise_peak_mV"
  echo "fall_peak_mV = $&fall_peak_mV"
  let peak_mV = rise_peak_mV * (rise_peak_mV ge fall_peak_mV) + fall_peak_mV * (fall_peak_mV gt rise_peak_mV)
  echo "peak_mV = $&peak_mV"
  if settling
    echo "rise_recovery_us = $&rise_recovery_us"
    echo "fall_recovery_us = $&fall_recovery_us"
    echo "rise_tail_mV = $&rise_tail_mV"
    echo "fall_tail_mV = $&fall_tail_mV"
    let recovery_us = rise_recovery_us * (rise_recovery_us ge fall_recovery_us) + fall_recovery_us * (fall_recovery_us gt rise_recovery_us)
    echo "recovery_us = $&recovery_us"
  end

  * waveform for the datasheet
  set wr_singlescale
  set wr_vecnames
  wrdata load_step.txt v(vout)
end
.endc
.end
