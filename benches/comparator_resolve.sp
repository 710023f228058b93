comparator resolution, smallest input decided right within the clock's high phase

* supplies
vin vin 0 {vdd}
vddl vddl 0 {vddl}
vddlc vddlc 0 {vddl}

* clock, rising at 0.5 us + n us
vclk clk0 0 pulse(0 {vddl} 0.5u 5n 5n 495n 1u)
rclk clk0 clk 1k

* cal falls after the last decision
vcal cal 0 pwl(0 {vddl} 14.2u {vddl} 14.205u 0)

* out1 - vrep steps down 2, 1, 0.5, 0.2, 0.1, 0.05 and 0.02 mV, each value
* positive and then negative, changed in the reset phase
vout1 out1src 0 0.7
rout1 out1src out1 10meg
cout1 out1 0 120f
vrep vrep 0 pwl(0 0.698
+ 1.2u 0.698 1.21u 0.702 2.2u 0.702 2.21u 0.699 3.2u 0.699 3.21u 0.701
+ 4.2u 0.701 4.21u 0.6995 5.2u 0.6995 5.21u 0.7005 6.2u 0.7005 6.21u 0.6998
+ 7.2u 0.6998 7.21u 0.7002 8.2u 0.7002 8.21u 0.6999 9.2u 0.6999 9.21u 0.7001
+ 10.2u 0.7001 10.21u 0.69995 11.2u 0.69995 11.21u 0.70005 12.2u 0.70005 12.21u 0.69998
+ 13.2u 0.69998 13.21u 0.70002)

xdut vin vddlc 0 out1 vrep clk cal dout valid comparator
xload dout_buf dout vddl 0 sg13g2_buf_1
cvalid valid 0 30f

.options method=gear reltol=1e-4
.ic v(out1)=0.7
* the hold latch starts with dout low
.nodeset v(xdut.qb)={vddl}

.control
set num_threads=1
save v(vin) v(vddl) v(clk) v(out1) v(dout) v(valid)
tran 1n 14.3u

let logic_half = vddl[0] / 2
let vin_half = vin[0] / 2
compose sizes values 2000 1000 500 200 100 50 20

* a decision is right when valid was low before the rising edge, and valid
* and the right dout stand 10 ns before the falling edge
let resolve = 0
let broken = 0
let j = 0
while j lt 7
  let right = 0
  let want = 1
  let k = 2 * j
  while k lt 2 * j + 2
    let tedge = 0.5u + k * 1u
    let tbefore = tedge - 5n
    let tend = tedge + 0.49u
    meas tran vbefore find v(valid) at=$&tbefore
    meas tran vafter find v(valid) at=$&tend
    meas tran dnow find v(dout) at=$&tend
    let got = dnow gt logic_half
    if (vbefore lt vin_half) and (vafter gt vin_half) and (got = want)
      let right = right + 1
    end
    let want = 1 - want
    let k = k + 1
  end
  if (right = 2) and (broken = 0)
    let resolve = sizes[j]
  else
    let broken = 1
  end
  let j = j + 1
end

if resolve gt 0
  echo "resolve_uV = $&resolve"
end
.endc
.end
