trim search with mismatch in transient, then the found code held in run mode at 10, 1 and 0.1 mA
.param iload=1e-2
.param enable_at=0.6u
.param supply_start={vdd}
.include $ROOT/benches/fixture.inc
.include $ROOT/analog/ldo_core.spice
.include $ROOT/benches/core_wiring.inc
.include $ROOT/build/rtl/trim_sar.spice
.include $ROOT/benches/trim_sar_logic.spice

.include $ROOT/benches/held_code.inc
ilight 0 vout pwl(0 0 1 0)

* clock from the source, enable through a kit cell, the clock stopped after the search
vclock clock_source 0 pulse(0 {vddl} 0.25u 5n 5n 495n 1u 14)
* the clock comes from the source with its 5 ns edges and no kit buffer: at slow
* the buffer's LV stages stopped the transients at clock edges (design notes)
rclock clock_source clk 1k
venable enable_source 0 pwl(0 0 {enable_at} 0 {enable_at+5n} {vddl})
renable enable_source enable_in 1k
xbenable en enable_in vddl 0 sg13g2_buf_2

.control
set num_threads=1
save v(vout) v(xcore.fba) v(ref) v(ready) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
* the enable comes 0.35 us after the first rising clock edge, and ready rises at
* the falling edge at 8.75 us, eight clock cycles later; the transient ends
* 0.35 us after it, as the code is held from then on
* steps of at most 20 ns through the search: with 0.3 us the solver came to
* the first rising clock edge of the search after steps of 35 to 53 ns, and
* five runs of make samples stopped there (design notes); 20 ns costs no
* more CPU
tran 1u 9.1u 0 20n
* a transient that stopped early prints no figure
let finished = time[length(time) - 1] ge 9.0e-6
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

  * the code held in run mode, 10 mA from an operating point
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
  * the lighter loads are set by a current back into the output within one
  * transient from the 10 mA point, 1 mA from 10 us and 0.1 mA from 140 us,
  * each read over the last 10 us of its 130 us, over eight times Rz Cz:
  * operating points at either load found no solution at slow for a few
  * samples in 60 (design notes)
  alter @ilight[pwl] = [ 0 0 10u 0 11u 9m 140u 9m 141u 9.9m ]
  tran 0.1u 270u 0 0.5u
  let held = time[length(time) - 1] ge 269e-6
  if held
    meas tran middle_vout avg v(vout) from=130u to=140u
    meas tran middle_fba avg v(xcore.fba) from=130u to=140u
    meas tran middle_ref avg v(ref) from=130u to=140u
    meas tran light_vout avg v(vout) from=260u to=270u

    let e1 = abs(op1.v(vout) - 1.2)
    let e2 = abs(middle_vout - 1.2)
    let e3 = abs(light_vout - 1.2)
    let worst = e1 * (e1 ge e2) * (e1 ge e3) + e2 * (e2 gt e1) * (e2 ge e3) + e3 * (e3 gt e1) * (e3 gt e2)
    let error_mV = worst * 1000
    echo "error_mV = $&error_mV"

    * amplifier offset left after the trim, at 1 mA
    let residual_mV = abs(middle_fba - middle_ref) * 1000
    echo "residual_mV = $&residual_mV"
  end
end
.endc
.end
