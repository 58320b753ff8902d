* demux4: c2mos latches

.subckt demux4 d ck1 ck2 ck_div2 ck_div4 q0 q1 q2 q3 vdd vss

* local clock inverses
xpck1 ck1b ck1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; delay tt inv wn=0.5 (71 ps) with the pmos cut, so latch 1 opens late
xnck1 ck1b ck1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; delay tt inv wn=0.5 (71 ps)
xpck2 ck2b ck2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; delay tt inv wn=0.5 (71 ps) with the pmos cut, so latch 2 closes early
xnck2 ck2b ck2 vss vss sg13_lv_nmos w=0.5u l=0.13u ; delay tt inv wn=0.5 (71 ps)
xpcd2 ck_div2b ck_div2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ; delay tt inv wn=0.5 (71 ps)
xncd2 ck_div2b ck_div2 vss vss sg13_lv_nmos w=0.5u l=0.13u ; delay tt inv wn=0.5 (71 ps)
xpcd4 ck_div4b ck_div4 vdd vdd sg13_lv_pmos w=1.05u l=0.13u ; delay tt inv wn=0.7 (71 ps)
xncd4 ck_div4b ck_div4 vss vss sg13_lv_nmos w=0.7u l=0.13u ; delay tt inv wn=0.7 (71 ps)

* retiming latches
* latch 1 is slow on purpose, so that in the odd blocks dn moves only after latch 2 has closed on clk rising.
xp1d dn_p d vdd vdd sg13_lv_pmos w=0.15u l=0.2u ; gmid tt pmos l=0.2 (id/w 68 uA/um), 10 uA into the latch 2 gates
xp1c dn ck1 dn_p vdd sg13_lv_pmos w=0.15u l=0.13u ; gmid tt pmos l=0.13 (id/w 106 uA/um), stronger than the data device
xn1c dn ck1b dn_n vss sg13_lv_nmos w=0.15u l=0.13u ; gmid tt nmos l=0.13 (id/w 247 uA/um), stronger than the data device
xn1d dn_n d vss vss sg13_lv_nmos w=0.15u l=0.8u ; gmid tt nmos l=1 (id/w 62 uA/um), at 0.8 um to match the pmos at ss
xp2d r_p dn vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=2 ; delay tt inv wn=1.5 (cin 7.2 fF), the load that slows latch 1
xp2c r ck2 r_p vdd sg13_lv_pmos w=0.9u l=0.13u ; delay tt inv wn=0.3 (71 ps), stacked at twice the width
xn2c r ck2b r_n vss sg13_lv_nmos w=0.6u l=0.13u ; delay tt inv wn=0.3 (71 ps), stacked at twice the width
xn2d r_n dn vss vss sg13_lv_nmos w=1.5u l=0.13u ; delay tt inv wn=1.5 (cin 7.2 fF), the load that slows latch 1

* first 1:2 stage
xpxmd xm_p r vdd vdd sg13_lv_pmos w=0.15u l=0.2u ; gmid tt pmos l=0.2 (id/w 68 uA/um), slows the master so its slave closes first
xpxmc xm ck_div2 xm_p vdd sg13_lv_pmos w=0.45u l=0.13u ; delay tt inv wn=0.3 (71 ps), wider than the slow data device
xnxmc xm ck_div2b xm_n vss sg13_lv_nmos w=0.3u l=0.13u ; delay tt inv wn=0.3 (71 ps), wider than the slow data device
xnxmd xm_n r vss vss sg13_lv_nmos w=0.15u l=0.5u ; gmid tt nmos l=0.5 (id/w 110 uA/um), slows the master so its slave closes first
xpxsd x_p xm vdd vdd sg13_lv_pmos w=0.9u l=0.13u ; delay tt inv wn=0.3 (71 ps), stacked at twice the width
xpxsc x ck_div2b x_p vdd sg13_lv_pmos w=0.9u l=0.13u ; delay tt inv wn=0.3 (71 ps), stacked at twice the width
xnxsc x ck_div2 x_n vss sg13_lv_nmos w=0.6u l=0.13u ; delay tt inv wn=0.3 (71 ps), stacked at twice the width
xnxsd x_n xm vss vss sg13_lv_nmos w=0.6u l=0.13u ; delay tt inv wn=0.3 (71 ps), stacked at twice the width
xpymd ym_p r vdd vdd sg13_lv_pmos w=0.15u l=0.2u ; gmid tt pmos l=0.2 (id/w 68 uA/um), slows the master so its slave closes first
xpymc ym ck_div2b ym_p vdd sg13_lv_pmos w=0.45u l=0.13u ; delay tt inv wn=0.3 (71 ps), wider than the slow data device
xnymc ym ck_div2 ym_n vss sg13_lv_nmos w=0.3u l=0.13u ; delay tt inv wn=0.3 (71 ps), wider than the slow data device
xnymd ym_n r vss vss sg13_lv_nmos w=0.15u l=0.5u ; gmid tt nmos l=0.5 (id/w 110 uA/um), slows the master so its slave closes first
xpysd ys_p ym vdd vdd sg13_lv_pmos w=0.15u l=0.3u ; gmid tt pmos l=0.3 (id/w 47 uA/um), slows the master so its slave closes first
xpysc ys ck_div2 ys_p vdd sg13_lv_pmos w=0.45u l=0.13u ; delay tt inv wn=0.3 (71 ps), wider than the slow data device
xnysc ys ck_div2b ys_n vss sg13_lv_nmos w=0.3u l=0.13u ; delay tt inv wn=0.3 (71 ps), wider than the slow data device
xnysd ys_n ym vss vss sg13_lv_nmos w=0.15u l=1u ; gmid tt nmos l=1 (id/w 62 uA/um), slows the master so its slave closes first
xpyrd yn_p ys vdd vdd sg13_lv_pmos w=0.9u l=0.13u ; delay tt inv wn=0.3 (71 ps), stacked at twice the width
xpyrc yn ck_div2b yn_p vdd sg13_lv_pmos w=0.9u l=0.13u ; delay tt inv wn=0.3 (71 ps), stacked at twice the width
xnyrc yn ck_div2 yn_n vss sg13_lv_nmos w=0.6u l=0.13u ; delay tt inv wn=0.3 (71 ps), stacked at twice the width
xnyrd yn_n ys vss vss sg13_lv_nmos w=0.6u l=0.13u ; delay tt inv wn=0.3 (71 ps), stacked at twice the width
xpy y yn vdd vdd sg13_lv_pmos w=0.45u l=0.13u ; delay tt inv wn=0.3 (71 ps)
xny y yn vss vss sg13_lv_nmos w=0.3u l=0.13u ; delay tt inv wn=0.3 (71 ps)
xpxn xn x vdd vdd sg13_lv_pmos w=0.45u l=0.13u ; delay tt inv wn=0.3 (71 ps)
xnxn xn x vss vss sg13_lv_nmos w=0.3u l=0.13u ; delay tt inv wn=0.3 (71 ps)

* second 1:2 from y
xpq2md q2m_p y vdd vdd sg13_lv_pmos w=0.15u l=0.3u ; gmid tt pmos l=0.3 (id/w 47 uA/um), slows the master so its slave closes first
xpq2mc q2m ck_div4 q2m_p vdd sg13_lv_pmos w=0.45u l=0.13u ; delay tt inv wn=0.3 (71 ps), wider than the slow data device
xnq2mc q2m ck_div4b q2m_n vss sg13_lv_nmos w=0.3u l=0.13u ; delay tt inv wn=0.3 (71 ps), wider than the slow data device
xnq2md q2m_n y vss vss sg13_lv_nmos w=0.15u l=1u ; gmid tt nmos l=1 (id/w 62 uA/um), slows the master so its slave closes first
xpq2sd q2_p q2m vdd vdd sg13_lv_pmos w=1.05u l=0.13u ; delay tt inv wn=0.7 (71 ps), stacked at the same width into 13 fF
xpq2sc q2 ck_div4b q2_p vdd sg13_lv_pmos w=1.05u l=0.13u ; delay tt inv wn=0.7 (71 ps), stacked at the same width into 13 fF
xnq2sc q2 ck_div4 q2_n vss sg13_lv_nmos w=0.7u l=0.13u ; delay tt inv wn=0.7 (71 ps), stacked at the same width into 13 fF
xnq2sd q2_n q2m vss vss sg13_lv_nmos w=0.7u l=0.13u ; delay tt inv wn=0.7 (71 ps), stacked at the same width into 13 fF
xpq0md q0m_p yn vdd vdd sg13_lv_pmos w=0.15u l=0.3u ; gmid tt pmos l=0.3 (id/w 47 uA/um), slows the master so its slave closes first
xpq0mc q0m ck_div4b q0m_p vdd sg13_lv_pmos w=0.45u l=0.13u ; delay tt inv wn=0.3 (71 ps), wider than the slow data device
xnq0mc q0m ck_div4 q0m_n vss sg13_lv_nmos w=0.3u l=0.13u ; delay tt inv wn=0.3 (71 ps), wider than the slow data device
xnq0md q0m_n yn vss vss sg13_lv_nmos w=0.15u l=1u ; gmid tt nmos l=1 (id/w 62 uA/um), slows the master so its slave closes first
xpq0sd q0s_p q0m vdd vdd sg13_lv_pmos w=0.15u l=0.3u ; gmid tt pmos l=0.3 (id/w 47 uA/um), slows the master so its slave closes first
xpq0sc q0s ck_div4 q0s_p vdd sg13_lv_pmos w=0.45u l=0.13u ; delay tt inv wn=0.3 (71 ps), wider than the slow data device
xnq0sc q0s ck_div4b q0s_n vss sg13_lv_nmos w=0.3u l=0.13u ; delay tt inv wn=0.3 (71 ps), wider than the slow data device
xnq0sd q0s_n q0m vss vss sg13_lv_nmos w=0.15u l=1u ; gmid tt nmos l=1 (id/w 62 uA/um), slows the master so its slave closes first
xpq0rd q0_p q0s vdd vdd sg13_lv_pmos w=1.05u l=0.13u ; delay tt inv wn=0.7 (71 ps), stacked at the same width into 13 fF
xpq0rc q0 ck_div4b q0_p vdd sg13_lv_pmos w=1.05u l=0.13u ; delay tt inv wn=0.7 (71 ps), stacked at the same width into 13 fF
xnq0rc q0 ck_div4 q0_n vss sg13_lv_nmos w=0.7u l=0.13u ; delay tt inv wn=0.7 (71 ps), stacked at the same width into 13 fF
xnq0rd q0_n q0s vss vss sg13_lv_nmos w=0.7u l=0.13u ; delay tt inv wn=0.7 (71 ps), stacked at the same width into 13 fF

* second 1:2 from x
xpq3md q3m_p x vdd vdd sg13_lv_pmos w=0.15u l=0.3u ; gmid tt pmos l=0.3 (id/w 47 uA/um), slows the master so its slave closes first
xpq3mc q3m ck_div4 q3m_p vdd sg13_lv_pmos w=0.45u l=0.13u ; delay tt inv wn=0.3 (71 ps), wider than the slow data device
xnq3mc q3m ck_div4b q3m_n vss sg13_lv_nmos w=0.3u l=0.13u ; delay tt inv wn=0.3 (71 ps), wider than the slow data device
xnq3md q3m_n x vss vss sg13_lv_nmos w=0.15u l=1u ; gmid tt nmos l=1 (id/w 62 uA/um), slows the master so its slave closes first
xpq3sd q3_p q3m vdd vdd sg13_lv_pmos w=1.05u l=0.13u ; delay tt inv wn=0.7 (71 ps), stacked at the same width into 13 fF
xpq3sc q3 ck_div4b q3_p vdd sg13_lv_pmos w=1.05u l=0.13u ; delay tt inv wn=0.7 (71 ps), stacked at the same width into 13 fF
xnq3sc q3 ck_div4 q3_n vss sg13_lv_nmos w=0.7u l=0.13u ; delay tt inv wn=0.7 (71 ps), stacked at the same width into 13 fF
xnq3sd q3_n q3m vss vss sg13_lv_nmos w=0.7u l=0.13u ; delay tt inv wn=0.7 (71 ps), stacked at the same width into 13 fF
xpq1md q1m_p xn vdd vdd sg13_lv_pmos w=0.15u l=0.3u ; gmid tt pmos l=0.3 (id/w 47 uA/um), slows the master so its slave closes first
xpq1mc q1m ck_div4b q1m_p vdd sg13_lv_pmos w=0.45u l=0.13u ; delay tt inv wn=0.3 (71 ps), wider than the slow data device
xnq1mc q1m ck_div4 q1m_n vss sg13_lv_nmos w=0.3u l=0.13u ; delay tt inv wn=0.3 (71 ps), wider than the slow data device
xnq1md q1m_n xn vss vss sg13_lv_nmos w=0.15u l=1u ; gmid tt nmos l=1 (id/w 62 uA/um), slows the master so its slave closes first
xpq1sd q1s_p q1m vdd vdd sg13_lv_pmos w=0.15u l=0.3u ; gmid tt pmos l=0.3 (id/w 47 uA/um), slows the master so its slave closes first
xpq1sc q1s ck_div4 q1s_p vdd sg13_lv_pmos w=0.45u l=0.13u ; delay tt inv wn=0.3 (71 ps), wider than the slow data device
xnq1sc q1s ck_div4b q1s_n vss sg13_lv_nmos w=0.3u l=0.13u ; delay tt inv wn=0.3 (71 ps), wider than the slow data device
xnq1sd q1s_n q1m vss vss sg13_lv_nmos w=0.15u l=1u ; gmid tt nmos l=1 (id/w 62 uA/um), slows the master so its slave closes first
xpq1rd q1_p q1s vdd vdd sg13_lv_pmos w=1.05u l=0.13u ; delay tt inv wn=0.7 (71 ps), stacked at the same width into 13 fF
xpq1rc q1 ck_div4b q1_p vdd sg13_lv_pmos w=1.05u l=0.13u ; delay tt inv wn=0.7 (71 ps), stacked at the same width into 13 fF
xnq1rc q1 ck_div4 q1_n vss sg13_lv_nmos w=0.7u l=0.13u ; delay tt inv wn=0.7 (71 ps), stacked at the same width into 13 fF
xnq1rd q1_n q1s vss vss sg13_lv_nmos w=0.7u l=0.13u ; delay tt inv wn=0.7 (71 ps), stacked at the same width into 13 fF
.ends demux4
