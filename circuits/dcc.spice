* dcc: duty-cycle-corrected clock buffer for the slicers

.subckt dcc ckp ckn clk clkb en ibias vdd vss

* bias mirrors
xnbias ibias ibias vss vss sg13_lv_nmos w=6u l=0.5u ng=2 ; gmid tt nmos l=0.5 gm/id=10.6 (id/w 8.3 uA/um), 50 uA
xntail tail ibias vss vss sg13_lv_nmos w=24u l=0.5u ng=8 ; 4x the diode, 200 uA corrector tail
xnconv ctail ibias vss vss sg13_lv_nmos w=12u l=0.5u ng=4 ; 2x the diode, 100 uA converter tail
xnsteer stail ibias vss vss sg13_lv_nmos w=9.6u l=0.5u ng=4 ; 1.6x the diode, 80 uA of steering gives +/-12% of duty at ff
xnpb pbias ibias vss vss sg13_lv_nmos w=2.4u l=0.5u ; 0.4x the diode, 20 uA into the pmos diode
xpbias pbias pbias vdd vdd sg13_lv_pmos w=44u l=0.5u ng=8 ; gmid tt pmos l=0.5 gm/id=19.5 (id/w 0.45 uA/um), low vdsat for the ota tails
xptp osp pbias vdd vdd sg13_lv_pmos w=22u l=0.5u ng=4 ; half the diode, 10 uA
xptn osn pbias vdd vdd sg13_lv_pmos w=22u l=0.5u ng=4 ; half the diode, 10 uA
xpref vref pbias vdd vdd sg13_lv_pmos w=44u l=0.5u ng=8 ; as the diode, 20 uA into the replica

* correction reference
xnrep vref vref vss vss sg13_lv_nmos w=2.66u l=2u ; replica of the ota load at 20 uA, gmid tt nmos l=1 gm/id=6.4 (id/w 15 uA/um) scaled to l=2, vref 0.52 to 0.62 V

* offset corrector
xnin1 an ckp tail vss sg13_lv_nmos w=12u l=0.13u ng=6 ; gmid tt nmos l=0.13 gm/id=13.2 (id/w 8.4 uA/um) at the crossing, wide to keep the tail in saturation at ss
xnin2 ap ckn tail vss sg13_lv_nmos w=12u l=0.13u ng=6 ; matched to xnin1
xncor ap vc stail vss sg13_lv_nmos w=40u l=0.5u ng=8 ; gmid tt nmos l=0.5 gm/id=21 (id/w 1 uA/um), wide to keep the steering tail in saturation at ff
xnref an vref stail vss sg13_lv_nmos w=40u l=0.5u ng=8 ; matched to xncor
xrlp vdd ap vss rppd w=2u l=11u ; 1.46 kohm, 0.29 V swing at 200 uA
xrln vdd an vss rppd w=2u l=11u ; matched to xrlp
xcap ap vss cap_cmim w=7u l=7u ; 74 fF, slows the ap-an edge to 200 ps (20 to 80%) so that the steered current moves its crossing
xcan an vss cap_cmim w=7u l=7u ; matched to xcap

* cml to cmos
xncp da ap ctail vss sg13_lv_nmos w=4u l=0.13u ng=2 ; gmid tt nmos l=0.13 gm/id=11.8 (id/w 12.5 uA/um) at the crossing
xncn db an ctail vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matched to xncp
xpda da da vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ; gmid tt pmos l=0.13 gm/id=11 (id/w 8.3 uA/um)
xpdb db db vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ; matched to xpda
xpma ma da vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ; 1:1 copy of xpda
xpmb mb db vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ; 1:1 copy of xpdb
xnma ma ma vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; gmid tt nmos l=0.13 gm/id=10.8 (id/w 16.7 uA/um)
xnmb mb mb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; matched to xnma
xpoa cp da vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ; 1:1 copy of xpda, pulls cp up
xnoa cp mb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; 1:1 copy of xnmb, pulls cp down
xpob cn db vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ; 1:1 copy of xpdb, pulls cn up
xnob cn ma vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; 1:1 copy of xnma, pulls cn down

* skew locks
xnlp cn cp vss vss sg13_lv_nmos w=0.3u l=0.13u ; delay tt inv wn=0.3 (72 ps), weak against the mirrors, it holds at ff from 0.75 um
xplp cn cp vdd vdd sg13_lv_pmos w=0.45u l=0.13u ; wp = 1.5 wn
xnln cp cn vss vss sg13_lv_nmos w=0.3u l=0.13u ; matched to xnlp
xpln cp cn vdd vdd sg13_lv_pmos w=0.45u l=0.13u ; matched to xplp
xnlp2 bn bp vss vss sg13_lv_nmos w=1u l=0.13u ; delay tt inv wn=1 (72 ps), half the first driver stage
xplp2 bn bp vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; wp = 1.5 wn
xnln2 bp bn vss vss sg13_lv_nmos w=1u l=0.13u ; matched to xnlp2
xpln2 bp bn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; matched to xplp2

* clock drivers
xnd1p bp cp vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; delay tt inv wn=2 (64 ps), light load on the converter
xpd1p bp cp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; wp = 1.5 wn
xnd2p clk bp vss vss sg13_lv_nmos w=10u l=0.13u ng=5 ; delay tt inv wn=4 (59 ps) scaled 2.5x for 100 fF, 47 ps rise at tt
xpd2p clk bp vdd vdd sg13_lv_pmos w=15u l=0.13u ng=8 ; wp = 1.5 wn
xnd1n bn cn vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; matched to xnd1p, so clk and clkb do not skew
xpd1n bn cn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; matched to xpd1p
xnd2n clkb bn vss vss sg13_lv_nmos w=10u l=0.13u ng=5 ; matched to xnd2p
xpd2n clkb bn vdd vdd sg13_lv_pmos w=15u l=0.13u ng=8 ; matched to xpd2p

* loop start
* the loop starts on the second clk rise after en, because until qgen has locked the interpolator's output is
* held or far from 50%, and an integrator running then ends at its rail; en low clears both flops
xnen enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ; delay tt inv wn=0.5 (71 ps), drives the clears only
xpen enb en vdd vdd sg13_lv_pmos w=0.75u l=0.13u ; wp = 1.5 wn
xpm1d m1p en vdd vdd sg13_lv_pmos w=0.9u l=0.13u ; delay tt inv wn=0.3 (71 ps), stacked at twice the width
xpm1c m1 clk m1p vdd sg13_lv_pmos w=0.9u l=0.13u ; stacked at twice the width
xnm1c m1 clkb m1n vss sg13_lv_nmos w=0.6u l=0.13u ; stacked at twice the width
xnm1d m1n en vss vss sg13_lv_nmos w=0.6u l=0.13u ; stacked at twice the width
xps1d s1p m1 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ; as xpm1d
xps1c s1 clkb s1p vdd sg13_lv_pmos w=0.9u l=0.13u ; as xpm1c, clkb where the master has clk, so clk and clkb carry equal gates
xns1c s1 clk s1n vss sg13_lv_nmos w=0.6u l=0.13u ; as xnm1c
xns1d s1n m1 vss vss sg13_lv_nmos w=0.6u l=0.13u ; as xnm1d
xpr1 m1 en vdd vdd sg13_lv_pmos w=1u l=0.13u ; clears the master while en is low, with or without a clock
xnr1 s1 enb vss vss sg13_lv_nmos w=1u l=0.13u ; clears the slave, strong against its stacked 0.9 um pull-up
xpm2d m2p s1 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ; as xpm1d
xpm2c m2 clk m2p vdd sg13_lv_pmos w=0.9u l=0.13u ; as xpm1c
xnm2c m2 clkb m2n vss sg13_lv_nmos w=0.6u l=0.13u ; as xnm1c
xnm2d m2n s1 vss vss sg13_lv_nmos w=0.6u l=0.13u ; as xnm1d
xps2d s2p m2 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ; as xpm1d
xps2c s2 clkb s2p vdd sg13_lv_pmos w=0.9u l=0.13u ; as xps1c
xns2c s2 clk s2n vss sg13_lv_nmos w=0.6u l=0.13u ; as xnm1c
xns2d s2n m2 vss vss sg13_lv_nmos w=0.6u l=0.13u ; as xnm1d
xpr2 m2 en vdd vdd sg13_lv_pmos w=1u l=0.13u ; as xpr1
xnr2 s2 enb vss vss sg13_lv_nmos w=1u l=0.13u ; as xnr1
xnrb runb s2 vss vss sg13_lv_nmos w=1u l=0.13u ; delay tt inv wn=1 (70 ps)
xprb runb s2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; wp = 1.5 wn
xnrn run runb vss vss sg13_lv_nmos w=2u l=0.13u ; delay tt inv wn=2 (64 ps), 28 um of switch gates
xprn run runb vdd vdd sg13_lv_pmos w=3u l=0.13u ; wp = 1.5 wn

* duty detector
xrdp clk dp vss rppd w=0.5u l=34u ; 17.8 kohm, with xcdp and the ota gate 7.1 ns at tt (6.0 ns ff, 8.5 ns ss)
xrdn clkb dn vss rppd w=0.5u l=34u ; matched to xrdp
xcdp dp vss cap_cmim w=12u l=12u ; 216 fF
xcdn dn vss cap_cmim w=12u l=12u ; matched to xcdp
xneqd dp runb dn vss sg13_lv_nmos w=16u l=0.13u ng=4 ; equalizer near vdd/2, wide because the static clock drives it through 36 kohm
xpeqd dp run dn vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; pmos half of the equalizer

* integrator and preset
xpip oa dp osp vdd sg13_lv_pmos w=88u l=0.5u ng=8 ; gmid tt pmos l=0.5 gm/id=25 (id/w 0.11 uA/um), deep weak inversion for tail headroom at vdd/2
xpin vc dn osn vdd sg13_lv_pmos w=88u l=0.5u ng=8 ; matched to xpip
xrs osp osn vss rppd w=0.5u l=8u ; 4.3 kohm between the split tails, gm near 160 uS without a dc drop
xnla oa oa vss vss sg13_lv_nmos w=1.33u l=2u ; gmid tt nmos l=1 gm/id=6.4 (id/w 15 uA/um) scaled to l=2, long for output resistance
xnlb vc oa vss vss sg13_lv_nmos w=1.33u l=2u ; matched to xnla
xrz vc vz vss rppd w=0.5u l=12u ; 6.4 kohm, the stabilizing zero
xcint vz vref cap_cmim w=30u l=30u ; 1.35 pF on vref, so that vref moving with the ota current is common to the steering pair
xcrip vc vref cap_cmim w=7u l=7u ; 74 fF, takes the clock ripple off vc
xpeqz vz run vref vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; empties xcint until the loop starts
xneqz vz runb vref vss sg13_lv_nmos w=8u l=0.13u ng=2 ; nmos half of the reset switch
xpeqc vc run vref vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; holds vc at vref, zero correction, until the loop starts
xneqc vc runb vref vss sg13_lv_nmos w=4u l=0.13u ng=2 ; nmos half of the preset switch
.ends dcc
