trim search with mismatch, then run mode read at 10, 1 and 0.1 mA in the same transient
.param iload=1e-2
.param enable_at=2.6u
.include $ROOT/benches/fixture.inc
.include $ROOT/analog/ldo_core.spice
.include $ROOT/benches/trim_sar_cosim.spice

xcore vin vddl 0 ibias ref clk cal half trim0 trim1 trim2 trim3 trim4 trim5 dout vout ldo_core
xsar vddl 0 clk en dout cal half trim0 trim1 trim2 trim3 trim4 trim5 ready trim_sar_cosim

* the fixture's 10 mA less this schedule, in amperes as volts, gives 10, 1 and 0.1 mA
* each level is held for more than two lag time constants at slow, where the
* tail from the charge at the current limit is longest
vschedule schedule 0 pwl(0 0 400u 0 401u -9m 800u -9m 801u -9.9m 1200u -9.9m)
bsteps vout 0 i = v(schedule) * tanh(v(vout) / 0.05)

* clock and enable through kit cells, the clock stopped after the search
vclock clock_source 0 pulse(0 {vddl} 0.25u 5n 5n 495n 1u 14)
rclock clock_source clock_in 1k
xbclock clk clock_in vddl 0 sg13g2_buf_2
venable enable_source 0 pwl(0 0 {enable_at} 0 {enable_at+5n} {vddl})
renable enable_source enable_in 1k
xbenable en enable_in vddl 0 sg13g2_buf_2

.control
set num_threads=1
save v(vout) v(ref) v(xcore.fba) v(ready) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
tran 1u 1200u 0 0.3u
* a transient that stopped early prints no figure
let finished = time[length(time) - 1] ge 1199e-6
if finished
  meas tran readied when v(ready)=0.6 rise=1

  * found code
  let last = length(time) - 1
  let code = (v(trim0)[last] gt 0.6) + 2 * (v(trim1)[last] gt 0.6) + 4 * (v(trim2)[last] gt 0.6)
  let code = code + 8 * (v(trim3)[last] gt 0.6) + 16 * (v(trim4)[last] gt 0.6) + 32 * (v(trim5)[last] gt 0.6)
  echo "trim_code = $&code"

  * output at the end of each load window
  meas tran heavy avg v(vout) from=390u to=400u
  meas tran medium avg v(vout) from=790u to=800u
  meas tran light avg v(vout) from=1190u to=1200u
  let e1 = abs(heavy - 1.2)
  let e2 = abs(medium - 1.2)
  let e3 = abs(light - 1.2)
  let worst = e1 * (e1 ge e2) * (e1 ge e3) + e2 * (e2 gt e1) * (e2 ge e3) + e3 * (e3 gt e1) * (e3 gt e2)
  let error_mV = worst * 1000
  echo "error_mV = $&error_mV"

  * amplifier offset left after the trim, at 1 mA
  meas tran residual avg v(xcore.fba) from=790u to=800u
  let residual_mV = abs(residual - v(ref)[last]) * 1000
  echo "residual_mV = $&residual_mV"
end
.endc
.end
