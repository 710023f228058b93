pass device mirror ratio at 10 mA, divider current and divider pole
.include $ROOT/analog/pass.spice

* stage2's common source draws about 100 uA through the diode load at 10 mA
vvin vin 0 {vdd}
igate gate 0 100u
vvout vout 0 dc 1.2 ac 1
xpass vin gate vout fbd 0 pass

.control
set num_threads=1
op
let load_mA = i(vvout) * 1000
let ratio = i(vvout) / 100u
if v(gate) < v(vin) and ratio > 0
  echo "load_mA = $&load_mA"
  echo "mirror_ratio = $&ratio"
end

* fbd over vout with vout driven, against its low-frequency value
ac dec 50 10k 10g
let response = vdb(fbd)
let corner = response[0] - 3
let pole_Hz = 0
meas ac pole_Hz when response=$&corner fall=1
if pole_Hz > 0
  let pole_MHz = pole_Hz / 1e6
  echo "divider_pole_MHz = $&pole_MHz"
end

* pass device off, so only the divider loads vout
alter igate dc = 0
op
let divider = -i(vvout) * 1e6
if divider > 0
  echo "divider_uA = $&divider"
end
.endc
.end
