.subckt comparator VIN VDDL GND OUT1 VREP CLK CAL DOUT VALID

* clock gate on vddl
xgp1 enb CLK VDDL VDDL sg13_hv_pmos w=2u l=0.4u ng=1     ; fast enough at 1.08 v cold
xgp2 enb CAL VDDL VDDL sg13_hv_pmos w=2u l=0.4u ng=1     ; fast enough at 1.08 v cold
xgn1 enb CLK gate GND sg13_hv_nmos w=2u l=0.45u ng=1     ; series pair, twice the inverter width
xgn2 gate CAL GND GND sg13_hv_nmos w=2u l=0.45u ng=1     ; series pair, twice the inverter width

* reset drive at vin, high while clk or cal is low
xshift VIN VDDL GND enb reset eval level_up

* preamplifier bias, on only with cal
xmb bias bias VIN VIN sg13_hv_pmos w=2u l=4u ng=1        ; long for mirror matching
xrb bias sw GND rhigh w=1u l=300u                        ; about 3.5 ua at tt
xmsw sw CAL GND GND sg13_hv_nmos w=2u l=0.45u ng=1       ; bias enable from cal
xmt tail bias VIN VIN sg13_hv_pmos w=2u l=4u ng=1        ; 1:1 tail

* preamplifier
* the latch kicks only the resistive preamplifier outputs, so out1 sees spikes
* that return within a few ns instead of a step that stays on its 120 ff
xm1 a1 OUT1 tail tail sg13_hv_pmos w=8u l=1u ng=1        ; 8 um2 for matching, about 12 ff on out1
xm2 a2 VREP tail tail sg13_hv_pmos w=8u l=1u ng=1        ; 8 um2 for matching, about 12 ff on out1
xl1 a1 GND GND rhigh w=2u l=340u                         ; 0.45 v at tt, tracks the bias resistor
xl2 a2 GND GND rhigh w=2u l=340u                         ; 0.45 v at tt, tracks the bias resistor

* latch, outp rises when out1 > vrep
xst stail reset VIN VIN sg13_hv_pmos w=1u l=4u ng=1      ; clocked, long so the latch inputs run at low overdrive
xs1 s1 a1 stail stail sg13_hv_pmos w=4u l=1u ng=1        ; latch input, offset is divided by the preamplifier
xs2 s2 a2 stail stail sg13_hv_pmos w=4u l=1u ng=1        ; latch input, offset is divided by the preamplifier
xs3 outp outn s1 s1 sg13_hv_pmos w=2u l=1u ng=1          ; long for matching
xs4 outn outp s2 s2 sg13_hv_pmos w=2u l=1u ng=1          ; long for matching
xs5 outp outn GND GND sg13_hv_nmos w=2u l=1u ng=1        ; long for matching
xs6 outn outp GND GND sg13_hv_nmos w=2u l=1u ng=1        ; long for matching

* reset to ground
xr1 s1 reset GND GND sg13_hv_nmos w=1u l=0.45u ng=1      ; minimum
xr2 s2 reset GND GND sg13_hv_nmos w=1u l=0.45u ng=1      ; minimum
xr3 outp reset GND GND sg13_hv_nmos w=1u l=0.45u ng=1    ; minimum
xr4 outn reset GND GND sg13_hv_nmos w=1u l=0.45u ng=1    ; minimum

* valid, either output high
xvp1 outpb outp VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1    ; same load on both outputs
xvn1 outpb outp GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1 ; threshold above the losing swing
xvp2 outnb outn VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1    ; same load on both outputs
xvn2 outnb outn GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1 ; threshold above the losing swing
xvp3 VALID outpb VIN VIN sg13_hv_pmos w=3u l=0.4u ng=1   ; drives the calsw switches
xvp4 VALID outnb VIN VIN sg13_hv_pmos w=3u l=0.4u ng=1   ; drives the calsw switches
xvn3 VALID outpb vmid GND sg13_hv_nmos w=3u l=0.45u ng=1 ; series pair
xvn4 vmid outnb GND GND sg13_hv_nmos w=3u l=0.45u ng=1   ; series pair

* hold latch drive
* the latch outputs see only the two inverters above, so the state of the hold
* latch never loads them unevenly
xhp1 setl outpb VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1    ; light
xhn1 setl outpb GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1 ; light
xhp2 clrl outnb VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1    ; light
xhn2 clrl outnb GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1 ; light

* decision hold latch on vddl
xsn qb setl GND GND sg13_hv_nmos w=1u l=0.45u ng=1       ; set, vin on the gate outruns the keeper
xrn q clrl GND GND sg13_hv_nmos w=1u l=0.45u ng=1        ; clear, vin on the gate outruns the keeper
xlp1 q qb VDDL VDDL sg13_hv_pmos w=0.6u l=0.4u ng=1      ; keeper
xln1 q qb GND GND sg13_hv_nmos w=0.6u l=0.45u ng=1       ; keeper
xlp2 qb q VDDL VDDL sg13_hv_pmos w=0.6u l=0.4u ng=1      ; keeper
xln2 qb q GND GND sg13_hv_nmos w=0.6u l=0.45u ng=1       ; keeper

* output on vddl
xdp DOUT qb VDDL VDDL sg13_hv_pmos w=2u l=0.4u ng=1      ; drives a logic input
xdn DOUT qb GND GND sg13_hv_nmos w=1u l=0.45u ng=1       ; drives a logic input

.ends comparator
