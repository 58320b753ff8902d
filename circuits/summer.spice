* summer: half-rate current-mode summer with two direct dfe taps

.subckt summer inp inn d1p d1n d2p d2n outp outn
+ tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0 ibias vdd vss

* bias diode
* the mirror runs near 2.6 uA/um because a dumped dac bit sits one dump-switch vgs below vref,
* about 0.24 V at ss, and must stay saturated there
xnb ibias ibias vss vss sg13_lv_nmos w=20.5u l=1u ng=20 ; gmid ss nmos l=1 gm/id=9.7 (id/w 2.6 uA/um), 2.5% over the copies' 1 um fingers to offset its higher vds
xcib ibias vss cap_cmim w=20u l=20u ; 0.6 pF, keeps steering kicks off the mirror gate

* steering reference
* vref is one weak-inversion vgs below vdd, so it follows the tap nodes over corners
* and the dump switches stay off while their bit is steered to a tap
xvr vdd vdd vref vss sg13_lv_nmos w=16u l=1u ng=8 ; gmid tt nmos l=1 gm/id=20 (id/w 0.70 uA/um)
xvs vref ibias vss vss sg13_lv_nmos w=1u l=1u m=4 ; gmid ss nmos l=1 gm/id=10.1 (id/w 2.4 uA/um), about 12 uA
xcvr vref vss cap_cmim w=15u l=15u ; 0.34 pF against the kicks of the dump switch gates

* loads
xrlp vdd outp vss rppd w=4u l=8.15u ; 540 ohm, 0.26 V drop at tt, pole near 6.5 GHz with the slicer loads
xrln vdd outn vss rppd w=4u l=8.15u ; 540 ohm, 0.26 V drop at tt, pole near 6.5 GHz with the slicer loads

* main pair
xmp outn inp tail vss sg13_lv_nmos w=16u l=0.13u ng=8 ; gmid tt nmos l=0.13 gm/id=11 (id/w 15 uA/um)
xmn outp inn tail vss sg13_lv_nmos w=16u l=0.13u ng=8 ; gmid tt nmos l=0.13 gm/id=11 (id/w 15 uA/um)
xtail tail ibias vss vss sg13_lv_nmos w=192u l=1u ng=192 ; gmid ss nmos l=1 gm/id=10.1 (id/w 2.4 uA/um), vdsat 0.20 V, 0.49 mA

* tap pairs
xt1p outp d1p t1 vss sg13_lv_nmos w=10u l=0.13u ng=5 ; gmid tt nmos l=0.13 gm/id=8.5 (id/w 33 uA/um) at full code
xt1n outn d1n t1 vss sg13_lv_nmos w=10u l=0.13u ng=5 ; gmid tt nmos l=0.13 gm/id=8.5 (id/w 33 uA/um) at full code
xt2p outp d2p t2 vss sg13_lv_nmos w=6u l=0.13u ng=4 ; gmid tt nmos l=0.13 gm/id=9.7 (id/w 23 uA/um) at full code
xt2n outn d2n t2 vss sg13_lv_nmos w=6u l=0.13u ng=4 ; gmid tt nmos l=0.13 gm/id=9.7 (id/w 23 uA/um) at full code

* dump pair
xdp outp vdd dump vss sg13_lv_nmos w=12u l=0.13u ng=6 ; gmid tt nmos l=0.13 gm/id=10.3 (id/w 19 uA/um) at code 0
xdn outn vdd dump vss sg13_lv_nmos w=12u l=0.13u ng=6 ; gmid tt nmos l=0.13 gm/id=10.3 (id/w 19 uA/um) at code 0

* tap 1 dac
* code switches are kept narrow because their junctions load t1, and recharging t1
* after a d1 edge is what sets the tail of the tap-1 settling
xc1_5 s1_5 ibias vss vss sg13_lv_nmos w=64u l=1u ng=64 ; gmid ss nmos l=1 gm/id=10.1 (id/w 2.4 uA/um), vdsat 0.20 V, 32 units of two 1 um fingers
xs1_5 t1 tap1_5 s1_5 vss sg13_lv_nmos w=9.6u l=0.13u ng=5 ; switch, 50 mV across it at full code
xr1_5 dump vref s1_5 vss sg13_lv_nmos w=32u l=0.13u ng=16 ; gmid tt nmos l=0.13 gm/id=15 (id/w 5.5 uA/um)
xc1_4 s1_4 ibias vss vss sg13_lv_nmos w=32u l=1u ng=32 ; gmid ss nmos l=1 gm/id=10.1 (id/w 2.4 uA/um), vdsat 0.20 V, 16 units of two 1 um fingers
xs1_4 t1 tap1_4 s1_4 vss sg13_lv_nmos w=4.8u l=0.13u ng=2 ; switch, 50 mV across it at full code
xr1_4 dump vref s1_4 vss sg13_lv_nmos w=16u l=0.13u ng=8 ; gmid tt nmos l=0.13 gm/id=15 (id/w 5.5 uA/um)
xc1_3 s1_3 ibias vss vss sg13_lv_nmos w=16u l=1u ng=16 ; gmid ss nmos l=1 gm/id=10.1 (id/w 2.4 uA/um), vdsat 0.20 V, 8 units of two 1 um fingers
xs1_3 t1 tap1_3 s1_3 vss sg13_lv_nmos w=2.4u l=0.13u ; switch, 50 mV across it at full code
xr1_3 dump vref s1_3 vss sg13_lv_nmos w=8u l=0.13u ng=4 ; gmid tt nmos l=0.13 gm/id=15 (id/w 5.5 uA/um)
xc1_2 s1_2 ibias vss vss sg13_lv_nmos w=8u l=1u ng=8 ; gmid ss nmos l=1 gm/id=10.1 (id/w 2.4 uA/um), vdsat 0.20 V, 4 units of two 1 um fingers
xs1_2 t1 tap1_2 s1_2 vss sg13_lv_nmos w=1.2u l=0.13u ; switch, 50 mV across it at full code
xr1_2 dump vref s1_2 vss sg13_lv_nmos w=4u l=0.13u ng=2 ; gmid tt nmos l=0.13 gm/id=15 (id/w 5.5 uA/um)
xc1_1 s1_1 ibias vss vss sg13_lv_nmos w=4u l=1u ng=4 ; gmid ss nmos l=1 gm/id=10.1 (id/w 2.4 uA/um), vdsat 0.20 V, 2 units of two 1 um fingers
xs1_1 t1 tap1_1 s1_1 vss sg13_lv_nmos w=0.6u l=0.13u ; switch, 50 mV across it at full code
xr1_1 dump vref s1_1 vss sg13_lv_nmos w=2u l=0.13u ; gmid tt nmos l=0.13 gm/id=15 (id/w 5.5 uA/um)
xc1_0 s1_0 ibias vss vss sg13_lv_nmos w=2u l=1u ng=2 ; gmid ss nmos l=1 gm/id=10.1 (id/w 2.4 uA/um), vdsat 0.20 V, one unit of two 1 um fingers, about 5.1 uA
xs1_0 t1 tap1_0 s1_0 vss sg13_lv_nmos w=0.3u l=0.13u ; switch, 60 mV across it at full code
xr1_0 dump vref s1_0 vss sg13_lv_nmos w=1.15u l=0.13u ; gmid tt nmos l=0.13 gm/id=15.8 (id/w 4.5 uA/um), widened against the narrow-width vgs rise so s1_0 sits with the other bits

* tap 2 dac
xc2_4 s2_4 ibias vss vss sg13_lv_nmos w=25.6u l=1u ng=32 ; gmid ss nmos l=1 gm/id=10.1 (id/w 2.4 uA/um), vdsat 0.20 V, 16 units of two 0.8 um fingers
xs2_4 t2 tap2_4 s2_4 vss sg13_lv_nmos w=4.8u l=0.13u ng=2 ; switch, 50 mV across it at full code
xr2_4 dump vref s2_4 vss sg13_lv_nmos w=16u l=0.13u ng=8 ; gmid tt nmos l=0.13 gm/id=15 (id/w 5.5 uA/um)
xc2_3 s2_3 ibias vss vss sg13_lv_nmos w=12.8u l=1u ng=16 ; gmid ss nmos l=1 gm/id=10.1 (id/w 2.4 uA/um), vdsat 0.20 V, 8 units of two 0.8 um fingers
xs2_3 t2 tap2_3 s2_3 vss sg13_lv_nmos w=2.4u l=0.13u ; switch, 50 mV across it at full code
xr2_3 dump vref s2_3 vss sg13_lv_nmos w=8u l=0.13u ng=4 ; gmid tt nmos l=0.13 gm/id=15 (id/w 5.5 uA/um)
xc2_2 s2_2 ibias vss vss sg13_lv_nmos w=6.4u l=1u ng=8 ; gmid ss nmos l=1 gm/id=10.1 (id/w 2.4 uA/um), vdsat 0.20 V, 4 units of two 0.8 um fingers
xs2_2 t2 tap2_2 s2_2 vss sg13_lv_nmos w=1.2u l=0.13u ; switch, 50 mV across it at full code
xr2_2 dump vref s2_2 vss sg13_lv_nmos w=4u l=0.13u ng=2 ; gmid tt nmos l=0.13 gm/id=15 (id/w 5.5 uA/um)
xc2_1 s2_1 ibias vss vss sg13_lv_nmos w=3.2u l=1u ng=4 ; gmid ss nmos l=1 gm/id=10.1 (id/w 2.4 uA/um), vdsat 0.20 V, 2 units of two 0.8 um fingers
xs2_1 t2 tap2_1 s2_1 vss sg13_lv_nmos w=0.6u l=0.13u ; switch, 50 mV across it at full code
xr2_1 dump vref s2_1 vss sg13_lv_nmos w=2u l=0.13u ; gmid tt nmos l=0.13 gm/id=15 (id/w 5.5 uA/um)
xc2_0 s2_0 ibias vss vss sg13_lv_nmos w=1.6u l=1u ng=2 ; gmid ss nmos l=1 gm/id=10.1 (id/w 2.4 uA/um), vdsat 0.20 V, one unit of two 0.8 um fingers, about 4.1 uA
xs2_0 t2 tap2_0 s2_0 vss sg13_lv_nmos w=0.3u l=0.13u ; switch, 60 mV across it at full code
xr2_0 dump vref s2_0 vss sg13_lv_nmos w=1.15u l=0.13u ; gmid tt nmos l=0.13 gm/id=16.8 (id/w 3.6 uA/um), widened against the narrow-width vgs rise so s2_0 sits with the other bits
.ends summer
