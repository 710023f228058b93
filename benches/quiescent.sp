quiescent current and clock ripple at no load after the search, output started at 1.2 V
.param iload=0
.param enable_at=2.6u
.param supply_start={vdd}
.include $ROOT/benches/fixture.inc
.include $ROOT/analog/ldo_core.spice
.include $ROOT/build/rtl/trim_sar.spice
.include $ROOT/benches/trim_sar_logic.spice

xcore vin vddl 0 ibias ref clk cal half trim0 trim1 trim2 trim3 trim4 trim5 dout vout ldo_core
xsar vddl 0 clk en dout cal half trim0 trim1 trim2 trim3 trim4 trim5 ready trim_sar_logic
.ic v(vout)=1.2 v(esr)=1.2

* clock and enable through kit cells, the 1 mhz clock running through the window
vclock clock_source 0 pulse(0 {vddl} 0.25u 5n 5n 495n 1u)
rclock clock_source clock_in 1k
xbclock clk clock_in vddl 0 sg13g2_buf_2
venable enable_source 0 pwl(0 0 {enable_at} 0 {enable_at+5n} {vddl})
renable enable_source enable_in 1k
xbenable en enable_in vddl 0 sg13g2_buf_2

.control
set num_threads=1
save v(vout) v(ready) i(vsupply) i(vlogic)
tran 1u 500u 0 0.3u
* a transient that stopped early prints no figure
let finished = time[length(time) - 1] ge 499e-6
if finished
  meas tran readied when v(ready)=0.6 rise=1

  * the window starts some four lag time constants after the loop closes, so
  * the output capacitor no longer carries a share of the supply current
  meas tran supply_current avg i(vsupply) from=450u to=500u
  meas tran logic_current avg i(vlogic) from=450u to=500u
  meas tran window_high max v(vout) from=450u to=500u
  meas tran window_low min v(vout) from=450u to=500u
  let iq_uA = -(supply_current + logic_current) * 1e6
  let vout_span_mV = (window_high - window_low) * 1000
  echo "iq_uA = $&iq_uA"
  echo "vout_span_mV = $&vout_span_mV"

  * ripple at the clock, over the last ten cycles
  meas tran ripple_high max v(vout) from=490u to=500u
  meas tran ripple_low min v(vout) from=490u to=500u
  let ripple_uV = (ripple_high - ripple_low) * 1e6
  echo "ripple_uV = $&ripple_uV"
end
.endc
.end
