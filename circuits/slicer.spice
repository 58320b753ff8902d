* slicer: strongarm latch with a nand sr latch, offset trim and threshold dacs

.subckt slicer inp inn clk qp qn trim6 trim5 trim4 trim3 trim2 trim1 trim0 thr4 thr3 thr2 thr1 thr0 ibias vdd vss

* clocked input pair
xtail tail clk vss vss sg13_lv_nmos w=12u l=0.13u ng=4 ; gmid ss nmos l=0.13 gm/id=4.6 (id/w 86 uA/um) as a switch
xinp midp inp tail vss sg13_lv_nmos w=24u l=0.13u ng=12 ; gmid ss nmos l=0.13 gm/id=9.8 (id/w 15.6 uA/um), 2.2 mV vt sigma
xinn midn inn tail vss sg13_lv_nmos w=24u l=0.13u ng=12 ; gmid ss nmos l=0.13 gm/id=9.8 (id/w 15.6 uA/um), 2.2 mV vt sigma

* regenerative latch
xlatnp outp outn midp vss sg13_lv_nmos w=8u l=0.13u ng=4 ; gmid ss nmos l=0.13 gm/id=9.8 (id/w 15.6 uA/um) at the 0.59 V hang
xlatnn outn outp midn vss sg13_lv_nmos w=8u l=0.13u ng=4 ; gmid ss nmos l=0.13 gm/id=9.8 (id/w 15.6 uA/um) at the 0.59 V hang
xlatpp outp outn vdd vdd sg13_lv_pmos w=2u l=0.13u ; gmid ss pmos l=0.13 gm/id=9.6 (id/w 8.1 uA/um)
xlatpn outn outp vdd vdd sg13_lv_pmos w=2u l=0.13u ; gmid ss pmos l=0.13 gm/id=9.6 (id/w 8.1 uA/um)

* output precharge
xprep outp clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; gmid tt pmos l=0.13 gm/id=3 (id/w 106 uA/um), full reset at ss
xpren outn clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; gmid tt pmos l=0.13 gm/id=3 (id/w 106 uA/um), full reset at ss

* nand sr latch
xsrpp qp outp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; delay ss nand2 a wn=8 wp=6 (103 ps), wp raised for 30 fF
xsrpn qn outn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; delay ss nand2 a wn=8 wp=6 (103 ps), wp raised for 30 fF
xsrkp qp qn vdd vdd sg13_lv_pmos w=2u l=0.13u ; delay ss nand2 a wn=2 wp=1.5 (125 ps), holds only
xsrkn qn qp vdd vdd sg13_lv_pmos w=2u l=0.13u ; delay ss nand2 a wn=2 wp=1.5 (125 ps), holds only
xsrfp qp qn stackp vss sg13_lv_nmos w=2u l=0.13u ; delay ss nand2 a wn=2 wp=1.5 (125 ps)
xsrfn qn qp stackn vss sg13_lv_nmos w=2u l=0.13u ; delay ss nand2 a wn=2 wp=1.5 (125 ps)
xsrip stackp outp vss vss sg13_lv_nmos w=2u l=0.13u ; delay ss nand2 b wn=2 wp=1.5 (139 ps)
xsrin stackn outn vss vss sg13_lv_nmos w=2u l=0.13u ; delay ss nand2 b wn=2 wp=1.5 (139 ps)

* sr state compensation
* The nand input pmos loads outp more while qp is high. A pmos capacitor from outp to qn adds the opposite load,
* so the threshold does not depend on the last decision.
xcomp qn outp qn vdd sg13_lv_pmos w=2.84u l=0.13u ; sized against memory with the 0.39 um threshold legs on the mid nodes, 0.36 wp of the nand input pmos
xcomn qp outn qp vdd sg13_lv_pmos w=2.84u l=0.13u ; sized against memory with the 0.39 um threshold legs on the mid nodes, 0.36 wp of the nand input pmos

* trim bias
xbias ibias ibias vss vss sg13_lv_nmos w=10u l=1u ng=4 ; gmid tt nmos l=1 gm/id=10.1 (id/w 5.1 uA/um)

* trim magnitude
xtrimsrc0 trimsrc0 ibias vss vss sg13_lv_nmos w=0.2u l=2u ; gmid tt nmos l=1 gm/id=10.1 (id/w 5.1 uA/um) at twice the length
xtrimsrc1 trimsrc1 ibias vss vss sg13_lv_nmos w=0.2u l=2u m=2 ; gmid tt nmos l=1 gm/id=10.1 (id/w 5.1 uA/um) at twice the length
xtrimsrc2 trimsrc2 ibias vss vss sg13_lv_nmos w=0.2u l=2u m=4 ; gmid tt nmos l=1 gm/id=10.1 (id/w 5.1 uA/um) at twice the length
xtrimsrc3 trimsrc3 ibias vss vss sg13_lv_nmos w=0.2u l=2u m=8 ; gmid tt nmos l=1 gm/id=10.1 (id/w 5.1 uA/um) at twice the length
xtrimsrc4 trimsrc4 ibias vss vss sg13_lv_nmos w=0.2u l=2u m=16 ; gmid tt nmos l=1 gm/id=10.1 (id/w 5.1 uA/um) at twice the length
xtrimsrc5 trimsrc5 ibias vss vss sg13_lv_nmos w=0.2u l=2u m=32 ; gmid tt nmos l=1 gm/id=10.1 (id/w 5.1 uA/um) at twice the length
xtrimsw0 trimsum trim0 trimsrc0 vss sg13_lv_nmos w=0.15u l=0.13u ; gmid tt nmos l=0.13 gm/id=5 (id/w 109 uA/um), smallest switch
xtrimsw1 trimsum trim1 trimsrc1 vss sg13_lv_nmos w=0.15u l=0.13u ; gmid tt nmos l=0.13 gm/id=5 (id/w 109 uA/um), smallest switch
xtrimsw2 trimsum trim2 trimsrc2 vss sg13_lv_nmos w=0.15u l=0.13u ; gmid tt nmos l=0.13 gm/id=5 (id/w 109 uA/um), smallest switch
xtrimsw3 trimsum trim3 trimsrc3 vss sg13_lv_nmos w=0.15u l=0.13u ; gmid tt nmos l=0.13 gm/id=5 (id/w 109 uA/um), smallest switch
xtrimsw4 trimsum trim4 trimsrc4 vss sg13_lv_nmos w=0.15u l=0.13u ; gmid tt nmos l=0.13 gm/id=5 (id/w 109 uA/um), smallest switch
xtrimsw5 trimsum trim5 trimsrc5 vss sg13_lv_nmos w=0.15u l=0.13u ; gmid tt nmos l=0.13 gm/id=5 (id/w 109 uA/um), 16 uA at vgs 0.84

* trim sign
xsignn trim6b trim6 vss vss sg13_lv_nmos w=0.3u l=0.13u ; delay tt inv wn=0.3 (71 ps)
xsignp trim6b trim6 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ; delay tt inv wn=0.3 (71 ps)
xsteerp injp trim6 trimsum vss sg13_lv_nmos w=0.3u l=0.13u ; gmid tt nmos l=0.13 gm/id=5 (id/w 109 uA/um), in triode
xsteern injn trim6b trimsum vss sg13_lv_nmos w=0.3u l=0.13u ; gmid tt nmos l=0.13 gm/id=5 (id/w 109 uA/um), in triode

* injection cascodes
* Both outputs get the same cascode, so the trim switches add no code-dependent load.
xcascp outp vdd injp vss sg13_lv_nmos w=0.6u l=0.13u ; gmid tt nmos l=0.13 gm/id=7.5 (id/w 46 uA/um) at 28 uA
xcascn outn vdd injn vss sg13_lv_nmos w=0.6u l=0.13u ; gmid tt nmos l=0.13 gm/id=7.5 (id/w 46 uA/um) at 28 uA

* threshold legs
* Each leg is a scaled copy of an input device on the same tail, switched by its gate. It takes a share of the
* StrongARM's own current, so the step follows the pair over corners, which a current mirrored from ibias does not.
xthr0 midn thr0 tail vss sg13_lv_nmos w=0.39u l=0.13u ; gmid ss nmos l=0.13 gm/id=4.3 (id/w 98 uA/um), width set at ss, 1.14 V, -40 C, where the gate is only 0.23 V above the pair's
xthr1 midn thr1 tail vss sg13_lv_nmos w=0.39u l=0.13u m=2 ; gmid ss nmos l=0.13 gm/id=4.3 (id/w 98 uA/um), width set at ss, 1.14 V, -40 C, where the gate is only 0.23 V above the pair's
xthr2 midn thr2 tail vss sg13_lv_nmos w=0.39u l=0.13u m=4 ; gmid ss nmos l=0.13 gm/id=4.3 (id/w 98 uA/um), width set at ss, 1.14 V, -40 C, where the gate is only 0.23 V above the pair's
xthr3 midn thr3 tail vss sg13_lv_nmos w=0.39u l=0.13u m=8 ; gmid ss nmos l=0.13 gm/id=4.3 (id/w 98 uA/um), width set at ss, 1.14 V, -40 C, where the gate is only 0.23 V above the pair's
xthr4 midn thr4 tail vss sg13_lv_nmos w=0.39u l=0.13u m=16 ; gmid ss nmos l=0.13 gm/id=4.3 (id/w 98 uA/um), width set at ss, 1.14 V, -40 C, where the gate is only 0.23 V above the pair's
* The legs load midn even when off, which alone moves the threshold by more than 20 mV. A dummy of the same
* 31 units on midp keeps the data slicers balanced.
xthrd midp vss tail vss sg13_lv_nmos w=0.39u l=0.13u m=31 ; the legs' units, held off, so midp carries the same drain load
.ends slicer
