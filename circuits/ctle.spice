* continuous-time linear equalizer

.subckt ctle inp inn vcm outp outn cal ctle3 ctle2 ctle1 ctle0 ibias vdd vss

* calibration isolation
xcalinvn calb cal vss vss sg13_lv_nmos w=1u l=0.13u ; delay tt inv wn=1 wp=1.5 (70 ps), static control
xcalinvp calb cal vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; delay tt inv wn=1 wp=1.5 (70 ps), static control
xpasspp inp cal gp vdd sg13_lv_pmos w=32u l=0.13u ng=8 ; gmid tt pmos l=0.13 vgs=0.94 gm/id=3.5 (id/w 88 uA/um), about 100 ohm on
xpasspn inp calb gp vss sg13_lv_nmos w=8u l=0.13u ng=2 ; gmid tt nmos l=0.13 vgs=0.46 gm/id=18 (id/w 2.9 uA/um), conducts only at the low end of the swing
xpassnp inn cal gn vdd sg13_lv_pmos w=32u l=0.13u ng=8 ; gmid tt pmos l=0.13 vgs=0.94 gm/id=3.5 (id/w 88 uA/um), about 100 ohm on
xpassnn inn calb gn vss sg13_lv_nmos w=8u l=0.13u ng=2 ; gmid tt nmos l=0.13 vgs=0.46 gm/id=18 (id/w 2.9 uA/um), conducts only at the low end of the swing
xtiep gp calb vcm vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; gmid tt pmos l=0.13 vgs=0.94 gm/id=3.5 (id/w 88 uA/um), about 400 ohm to vcm
xtien gn calb vcm vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; gmid tt pmos l=0.13 vgs=0.94 gm/id=3.5 (id/w 88 uA/um), about 400 ohm to vcm

* bias mirror and split tails
xdiode ibias ibias vss vss sg13_lv_nmos w=10u l=0.2u ng=2 ; gmid tt nmos l=0.2 gm/id=14.7 (id/w 5.7 uA/um)
xtailp sp ibias vss vss sg13_lv_nmos w=180u l=0.2u ng=36 ; gmid tt nmos l=0.2 gm/id=14.7 (id/w 5.7 uA/um), 18 times the diode, low enough that the pair stays saturated at ff, 125 C
xtailn sn ibias vss vss sg13_lv_nmos w=180u l=0.2u ng=36 ; gmid tt nmos l=0.2 gm/id=14.7 (id/w 5.7 uA/um), 18 times the diode, low enough that the pair stays saturated at ff, 125 C

* input pair and loads
xpairp outn gp sp vss sg13_lv_nmos w=136u l=0.13u ng=34 ; gmid tt nmos l=0.13 gm/id=13.9 (id/w 7.0 uA/um)
xpairn outp gn sn vss sg13_lv_nmos w=136u l=0.13u ng=34 ; gmid tt nmos l=0.13 gm/id=13.9 (id/w 7.0 uA/um)
xloadp vdd outp vss rppd w=6u l=4u ; 185 ohm, 0.18 V drop at ss
xloadn vdd outn vss rppd w=6u l=4u ; 185 ohm, 0.18 V drop at ss

* degeneration resistors
* even the bottom code keeps 330 ohm between the sources, which holds the pair and tails in saturation
* with the pads at vcm +/- 200 mV at ss
* the complement bits close the branches, so resistance rises with the code
xrdeg sp sn vss rppd w=2u l=3.59u ; 500 ohm at the top code
xcfix sp sn cap_cmim w=7u l=14u ; 147 fF, keeps the bottom code slightly above flat
xinv0n ctle0b ctle0 vss vss sg13_lv_nmos w=0.5u l=0.13u ; delay tt inv wn=0.5 wp=0.75 (71 ps), static control
xinv0p ctle0b ctle0 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ; delay tt inv wn=0.5 wp=0.75 (71 ps), static control
xr0p sp r0p vss rppd w=1u l=26.93u ; 14.6 kohm branch with its switch
xr0sw r0p ctle0b r0n vss sg13_lv_nmos w=4u l=0.13u ; gmid tt nmos l=0.13 vgs=0.80 gm/id=5.6 (id/w 88 uA/um), about 410 ohm on
xr0n r0n sn vss rppd w=1u l=26.93u ; 14.6 kohm branch with its switch
xinv1n ctle1b ctle1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; delay tt inv wn=0.5 wp=0.75 (71 ps), static control
xinv1p ctle1b ctle1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ; delay tt inv wn=0.5 wp=0.75 (71 ps), static control
xr1p sp r1p vss rppd w=1u l=13.33u ; 7.3 kohm branch with its switch
xr1sw r1p ctle1b r1n vss sg13_lv_nmos w=8u l=0.13u ng=2 ; gmid tt nmos l=0.13 vgs=0.80 gm/id=5.6 (id/w 88 uA/um), about 205 ohm on
xr1n r1n sn vss rppd w=1u l=13.33u ; 7.3 kohm branch with its switch
xinv2n ctle2b ctle2 vss vss sg13_lv_nmos w=0.5u l=0.13u ; delay tt inv wn=0.5 wp=0.75 (71 ps), static control
xinv2p ctle2b ctle2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ; delay tt inv wn=0.5 wp=0.75 (71 ps), static control
xr2p sp r2p vss rppd w=1u l=6.53u ; 3.6 kohm branch with its switch
xr2sw r2p ctle2b r2n vss sg13_lv_nmos w=16u l=0.13u ng=4 ; gmid tt nmos l=0.13 vgs=0.80 gm/id=5.6 (id/w 88 uA/um), about 103 ohm on
xr2n r2n sn vss rppd w=1u l=6.53u ; 3.6 kohm branch with its switch
xinv3n ctle3b ctle3 vss vss sg13_lv_nmos w=0.5u l=0.13u ; delay tt inv wn=0.5 wp=0.75 (71 ps), static control
xinv3p ctle3b ctle3 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ; delay tt inv wn=0.5 wp=0.75 (71 ps), static control
xr3p sp r3p vss rppd w=1u l=3.13u ; 1.8 kohm branch with its switch
xr3sw r3p ctle3b r3n vss sg13_lv_nmos w=32u l=0.13u ng=8 ; gmid tt nmos l=0.13 vgs=0.80 gm/id=5.6 (id/w 88 uA/um), about 51 ohm on
xr3n r3n sn vss rppd w=1u l=3.13u ; 1.8 kohm branch with its switch

* degeneration capacitors
* each bit is two mirrored halves, a capacitor from one source and a switch to the other, to give both
* sources the same switch parasitics
xc0p sp c0p cap_cmim w=7u l=7u ; 74 fF half of bit 0
xc0psw c0p ctle0 sn vss sg13_lv_nmos w=6u l=0.13u ng=2 ; gmid tt nmos l=0.13 vgs=0.80 gm/id=5.6 (id/w 88 uA/um), 13 ps with its capacitor
xc0n sn c0n cap_cmim w=7u l=7u ; 74 fF half of bit 0
xc0nsw c0n ctle0 sp vss sg13_lv_nmos w=6u l=0.13u ng=2 ; gmid tt nmos l=0.13 vgs=0.80 gm/id=5.6 (id/w 88 uA/um), 13 ps with its capacitor
xc1p sp c1p cap_cmim w=7u l=14u ; 147 fF half of bit 1
xc1psw c1p ctle1 sn vss sg13_lv_nmos w=12u l=0.13u ng=4 ; gmid tt nmos l=0.13 vgs=0.80 gm/id=5.6 (id/w 88 uA/um), 13 ps with its capacitor
xc1n sn c1n cap_cmim w=7u l=14u ; 147 fF half of bit 1
xc1nsw c1n ctle1 sp vss sg13_lv_nmos w=12u l=0.13u ng=4 ; gmid tt nmos l=0.13 vgs=0.80 gm/id=5.6 (id/w 88 uA/um), 13 ps with its capacitor
xc2p sp c2p cap_cmim w=14u l=14u ; 294 fF half of bit 2
xc2psw c2p ctle2 sn vss sg13_lv_nmos w=24u l=0.13u ng=8 ; gmid tt nmos l=0.13 vgs=0.80 gm/id=5.6 (id/w 88 uA/um), 13 ps with its capacitor
xc2n sn c2n cap_cmim w=14u l=14u ; 294 fF half of bit 2
xc2nsw c2n ctle2 sp vss sg13_lv_nmos w=24u l=0.13u ng=8 ; gmid tt nmos l=0.13 vgs=0.80 gm/id=5.6 (id/w 88 uA/um), 13 ps with its capacitor
xc3p sp c3p cap_cmim w=14u l=28u ; 588 fF half of bit 3
xc3psw c3p ctle3 sn vss sg13_lv_nmos w=48u l=0.13u ng=16 ; gmid tt nmos l=0.13 vgs=0.80 gm/id=5.6 (id/w 88 uA/um), 13 ps with its capacitor
xc3n sn c3n cap_cmim w=14u l=28u ; 588 fF half of bit 3
xc3nsw c3n ctle3 sp vss sg13_lv_nmos w=48u l=0.13u ng=16 ; gmid tt nmos l=0.13 vgs=0.80 gm/id=5.6 (id/w 88 uA/um), 13 ps with its capacitor
.ends ctle
