.subckt calsw VIN VDDL GND CAL CLK VALID GATE FBD FBA REF OUT1 VREP RUN

* clock gate on vddl
* the clock keeps running after the search, so it is stopped here while cal is
* low to keep the shifter from switching in run mode
xgp1 clkn CLK VDDL VDDL sg13_hv_pmos w=2u l=0.4u ng=1           ; fast enough at 1.08 v cold
xgp2 clkn CAL VDDL VDDL sg13_hv_pmos w=2u l=0.4u ng=1           ; fast enough at 1.08 v cold
xgn1 clkn CLK gmid GND sg13_hv_nmos w=2u l=0.45u ng=1           ; series pair, twice the inverter width
xgn2 gmid CAL GND GND sg13_hv_nmos w=2u l=0.45u ng=1            ; series pair, twice the inverter width

* up-shifters
xcalup VIN VDDL GND CAL calh calb level_up
xclkup VIN VDDL GND clkn clkb clkh level_up

* gate hold
xmholdn holdn calh GND GND sg13_hv_nmos w=2u l=0.45u ng=1      ; pulls the hold gate low in a few ns
xmholdp holdn calh VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1       ; opens the hold switch at cal fall
xmhold GATE holdn VIN VIN sg13_hv_pmos w=20u l=0.4u ng=2       ; about 320 ohm at slow, under 10 mv at 25 ua

* ref switch enable, nor(calb, fbd late)
xmrefp1 refp calb VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1        ; series pair drives the 10u switch gate
xmrefp2 refg fbdl refp VIN sg13_hv_pmos w=4u l=0.4u ng=1       ; series pair drives the 10u switch gate
xmrefn1 refg calb GND GND sg13_hv_nmos w=2u l=0.45u ng=1       ; fast turn-off of the ref switch
xmrefn2 refg fbdl GND GND sg13_hv_nmos w=2u l=0.45u ng=1       ; fast turn-off of the ref switch

* ref delay
xmrefd1n ref1 refg GND GND sg13_hv_nmos w=0.5u l=8u ng=1       ; long channel sets the non-overlap gap
xmrefd1p ref1 refg VIN VIN sg13_hv_pmos w=0.5u l=8u ng=1       ; long channel sets the non-overlap gap
xmrefd2n refl ref1 GND GND sg13_hv_nmos w=0.5u l=8u ng=1       ; long channel sets the non-overlap gap
xmrefd2p refl ref1 VIN VIN sg13_hv_pmos w=0.5u l=8u ng=1       ; long channel sets the non-overlap gap

* fbd switch enable, nor(calh, ref late)
xmfbdp1 fbdp calh VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1        ; series pair drives the 10u switch gate
xmfbdp2 fbdg refl fbdp VIN sg13_hv_pmos w=4u l=0.4u ng=1       ; series pair drives the 10u switch gate
xmfbdn1 fbdg calh GND GND sg13_hv_nmos w=2u l=0.45u ng=1       ; fast turn-off of the fbd switch
xmfbdn2 fbdg refl GND GND sg13_hv_nmos w=2u l=0.45u ng=1       ; fast turn-off of the fbd switch

* fbd delay
xmfbdd1n fbd1 fbdg GND GND sg13_hv_nmos w=0.5u l=8u ng=1       ; long channel sets the non-overlap gap
xmfbdd1p fbd1 fbdg VIN VIN sg13_hv_pmos w=0.5u l=8u ng=1       ; long channel sets the non-overlap gap
xmfbdd2n fbdl fbd1 GND GND sg13_hv_nmos w=0.5u l=8u ng=1       ; long channel sets the non-overlap gap
xmfbdd2p fbdl fbd1 VIN VIN sg13_hv_pmos w=0.5u l=8u ng=1       ; long channel sets the non-overlap gap
xmfbdd3n fbd3 fbdl GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1    ; logic inverter
xmfbdd3p fbd3 fbdl VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1       ; logic inverter

* feedback switches
xmref FBA refg REF GND sg13_hv_nmos w=10u l=0.45u ng=2         ; about 200 ohm at 0.6 v, slow
xmfbd FBA fbdg FBD GND sg13_hv_nmos w=10u l=0.45u ng=2         ; about 200 ohm at 0.6 v, slow

* run, nor(calh, not fbd late)
xmrunp1 runp calh VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1        ; stage2 enable drive
xmrunp2 RUN fbd3 runp VIN sg13_hv_pmos w=4u l=0.4u ng=1        ; stage2 enable drive
xmrunn1 RUN calh GND GND sg13_hv_nmos w=2u l=0.45u ng=1        ; run falls at once when cal rises
xmrunn2 RUN fbd3 GND GND sg13_hv_nmos w=2u l=0.45u ng=1        ; stage2 enable drive

* out1 blanking delay
* the reset holds out1 at vrep for 80 to 140 ns past the falling clock edge, so
* the dac settling after a code change and the comparator's reset kick on vrep
* land on a held out1 and not on the integration
xrblank clkb blank1 GND rhigh w=1u l=520u                      ; about 1 mohm
xcblank blank1 GND cap_cmim w=12u l=12u                        ; about 0.2 pf
xmbl1n blank2 blank1 GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1  ; logic inverter
xmbl1p blank2 blank1 VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1     ; logic inverter
xmbl2n clkdb blank2 GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1   ; logic inverter
xmbl2p clkdb blank2 VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1      ; logic inverter

* decision or falling edge, nor(valid, clkb)
xmvxp1 vxa VALID VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1         ; series pair
xmvxp2 vx clkb vxa VIN sg13_hv_pmos w=2u l=0.4u ng=1           ; series pair
xmvxn1 vx VALID GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1       ; logic nor
xmvxn2 vx clkb GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1        ; logic nor

* out1 reset enable, nor(calb, clkdb, vx)
* on from the decision until the delayed falling edge
xmrstp1 rsta calb VIN VIN sg13_hv_pmos w=3u l=0.4u ng=1        ; stacked three high
xmrstp2 rstb vx rsta VIN sg13_hv_pmos w=3u l=0.4u ng=1         ; stacked three high
xmrstp3 rstg clkdb rstb VIN sg13_hv_pmos w=3u l=0.4u ng=1      ; stacked three high
xmrstn1 rstg calb GND GND sg13_hv_nmos w=1u l=0.45u ng=1       ; sharp switch turn-off
xmrstn2 rstg vx GND GND sg13_hv_nmos w=1u l=0.45u ng=1         ; sharp switch turn-off
xmrstn3 rstg clkdb GND GND sg13_hv_nmos w=1u l=0.45u ng=1      ; sharp switch turn-off

* dummy drive
xmdumgn dumg rstg GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1     ; logic inverter
xmdumgp dumg rstg VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1        ; dummy turns on one gate after the switch opens

* out1 reset switch and its dummy
xmrst OUT1 rstg VREP GND sg13_hv_nmos w=1u l=0.45u ng=1        ; about 3 kohm at 1.0 v, slow, so 120 ff settles in a few ns
xmdum OUT1 dumg OUT1 GND sg13_hv_nmos w=0.7u l=0.45u ng=1      ; 0.7 of the switch width, since about 70 % of its charge lands on out1

.ends
