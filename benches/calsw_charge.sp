calsw charge left on out1 when the reset opens

* supplies
vvin vin 0 {vdd}
vvddl vddl 0 {vddl}

* cal held high, cal and clock through kit buffers
xbcal cal vddl vddl 0 sg13g2_buf_1
vclk clksrc 0 pulse(0 {vddl} 1u 2n 2n 0.498u 1u)
rclk clksrc clkin 1k
xbclk clk clkin vddl 0 sg13g2_buf_1

* valid 20 ns after each rising clock edge, cleared 5 ns after the falling edge
vvalid validsrc 0 pulse(0 {vdd} 1.02u 2n 2n 0.483u 1u)
rvalid validsrc valid 1k

* feedback nodes on ref, gate held
vref ref 0 0.6
vfbd fbdsrc 0 0.62
rfbd fbdsrc fbd 7.5k
cfba fba 0 0.5p
cgate gate 0 5p
crun run 0 20f

* out1 on 120 fF alone, so that the charge stays on it between resets
cout1 out1 0 120f
vvrep vrepsrc 0 0.7
rvrep vrepsrc vrep 10k

xdut vin vddl 0 cal clk valid gate fbd fba ref out1 vrep run calsw

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(clk) v(out1) v(vrep) v(vddl)
tran 0.2n 3.9u
let halfl = 0.5 * v(vddl)[0]
let tfall = -1
meas tran tfall when v(clk)=$&halfl fall=1 td=3.4u

* held level just before the falling edge, floating level once the
* delayed reset has opened and before the next rising edge
if (tfall > 3.4e-6)
  let tbefore = tfall - 10e-9
  let tafter = tfall + 300e-9
  meas tran out1before find v(out1) at=$&tbefore
  meas tran out1after find v(out1) at=$&tafter
  let step = (out1after - out1before) * 1e3
  let charge = abs(out1after - out1before) * 120e-15 * 1e15
  echo "out1_step_mV = $&step"
  echo "out1_charge_fC = $&charge"
end
.endc
.end
