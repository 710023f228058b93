calsw switch sequencing and charge injection

* supplies
vvin vin 0 {vdd}
vvddl vddl 0 {vddl}
vvddld vddld 0 {vddl}

* cal and clock through kit buffers
vcal calsrc 0 pwl(0 {vddl} 4.6u {vddl} 4.602u 0 7.6u 0 7.602u {vddl})
rcal calsrc calin 1k
xbcal cal calin vddl 0 sg13g2_buf_1
vclk clksrc 0 pulse(0 {vddl} 1u 2n 2n 0.498u 1u)
rclk clksrc clkin 1k
xbclk clk clkin vddl 0 sg13g2_buf_1

* valid 20 ns after each rising clock edge, cleared 5 ns after the falling edge
vvalid validsrc 0 pulse(0 {vdd} 1.02u 2n 2n 0.483u 1u)
rvalid validsrc valid 1k

* feedback nodes
vref ref 0 0.6
vfbd fbdsrc 0 0.62
rfbd fbdsrc fbd 7.5k
cfba fba 0 0.5p

* 10 uA test current for the switch resistances, once in each mode
ifba fba 0 pwl(0 0 2.1u 0 2.11u 10u 2.4u 10u 2.41u 0 6.1u 0 6.11u 10u 6.4u 10u 6.41u 0)

* out1 and its replica level
* the 1 uA pull stops at 3.6 us, once the reset settling has been read
cout1 out1 0 120f
vpull pull 0 pwl(0 0 3.6u 0 3.61u 0.7)
rpull out1 pull 700k
vvrep vrepsrc 0 0.7
rvrep vrepsrc vrep 10k

* gate load, stand-in for the off second stage
* run mode lasts 3 us, so that gate has discharged before the idle current is read
cgate gate 0 5p
vgload gate gload 0
rgate gload 0 100k
crun run 0 20f

xdut vin vddld 0 cal clk valid gate fbd fba ref out1 vrep run calsw

* second copy held in run mode for the hold switch's off capacitance
vvinoff vinoff 0 {vdd}
xboff caloff 0 vddl 0 sg13g2_buf_1
vgoff goff 0 dc {vdd-0.8} ac 1
cfbaoff fbaoff 0 0.5p
rout1off out1off vrep 1meg
xoff vinoff vddl 0 caloff caloff 0 goff fbd fbaoff ref out1off vrep runoff calsw

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vddl) v(cal) v(clk) v(valid) v(run) v(gate) v(fba) v(fbd) v(ref) v(out1) v(vrep) v(vin)
save v(xdut.refg) v(xdut.fbdg) v(xdut.rstg) v(xdut.holdn) i(vgoff) i(vvin) i(vvddld) i(vgload)
tran 0.2n 8u
let halfl = 0.5 * v(vddl)[0]
let halfvin = 0.5 * v(vin)[0]
foreach name tcalfall trefopen tfbdclose tcalrise tfbdopen trefclose trunrise trunfall tclkfall trstoff tclkrise trston tvalid tclkfall4 tholdopen
  let $name = -1
end

* break before make
meas tran tcalfall when v(cal)=$&halfl fall=1
meas tran trefopen when v(xdut.refg)=0.6 fall=1
meas tran tfbdclose when v(xdut.fbdg)=0.6 rise=1
meas tran tcalrise when v(cal)=$&halfl rise=1 td=7u
meas tran tfbdopen when v(xdut.fbdg)=0.6 fall=1 td=7u
meas tran trefclose when v(xdut.refg)=0.6 rise=1 td=7u
if (tfbdclose > trefopen) and (trefopen > tcalfall)
  let bbm = (tfbdclose - trefopen) * 1e9
  echo "bbm_ns = $&bbm"
end
if (trefclose > tfbdopen) and (tfbdopen > tcalrise)
  let bbmrise = (trefclose - tfbdopen) * 1e9
  echo "bbm_cal_rise_ns = $&bbmrise"
end

* run timing
meas tran trunrise when v(run)=$&halfvin rise=1
meas tran trunfall when v(run)=$&halfvin fall=1 td=7u
if (trunrise > tcalfall)
  let rundelay = (trunrise - tcalfall) * 1e9
  echo "run_delay_ns = $&rundelay"
end
meas tran tholdopen when v(xdut.holdn)=$&halfvin rise=1
if (trunrise > tholdopen) and (tholdopen > tcalfall)
  let holdtorun = (trunrise - tholdopen) * 1e9
  echo "hold_to_run_ns = $&holdtorun"
end
if (trunfall > tcalrise)
  let runfall = (trunfall - tcalrise) * 1e9
  echo "run_fall_ns = $&runfall"
end

* reset end against the falling clock edge
meas tran tclkfall when v(clk)=$&halfl fall=1 td=3.4u
meas tran trstoff when v(xdut.rstg)=0.7 fall=1 td=3.4u
meas tran tclkrise when v(clk)=$&halfl rise=1 td=2.9u
meas tran trston when v(xdut.rstg)=0.7 rise=1 td=2.9u
if (trstoff > 3.4e-6) and (tclkfall > 3.4e-6)
  let overlap = (trstoff - tclkfall) * 1e9
  echo "reset_overlap_ns = $&overlap"
end
if (trston > tclkrise)
  let rstdelay = (trston - tclkrise) * 1e9
  echo "reset_start_ns = $&rstdelay"
end

* out1 settling, 50 ns after the reset starts, against the 1 uA pull
meas tran tvalid when v(valid)=$&halfvin rise=1 td=2.9u
if (trston > 2.9e-6)
  let tsettle = trston + 50e-9
  meas tran out1set find v(out1) at=$&tsettle
  meas tran vrepset find v(vrep) at=$&tsettle
  let settle = abs(out1set - vrepset) * 1e3
  echo "reset_settle_mV = $&settle"
end

* gate hold while cal is high
meas tran gatemin min v(gate) from=2u to=4.5u
meas tran vinlevel find v(vin) at=2u
let hold = (vinlevel - gatemin) * 1e3
echo "gate_hold_mV = $&hold"

* switch resistances at 0.6 V
let dropref = v(ref) - v(fba)
let dropfbd = v(fbd) - v(fba)
meas tran dref avg dropref from=2.3u to=2.4u
meas tran dref0 avg dropref from=1.9u to=2.0u
meas tran dfbd avg dropfbd from=6.3u to=6.4u
meas tran dfbd0 avg dropfbd from=5.9u to=6.0u
let ronref = (dref - dref0) / 10e-6
let ronfbd = (dfbd - dfbd0) / 10e-6
echo "ron_ref_ohm = $&ronref"
echo "ron_fbd_ohm = $&ronfbd"

* static current, block supplies only
meas tran ivincal avg i(vvin) from=3.15u to=3.45u
meas tran iloadcal avg i(vgload) from=3.15u to=3.45u
meas tran ilcal avg i(vvddld) from=3.15u to=3.45u
meas tran ivinrun avg i(vvin) from=7.15u to=7.45u
meas tran ilrun avg i(vvddld) from=7.15u to=7.45u
let iqcal = (-ivincal - iloadcal - ilcal) * 1e9
let iqrun = (-ivinrun - ilrun) * 1e9
echo "iq_cal_nA = $&iqcal"
echo "iq_run_nA = $&iqrun"

* hold switch off capacitance on gate
ac lin 1 1meg 1meg
let cgoff = abs(imag(i(vgoff))) / (2 * pi * 1e6) * 1e15
echo "gate_coff_fF = $&cgoff"
.endc
.end
