amplifier offset and trim span at out1 = vrep, loaded by stage2 and the comparator
.param iload=0
.param supply_start={vdd}
.include $ROOT/benches/fixture.inc

* calibration state: cal high, clock low, stage2 off
vlow low 0 0
vhigh high 0 {vddl}
vrun run 0 0
xbcal cal high vddl 0 sg13g2_buf_1
xbclk clk low vddl 0 sg13g2_buf_1
xbhalf half low vddl 0 sg13g2_buf_1
xbdout dout_load dout vddl 0 sg13g2_buf_1

* trim code from bench sources through kit cells
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 {vddl}
xbt0 trim0 code0 vddl 0 sg13g2_buf_1
xbt1 trim1 code1 vddl 0 sg13g2_buf_1
xbt2 trim2 code2 vddl 0 sg13g2_buf_1
xbt3 trim3 code3 vddl 0 sg13g2_buf_1
xbt4 trim4 code4 vddl 0 sg13g2_buf_1
xbt5 trim5 code5 vddl 0 sg13g2_buf_1

xota vin 0 ibias ref fba out1 ibout trim0 trim1 trim2 trim3 trim4 trim5 half ota
xstage2 vin 0 out1 gate ibout run vrep vout stage2
xcomparator vin vddl 0 out1 vrep clk cal dout valid comparator
rgate vin gate 100k
vvout vout 0 1.2
* wiring between the blocks, core extraction less the leaves' own, as benches/core_wiring.inc
cwout1 out1 0 7.7f
cwvrep vrep 0 12f

* servo that holds out1 at vrep, bounded to 60 mV so no far solution exists
bservo fba 0 v = 0.6 + 0.06 * tanh(50 * (v(out1) - v(vrep)))
.nodeset v(fba)=0.6 v(out1)=0.75 v(vrep)=0.75

.control
set num_threads=1
op
let level = v(vddl)
set level = "$&level"
alter vcode5 dc = 0
op
alter vcode0 dc = $level
alter vcode1 dc = $level
alter vcode2 dc = $level
alter vcode3 dc = $level
alter vcode4 dc = $level
alter vcode5 dc = $level
op

* op1 is mid code, op2 code 0, op3 code 63
let mid = (op1.v(fba) - op1.v(ref)) * 1000
let low_side = mid - (op2.v(fba) - op2.v(ref)) * 1000
let high_side = (op3.v(fba) - op3.v(ref)) * 1000 - mid
let span_mV = low_side * (low_side le high_side) + high_side * (high_side lt low_side)
let offset_mV = abs(mid)
let lsb_mV = (low_side + high_side) / 63
let balance_mV = abs(op1.v(out1) - op1.v(vrep)) * 1000
echo "offset_mV = $&offset_mV"
echo "offset_signed_mV = $&mid"
echo "span_mV = $&span_mV"
echo "lsb_mV = $&lsb_mV"
echo "balance_mV = $&balance_mV"
.endc
.end
