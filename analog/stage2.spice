* second stage: common source into a vin-referenced mirror, lag network, replicas, clamp

.subckt stage2 VIN GND OUT1 GATE IBOUT RUN VREP VOUT

* bias mirror from the ota, 2 uA
xmb0 IBOUT IBOUT VIN VIN sg13_hv_pmos w=4u l=2u ng=1

* common source, 100 uA at 10 mA load, gate stays above 0.45 V at no load
xmcs X OUT1 GND GND sg13_hv_nmos w=8u l=1u ng=1
* enable, wide so it drops under 20 mV at the current limit
xmen GATE RUN X GND sg13_hv_nmos w=20u l=0.45u ng=2

* floor current into the common source beside the diode load, so the common
* source keeps its gm at no load while the pass device idles at the divider's
* 40 uA; through the diode load it would idle at 100 times the floor
xmfl GATE IBOUT VIN VIN sg13_hv_pmos w=18u l=2u ng=1            ; 9 uA, no-load crossover twice the lag zero at fast

* vrep, a half-width replica of the common source at the 1 mA load current,
* floor included
xmr1 VREP IBOUT VIN VIN sg13_hv_pmos w=19u l=2u ng=1              ; 9.5 uA, half of 10 uA and the floor
xmr2 VREP VREP GND GND sg13_hv_nmos w=4u l=1u ng=1

* park level for cz at the full-load gate voltage, where start-up is specified,
* on its own replica so a discharged cz never drags vrep
* a copy at the common source's length read 75 mV low at slow, so the replica
* is longer at the same w/l ratio
xmk1 VPARK IBOUT VIN VIN sg13_hv_pmos w=10.9u l=2u ng=1         ; 5.45 uA, 109 uA scaled by w/l
xmk2 VPARK VPARK GND GND sg13_hv_nmos w=1u l=2.5u ng=1          ; within 12 mV of the run level at every corner

* lag network, rz with gm1 of the ota gives the mid-band gain
* three units: with four, once the clamp no longer loaded out1, the 10 mA
* crossover at slow came within reach of the out1 pole (46 degrees)
xrz1 OUT1 RZA GND rhigh w=1u l=289u
xrz2 RZA RZB GND rhigh w=1u l=289u
xrz3 RZB RZC GND rhigh w=1u l=289u
xmz1 RZC RUN CZ GND sg13_hv_nmos w=2u l=0.45u ng=1
xmz2 CZ PARK VPARK GND sg13_hv_nmos w=2u l=0.45u ng=1
xcz1 CZ GND cap_cmim w=71.6u l=71.6u                           ; 7.9 pF, rz cz 16 us at slow for a 50 us load-step recovery

* current limit: a quarter-width copy of the common source runs against a
* reference current, and past it ls falls and the clamp pulls out1 down
* below the limit ls sits at vin and the clamp is off outright: a clamp held
* at a replica's level drew nA at slow and 10 mA through its subthreshold
* tail and moved the output 0.8 mV
xmlsn LS OUT1 GND GND sg13_hv_nmos w=2u l=1u ng=1
xmlr LS IBOUT VIN VIN sg13_hv_pmos w=110u l=2u ng=11            ; 55 uA, 220 uA in the common source, 22 mA at slow
xmcl CLD LS OUT1 OUT1 sg13_hv_pmos w=2u l=0.5u ng=1
xmcs2 CLD RUN CLS GND sg13_hv_nmos w=4u l=0.45u ng=1

* clamp current sense, lim falls while the output charges at the limit
xmcd CLS CLS GND GND sg13_hv_nmos w=1u l=2u ng=1
xmcm LIM CLS GND GND sg13_hv_nmos w=1u l=2u ng=1
xmlp LIM IBOUT VIN VIN sg13_hv_pmos w=1u l=2u ng=1              ; 0.5 uA against a few uA of clamp current

* cz parked while cal is high and while the clamp holds out1, nand(run, lim)
* so the charge at the current limit cannot pull cz to the clamp level
xmpa1 PARK RUN VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
xmpa2 PARK LIM VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
xmpa3 PARK RUN PN GND sg13_hv_nmos w=1u l=0.45u ng=1
xmpa4 PN LIM GND GND sg13_hv_nmos w=1u l=0.45u ng=1

* release sink
* after a load release the pass device is off and only the load would
* discharge the output, so once out1 asks for less than half the floor the
* shortfall of a half-width copy of the common source against 2.25 uA is
* mirrored 400 times into a sink at vout
* a comparator here left the operating point without a solution at slow
* and no load, so the sink is a mirror of bounded gain
xmss SNS OUT1 GND GND sg13_hv_nmos w=4u l=1u ng=1               ; half the common source
xmsr SNS IBOUT VIN VIN sg13_hv_pmos w=4.5u l=2u ng=1            ; 2.25 uA, so the sink starts at 4.5 uA in the common source
xmsd SNS SNS GND GND sg13_hv_nmos w=0.5u l=1u ng=1              ; takes the shortfall
xmsk VOUT SNS SKS GND sg13_hv_nmos w=200u l=1u ng=20            ; 400 times the shortfall, up to 0.6 mA
xmse SKS RUN GND GND sg13_hv_nmos w=20u l=0.45u ng=2            ; off in calibration, wide for the sink's current

.ends stage2
