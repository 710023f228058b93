trim search with mismatch in transient, then the found code held in run mode at 10, 1 and 0.1 mA
.param iload=1e-2
.param enable_at=2.6u
.param supply_start={vdd}
.include $ROOT/benches/fixture.inc
.include $ROOT/analog/ldo_core.spice
.include $ROOT/build/rtl/trim_sar.spice
.include $ROOT/benches/trim_sar_logic.spice

* the core's logic inputs follow the logic during the search; once hold is set,
* they carry the found code in run mode for the operating points
.param hold=0 code0=0 code1=0 code2=0 code3=0 code4=0 code5=0
xcore vin vddl 0 ibias ref clk_core cal_core half_core trim0_core trim1_core trim2_core trim3_core trim4_core trim5_core dout vout ldo_core
xsar vddl 0 clk en dout cal half trim0 trim1 trim2 trim3 trim4 trim5 ready trim_sar_logic
bclk clk_core 0 v = (1 - {hold}) * v(clk)
bcal cal_core 0 v = (1 - {hold}) * v(cal)
bhalf half_core 0 v = (1 - {hold}) * v(half)
btrim0 trim0_core 0 v = (1 - {hold}) * v(trim0) + {hold * code0 * vddl}
btrim1 trim1_core 0 v = (1 - {hold}) * v(trim1) + {hold * code1 * vddl}
btrim2 trim2_core 0 v = (1 - {hold}) * v(trim2) + {hold * code2 * vddl}
btrim3 trim3_core 0 v = (1 - {hold}) * v(trim3) + {hold * code3 * vddl}
btrim4 trim4_core 0 v = (1 - {hold}) * v(trim4) + {hold * code4 * vddl}
btrim5 trim5_core 0 v = (1 - {hold}) * v(trim5) + {hold * code5 * vddl}
.nodeset v(vout)=1.2 v(xcore.fbd)=0.6 v(xcore.fba)=0.6 v(xcore.out1)=0.8 v(xcore.gate)={vdd-1}

* clock and enable through kit cells, the clock stopped after the search
vclock clock_source 0 pulse(0 {vddl} 0.25u 5n 5n 495n 1u 14)
rclock clock_source clock_in 1k
xbclock clk clock_in vddl 0 sg13g2_buf_2
venable enable_source 0 pwl(0 0 {enable_at} 0 {enable_at+5n} {vddl})
renable enable_source enable_in 1k
xbenable en enable_in vddl 0 sg13g2_buf_2

.control
set num_threads=1
save v(vout) v(ready) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
* ready rises at about 10.75 us, eight clock cycles after the enable; the
* transient ends 0.75 us later, as the code is held from then on
tran 1u 11.5u 0 0.3u
* a transient that stopped early prints no figure
let finished = time[length(time) - 1] ge 11.4e-6
if finished
  meas tran readied when v(ready)=0.6 rise=1

  * found code
  let last = length(time) - 1
  let bit0 = v(trim0)[last] gt 0.6
  let bit1 = v(trim1)[last] gt 0.6
  let bit2 = v(trim2)[last] gt 0.6
  let bit3 = v(trim3)[last] gt 0.6
  let bit4 = v(trim4)[last] gt 0.6
  let bit5 = v(trim5)[last] gt 0.6
  let code = bit0 + 2 * bit1 + 4 * bit2 + 8 * bit3 + 16 * bit4 + 32 * bit5
  echo "trim_code = $&code"

  * the code held in run mode, read at each load from an operating point
  alterparam hold = 1
  alterparam code0 = $&bit0
  alterparam code1 = $&bit1
  alterparam code2 = $&bit2
  alterparam code3 = $&bit3
  alterparam code4 = $&bit4
  alterparam code5 = $&bit5
  alterparam iload = 1e-2
  reset
  op
  alterparam iload = 1e-3
  reset
  op
  alterparam iload = 1e-4
  reset
  op

  let e1 = abs(op1.v(vout) - 1.2)
  let e2 = abs(op2.v(vout) - 1.2)
  let e3 = abs(op3.v(vout) - 1.2)
  let worst = e1 * (e1 ge e2) * (e1 ge e3) + e2 * (e2 gt e1) * (e2 ge e3) + e3 * (e3 gt e1) * (e3 gt e2)
  let error_mV = worst * 1000
  echo "error_mV = $&error_mV"

  * amplifier offset left after the trim, at 1 mA
  let residual_mV = abs(op2.v(xcore.fba) - op2.v(ref)) * 1000
  echo "residual_mV = $&residual_mV"
end
.endc
.end
