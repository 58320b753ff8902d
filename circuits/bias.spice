* bias: bench reference mirrored into one 50 uA current per block

.subckt bias iref ib_ctle ib_sume ib_sumo ib_slde ib_sldo ib_slee ib_sleo ib_dcc
+ ib_qgen ib_pid ib_pie ib_dcce ib_slxe ib_slxo vdd vss

* reference diode and its copy into the pmos diode; l = 1 um for matching and output resistance
xnref iref iref vss vss sg13_lv_nmos w=10u l=1u ng=4
* gmid tt nmos l=1 gm/id=10.1 (id/w 5.1 uA/um)
xncopy vbp iref vss vss sg13_lv_nmos w=10u l=1u ng=4
xpref vbp vbp vdd vdd sg13_lv_pmos w=35u l=1u ng=8
* gmid tt pmos l=1 gm/id=10.2 (id/w 1.43 uA/um)

* one source per block, each into that block's nmos diode
xpctle ib_ctle vbp vdd vdd sg13_lv_pmos w=35u l=1u ng=8
xpsume ib_sume vbp vdd vdd sg13_lv_pmos w=35u l=1u ng=8
xpsumo ib_sumo vbp vdd vdd sg13_lv_pmos w=35u l=1u ng=8
xpslde ib_slde vbp vdd vdd sg13_lv_pmos w=35u l=1u ng=8
xpsldo ib_sldo vbp vdd vdd sg13_lv_pmos w=35u l=1u ng=8
xpslee ib_slee vbp vdd vdd sg13_lv_pmos w=35u l=1u ng=8
xpsleo ib_sleo vbp vdd vdd sg13_lv_pmos w=35u l=1u ng=8
xpdcc ib_dcc vbp vdd vdd sg13_lv_pmos w=35u l=1u ng=8

* clock path of the cdr mode and the edge slicers
xpqgen ib_qgen vbp vdd vdd sg13_lv_pmos w=35u l=1u ng=8
xppid ib_pid vbp vdd vdd sg13_lv_pmos w=35u l=1u ng=8
xppie ib_pie vbp vdd vdd sg13_lv_pmos w=35u l=1u ng=8
xpdcce ib_dcce vbp vdd vdd sg13_lv_pmos w=35u l=1u ng=8
xpslxe ib_slxe vbp vdd vdd sg13_lv_pmos w=35u l=1u ng=8
xpslxo ib_slxo vbp vdd vdd sg13_lv_pmos w=35u l=1u ng=8
.ends bias
