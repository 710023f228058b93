thermal noise of a lone rhigh unit and a lone hv nmos against their textbook values
.param iload=0
.param supply_start={vdd}

* divider unit on 1 uA for its resistance, a copy of it alone for its noise
itest 0 rsense 1u
xrsense rsense 0 0 rhigh w=20u l=220u
inoise 0 rnoise dc 0 ac 1
xrnoise rnoise 0 0 rhigh w=20u l=220u

* hv nmos diode at 10 uA
ibiasm 0 drain 10u
iprobe 0 drain dc 0 ac 1
xm drain drain 0 0 sg13_hv_nmos w=10u l=1u ng=1

* circuit temperature for kT
btemp celsius 0 v = temper

.options sparse
.control
set num_threads=1
op
let kelvin = v(celsius) + 273.15
let resistance = v(rsense) / 1e-6
let four_kt = 4 * 1.380649e-23 * kelvin

* resistor at 10 kHz, far below the rc corner of its own capacitance
* a noise run of one point makes a single plot, noise1 here and noise2 below
noise v(rnoise) inoise lin 1 10k 10k
let resistor_ratio = noise1.onoise_spectrum ^ 2 / (op1.four_kt * op1.resistance)
echo "resistor_ratio = $&resistor_ratio"

* mos: the diode's drain noise over its impedance, at 10 MHz past the flicker corner
ac lin 1 10meg 10meg
let impedance = abs(v(drain))
noise v(drain) iprobe lin 1 10meg 10meg
let mos_gamma = noise2.onoise_spectrum ^ 2 / (op1.four_kt * ac1.impedance)
echo "mos_gamma = $&mos_gamma"
.endc
.end
