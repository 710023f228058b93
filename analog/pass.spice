* pass device with stage2's diode load among its fingers, and feedback divider

.subckt pass VIN GATE VOUT FBD GND

* pass device, 200 fingers of 7.5 um
xmp VOUT GATE VIN VIN sg13_hv_pmos w=1500u l=0.4u ng=200

* diode load of stage2, 1/100 of the pass device, same finger; drawn among
* the pass fingers so that the mirror sees the pass device's gradient
xmld GATE GATE VIN VIN sg13_hv_pmos w=15u l=0.4u ng=2

* 2:1 divider, 40 uA minimum load at tt
* each half is four units in two strings of two, 17600 um2, so its mismatch
* stays near 0.32 mV at the output; at 5300 um2 a half left 0.58 mV and was
* most of the 60-sample error after trim
xrt1 VOUT FBT GND rhigh w=20u l=220u
xrt2 FBT FBD GND rhigh w=20u l=220u
xrt3 VOUT FBT GND rhigh w=20u l=220u
xrt4 FBT FBD GND rhigh w=20u l=220u
xrb1 FBD FBB GND rhigh w=20u l=220u
xrb2 FBB GND GND rhigh w=20u l=220u
xrb3 FBD FBB GND rhigh w=20u l=220u
xrb4 FBB GND GND rhigh w=20u l=220u

.ends pass
