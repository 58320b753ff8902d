* summer: half-rate current-mode summer with two direct dfe taps

.subckt summer inp inn d1p d1n d2p d2n outp outn
+ tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0 ibias vdd vss

* bias diode
* the mirror runs near 2.6 uA/um for the headroom of the tail and dac sources at ss;
* twice that density did not shorten the tap-1 loop
xnb ibias ibias vss vss sg13_lv_nmos w=20.2u l=1u ng=20 ; gmid ss nmos l=1 gm/id=9.7 (id/w 2.6 uA/um), 1% over the copies' 1 um fingers, trimmed for the full-scale tap weights
xcib ibias vss cap_cmim w=20u l=20u ; 0.6 pF, keeps steering kicks off the mirror gate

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
xi1_5n tap1_5b tap1_5 vss vss sg13_lv_nmos w=0.15u l=0.13u ; smallest size, static control
xi1_5p tap1_5b tap1_5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; smallest size, static control
xr1_5 dump tap1_5b s1_5 vss sg13_lv_nmos w=9.6u l=0.13u ng=5 ; switch, 67 mV across it at code 0
xc1_4 s1_4 ibias vss vss sg13_lv_nmos w=32u l=1u ng=32 ; gmid ss nmos l=1 gm/id=10.1 (id/w 2.4 uA/um), vdsat 0.20 V, 16 units of two 1 um fingers
xs1_4 t1 tap1_4 s1_4 vss sg13_lv_nmos w=4.8u l=0.13u ng=2 ; switch, 50 mV across it at full code
xi1_4n tap1_4b tap1_4 vss vss sg13_lv_nmos w=0.15u l=0.13u ; smallest size, static control
xi1_4p tap1_4b tap1_4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; smallest size, static control
xr1_4 dump tap1_4b s1_4 vss sg13_lv_nmos w=4.8u l=0.13u ng=2 ; switch, 65 mV across it at code 0
xc1_3 s1_3 ibias vss vss sg13_lv_nmos w=16u l=1u ng=16 ; gmid ss nmos l=1 gm/id=10.1 (id/w 2.4 uA/um), vdsat 0.20 V, 8 units of two 1 um fingers
xs1_3 t1 tap1_3 s1_3 vss sg13_lv_nmos w=2.4u l=0.13u ; switch, 50 mV across it at full code
xi1_3n tap1_3b tap1_3 vss vss sg13_lv_nmos w=0.15u l=0.13u ; smallest size, static control
xi1_3p tap1_3b tap1_3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; smallest size, static control
xr1_3 dump tap1_3b s1_3 vss sg13_lv_nmos w=2.4u l=0.13u ; switch, 65 mV across it at code 0
xc1_2 s1_2 ibias vss vss sg13_lv_nmos w=8u l=1u ng=8 ; gmid ss nmos l=1 gm/id=10.1 (id/w 2.4 uA/um), vdsat 0.20 V, 4 units of two 1 um fingers
xs1_2 t1 tap1_2 s1_2 vss sg13_lv_nmos w=1.2u l=0.13u ; switch, 50 mV across it at full code
xi1_2n tap1_2b tap1_2 vss vss sg13_lv_nmos w=0.15u l=0.13u ; smallest size, static control
xi1_2p tap1_2b tap1_2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; smallest size, static control
xr1_2 dump tap1_2b s1_2 vss sg13_lv_nmos w=1.2u l=0.13u ; switch, 72 mV across it at code 0
xc1_1 s1_1 ibias vss vss sg13_lv_nmos w=4u l=1u ng=4 ; gmid ss nmos l=1 gm/id=10.1 (id/w 2.4 uA/um), vdsat 0.20 V, 2 units of two 1 um fingers
xs1_1 t1 tap1_1 s1_1 vss sg13_lv_nmos w=0.6u l=0.13u ; switch, 50 mV across it at full code
xi1_1n tap1_1b tap1_1 vss vss sg13_lv_nmos w=0.15u l=0.13u ; smallest size, static control
xi1_1p tap1_1b tap1_1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; smallest size, static control
xr1_1 dump tap1_1b s1_1 vss sg13_lv_nmos w=0.6u l=0.13u ; switch, 80 mV across it at code 0
xc1_0 s1_0 ibias vss vss sg13_lv_nmos w=2u l=1u ng=2 ; gmid ss nmos l=1 gm/id=10.1 (id/w 2.4 uA/um), vdsat 0.20 V, one unit of two 1 um fingers, about 5.1 uA
xs1_0 t1 tap1_0 s1_0 vss sg13_lv_nmos w=0.3u l=0.13u ; switch, 60 mV across it at full code
xi1_0n tap1_0b tap1_0 vss vss sg13_lv_nmos w=0.15u l=0.13u ; smallest size, static control
xi1_0p tap1_0b tap1_0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; smallest size, static control
xr1_0 dump tap1_0b s1_0 vss sg13_lv_nmos w=0.3u l=0.13u ; switch, 83 mV across it at code 0

* tap 2 dac
xc2_4 s2_4 ibias vss vss sg13_lv_nmos w=25.6u l=1u ng=32 ; gmid ss nmos l=1 gm/id=10.1 (id/w 2.4 uA/um), vdsat 0.20 V, 16 units of two 0.8 um fingers
xs2_4 t2 tap2_4 s2_4 vss sg13_lv_nmos w=4.8u l=0.13u ng=2 ; switch, 50 mV across it at full code
xi2_4n tap2_4b tap2_4 vss vss sg13_lv_nmos w=0.15u l=0.13u ; smallest size, static control
xi2_4p tap2_4b tap2_4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; smallest size, static control
xr2_4 dump tap2_4b s2_4 vss sg13_lv_nmos w=4.8u l=0.13u ng=2 ; switch, 54 mV across it at code 0
xc2_3 s2_3 ibias vss vss sg13_lv_nmos w=12.8u l=1u ng=16 ; gmid ss nmos l=1 gm/id=10.1 (id/w 2.4 uA/um), vdsat 0.20 V, 8 units of two 0.8 um fingers
xs2_3 t2 tap2_3 s2_3 vss sg13_lv_nmos w=2.4u l=0.13u ; switch, 50 mV across it at full code
xi2_3n tap2_3b tap2_3 vss vss sg13_lv_nmos w=0.15u l=0.13u ; smallest size, static control
xi2_3p tap2_3b tap2_3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; smallest size, static control
xr2_3 dump tap2_3b s2_3 vss sg13_lv_nmos w=2.4u l=0.13u ; switch, 54 mV across it at code 0
xc2_2 s2_2 ibias vss vss sg13_lv_nmos w=6.4u l=1u ng=8 ; gmid ss nmos l=1 gm/id=10.1 (id/w 2.4 uA/um), vdsat 0.20 V, 4 units of two 0.8 um fingers
xs2_2 t2 tap2_2 s2_2 vss sg13_lv_nmos w=1.2u l=0.13u ; switch, 50 mV across it at full code
xi2_2n tap2_2b tap2_2 vss vss sg13_lv_nmos w=0.15u l=0.13u ; smallest size, static control
xi2_2p tap2_2b tap2_2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; smallest size, static control
xr2_2 dump tap2_2b s2_2 vss sg13_lv_nmos w=1.2u l=0.13u ; switch, 60 mV across it at code 0
xc2_1 s2_1 ibias vss vss sg13_lv_nmos w=3.2u l=1u ng=4 ; gmid ss nmos l=1 gm/id=10.1 (id/w 2.4 uA/um), vdsat 0.20 V, 2 units of two 0.8 um fingers
xs2_1 t2 tap2_1 s2_1 vss sg13_lv_nmos w=0.6u l=0.13u ; switch, 50 mV across it at full code
xi2_1n tap2_1b tap2_1 vss vss sg13_lv_nmos w=0.15u l=0.13u ; smallest size, static control
xi2_1p tap2_1b tap2_1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; smallest size, static control
xr2_1 dump tap2_1b s2_1 vss sg13_lv_nmos w=0.6u l=0.13u ; switch, 67 mV across it at code 0
xc2_0 s2_0 ibias vss vss sg13_lv_nmos w=1.6u l=1u ng=2 ; gmid ss nmos l=1 gm/id=10.1 (id/w 2.4 uA/um), vdsat 0.20 V, one unit of two 0.8 um fingers, about 4.1 uA
xs2_0 t2 tap2_0 s2_0 vss sg13_lv_nmos w=0.3u l=0.13u ; switch, 60 mV across it at full code
xi2_0n tap2_0b tap2_0 vss vss sg13_lv_nmos w=0.15u l=0.13u ; smallest size, static control
xi2_0p tap2_0b tap2_0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; smallest size, static control
xr2_0 dump tap2_0b s2_0 vss sg13_lv_nmos w=0.3u l=0.13u ; switch, 69 mV across it at code 0
.ends summer
