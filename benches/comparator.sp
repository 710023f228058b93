comparator decision, kickback and idle current

* supplies
vin vin 0 {vdd}
vddl vddl 0 {vddl}
vddlc vddlc 0 {vddl}

* clock, rising at 0.5 us + n us
vclk clk0 0 pulse(0 {vddl} 0.5u 5n 5n 495n 1u)
rclk clk0 clk 1k

* cal falls after ten decisions
vcal cal 0 pwl(0 {vddl} 10.2u {vddl} 10.205u 0)

* out1 - vrep alternates +1 mv and -1 mv, changed in the reset phase
vout1 out1src 0 0.7
rout1 out1src out1 10meg
cout1 out1 0 120f
vrep vrep 0 pwl(0 0.699
+ 1.2u 0.699 1.21u 0.701 2.2u 0.701 2.21u 0.699 3.2u 0.699 3.21u 0.701
+ 4.2u 0.701 4.21u 0.699 5.2u 0.699 5.21u 0.701 6.2u 0.701 6.21u 0.699
+ 7.2u 0.699 7.21u 0.701 8.2u 0.701 8.21u 0.699 9.2u 0.699 9.21u 0.701)

xdut vin vddlc 0 out1 vrep clk cal dout valid comparator
xload dout_buf dout vddl 0 sg13g2_buf_1
cvalid valid 0 30f

.options method=gear reltol=1e-4
.ic v(out1)=0.7
* the hold latch starts with dout low
.nodeset v(xdut.qb)={vddl}

.control
set num_threads=1
save v(vin) v(vddl) v(clk) v(out1) v(dout) v(valid) i(vin) i(vddlc)
tran 1n 13u

let logic_half = vddl[0] / 2
let vin_half = vin[0] / 2

* decision time, wrong decisions, kickback
let worst = 0
let errors = 0
let kick = 0
let missed = 0
let want = 1
let k = 0
while k lt 10
  let n = k + 1
  let tedge = 0.5u + k * 1u
  let tbefore = tedge - 5n
  let tend = tedge + 0.49u
  let tnext = tedge + 0.98u
  let tclk = -1
  let tvalid = -1
  meas tran tclk when v(clk)=$&logic_half rise=$&n
  meas tran tvalid when v(valid)=$&vin_half rise=$&n
  if (tclk lt tedge - 10n) or (tvalid lt tclk) or (tvalid gt tend)
    let missed = missed + 1
  end
  let delay = tvalid - tclk
  if delay gt worst
    let worst = delay
  end

  meas tran dnow find v(dout) at=$&tend
  meas tran dheld find v(dout) at=$&tnext
  let got_now = dnow gt logic_half
  let got_held = dheld gt logic_half
  if got_now <> want
    let errors = errors + 1
  end
  if got_held <> want
    let errors = errors + 1
  end
  let want = 1 - want

  meas tran vbefore find v(out1) at=$&tbefore
  meas tran vhigh max v(out1) from=$&tedge to=$&tnext
  meas tran vlow min v(out1) from=$&tedge to=$&tnext
  let up = vhigh - vbefore
  let down = vbefore - vlow
  if up gt kick
    let kick = up
  end
  if down gt kick
    let kick = down
  end
  let k = k + 1
end

* idle with cal low
meas tran ivin avg i(vin) from=11u to=13u
meas tran ivddl avg i(vddlc) from=11u to=13u
let idle = -(ivin + ivddl) * 1e6

if missed = 0
  let decision = worst * 1e9
  echo "decision_ns = $&decision"
end
echo "errors = $&errors"
let kick_mv = kick * 1e3
echo "kickback_mV = $&kick_mv"
echo "idle_uA = $&idle"
.endc
.end
