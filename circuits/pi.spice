* pi: 7-bit phase interpolator, quadrant select and 32-step blend of the qgen phases; pi6 to pi0 take Gray code

.subckt pi ph0 ph90 ph180 ph270 pi6 pi5 pi4 pi3 pi2 pi1 pi0 en outp outn ibias vdd vss

* input load
* each phase carries 7 fF of latch gates, padded here to 14 fF, close to the 15 fF an interpolator input that
* qgen's line is sized for
xci0 ph0 vss cap_cmim w=2u l=2u ; 7 fF
xci90 ph90 vss cap_cmim w=2u l=2u ; matched to xci0
xci180 ph180 vss cap_cmim w=2u l=2u ; matched to xci0
xci270 ph270 vss cap_cmim w=2u l=2u ; matched to xci0

* half-period clocks from rising edges
* each latch is set by a pulse three gates long on one phase's rising edge and reset the same way half a period
* later, so its edges come from rising edges only and the input duty drops out; a set held by the phase before it
* needs that phase high for over a quarter period, which qgen's phases miss under mismatch at 55% input
xsa0 a0 ph0 sa0 vss sg13_lv_nmos w=2u l=0.13u ; flips the latch within the 200 ps that the pulse lasts at least
xea0 sa0 e0 vss vss sg13_lv_nmos w=2u l=0.13u ; matched to xsa0
xsb0 b0 ph180 sb0 vss sg13_lv_nmos w=2u l=0.13u ; matched to xsa0
xeb0 sb0 e180 vss vss sg13_lv_nmos w=2u l=0.13u ; matched to xsa0
xna0 a0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ; delay tt inv wn=0.5 (71 ps), drives one shaping network
xpa0 a0 b0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum, weak against the stack
xnb0 b0 a0 vss vss sg13_lv_nmos w=0.5u l=0.13u ; matched to xna0
xpb0 b0 a0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; matched to xpa0
xsa90 a90 ph90 sa90 vss sg13_lv_nmos w=2u l=0.13u ; matched to xsa0
xea90 sa90 e90 vss vss sg13_lv_nmos w=2u l=0.13u ; matched to xsa0
xsb90 b90 ph270 sb90 vss sg13_lv_nmos w=2u l=0.13u ; matched to xsa0
xeb90 sb90 e270 vss vss sg13_lv_nmos w=2u l=0.13u ; matched to xsa0
xna90 a90 b90 vss vss sg13_lv_nmos w=0.5u l=0.13u ; matched to xna0
xpa90 a90 b90 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; matched to xpa0
xnb90 b90 a90 vss vss sg13_lv_nmos w=0.5u l=0.13u ; matched to xna0
xpb90 b90 a90 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; matched to xpa0

* set pulses: the complement of each phase three gates late
xnd0a d0a ph0 vss vss sg13_lv_nmos w=1u l=0.13u ; the 2 um enable gate that the phase drove before, in load
xpd0a d0a ph0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; wp = 1.5 wn
xnd0b d0b d0a vss vss sg13_lv_nmos w=0.3u l=0.5u ; long, so the pulse lasts 306 ps at tt, 437 ps at ss and 226 ps at ff
xpd0b d0b d0a vdd vdd sg13_lv_pmos w=0.45u l=0.5u ; wp = 1.5 wn
xne0 e0 d0b vss vss sg13_lv_nmos w=0.3u l=0.5u ; as xnd0b
xpe0 e0 d0b vdd vdd sg13_lv_pmos w=0.45u l=0.5u ; as xpd0b
xnd90a d90a ph90 vss vss sg13_lv_nmos w=1u l=0.13u ; matched to xnd0a
xpd90a d90a ph90 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xpd0a
xnd90b d90b d90a vss vss sg13_lv_nmos w=0.3u l=0.5u ; matched to xnd0b
xpd90b d90b d90a vdd vdd sg13_lv_pmos w=0.45u l=0.5u ; matched to xpd0b
xne90 e90 d90b vss vss sg13_lv_nmos w=0.3u l=0.5u ; matched to xne0
xpe90 e90 d90b vdd vdd sg13_lv_pmos w=0.45u l=0.5u ; matched to xpe0
xnd180a d180a ph180 vss vss sg13_lv_nmos w=1u l=0.13u ; matched to xnd0a
xpd180a d180a ph180 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xpd0a
xnd180b d180b d180a vss vss sg13_lv_nmos w=0.3u l=0.5u ; matched to xnd0b
xpd180b d180b d180a vdd vdd sg13_lv_pmos w=0.45u l=0.5u ; matched to xpd0b
xne180 e180 d180b vss vss sg13_lv_nmos w=0.3u l=0.5u ; matched to xne0
xpe180 e180 d180b vdd vdd sg13_lv_pmos w=0.45u l=0.5u ; matched to xpe0
xnd270a d270a ph270 vss vss sg13_lv_nmos w=1u l=0.13u ; matched to xnd0a
xpd270a d270a ph270 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xpd0a
xnd270b d270b d270a vss vss sg13_lv_nmos w=0.3u l=0.5u ; matched to xnd0b
xpd270b d270b d270a vdd vdd sg13_lv_pmos w=0.45u l=0.5u ; matched to xpd0b
xne270 e270 d270b vss vss sg13_lv_nmos w=0.3u l=0.5u ; matched to xne0
xpe270 e270 d270b vdd vdd sg13_lv_pmos w=0.45u l=0.5u ; matched to xpe0

* edge shaping
* each clock is filtered to a near-triangle of about 90 mV a side around 0.72 vdd, slow against the 400 ps
* spacing, so that the pairs blend linearly; the dc level lifts the tails above the steering switches
xrs0 b0 g0 vss rppd w=0.5u l=77u ; 40 kohm from the latch
xru0 vdd g0 vss rppd w=0.5u l=94u ; 49 kohm, gate level 0.72 vdd
xcg0 g0 vss cap_cmim w=4u l=4u ; 26 fF, with the pair gates 1.5 ns
xrs90 b90 g90 vss rppd w=0.5u l=77u ; matched to xrs0
xru90 vdd g90 vss rppd w=0.5u l=94u ; matched to xru0
xcg90 g90 vss cap_cmim w=4u l=4u ; matched to xcg0
xrs180 a0 g180 vss rppd w=0.5u l=77u ; matched to xrs0
xru180 vdd g180 vss rppd w=0.5u l=94u ; matched to xru0
xcg180 g180 vss cap_cmim w=4u l=4u ; matched to xcg0
xrs270 a90 g270 vss rppd w=0.5u l=77u ; matched to xrs0
xru270 vdd g270 vss rppd w=0.5u l=94u ; matched to xru0
xcg270 g270 vss cap_cmim w=4u l=4u ; matched to xcg0

* interpolating pairs, each pulls outn down while its own phase leads its opposite
xa0 outn g0 t0 vss sg13_lv_nmos w=12u l=0.13u ng=6 ; gmid tt nmos l=0.13 gm/id=14.9 (id/w 5.5 uA/um) at the whole tail
xb0 outp g180 t0 vss sg13_lv_nmos w=12u l=0.13u ng=6 ; matched to xa0
xa90 outn g90 t90 vss sg13_lv_nmos w=12u l=0.13u ng=6 ; matched to xa0
xb90 outp g270 t90 vss sg13_lv_nmos w=12u l=0.13u ng=6 ; matched to xa0
xa180 outn g180 t180 vss sg13_lv_nmos w=12u l=0.13u ng=6 ; matched to xa0
xb180 outp g0 t180 vss sg13_lv_nmos w=12u l=0.13u ng=6 ; matched to xa0
xa270 outn g270 t270 vss sg13_lv_nmos w=12u l=0.13u ng=6 ; matched to xa0
xb270 outp g90 t270 vss sg13_lv_nmos w=12u l=0.13u ng=6 ; matched to xa0

* keep-alive
* a pair switched off would let its tail float up and need nanoseconds to come down on one unit; each tail
* keeps about 4 uA, and opposite pairs cancel, so the blend sees only the difference of two such currents
xka0 t0 vss vss rppd w=0.5u l=192u ; 100 kohm
xka90 t90 vss vss rppd w=0.5u l=192u ; matched to xka0
xka180 t180 vss vss rppd w=0.5u l=192u ; matched to xka0
xka270 t270 vss vss rppd w=0.5u l=192u ; matched to xka0

* loads
xrlp vdd outp vss rppd w=1u l=17.7u ; 4.6 kohm, output common mode 0.85 V at 150 uA with the keep-alive
xrln vdd outn vss rppd w=1u l=17.7u ; matched to xrlp

* steering
* the blend is reflected in the odd quadrants, so that at every carry the blend bits stand and only the unit
* moves: the set bits go to the pair of phase 90 while pi6 is low and to 270 while it is high, the clear bits to
* 0 while pi5 is low and to 180 while it is high, and the unit to the pair of phase 90 x quadrant; at each carry
* the branch whose switch turns carries no current, and the unit moves between the two pairs of the step
xqs0 t90 cc6 bset vss sg13_lv_nmos w=4u l=0.13u ng=2 ; 45 mV at 150 uA at ss, one switch in each bit's path
xqs1 t270 ct6 bset vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matched to xqs0
xqc0 t0 cc5 bclr vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matched to xqs0
xqc1 t180 ct5 bclr vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matched to xqs0
xds0 t90 ct6 cap_cmim w=1.25u l=1.25u ; 2.3 fF from the opposite gate, takes back the charge that xqs0's gate puts on t90 at a carry; without the four the output's falling crossing moved 18.6, 26 and 9 ps at the carry from 31 to 32 at tt, ss and ff, with them 0, 1.7 and 0.7 ps (development decks); dummy switches of half the width left ss devices with bcs passives without an operating point
xds1 t270 cc6 cap_cmim w=1.25u l=1.25u ; as xds0 for xqs1
xdc0 t0 ct5 cap_cmim w=1.25u l=1.25u ; as xds0 for xqc0
xdc1 t180 cc5 cap_cmim w=1.25u l=1.25u ; as xds0 for xqc1
xqu0 uq0 cc6 bun vss sg13_lv_nmos w=0.5u l=0.13u ; the unit's 4.17 uA, a few mV across two switches
xqu1 uq1 ct6 bun vss sg13_lv_nmos w=0.5u l=0.13u ; matched to xqu0
xqv0 t0 cc5 uq0 vss sg13_lv_nmos w=0.5u l=0.13u ; matched to xqu0
xqv1 t90 ct5 uq0 vss sg13_lv_nmos w=0.5u l=0.13u ; matched to xqu0
xqv2 t180 ct5 uq1 vss sg13_lv_nmos w=0.5u l=0.13u ; matched to xqu0
xqv3 t270 cc5 uq1 vss sg13_lv_nmos w=0.5u l=0.13u ; matched to xqu0

* blend dac: one fixed unit and five binary bits, each bit to the set branch when set and to the clear branch
* when clear; the bits count the blend up in the even quadrants and down in the odd ones
xnbias ibias ibias vss vss sg13_lv_nmos w=6u l=0.5u ng=12 ; gmid tt nmos l=0.5 gm/id=10.5 (id/w 8.5 uA/um), 50 uA
xunit bun ibias vss vss sg13_lv_nmos w=0.5u l=0.5u ; one finger of the diode, 4.17 uA
xs0 s0 ibias vss vss sg13_lv_nmos w=0.5u l=0.5u ; 1 unit
xs1 s1 ibias vss vss sg13_lv_nmos w=1u l=0.5u ng=2 ; 2 units
xs2 s2 ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=4 ; 4 units
xs3 s3 ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=8 ; 8 units
xs4 s4 ibias vss vss sg13_lv_nmos w=8u l=0.5u ng=16 ; 16 units, 67 uA
xwt0 bset ct0 s0 vss sg13_lv_nmos w=0.3u l=0.13u ; minimum
xwl0 bclr cc0 s0 vss sg13_lv_nmos w=0.3u l=0.13u ; matched to xwt0
xwt1 bset ct1 s1 vss sg13_lv_nmos w=0.5u l=0.13u ; 2 units
xwl1 bclr cc1 s1 vss sg13_lv_nmos w=0.5u l=0.13u ; matched to xwt1
xwt2 bset ct2 s2 vss sg13_lv_nmos w=1u l=0.13u ; 4 units
xwl2 bclr cc2 s2 vss sg13_lv_nmos w=1u l=0.13u ; matched to xwt2
xwt3 bset ct3 s3 vss sg13_lv_nmos w=2u l=0.13u ; 8 units
xwl3 bclr cc3 s3 vss sg13_lv_nmos w=2u l=0.13u ; matched to xwt3
xwt4 bset ct4 s4 vss sg13_lv_nmos w=4u l=0.13u ng=2 ; 16 units, 20 mV at ss
xwl4 bclr cc4 s4 vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matched to xwt4

* blend latches
* each bit has two latches, c from its level and cb from its complement, which take them for five gates after zb
* falls, half a period after the capture, when the decoder has long settled: bits 0 to 4 the blend from the
* decoder, bits 5 and 6 the captured Gray bits that steer; a latch written low falls through its nmos gate on l3
* and one written high rises through its pmos gate on l3b an inverter later, so every bit starts to move on the
* same edge; each latch drives, through an inverter, the switch of the other side, so the switch that turns on
* follows the latch that falls and the one that turns off the latch that rises, and no current source is left
* without a path; a weak inverter and a transmission gate that closes only while the latch is shut hold each
* level and restore one that a load cut short
xln0 c0 l3 d0 vss sg13_lv_nmos w=1u l=0.13u ; write time near 20 ps on 10 fF
xlp0 c0 l3b d0 vdd sg13_lv_pmos w=1.5u l=0.13u ; wp = 1.5 wn
xon0 cc0 c0 vss vss sg13_lv_nmos w=0.6u l=0.13u ; into one 0.3 um switch gate
xop0 cc0 c0 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ; wp = 1.5 wn
xkp0 cf0 cc0 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; weak inverter from the driver's output, restores a level that a load cut short
xkn0 cf0 cc0 vss vss sg13_lv_nmos w=0.3u l=0.5u ; as xkp0
xfn0 c0 l3b cf0 vss sg13_lv_nmos w=0.3u l=0.13u ; feedback gate, on while l3b is high
xfp0 c0 l3 cf0 vdd sg13_lv_pmos w=0.45u l=0.13u ; on while l3 is low
xlnb0 cb0 l3 dn0 vss sg13_lv_nmos w=1u l=0.13u ; matched to xln0
xlpb0 cb0 l3b dn0 vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xlp0
xobn0 ct0 cb0 vss vss sg13_lv_nmos w=0.6u l=0.13u ; into one 0.3 um switch gate
xobp0 ct0 cb0 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ; wp = 1.5 wn
xkpb0 cbf0 ct0 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; matched to xkp0
xknb0 cbf0 ct0 vss vss sg13_lv_nmos w=0.3u l=0.5u ; matched to xkn0
xfnb0 cb0 l3b cbf0 vss sg13_lv_nmos w=0.3u l=0.13u ; matched to xfn0
xfpb0 cb0 l3 cbf0 vdd sg13_lv_pmos w=0.45u l=0.13u ; matched to xfp0
xln1 c1 l3 d1 vss sg13_lv_nmos w=1u l=0.13u ; matched to xln0
xlp1 c1 l3b d1 vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xlp0
xon1 cc1 c1 vss vss sg13_lv_nmos w=0.6u l=0.13u ; into one 0.5 um switch gate
xop1 cc1 c1 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ; wp = 1.5 wn
xkp1 cf1 cc1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; matched to xkp0
xkn1 cf1 cc1 vss vss sg13_lv_nmos w=0.3u l=0.5u ; matched to xkn0
xfn1 c1 l3b cf1 vss sg13_lv_nmos w=0.3u l=0.13u ; matched to xfn0
xfp1 c1 l3 cf1 vdd sg13_lv_pmos w=0.45u l=0.13u ; matched to xfp0
xlnb1 cb1 l3 dn1 vss sg13_lv_nmos w=1u l=0.13u ; matched to xln0
xlpb1 cb1 l3b dn1 vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xlp0
xobn1 ct1 cb1 vss vss sg13_lv_nmos w=0.6u l=0.13u ; into one 0.5 um switch gate
xobp1 ct1 cb1 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ; wp = 1.5 wn
xkpb1 cbf1 ct1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; matched to xkp0
xknb1 cbf1 ct1 vss vss sg13_lv_nmos w=0.3u l=0.5u ; matched to xkn0
xfnb1 cb1 l3b cbf1 vss sg13_lv_nmos w=0.3u l=0.13u ; matched to xfn0
xfpb1 cb1 l3 cbf1 vdd sg13_lv_pmos w=0.45u l=0.13u ; matched to xfp0
xln2 c2 l3 d2 vss sg13_lv_nmos w=1u l=0.13u ; matched to xln0
xlp2 c2 l3b d2 vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xlp0
xon2 cc2 c2 vss vss sg13_lv_nmos w=0.6u l=0.13u ; into one 1 um switch gate
xop2 cc2 c2 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ; wp = 1.5 wn
xkp2 cf2 cc2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; matched to xkp0
xkn2 cf2 cc2 vss vss sg13_lv_nmos w=0.3u l=0.5u ; matched to xkn0
xfn2 c2 l3b cf2 vss sg13_lv_nmos w=0.3u l=0.13u ; matched to xfn0
xfp2 c2 l3 cf2 vdd sg13_lv_pmos w=0.45u l=0.13u ; matched to xfp0
xlnb2 cb2 l3 dn2 vss sg13_lv_nmos w=1u l=0.13u ; matched to xln0
xlpb2 cb2 l3b dn2 vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xlp0
xobn2 ct2 cb2 vss vss sg13_lv_nmos w=0.6u l=0.13u ; into one 1 um switch gate
xobp2 ct2 cb2 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ; wp = 1.5 wn
xkpb2 cbf2 ct2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; matched to xkp0
xknb2 cbf2 ct2 vss vss sg13_lv_nmos w=0.3u l=0.5u ; matched to xkn0
xfnb2 cb2 l3b cbf2 vss sg13_lv_nmos w=0.3u l=0.13u ; matched to xfn0
xfpb2 cb2 l3 cbf2 vdd sg13_lv_pmos w=0.45u l=0.13u ; matched to xfp0
xln3 c3 l3 e43 vss sg13_lv_nmos w=1u l=0.13u ; matched to xln0
xlp3 c3 l3b e43 vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xlp0
xon3 cc3 c3 vss vss sg13_lv_nmos w=0.6u l=0.13u ; into one 2 um switch gate
xop3 cc3 c3 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ; wp = 1.5 wn
xkp3 cf3 cc3 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; matched to xkp0
xkn3 cf3 cc3 vss vss sg13_lv_nmos w=0.3u l=0.5u ; matched to xkn0
xfn3 c3 l3b cf3 vss sg13_lv_nmos w=0.3u l=0.13u ; matched to xfn0
xfp3 c3 l3 cf3 vdd sg13_lv_pmos w=0.45u l=0.13u ; matched to xfp0
xlnb3 cb3 l3 e43n vss sg13_lv_nmos w=1u l=0.13u ; matched to xln0
xlpb3 cb3 l3b e43n vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xlp0
xobn3 ct3 cb3 vss vss sg13_lv_nmos w=0.6u l=0.13u ; into one 2 um switch gate
xobp3 ct3 cb3 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ; wp = 1.5 wn
xkpb3 cbf3 ct3 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; matched to xkp0
xknb3 cbf3 ct3 vss vss sg13_lv_nmos w=0.3u l=0.5u ; matched to xkn0
xfnb3 cb3 l3b cbf3 vss sg13_lv_nmos w=0.3u l=0.13u ; matched to xfn0
xfpb3 cb3 l3 cbf3 vdd sg13_lv_pmos w=0.45u l=0.13u ; matched to xfp0
xln4 c4 l3 q4 vss sg13_lv_nmos w=1u l=0.13u ; matched to xln0
xlp4 c4 l3b q4 vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xlp0
xon4 cc4 c4 vss vss sg13_lv_nmos w=1u l=0.13u ; into one 4 um switch gate
xop4 cc4 c4 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; wp = 1.5 wn
xkp4 cf4 cc4 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; matched to xkp0
xkn4 cf4 cc4 vss vss sg13_lv_nmos w=0.3u l=0.5u ; matched to xkn0
xfn4 c4 l3b cf4 vss sg13_lv_nmos w=0.3u l=0.13u ; matched to xfn0
xfp4 c4 l3 cf4 vdd sg13_lv_pmos w=0.45u l=0.13u ; matched to xfp0
xlnb4 cb4 l3 qn4 vss sg13_lv_nmos w=1u l=0.13u ; matched to xln0
xlpb4 cb4 l3b qn4 vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xlp0
xobn4 ct4 cb4 vss vss sg13_lv_nmos w=1u l=0.13u ; into one 4 um switch gate
xobp4 ct4 cb4 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; wp = 1.5 wn
xkpb4 cbf4 ct4 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; matched to xkp0
xknb4 cbf4 ct4 vss vss sg13_lv_nmos w=0.3u l=0.5u ; matched to xkn0
xfnb4 cb4 l3b cbf4 vss sg13_lv_nmos w=0.3u l=0.13u ; matched to xfn0
xfpb4 cb4 l3 cbf4 vdd sg13_lv_pmos w=0.45u l=0.13u ; matched to xfp0
xln5 c5 l3 q5 vss sg13_lv_nmos w=1u l=0.13u ; matched to xln0
xlp5 c5 l3b q5 vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xlp0
xon5 cc5 c5 vss vss sg13_lv_nmos w=1u l=0.13u ; into one 4 um steering switch and one or two unit switches
xop5 cc5 c5 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; wp = 1.5 wn
xkp5 cf5 cc5 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; matched to xkp0
xkn5 cf5 cc5 vss vss sg13_lv_nmos w=0.3u l=0.5u ; matched to xkn0
xfn5 c5 l3b cf5 vss sg13_lv_nmos w=0.3u l=0.13u ; matched to xfn0
xfp5 c5 l3 cf5 vdd sg13_lv_pmos w=0.45u l=0.13u ; matched to xfp0
xlnb5 cb5 l3 qn5 vss sg13_lv_nmos w=1u l=0.13u ; matched to xln0
xlpb5 cb5 l3b qn5 vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xlp0
xobn5 ct5 cb5 vss vss sg13_lv_nmos w=1u l=0.13u ; into one 4 um steering switch and one or two unit switches
xobp5 ct5 cb5 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; wp = 1.5 wn
xkpb5 cbf5 ct5 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; matched to xkp0
xknb5 cbf5 ct5 vss vss sg13_lv_nmos w=0.3u l=0.5u ; matched to xkn0
xfnb5 cb5 l3b cbf5 vss sg13_lv_nmos w=0.3u l=0.13u ; matched to xfn0
xfpb5 cb5 l3 cbf5 vdd sg13_lv_pmos w=0.45u l=0.13u ; matched to xfp0
xln6 c6 l3 q6 vss sg13_lv_nmos w=1u l=0.13u ; matched to xln0
xlp6 c6 l3b q6 vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xlp0
xon6 cc6 c6 vss vss sg13_lv_nmos w=1u l=0.13u ; into one 4 um steering switch and one unit switch
xop6 cc6 c6 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; wp = 1.5 wn
xkp6 cf6 cc6 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; matched to xkp0
xkn6 cf6 cc6 vss vss sg13_lv_nmos w=0.3u l=0.5u ; matched to xkn0
xfn6 c6 l3b cf6 vss sg13_lv_nmos w=0.3u l=0.13u ; matched to xfn0
xfp6 c6 l3 cf6 vdd sg13_lv_pmos w=0.45u l=0.13u ; matched to xfp0
xlnb6 cb6 l3 qn6 vss sg13_lv_nmos w=1u l=0.13u ; matched to xln0
xlpb6 cb6 l3b qn6 vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xlp0
xobn6 ct6 cb6 vss vss sg13_lv_nmos w=1u l=0.13u ; into one 4 um steering switch and one unit switch
xobp6 ct6 cb6 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; wp = 1.5 wn
xkpb6 cbf6 ct6 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; matched to xkp0
xknb6 cbf6 ct6 vss vss sg13_lv_nmos w=0.3u l=0.5u ; matched to xkn0
xfnb6 cb6 l3b cbf6 vss sg13_lv_nmos w=0.3u l=0.13u ; matched to xfn0
xfpb6 cb6 l3 cbf6 vdd sg13_lv_pmos w=0.45u l=0.13u ; matched to xfp0

* output sense
* a current-mode converter, as the dcc's, turns the output into z, high while outp is above outn, with its
* crossing at the output's crossing at every corner, so that sq is high for half a period
xsp da outp stail vss sg13_lv_nmos w=4u l=0.13u ng=2 ; gmid tt nmos l=0.13 gm/id=11.9 (id/w 12.2 uA/um) at the crossing
xsn db outn stail vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matched to xsp, loads outn as xsp loads outp
xst stail ibias vss vss sg13_lv_nmos w=12u l=0.5u ng=24 ; 24 units, 100 uA, twice the old sense, so that z follows the output crossing closely
xpda da da vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ; gmid tt pmos l=0.13 gm/id=11 (id/w 8.3 uA/um) at the whole tail
xpdb db db vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ; matched to xpda
xpmb mb db vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ; 1:1 copy of xpdb
xnmb mb mb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; gmid tt nmos l=0.13 gm/id=10.8 (id/w 16.7 uA/um)
xpoz z da vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ; 1:1 copy of xpda, pulls z up while outp leads
xnoz z mb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; 1:1 copy of xnmb, pulls z down while outn leads
xpez z en vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; holds z high against xnoz's 100 uA while en is low, which opens every latch

* strobe clocks
* one chain of inverters from sq gives every clock, so that their order holds at every corner: the blend
* latches open on l3 and l3b as zb falls, for five gates; the capture latches, on l1 and l1b, open ten gates
* after zb falls, three after the blend latches have closed, and close two gates after sq falls, so the decoder
* has half a period less two gates to settle before the blend latches open; no edge rests on a weak device
xnzb zb z vss vss sg13_lv_nmos w=1u l=0.13u ; delay tt inv wn=1 (70 ps), into sq and the oai
xpzb zb z vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; wp = 1.5 wn
xnsq sq zb vss vss sg13_lv_nmos w=1u l=0.13u ; delay tt inv wn=1 (70 ps), a nand and the chain
xpsq sq zb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; wp = 1.5 wn
xns1 k1 sq vss vss sg13_lv_nmos w=0.5u l=0.13u ; delay tt inv wn=0.5 (71 ps), one gate of the chain
xps1 k1 sq vdd vdd sg13_lv_pmos w=0.75u l=0.13u ; wp = 1.5 wn
xns2 k2 k1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; matched to xns1
xps2 k2 k1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ; matched to xps1
xns3 k3 k2 vss vss sg13_lv_nmos w=0.5u l=0.13u ; matched to xns1
xps3 k3 k2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ; matched to xps1
xns4 k4 k3 vss vss sg13_lv_nmos w=0.5u l=0.13u ; matched to xns1
xps4 k4 k3 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ; matched to xps1
xns5 k5 k4 vss vss sg13_lv_nmos w=0.5u l=0.13u ; matched to xns1
xps5 k5 k4 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ; matched to xps1
xns6 k6 k5 vss vss sg13_lv_nmos w=0.5u l=0.13u ; matched to xns1
xps6 k6 k5 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ; matched to xps1
xns7 k7 k6 vss vss sg13_lv_nmos w=0.5u l=0.13u ; matched to xns1
xps7 k7 k6 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ; matched to xps1
xns8 k8 k7 vss vss sg13_lv_nmos w=0.5u l=0.13u ; matched to xns1
xps8 k8 k7 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ; matched to xps1
xnl3a l3 en nl3 vss sg13_lv_nmos w=2u l=0.13u ; oai21: l3 is high while zb and k4 are both low, four gates after sq rises, or while en is low
xnl3b nl3 zb vss vss sg13_lv_nmos w=2u l=0.13u ; parallel with xnl3c, in series with xnl3a at twice the width
xnl3c nl3 k4 vss vss sg13_lv_nmos w=2u l=0.13u ; matched to xnl3b
xpl3a l3 en vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; en low holds the blend latches open
xpl3b l3 zb pl3 vdd sg13_lv_pmos w=6u l=0.13u ng=3 ; series pair at twice the width, into 14 um of blend latch nmos gates, 9.5 um of feedback pmos gates and xnl3
xpl3c pl3 k4 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ; matched to xpl3b
xnl3 l3b l3 vss vss sg13_lv_nmos w=2u l=0.13u ; delay tt inv wn=2 (64 ps), 21 um of blend latch pmos and 4.2 um of feedback nmos gates
xpl3 l3b l3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; wp = 1.5 wn
xnl1a l1b sq nl1 vss sg13_lv_nmos w=2u l=0.13u ; nand: l1b is low while sq and k8 are high
xnl1b nl1 k8 vss vss sg13_lv_nmos w=2u l=0.13u ; stacked with xnl1a at twice the width
xpl1a l1b sq vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; into 5 um of capture latch pmos and 7 um of feedback nmos gates and xnl1
xpl1b l1b k8 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xpl1a
xnl1 l1 l1b vss vss sg13_lv_nmos w=1u l=0.13u ; delay tt inv wn=1 (70 ps), 3.5 um of capture latch nmos and 10.5 um of feedback pmos gates
xpl1 l1 l1b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; wp = 1.5 wn

* code capture
* the pins carry Gray code, so between neighbouring codes one pin changes and a capture that meets it gives
* the old code or the new one; each pin has a capture latch, open on l1 and l1b, that feeds back through a
* small inverter and a transmission gate that closes the loop only while the latch is shut, so that a level
* caught part-way regenerates and no write fights a keeper; mb drives only the loop and a buffer, so the
* loop closes within two gates; q and qn of bits 0 to 4 drive the decoder, q4 and qn4 bit 4's blend latch as well,
* and q and qn of bits 5 and 6 the blend latches of the steering bits alone
xgn0 m0 l1 pi0 vss sg13_lv_nmos w=0.5u l=0.13u ; small, the pin sees no more than a gate
xgp0 m0 l1b pi0 vdd sg13_lv_pmos w=0.75u l=0.13u ; wp = 1.5 wn
xgin0 mb0 m0 vss vss sg13_lv_nmos w=1u l=0.13u ; delay tt inv wn=1 (70 ps), only the loop and xqin0, so the loop closes fast
xgip0 mb0 m0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; wp = 1.5 wn
xgfn0 mf0 mb0 vss vss sg13_lv_nmos w=1u l=0.13u ; feedback inverter at twice the pin's gate, so a level caught part-way regenerates within about 20 ps
xgfp0 mf0 mb0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; wp = 1.5 wn
xgfm0 m0 l1b mf0 vss sg13_lv_nmos w=1u l=0.13u ; feedback gate, on while l1b is high
xgfq0 m0 l1 mf0 vdd sg13_lv_pmos w=1.5u l=0.13u ; on while l1 is low
xqin0 q0 mb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ; delay tt inv wn=0.5 (71 ps), the true Gray bit into the decoder
xqip0 q0 mb0 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ; wp = 1.5 wn
xqnn0 qn0 q0 vss vss sg13_lv_nmos w=0.5u l=0.13u ; delay tt inv wn=0.5 (71 ps), its complement
xqnp0 qn0 q0 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ; wp = 1.5 wn
xgn1 m1 l1 pi1 vss sg13_lv_nmos w=0.5u l=0.13u ; matched to xgn0
xgp1 m1 l1b pi1 vdd sg13_lv_pmos w=0.75u l=0.13u ; matched to xgp0
xgin1 mb1 m1 vss vss sg13_lv_nmos w=1u l=0.13u ; matched to xgin0
xgip1 mb1 m1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xgip0
xgfn1 mf1 mb1 vss vss sg13_lv_nmos w=1u l=0.13u ; matched to xgfn0
xgfp1 mf1 mb1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xgfp0
xgfm1 m1 l1b mf1 vss sg13_lv_nmos w=1u l=0.13u ; matched to xgfm0
xgfq1 m1 l1 mf1 vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xgfq0
xqin1 q1 mb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; matched to xqin0
xqip1 q1 mb1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ; wp = 1.5 wn
xqnn1 qn1 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; matched to xqnn0
xqnp1 qn1 q1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ; wp = 1.5 wn
xgn2 m2 l1 pi2 vss sg13_lv_nmos w=0.5u l=0.13u ; matched to xgn0
xgp2 m2 l1b pi2 vdd sg13_lv_pmos w=0.75u l=0.13u ; matched to xgp0
xgin2 mb2 m2 vss vss sg13_lv_nmos w=1u l=0.13u ; matched to xgin0
xgip2 mb2 m2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xgip0
xgfn2 mf2 mb2 vss vss sg13_lv_nmos w=1u l=0.13u ; matched to xgfn0
xgfp2 mf2 mb2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xgfp0
xgfm2 m2 l1b mf2 vss sg13_lv_nmos w=1u l=0.13u ; matched to xgfm0
xgfq2 m2 l1 mf2 vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xgfq0
xqin2 q2 mb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ; matched to xqin0
xqip2 q2 mb2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ; wp = 1.5 wn
xqnn2 qn2 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u ; matched to xqnn0
xqnp2 qn2 q2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ; wp = 1.5 wn
xgn3 m3 l1 pi3 vss sg13_lv_nmos w=0.5u l=0.13u ; matched to xgn0
xgp3 m3 l1b pi3 vdd sg13_lv_pmos w=0.75u l=0.13u ; matched to xgp0
xgin3 mb3 m3 vss vss sg13_lv_nmos w=1u l=0.13u ; matched to xgin0
xgip3 mb3 m3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xgip0
xgfn3 mf3 mb3 vss vss sg13_lv_nmos w=1u l=0.13u ; matched to xgfn0
xgfp3 mf3 mb3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xgfp0
xgfm3 m3 l1b mf3 vss sg13_lv_nmos w=1u l=0.13u ; matched to xgfm0
xgfq3 m3 l1 mf3 vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xgfq0
xqin3 q3 mb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ; matched to xqin0
xqip3 q3 mb3 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ; wp = 1.5 wn
xqnn3 qn3 q3 vss vss sg13_lv_nmos w=0.5u l=0.13u ; matched to xqnn0
xqnp3 qn3 q3 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ; wp = 1.5 wn
xgn4 m4 l1 pi4 vss sg13_lv_nmos w=0.5u l=0.13u ; matched to xgn0
xgp4 m4 l1b pi4 vdd sg13_lv_pmos w=0.75u l=0.13u ; matched to xgp0
xgin4 mb4 m4 vss vss sg13_lv_nmos w=1u l=0.13u ; matched to xgin0
xgip4 mb4 m4 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xgip0
xgfn4 mf4 mb4 vss vss sg13_lv_nmos w=1u l=0.13u ; matched to xgfn0
xgfp4 mf4 mb4 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xgfp0
xgfm4 m4 l1b mf4 vss sg13_lv_nmos w=1u l=0.13u ; matched to xgfm0
xgfq4 m4 l1 mf4 vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xgfq0
xqin4 q4 mb4 vss vss sg13_lv_nmos w=1u l=0.13u ; twice xqin0, into the e43 xor and the blend latch of bit 4
xqip4 q4 mb4 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; wp = 1.5 wn
xqnn4 qn4 q4 vss vss sg13_lv_nmos w=1u l=0.13u ; twice xqnn0, into the e43 xor and the complement side of bit 4's blend latch
xqnp4 qn4 q4 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; wp = 1.5 wn
xgn5 m5 l1 pi5 vss sg13_lv_nmos w=0.5u l=0.13u ; matched to xgn0
xgp5 m5 l1b pi5 vdd sg13_lv_pmos w=0.75u l=0.13u ; matched to xgp0
xgin5 mb5 m5 vss vss sg13_lv_nmos w=1u l=0.13u ; matched to xgin0
xgip5 mb5 m5 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xgip0
xgfn5 mf5 mb5 vss vss sg13_lv_nmos w=1u l=0.13u ; matched to xgfn0
xgfp5 mf5 mb5 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xgfp0
xgfm5 m5 l1b mf5 vss sg13_lv_nmos w=1u l=0.13u ; matched to xgfm0
xgfq5 m5 l1 mf5 vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xgfq0
xqin5 q5 mb5 vss vss sg13_lv_nmos w=1u l=0.13u ; twice xqin0, writes bit 5's blend latch through a 1 um gate
xqip5 q5 mb5 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; wp = 1.5 wn
xqnn5 qn5 q5 vss vss sg13_lv_nmos w=1u l=0.13u ; as xqin5, the complement side
xqnp5 qn5 q5 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; wp = 1.5 wn
xgn6 m6 l1 pi6 vss sg13_lv_nmos w=0.5u l=0.13u ; matched to xgn0
xgp6 m6 l1b pi6 vdd sg13_lv_pmos w=0.75u l=0.13u ; matched to xgp0
xgin6 mb6 m6 vss vss sg13_lv_nmos w=1u l=0.13u ; matched to xgin0
xgip6 mb6 m6 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; wp = 1.5 wn
xgfn6 mf6 mb6 vss vss sg13_lv_nmos w=1u l=0.13u ; matched to xgfn0
xgfp6 mf6 mb6 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xgfp0
xgfm6 m6 l1b mf6 vss sg13_lv_nmos w=1u l=0.13u ; matched to xgfm0
xgfq6 m6 l1 mf6 vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xgfq0
xqin6 q6 mb6 vss vss sg13_lv_nmos w=1u l=0.13u ; matched to xqin5
xqip6 q6 mb6 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; wp = 1.5 wn
xqnn6 qn6 q6 vss vss sg13_lv_nmos w=1u l=0.13u ; matched to xqnn5
xqnp6 qn6 q6 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; wp = 1.5 wn

* gray to binary
* the blend bits are the binary of pi4 to pi0 alone, which counts down in the odd quadrants: d4 is q4, d3 the xor
* e43 of q4 and q3, and each lower bit the xor of e43 and the Gray bits below it, in two levels: e43, e21; then
* d2, d1 and d0 with e210 on the way; each xor is a static aoi22 on true and complement inputs, settled within
* about 300 ps at ss, against the 800 ps from the capture latches' opening to the blend latches'
xx43n1 e43 q4 x43_n1 vss sg13_lv_nmos w=2u l=0.13u ; stacks at four times a minimum inverter, into three xors of the next level and the blend latch of bit 3
xx43n2 x43_n1 q3 vss vss sg13_lv_nmos w=2u l=0.13u ; stacked with xx43n1
xx43n3 e43 qn4 x43_n2 vss sg13_lv_nmos w=2u l=0.13u ; the pair of complements, as xx43n1
xx43n4 x43_n2 qn3 vss vss sg13_lv_nmos w=2u l=0.13u ; stacked with xx43n3
xx43p1 x43_p q4 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; wp = 1.5 wn, one of each pair in series
xx43p2 x43_p q3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; parallel with xx43p1
xx43p3 e43 qn4 x43_p vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; parallel with xx43p4
xx43p4 e43 qn3 x43_p vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; in series with xx43p1 and xx43p2
xi43n e43n e43 vss vss sg13_lv_nmos w=1u l=0.13u ; complement for the next level, into three xors
xi43p e43n e43 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; wp = 1.5 wn
xx21n1 e21 q2 x21_n1 vss sg13_lv_nmos w=1u l=0.13u ; xor stack at twice a minimum inverter, into two xors
xx21n2 x21_n1 q1 vss vss sg13_lv_nmos w=1u l=0.13u ; stacked with xx21n1
xx21n3 e21 qn2 x21_n2 vss sg13_lv_nmos w=1u l=0.13u ; the pair of complements, as xx21n1
xx21n4 x21_n2 qn1 vss vss sg13_lv_nmos w=1u l=0.13u ; stacked with xx21n3
xx21p1 x21_p q2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; wp = 1.5 wn, one of each pair in series
xx21p2 x21_p q1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; parallel with xx21p1
xx21p3 e21 qn2 x21_p vdd sg13_lv_pmos w=1.5u l=0.13u ; parallel with xx21p4
xx21p4 e21 qn1 x21_p vdd sg13_lv_pmos w=1.5u l=0.13u ; in series with xx21p1 and xx21p2
xi21n e21n e21 vss vss sg13_lv_nmos w=0.5u l=0.13u ; matched to xi43n at half the width, into one xor
xi21p e21n e21 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ; wp = 1.5 wn
xx210n1 e210 e21 x210_n1 vss sg13_lv_nmos w=1u l=0.13u ; matched to xx21n1
xx210n2 x210_n1 q0 vss vss sg13_lv_nmos w=1u l=0.13u ; stacked with xx210n1
xx210n3 e210 e21n x210_n2 vss sg13_lv_nmos w=1u l=0.13u ; the pair of complements, as xx210n1
xx210n4 x210_n2 qn0 vss vss sg13_lv_nmos w=1u l=0.13u ; stacked with xx210n3
xx210p1 x210_p e21 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; wp = 1.5 wn, one of each pair in series
xx210p2 x210_p q0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; parallel with xx210p1
xx210p3 e210 e21n x210_p vdd sg13_lv_pmos w=1.5u l=0.13u ; parallel with xx210p4
xx210p4 e210 qn0 x210_p vdd sg13_lv_pmos w=1.5u l=0.13u ; in series with xx210p1 and xx210p2
xi210n e210n e210 vss vss sg13_lv_nmos w=0.5u l=0.13u ; matched to xi43n at half the width, into one xor
xi210p e210n e210 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ; wp = 1.5 wn
xx2n1 d2 e43 x2_n1 vss sg13_lv_nmos w=2u l=0.13u ; twice xx21n1, writes its blend latch through a 1 um gate as q4 does
xx2n2 x2_n1 q2 vss vss sg13_lv_nmos w=2u l=0.13u ; stacked with xx2n1
xx2n3 d2 e43n x2_n2 vss sg13_lv_nmos w=2u l=0.13u ; the pair of complements, as xx2n1
xx2n4 x2_n2 qn2 vss vss sg13_lv_nmos w=2u l=0.13u ; stacked with xx2n3
xx2p1 x2_p e43 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; wp = 1.5 wn, one of each pair in series
xx2p2 x2_p q2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; parallel with xx2p1
xx2p3 d2 e43n x2_p vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; parallel with xx2p4
xx2p4 d2 qn2 x2_p vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; in series with xx2p1 and xx2p2
xx1n1 d1 e43 x1_n1 vss sg13_lv_nmos w=2u l=0.13u ; matched to xx2n1
xx1n2 x1_n1 e21 vss vss sg13_lv_nmos w=2u l=0.13u ; stacked with xx1n1
xx1n3 d1 e43n x1_n2 vss sg13_lv_nmos w=2u l=0.13u ; the pair of complements, as xx1n1
xx1n4 x1_n2 e21n vss vss sg13_lv_nmos w=2u l=0.13u ; stacked with xx1n3
xx1p1 x1_p e43 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; wp = 1.5 wn, one of each pair in series
xx1p2 x1_p e21 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; parallel with xx1p1
xx1p3 d1 e43n x1_p vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; parallel with xx1p4
xx1p4 d1 e21n x1_p vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; in series with xx1p1 and xx1p2
xx0n1 d0 e43 x0_n1 vss sg13_lv_nmos w=2u l=0.13u ; matched to xx2n1
xx0n2 x0_n1 e210 vss vss sg13_lv_nmos w=2u l=0.13u ; stacked with xx0n1
xx0n3 d0 e43n x0_n2 vss sg13_lv_nmos w=2u l=0.13u ; the pair of complements, as xx0n1
xx0n4 x0_n2 e210n vss vss sg13_lv_nmos w=2u l=0.13u ; stacked with xx0n3
xx0p1 x0_p e43 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; wp = 1.5 wn, one of each pair in series
xx0p2 x0_p e210 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; parallel with xx0p1
xx0p3 d0 e43n x0_p vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; parallel with xx0p4
xx0p4 d0 e210n x0_p vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; in series with xx0p1 and xx0p2
xdn0 dn0 d0 vss vss sg13_lv_nmos w=1u l=0.13u ; delay tt inv wn=1 (70 ps), the complement side of bit 0's blend latch
xdp0 dn0 d0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; wp = 1.5 wn
xdn1 dn1 d1 vss vss sg13_lv_nmos w=1u l=0.13u ; matched to xdn0
xdp1 dn1 d1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; wp = 1.5 wn
xdn2 dn2 d2 vss vss sg13_lv_nmos w=1u l=0.13u ; matched to xdn0
xdp2 dn2 d2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; wp = 1.5 wn
.ends pi
