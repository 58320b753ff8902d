* pi: 7-bit phase interpolator, quadrant select and 32-step blend of the qgen phases

.subckt pi ph0 ph90 ph180 ph270 pi6 pi5 pi4 pi3 pi2 pi1 pi0 en outp outn ibias vdd vss

* input load
* each phase carries 7 fF of latch gates, padded here to 14 fF, close to the 15 fF an interpolator input that
* qgen's line is sized for
xci0 ph0 vss cap_cmim w=2u l=2u ; 7 fF
xci90 ph90 vss cap_cmim w=2u l=2u ; matched to xci0
xci180 ph180 vss cap_cmim w=2u l=2u ; matched to xci0
xci270 ph270 vss cap_cmim w=2u l=2u ; matched to xci0

* half-period clocks from rising edges
* each latch is set by one phase while the phase before it is still high and reset the same way half a period
* later, so its edges come from rising edges only and the input duty drops out
xsa0 a0 ph0 sa0 vss sg13_lv_nmos w=2u l=0.13u ; flips the latch within the 200 ps that the phases overlap at ss
xea0 sa0 ph270 vss vss sg13_lv_nmos w=2u l=0.13u ; matched to xsa0
xsb0 b0 ph180 sb0 vss sg13_lv_nmos w=2u l=0.13u ; matched to xsa0
xeb0 sb0 ph90 vss vss sg13_lv_nmos w=2u l=0.13u ; matched to xsa0
xna0 a0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ; delay tt inv wn=0.5 (71 ps), drives one shaping network
xpa0 a0 b0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum, weak against the stack
xnb0 b0 a0 vss vss sg13_lv_nmos w=0.5u l=0.13u ; matched to xna0
xpb0 b0 a0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; matched to xpa0
xsa90 a90 ph90 sa90 vss sg13_lv_nmos w=2u l=0.13u ; matched to xsa0
xea90 sa90 ph0 vss vss sg13_lv_nmos w=2u l=0.13u ; matched to xsa0
xsb90 b90 ph270 sb90 vss sg13_lv_nmos w=2u l=0.13u ; matched to xsa0
xeb90 sb90 ph180 vss vss sg13_lv_nmos w=2u l=0.13u ; matched to xsa0
xna90 a90 b90 vss vss sg13_lv_nmos w=0.5u l=0.13u ; matched to xna0
xpa90 a90 b90 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; matched to xpa0
xnb90 b90 a90 vss vss sg13_lv_nmos w=0.5u l=0.13u ; matched to xna0
xpb90 b90 a90 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; matched to xpa0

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

* quadrant trees
* the lead current goes to the pair of phase 90 x quadrant and the trail current to the next one
xql0 la cb5 lead vss sg13_lv_nmos w=4u l=0.13u ng=2 ; 45 mV at 150 uA at ss, small gates for fast latches
xql1 lb c5 lead vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matched to xql0
xqt0 hb cb5 trail vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matched to xql0
xqt1 ha c5 trail vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matched to xql0
xqa0 t0 cb6 la vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matched to xql0
xqa1 t180 c6 la vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matched to xql0
xqb0 t90 cb6 lb vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matched to xql0
xqb1 t270 c6 lb vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matched to xql0
xqh0 t90 cb6 hb vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matched to xql0
xqh1 t270 c6 hb vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matched to xql0
xqk0 t180 cb6 ha vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matched to xql0
xqk1 t0 c6 ha vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matched to xql0

* blend dac: one fixed unit and five binary bits, each bit to the trail pair when set
xnbias ibias ibias vss vss sg13_lv_nmos w=6u l=0.5u ng=12 ; gmid tt nmos l=0.5 gm/id=10.5 (id/w 8.5 uA/um), 50 uA
xunit lead ibias vss vss sg13_lv_nmos w=0.5u l=0.5u ; one finger of the diode, 4.17 uA
xs0 s0 ibias vss vss sg13_lv_nmos w=0.5u l=0.5u ; 1 unit
xs1 s1 ibias vss vss sg13_lv_nmos w=1u l=0.5u ng=2 ; 2 units
xs2 s2 ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=4 ; 4 units
xs3 s3 ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=8 ; 8 units
xs4 s4 ibias vss vss sg13_lv_nmos w=8u l=0.5u ng=16 ; 16 units, 67 uA
xwt0 trail c0 s0 vss sg13_lv_nmos w=0.3u l=0.13u ; minimum
xwl0 lead cb0 s0 vss sg13_lv_nmos w=0.3u l=0.13u ; matched to xwt0
xwt1 trail c1 s1 vss sg13_lv_nmos w=0.5u l=0.13u ; 2 units
xwl1 lead cb1 s1 vss sg13_lv_nmos w=0.5u l=0.13u ; matched to xwt1
xwt2 trail c2 s2 vss sg13_lv_nmos w=1u l=0.13u ; 4 units
xwl2 lead cb2 s2 vss sg13_lv_nmos w=1u l=0.13u ; matched to xwt2
xwt3 trail c3 s3 vss sg13_lv_nmos w=2u l=0.13u ; 8 units
xwl3 lead cb3 s3 vss sg13_lv_nmos w=2u l=0.13u ; matched to xwt3
xwt4 trail c4 s4 vss sg13_lv_nmos w=4u l=0.13u ng=2 ; 16 units, 20 mV at ss
xwl4 lead cb4 s4 vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matched to xwt4

* code latches
* each bit follows its pin while en is low and is otherwise refreshed once a period; the latch gates, storage
* nodes and feedback are scaled alike, and the weak feedback restores a level that the strobe leaves part-way
* (bit 0 has none, because a unit left split for a period costs less than a step)
* a code whose bits change within about 50 ps of the strobe closing can be held mixed for one period, so the
* logic should change the code away from the strobe
xln0 c0 sn pi0 vss sg13_lv_nmos w=1u l=0.13u ; write time near 20 ps on 10 fF
xlp0 c0 sp pi0 vdd sg13_lv_pmos w=1.5u l=0.13u ; wp = 1.5 wn
xin0 cb0 c0 vss vss sg13_lv_nmos w=0.6u l=0.13u ; fast, so the feedback lets go as the latch gate writes
xip0 cb0 c0 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ; wp = 1.5 wn
xcs0 c0 vss cap_cmim w=2.2u l=2.2u ; 7 fF, brings c0 to the 10 fF of c4, so every latch has the same time constant
xln1 c1 sn pi1 vss sg13_lv_nmos w=1u l=0.13u ; matched to xln0
xlp1 c1 sp pi1 vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xlp0
xin1 cb1 c1 vss vss sg13_lv_nmos w=0.6u l=0.13u ; matched to xin0
xip1 cb1 c1 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ; matched to xip0
xcs1 c1 vss cap_cmim w=2.2u l=2.2u ; as xcs0, less the larger switch gate
xkp1 c1 cb1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; with xkn1 a weak inverter back onto c1, which restores the level the latch gate leaves
xkn1 c1 cb1 vss vss sg13_lv_nmos w=0.3u l=0.5u ; as xkp1
xln2 c2 sn pi2 vss sg13_lv_nmos w=1u l=0.13u ; matched to xln0
xlp2 c2 sp pi2 vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xlp0
xin2 cb2 c2 vss vss sg13_lv_nmos w=0.6u l=0.13u ; matched to xin0
xip2 cb2 c2 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ; matched to xip0
xcs2 c2 vss cap_cmim w=2.1u l=2.1u ; as xcs0, less the larger switch gate
xkp2 c2 cb2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; matched to xkp1
xkn2 c2 cb2 vss vss sg13_lv_nmos w=0.3u l=0.5u ; matched to xkn1
xln3 c3 sn pi3 vss sg13_lv_nmos w=1u l=0.13u ; matched to xln0
xlp3 c3 sp pi3 vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xlp0
xin3 cb3 c3 vss vss sg13_lv_nmos w=0.6u l=0.13u ; matched to xin0
xip3 cb3 c3 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ; matched to xip0
xcs3 c3 vss cap_cmim w=1.8u l=1.8u ; as xcs0, less the larger switch gate
xkp3 c3 cb3 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; matched to xkp1
xkn3 c3 cb3 vss vss sg13_lv_nmos w=0.3u l=0.5u ; matched to xkn1
xln4 c4 sn pi4 vss sg13_lv_nmos w=1u l=0.13u ; matched to xln0
xlp4 c4 sp pi4 vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xlp0
xin4 cb4 c4 vss vss sg13_lv_nmos w=1u l=0.13u ; as xin0, with the larger switch gate
xip4 cb4 c4 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; wp = 1.5 wn
xkp4 c4 cb4 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; matched to xkp1
xkn4 c4 cb4 vss vss sg13_lv_nmos w=0.3u l=0.5u ; matched to xkn1
xln5 c5 sn pi5 vss sg13_lv_nmos w=2u l=0.13u ; write time near 20 ps on the 25 fF of two tree gates
xlp5 c5 sp pi5 vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; wp = 1.5 wn
xin5 cb5 c5 vss vss sg13_lv_nmos w=1.5u l=0.13u ; drives two tree gates as c5 does
xip5 cb5 c5 vdd vdd sg13_lv_pmos w=2.25u l=0.13u ; wp = 1.5 wn
xkp5 c5 cb5 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ; twice xkp1 for the tree gates
xkn5 c5 cb5 vss vss sg13_lv_nmos w=0.6u l=0.5u ; as xkp5
xln6 c6 sn pi6 vss sg13_lv_nmos w=4u l=0.13u ng=2 ; write time near 20 ps on the 50 fF of four tree gates
xlp6 c6 sp pi6 vdd sg13_lv_pmos w=6u l=0.13u ng=3 ; wp = 1.5 wn
xin6 cb6 c6 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; drives four tree gates as c6 does
xip6 cb6 c6 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=3 ; wp = 1.5 wn
xkp6 c6 cb6 vdd vdd sg13_lv_pmos w=1.2u l=0.5u ; twice xkp5
xkn6 c6 cb6 vss vss sg13_lv_nmos w=1.2u l=0.5u ; as xkp6

* output sense
xsp z outn stail vss sg13_lv_nmos w=2u l=0.13u ; gmid tt nmos l=0.13 gm/id=11.9 (id/w 12.2 uA/um) at the crossing
xsn vdd outp stail vss sg13_lv_nmos w=2u l=0.13u ; matched to xsp, loads outp as xsp loads outn
xst stail ibias vss vss sg13_lv_nmos w=6u l=0.5u ng=12 ; 12 units, 50 uA
xrz vdd z vss rppd w=0.5u l=38u ; 20 kohm, z swings from vdd down to about 0.35 V
xnza zb z vss vss sg13_lv_nmos w=0.5u l=0.13u ; delay tt inv wn=0.5 (71 ps)
xpza zb z vdd vdd sg13_lv_pmos w=0.75u l=0.13u ; wp = 1.5 wn
xnzb sq zb vss vss sg13_lv_nmos w=2u l=0.13u ; delay tt inv wn=2 (64 ps), into the nand
xpzb sq zb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; wp = 1.5 wn

* strobe
* the latches open when sq rises, about 300 ps after the rising crossing of outp, and close when r, its
* complement, has fallen through the nand threshold; r rises fast and falls slowly through a small pull-down,
* so it is always fully high when sq rises and the window does not depend on the duty of sq
xnsb r sq vss vss sg13_lv_nmos w=0.3u l=0.13u ; weak, r falls in about 200 ps into the nand gates
xpsb r sq vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; strong, r is back high within 50 ps
xnsq sp sq nst vss sg13_lv_nmos w=6u l=0.13u ng=3 ; nand, series pair at twice the width
xnr nst r vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ; matched to xnsq
xpsq sp sq vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ; 45 fF of latch gates and xnsn
xpr sp r vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ; matched to xpsq
xnsn sn sp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; delay tt inv wn=4 (59 ps), 19 fF of latch gates
xpsn sn sp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ; wp = 1.5 wn

* open latches while en is low
xpez z en vdd vdd sg13_lv_pmos w=1u l=0.13u ; holds z and sq high against the sense
xper r en vdd vdd sg13_lv_pmos w=1u l=0.13u ; holds r high against xnsb
.ends pi
