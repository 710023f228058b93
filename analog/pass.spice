* pass device and feedback divider

.subckt pass VIN GATE VOUT FBD GND

* 100 times the stage2 diode load, same finger
xmp VOUT GATE VIN VIN sg13_hv_pmos w=1500u l=0.4u ng=200

* 2:1 divider, 40 uA minimum load
* each half over 5000 um2 so its mismatch stays near 0.6 mV at the output
xrt VOUT FBD GND rhigh w=22u l=242u
xrb FBD GND GND rhigh w=22u l=242u

.ends pass
