* qgen: bench clock buffer and delay-locked line of four phases

.subckt qgen ckp ckn ph0 ph90 ph180 ph270 en ibias vdd vss

* bias mirror
xnbias ibias ibias vss vss sg13_lv_nmos w=6u l=0.5u ng=2 ; gmid tt nmos l=0.5 gm/id=10.5 (id/w 8.5 uA/um), 50 uA
xntail tail ibias vss vss sg13_lv_nmos w=6u l=0.5u ng=2 ; 1:1, 50 uA buffer tail

* cml input buffer
xnia da ckp tail vss sg13_lv_nmos w=4u l=0.13u ng=2 ; gmid tt nmos l=0.13 gm/id=14.3 (id/w 6.4 uA/um) at the crossing, 0.36 V on the tail at ss
xnib db ckn tail vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matched to xnia
xpda da da vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ; gmid tt pmos l=0.13 gm/id=10.8 (id/w 8.6 uA/um), current-mode load
xpdb db db vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ; matched to xpda

* cml to cmos
xpmb mb db vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ; 1:1 copy of xpdb
xnmb mb mb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; gmid tt nmos l=0.13 gm/id=10.8 (id/w 16.7 uA/um)
xpoa cin da vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ; 1:1 copy of xpda, pulls cin up
xnoa cin mb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; 1:1 copy of xnmb, pulls cin down
xp0 ph0 cin vdd vdd sg13_lv_pmos w=2u l=0.13u ; as xp21, so that ph0 has the edge of the other phases
xn0 ph0 cin vss vss sg13_lv_nmos w=1.35u l=0.13u ; as xn21

* header bias
xnrep vp vc vss vss sg13_lv_nmos w=0.7u l=0.3u ; half a footer, gmid tt nmos l=0.3 gm/id=8.3 (id/w 22.7 uA/um) at the tt lock, vc 0.54 V
xprep vp vp vdd vdd sg13_lv_pmos w=1.75u l=0.3u ; gmid tt pmos l=0.3 gm/id=9.5 (id/w 5 uA/um)
xcvp vp vdd cap_cmim w=7u l=7u ; 74 fF, keeps the stage edges off vp

* line stages
* each stage starves both edges of its first inverter, which gives 1.2 ns at ss to 1.9 ns at ff where a shunt load would not
xp11 m1 ph0 h1 vdd sg13_lv_pmos w=1.5u l=0.13u ; delay tt inv wn=1 (70 ps), the starved current sets the delay
xph1 h1 vp vdd vdd sg13_lv_pmos w=3.4u l=0.3u ; 1.94x xprep against the 2x footer, so the high and low pulses stay equal at ff near 1.9 ns
xn11 m1 ph0 f1 vss sg13_lv_nmos w=1u l=0.13u ; delay tt inv wn=1 (70 ps)
xnf1 f1 vc vss vss sg13_lv_nmos w=1.4u l=0.3u ; gmid tt nmos l=0.3 gm/id=8.3 (id/w 22.7 uA/um) at the tt lock
xr1 m1 g1 vss rppd w=0.5u l=10.5u ; 5.5 kohm into the driver gate, a delay set by passives, so ff reaches 1.9 ns while ss stays at 1.23 ns
xp21 ph90 g1 vdd vdd sg13_lv_pmos w=2u l=0.13u ; delay tt inv wn=1.5 (64 ps) scaled for 40 fF, 250 ps rise at tt
xn21 ph90 g1 vss vss sg13_lv_nmos w=1.35u l=0.13u ; wp = 1.5 wn

xp12 m2 ph90 h2 vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xp11
xph2 h2 vp vdd vdd sg13_lv_pmos w=3.4u l=0.3u ; matched to xph1
xn12 m2 ph90 f2 vss sg13_lv_nmos w=1u l=0.13u ; matched to xn11
xnf2 f2 vc vss vss sg13_lv_nmos w=1.4u l=0.3u ; matched to xnf1
xr2 m2 g2 vss rppd w=0.5u l=10.5u ; matched to xr1
xp22 ph180 g2 vdd vdd sg13_lv_pmos w=2u l=0.13u ; matched to xp21
xn22 ph180 g2 vss vss sg13_lv_nmos w=1.35u l=0.13u ; matched to xn21

xp13 m3 ph180 h3 vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xp11
xph3 h3 vp vdd vdd sg13_lv_pmos w=3.4u l=0.3u ; matched to xph1
xn13 m3 ph180 f3 vss sg13_lv_nmos w=1u l=0.13u ; matched to xn11
xnf3 f3 vc vss vss sg13_lv_nmos w=1.4u l=0.3u ; matched to xnf1
xr3 m3 g3 vss rppd w=0.5u l=10.5u ; matched to xr1
xp23 ph270 g3 vdd vdd sg13_lv_pmos w=2u l=0.13u ; matched to xp21
xn23 ph270 g3 vss vss sg13_lv_nmos w=1.35u l=0.13u ; matched to xn21

xp14 m4 ph270 h4 vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xp11
xph4 h4 vp vdd vdd sg13_lv_pmos w=3.4u l=0.3u ; matched to xph1
xn14 m4 ph270 f4 vss sg13_lv_nmos w=1u l=0.13u ; matched to xn11
xnf4 f4 vc vss vss sg13_lv_nmos w=1.4u l=0.3u ; matched to xnf1
xr4 m4 g4 vss rppd w=0.5u l=10.5u ; matched to xr1
xp24 ph360 g4 vdd vdd sg13_lv_pmos w=2u l=0.13u ; matched to xp21
xn24 ph360 g4 vss vss sg13_lv_nmos w=1.35u l=0.13u ; matched to xn21

* dummy phase load
* both gates are held in depletion by a channel on the far rail, which keeps the load within 4% of 40 fF at every
* corner, whereas cap_cmim follows the passive corner and an inverted gate its threshold
xndum vdd ph360 vdd vss sg13_lv_nmos w=4u l=3.1u ; 21 fF rising and 18 fF falling, with xpdum a phase's 40 fF, while the detector input stands in for a next stage
xpdum vss ph360 vss vdd sg13_lv_pmos w=3u l=3.2u ; 19 fF rising and 22 fF falling, evens out the edges of xndum

* enable and preset
* while en is low vc is held at 0.61 vdd, a delay short of the period at every corner and crossing (1.46 ns at ss
* and 1.44 ns at ss cold, 0.74 ns at ff), which spares the line the flat top of its curve: from vdd to 0.8 V the
* delay moves only from 1.25 to 1.36 ns at ss
xnen enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ; delay tt inv wn=0.5 (71 ps), drives switch gates only
xpen enb en vdd vdd sg13_lv_pmos w=0.75u l=0.13u ; wp = 1.5 wn
xrpu vdd vpre vss rppd w=0.5u l=36u ; 19.3 kohm
xrpd vpre npre vss rppd w=0.5u l=56u ; 30.1 kohm, with xrpu and xnpre 0.61 vdd
xnpre npre enb vss vss sg13_lv_nmos w=1u l=0.13u ; cuts the divider's 24 uA while en is high
xpset vc en vpre vdd sg13_lv_pmos w=2u l=0.13u ; holds vc at vpre while en is low
xnset vc enb vpre vss sg13_lv_nmos w=1u l=0.13u ; nmos half of the preset switch

* start on the first ph0 edge after en
* the detector then pairs each line edge with the ph0 edge one period after the edge that launched it, so a
* line that starts inside ph0's high time at ff is read as early
xpsa sa1 enb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; delay tt inv wn=0.3 (71 ps), stacked at twice the width
xpsb sa ph0 sa1 vdd sg13_lv_pmos w=0.6u l=0.13u ; stacked at twice the width
xnsh sa enb vss vss sg13_lv_nmos w=0.3u l=0.13u ; delay tt inv wn=0.3 (71 ps)
xpsc startb sa vdd vdd sg13_lv_pmos w=0.45u l=0.13u ; wp = 1.5 wn
xnsa startb ph0 sx vss sg13_lv_nmos w=0.6u l=0.13u ; delay tt inv wn=0.3 (71 ps), stacked at twice the width
xnsb sx sa vss vss sg13_lv_nmos w=0.6u l=0.13u ; stacked at twice the width

* phase detector, ph0 half
xppre pre startb vdd vdd sg13_lv_pmos w=1u l=0.13u ; precharge of both halves, shared
xprb ra ph0 pre vdd sg13_lv_pmos w=0.6u l=0.13u ; delay tt inv wn=0.3 (71 ps), stacked at twice the width
xnrr ra rst vss vss sg13_lv_nmos w=1u l=0.13u ; delay tt inv wn=1 (70 ps), fast reset
xnrh ra startb vss vss sg13_lv_nmos w=0.3u l=0.13u ; holds the half idle until the start
xprc lateb ra vdd vdd sg13_lv_pmos w=1.4u l=0.13u ; delay tt nand2 wn=3 (80 ps), pmos as the stack
xnra lateb ph0 rx vss sg13_lv_nmos w=1.5u l=0.13u ; delay tt nand2 wn=3 (80 ps) at half width, sharp edges keep the pump on-time alike at every corner
xnrb rx ra vss vss sg13_lv_nmos w=1.5u l=0.13u ; matched to xnra

* phase detector, line half
xpfb fa ph360 pre vdd sg13_lv_pmos w=0.6u l=0.13u ; matched to xprb
xnfr fa rst vss vss sg13_lv_nmos w=1u l=0.13u ; matched to xnrr
xnfh fa startb vss vss sg13_lv_nmos w=0.3u l=0.13u ; matched to xnrh
xpfc earlyb fa vdd vdd sg13_lv_pmos w=1.4u l=0.13u ; matched to xprc
xnfa earlyb ph360 fx vss sg13_lv_nmos w=1.5u l=0.13u ; matched to xnra
xnfb fx fa vss vss sg13_lv_nmos w=1.5u l=0.13u ; matched to xnrb

* reset once both halves have fired
xpo1 ro1 lateb vdd vdd sg13_lv_pmos w=2u l=0.13u ; delay tt nand2 wn=3 (80 ps) as the pmos stack
xpo2 rst earlyb ro1 vdd sg13_lv_pmos w=2u l=0.13u ; stacked with xpo1
xno1 rst lateb vss vss sg13_lv_nmos w=0.3u l=0.13u ; delay tt inv wn=0.3 (71 ps)
xno2 rst earlyb vss vss sg13_lv_nmos w=0.3u l=0.13u ; matched to xno1

* pump drives
* the pump switch turns on before its dump turns off, and the dump takes the gap at the end, so no pulse
* edge moves charge between cp or cn and vc
xpli late lateb vdd vdd sg13_lv_pmos w=0.9u l=0.13u ; delay tt inv wn=0.6 (71 ps)
xnli late lateb vss vss sg13_lv_nmos w=0.6u l=0.13u ; wp = 1.5 wn
xpei early earlyb vdd vdd sg13_lv_pmos w=0.9u l=0.13u ; matched to xpli
xnei early earlyb vss vss sg13_lv_nmos w=0.6u l=0.13u ; matched to xnli
xpe2 earlyb2 early vdd vdd sg13_lv_pmos w=0.9u l=0.13u ; matched to xpli, turns the down dump off after its switch is on
xne2 earlyb2 early vss vss sg13_lv_nmos w=0.6u l=0.13u ; matched to xnli

* pump currents
* the reference is short-channel on purpose: from the ff lock to the ss lock its current rises 2.4 times more than
* a footer's, which raises the loop gain at ss, where the line is least sensitive to vc
xnpq vq vc vss vss sg13_lv_nmos w=1.5u l=0.13u ; gmid tt nmos l=0.13 gm/id=12.7 (id/w 9.5 uA/um) at vc 0.54 V, 14 uA
xppq vq vq vdd vdd sg13_lv_pmos w=5u l=1u ; gmid tt pmos l=1 gm/id=7.2 (id/w 3.1 uA/um), long so the mirrors hold at any drain voltage
xcq vq vdd cap_cmim w=7u l=7u ; 74 fF against the tail's drain steps
xptp cp vq vdd vdd sg13_lv_pmos w=5.1u l=1u ; 1.02x xppq, which centres the static phase error over tt, ss and ff
xpbd vd vq vdd vdd sg13_lv_pmos w=5u l=1u ; 1:1 copy of xppq into the dump node
xndi vd vd vss vss sg13_lv_nmos w=1.5u l=0.13u ; matched to xnpq, so the dump node vd sits within 25 mV of vc
xntn cn vd vss vss sg13_lv_nmos w=1.5u l=0.13u ; 1:1 copy of xndi, down tail

* charge pump and loop capacitor
xpup vc lateb cp vdd sg13_lv_pmos w=0.6u l=0.13u ; small against injection, 0.3 V drop while pumping leaves the tail 0.2 V at ss
xpud vd late cp vdd sg13_lv_pmos w=0.6u l=0.13u ; matched to xpup, steers the up tail into vd while idle
xndn vc early cn vss sg13_lv_nmos w=0.6u l=0.13u ; matched in drop to xpup
xndd vd earlyb2 cn vss sg13_lv_nmos w=0.6u l=0.13u ; matched to xndn, steers the down tail from vd while idle
xcl vc vss cap_cmim w=15.5u l=15.5u ; 360 fF, removes about 65% of the phase error a period at ff, 50% at tt and 30% at ss
.ends qgen
