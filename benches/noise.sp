output noise in run mode at 10 mA and 0.1 mA, with a noiseless reference
.param iload=1e-2
.param supply_start={vdd}
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/runmode.inc
.include $ROOT/analog/ldo_core.spice
.include $ROOT/benches/core_wiring.inc
xcore vin vddl 0 ibias ref clk cal half trim0 trim1 trim2 trim3 trim4 trim5 dout vout ldo_core
.include $ROOT/benches/run_state.inc
.nodeset v(vout)=1.2 v(xcore.fbd)=0.6 v(xcore.fba)=0.6 v(xcore.out1)=0.8 v(xcore.gate)={vdd-1}

* klu gives wrong noise, so the sparse solver
.options sparse
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 20 points a decade puts 1 kHz and 100 kHz on the grid
noise v(vout) vsupply dec 20 10 100k
setplot noise1
let full_1k = onoise_spectrum[40] * 1e9
let full_100k = onoise_spectrum[80] * 1e9
let full_grid = abs(frequency[40] / 1e3 - 1) lt 1e-6 and abs(frequency[80] / 1e5 - 1) lt 1e-6
let full_spectrum = onoise_spectrum * 1e9
wrdata noise_full.txt full_spectrum
setplot noise2
let full_uV = onoise_total * 1e6

alterparam iload = 1e-4
reset
noise v(vout) vsupply dec 20 10 100k
setplot noise3
let light_1k = onoise_spectrum[40] * 1e9
let light_100k = onoise_spectrum[80] * 1e9
let light_grid = abs(frequency[40] / 1e3 - 1) lt 1e-6 and abs(frequency[80] / 1e5 - 1) lt 1e-6
let light_spectrum = onoise_spectrum * 1e9
wrdata noise_light.txt light_spectrum
setplot noise4
let light_uV = onoise_total * 1e6

if noise1.full_grid and noise3.light_grid
  let density_1k_full_nV = noise1.full_1k
  let density_100k_full_nV = noise1.full_100k
  let density_1k_light_nV = noise3.light_1k
  let density_100k_light_nV = noise3.light_100k
  let noise_full_uV = noise2.full_uV
  let noise_light_uV = noise4.light_uV
  let noise_uV = noise_full_uV * (noise_full_uV ge noise_light_uV) + noise_light_uV * (noise_light_uV gt noise_full_uV)
  echo "density_1k_full_nV = $&density_1k_full_nV"
  echo "density_100k_full_nV = $&density_100k_full_nV"
  echo "density_1k_light_nV = $&density_1k_light_nV"
  echo "density_100k_light_nV = $&density_100k_light_nV"
  echo "noise_full_uV = $&noise_full_uV"
  echo "noise_light_uV = $&noise_light_uV"
  echo "noise_uV = $&noise_uV"
end
.endc
.end
