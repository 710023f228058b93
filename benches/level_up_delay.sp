level shifter delay, both edges, into the load of its heaviest use

* supplies
vvin vin 0 {vdd}
vvddl vddl 0 {vddl}

* input from a kit buffer on vddl, as the clock gates drive it in the parents
vin_src insrc 0 pulse(0 {vddl} 20n 1n 1n 99n 200n)
rin insrc inbuf 1k
xbin in inbuf vddl 0 sg13g2_buf_1

* calsw's calh drives about 60 fF of gates and wiring; the same on both outputs
cout out 0 60f
coutb outb 0 60f

xdut vin vddl 0 in out outb level_up

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(in) v(out) v(outb) v(vin) v(vddl)
tran 0.05n 400n
let halfl = 0.5 * v(vddl)[0]
let halfvin = 0.5 * v(vin)[0]
foreach name tinrise tinfall toutrise toutfall toutbfall toutbrise
  let $name = -1
end
meas tran tinrise when v(in)=$&halfl rise=2
meas tran tinfall when v(in)=$&halfl fall=2
meas tran toutrise when v(out)=$&halfvin rise=2
meas tran toutfall when v(out)=$&halfvin fall=2
meas tran toutbfall when v(outb)=$&halfvin fall=2
meas tran toutbrise when v(outb)=$&halfvin rise=2
if (toutrise > tinrise) and (toutfall > tinfall) and (toutbfall > tinrise) and (toutbrise > tinfall) and (tinrise > 0) and (tinfall > 0)
  let d1 = toutrise - tinrise
  let d2 = toutfall - tinfall
  let d3 = toutbfall - tinrise
  let d4 = toutbrise - tinfall
  let worst = d1
  if d2 > worst
    let worst = d2
  end
  if d3 > worst
    let worst = d3
  end
  if d4 > worst
    let worst = d4
  end
  let delay = worst * 1e9
  echo "delay_ns = $&delay"
  let skew = abs(d1 - d3) * 1e9
  echo "skew_ns = $&skew"
end
.endc
.end
