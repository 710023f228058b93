.subckt level_up VIN VDDL GND IN OUT OUTB

* input inverter on vddl
xmip inb IN VDDL VDDL sg13_hv_pmos w=2u l=0.4u ng=1   ; strong enough at 1.08 v cold
xmin inb IN GND GND sg13_hv_nmos w=1u l=0.45u ng=1    ; drives one pull-down gate

* cross-coupled shifter
* the pull-downs see only vddl on their gates, so they are wide and the loads long
* to win at ss, -40 c, 1.08 v against a pmos with the full vin on its gate
xmn1 x IN GND GND sg13_hv_nmos w=8u l=0.45u ng=2      ; beats the load at slow
xmn2 y inb GND GND sg13_hv_nmos w=8u l=0.45u ng=2     ; beats the load at slow
xmp1 x y VIN VIN sg13_hv_pmos w=0.5u l=1.5u ng=1      ; weak load, sets the low-going fight
xmp2 y x VIN VIN sg13_hv_pmos w=0.5u l=1.5u ng=1      ; weak load, sets the low-going fight

* output inverters at vin
xmo1 OUT x VIN VIN sg13_hv_pmos w=3u l=0.4u ng=1      ; tens of ff in a few ns
xmo2 OUT x GND GND sg13_hv_nmos w=1.5u l=0.45u ng=1   ; matches the pmos edge
xmo3 OUTB y VIN VIN sg13_hv_pmos w=3u l=0.4u ng=1     ; tens of ff in a few ns
xmo4 OUTB y GND GND sg13_hv_nmos w=1.5u l=0.45u ng=1  ; matches the pmos edge

.ends level_up
