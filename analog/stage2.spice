* second stage: common source into a vin-referenced mirror, lag network, replicas, clamp

.subckt stage2 VIN GND OUT1 GATE IBOUT RUN VREP

* bias mirror from the ota
xmb0 IBOUT IBOUT VIN VIN sg13_hv_pmos w=4u l=2u ng=1
xmb1 NB NB GND GND sg13_hv_nmos w=4u l=4u ng=1
xmb2 NB IBOUT VIN VIN sg13_hv_pmos w=4u l=2u ng=1

* run inverter
xmrn RUNB RUN GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xmrp RUNB RUN VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1

* common source, 100 uA at 10 mA load, gate stays above 0.45 V at no load
xmcs X OUT1 GND GND sg13_hv_nmos w=8u l=1u ng=1
* enable, wide so it drops under 20 mV at the current limit
xmen GATE RUN X GND sg13_hv_nmos w=20u l=0.45u ng=2

* diode load, 1/100 of the pass device
xmld GATE GATE VIN VIN sg13_hv_pmos w=15u l=0.4u ng=2

* vrep, a half-width replica of the common source at the 1 mA load current
xmr1 VREP IBOUT VIN VIN sg13_hv_pmos w=10u l=2u ng=1
xmr2 VREP VREP GND GND sg13_hv_nmos w=4u l=1u ng=1

* park level for cz, its own replica so a discharged cz never drags vrep
* it sits at the full-load density (12.5 uA/um), where start-up is specified,
* so the lag tail after the loop closes at 10 mA is short
xmk1 VPARK IBOUT VIN VIN sg13_hv_pmos w=10u l=2u ng=1
xmk2 VPARK VPARK GND GND sg13_hv_nmos w=0.4u l=1u ng=1

* lag network, rz with gm1 of the ota gives the mid-band gain
xrz1 OUT1 RZA GND rhigh w=1u l=289u
xrz2 RZA RZB GND rhigh w=1u l=289u
xrz3 RZB RZC GND rhigh w=1u l=289u
xrz4 RZC RZD GND rhigh w=1u l=289u
xmz1 RZD RUN CZ GND sg13_hv_nmos w=2u l=0.45u ng=1
xmz2 CZ RUNB VPARK GND sg13_hv_nmos w=2u l=0.45u ng=1
xcz1 CZ GND cap_cmim w=75u l=75u
xcz2 CZ GND cap_cmim w=75u l=75u
xcz3 CZ GND cap_cmim w=75u l=75u
xcz4 CZ GND cap_cmim w=75u l=75u
xcz5 CZ GND cap_cmim w=75u l=75u
xcz6 CZ GND cap_cmim w=75u l=75u
xcz7 CZ GND cap_cmim w=75u l=75u
xcz8 CZ GND cap_cmim w=75u l=75u

* current limit: out1 is clamped at the gate voltage of a replica run at the
* limit density (40 uA/um, about 320 uA in the common source)
xml1 VLIM IBOUT VIN VIN sg13_hv_pmos w=26u l=2u ng=1
xml2 VLIM VLIM GND GND sg13_hv_nmos w=0.3u l=1u ng=1
xmlf VLG VLG VLIM VLIM sg13_hv_pmos w=1u l=0.5u ng=1
xmls VLG NB GND GND sg13_hv_nmos w=2u l=4u ng=1
* clamp device twice the follower, so it sinks 2 uA at the replica level
* both wells sit on their sources, so body effect cannot shift the clamp level
xmcl CLD VLG OUT1 OUT1 sg13_hv_pmos w=2u l=0.5u ng=1
xmcs2 CLD RUN GND GND sg13_hv_nmos w=4u l=0.45u ng=1

.ends stage2
