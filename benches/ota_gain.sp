amplifier open-loop dc gain, fba to out1 with out1 held at vrep, loaded by stage2 and the comparator
.param iload=0
.param supply_start={vdd}
.include $ROOT/benches/fixture.inc
.include $ROOT/analog/stage2.spice
.include $ROOT/analog/comparator.spice
.include $ROOT/analog/level_up.spice

* calibration state: cal high, clock low, stage2 off, trim at mid code
vlow low 0 0
vhigh high 0 {vddl}
vrun run 0 0
xbcal cal high vddl 0 sg13g2_buf_1
xbclk clk low vddl 0 sg13g2_buf_1
xbhalf half low vddl 0 sg13g2_buf_1
xbdout dout_load dout vddl 0 sg13g2_buf_1
xbt0 trim0 low vddl 0 sg13g2_buf_1
xbt1 trim1 low vddl 0 sg13g2_buf_1
xbt2 trim2 low vddl 0 sg13g2_buf_1
xbt3 trim3 low vddl 0 sg13g2_buf_1
xbt4 trim4 low vddl 0 sg13g2_buf_1
xbt5 trim5 high vddl 0 sg13g2_buf_1

xota vin 0 ibias ref fba out1 ibout trim0 trim1 trim2 trim3 trim4 trim5 half ota
xstage2 vin 0 out1 gate ibout run vrep vout stage2
xcomparator vin vddl 0 out1 vrep clk cal dout valid comparator
rgate vin gate 100k
vvout vout 0 1.2

* servo holds out1 at vrep at dc and is opened for ac by lservo and cservo
* its swing is bounded to 60 mV so no far solution exists
bservo servo 0 v = 0.6 + 0.06 * tanh(50 * (v(out1) - v(vrep)))
lservo servo held 1e9
cservo held 0 1
vtest drive held dc 0 ac 1
rdrive drive fba 10k
.nodeset v(fba)=0.6 v(out1)=0.75 v(vrep)=0.75

.control
set num_threads=1
op
let balance_mV = abs(v(out1) - v(vrep)) * 1000
let out1_V = v(out1)
echo "balance_mV = $&balance_mV"
echo "out1_V = $&out1_V"
ac lin 1 1 1
let gain = v(out1) / v(fba)
let gain_dB = db(gain)
let phase_deg = 180 * ph(gain) / pi
echo "gain_dB = $&gain_dB"
echo "phase_deg = $&phase_deg"
.endc
.end
