stage2 load at out1, run mode at the 10 mA operating point, loaded by the pass block with vout held
.include $ROOT/analog/stage2.spice
.include $ROOT/analog/pass.spice

vin vin 0 {vdd}
vrun run 0 {vdd}
ibout ibout 0 2u
vvout vout 0 1.2

* the pass block's gate current, which is the common source's less the floor
vgate gate_pass gate 0
xstage2 vin 0 out1 gate ibout run vrep vout stage2
xpass vin gate_pass vout fbd 0 pass
vout1 out1 0 dc 0.75 ac 1

.control
set num_threads=1

* out1 level at which the pass device gives 10 mA
dc vout1 0.4 2 0.002
let out1_V = -1
meas dc out1_V find v(out1) when i(vvout)=10m
if out1_V < 0
  echo "no out1 level gives 10 mA"
  quit 1
end
alter vout1 dc = $&out1_V
op
let load_mA = i(vvout) * 1000
let gate_uA = i(vgate) * 1e6
echo "load_mA = $&load_mA"
echo "gate_uA = $&gate_uA"

* capacitance into out1 at 10 MHz, where rz leaves cz out
ac lin 1 10meg 10meg
let out1_fF = -imag(i(vout1)) / (2 * pi * 10e6) * 1e15
echo "out1_fF = $&out1_fF"
.endc
.end
