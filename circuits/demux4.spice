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

* delayed clocks of the masters
* Each master opens on ck_div2_late and ck_div2b_late (ck_div4_late and ck_div4b_late), two inverters after
* its slave has closed on both devices, so a same-edge race rests on these inverters and not on a slow master.
* The first latch of the y, q0 and q1 chains opens its nmos on the _later clock, two inverters after the
* second latch has closed. Its pmos opens on the _b_late clock with no skew and is slowed instead.
xpcd2l ck_div2_late ck_div2b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; smallest balanced inverter, 0.8 um of clock gates, about 20 ps at ff
xncd2l ck_div2_late ck_div2b vss vss sg13_lv_nmos w=0.2u l=0.13u ; smallest balanced inverter, 0.8 um of clock gates, about 20 ps at ff
xpcd2bl ck_div2b_late ck_div2_late vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; as xpcd2l, 1 um of clock gates
xncd2bl ck_div2b_late ck_div2_late vss vss sg13_lv_nmos w=0.2u l=0.13u ; as xncd2l, 1 um of clock gates
xpcd2ll ck_div2_later ck_div2b_late vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; as xpcd2l, one clock gate
xncd2ll ck_div2_later ck_div2b_late vss vss sg13_lv_nmos w=0.2u l=0.13u ; as xncd2l, one clock gate
xpcd4l ck_div4_late ck_div4b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; as xpcd2l, 1.1 um of clock gates
xncd4l ck_div4_late ck_div4b vss vss sg13_lv_nmos w=0.2u l=0.13u ; as xncd2l, 1.1 um of clock gates
xpcd4bl ck_div4b_late ck_div4_late vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; as xpcd2l, 1.4 um of clock gates
xncd4bl ck_div4b_late ck_div4_late vss vss sg13_lv_nmos w=0.2u l=0.13u ; as xncd2l, 1.4 um of clock gates
xpcd4ll ck_div4_later ck_div4b_late vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; as xpcd2l, two clock gates
xncd4ll ck_div4_later ck_div4b_late vss vss sg13_lv_nmos w=0.2u l=0.13u ; as xncd2l, two clock gates

* retiming latches
* latch 1 is slow on purpose, so that in the odd blocks dn moves only after latch 2 has closed on clk rising.
xp1d dn_p d vdd vdd sg13_lv_pmos w=0.15u l=0.2u ; gmid tt pmos l=0.2 (id/w 68 uA/um), 10 uA into the latch 2 gates
xp1c dn ck1 dn_p vdd sg13_lv_pmos w=0.15u l=0.13u ; gmid tt pmos l=0.13 (id/w 106 uA/um), stronger than the data device
xn1c dn ck1b dn_n vss sg13_lv_nmos w=0.15u l=0.13u ; gmid tt nmos l=0.13 (id/w 247 uA/um), stronger than the data device
xn1d dn_n d vss vss sg13_lv_nmos w=0.15u l=0.5u ; gmid tt nmos l=0.5 (id/w 110 uA/um), at 0.8 um it pulled dn_n far enough below ground at ff and 125 C to open xn1c
xp2d r_p dn vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=2 ; delay tt inv wn=1.5 (cin 7.2 fF), the load that slows latch 1
xp2c r ck2 r_p vdd sg13_lv_pmos w=0.3u l=0.13u ; narrow, since its channel charge is left on r when it turns off
xn2c r ck2b r_n vss sg13_lv_nmos w=0.15u l=0.13u ; narrowest, since its channel charge is left on r when it turns off last
xn2d r_n dn vss vss sg13_lv_nmos w=1.5u l=0.13u ; delay tt inv wn=1.5 (cin 7.2 fF), the load that slows latch 1

* first 1:2 stage
* Every clock device is the narrowest, because the charge that it leaves on a floating node when it turns off
* must stay under 50 mV. The data devices set each node's capacitance and the latch's speed.
xpxmd xm_p r vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; delay tt inv wn=0.4 (cin 2 fF on r), fast, because the race rests on the late clocks
xpxmc xm ck_div2_late xm_p vdd sg13_lv_pmos w=0.15u l=0.13u ; narrowest clock device
xnxmc xm ck_div2b_late xm_n vss sg13_lv_nmos w=0.15u l=0.13u ; narrowest clock device
xnxmd xm_n r vss vss sg13_lv_nmos w=0.6u l=0.13u ; delay tt inv wn=0.4 (cin 2 fF on r), fast, because the race rests on the late clocks
xpxsd x_p xm vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; delay tt inv wn=0.8 (cin 4 fF), the load that keeps the charge on xm under 40 mV
xpxsc x ck_div2b x_p vdd sg13_lv_pmos w=0.15u l=0.13u ; narrowest clock device, it turns off last while x holds a one
xnxsc x ck_div2 x_n vss sg13_lv_nmos w=0.15u l=0.13u ; narrowest clock device
xnxsd x_n xm vss vss sg13_lv_nmos w=1u l=0.13u ; delay tt inv wn=0.8 (cin 4 fF), the load that keeps the charge on xm under 40 mV
xpymd ym_p r vdd vdd sg13_lv_pmos w=0.3u l=0.3u ; gmid tt pmos l=0.3 (id/w 47 uA/um), slow enough to lose the race to the ys nmos by 80 ps at ff
xpymc ym ck_div2b_late ym_p vdd sg13_lv_pmos w=0.15u l=0.13u ; narrowest clock device
xnymc ym ck_div2_later ym_n vss sg13_lv_nmos w=0.15u l=0.13u ; narrowest clock device
xnymd ym_n r vss vss sg13_lv_nmos w=0.6u l=0.13u ; delay tt inv wn=0.4 (cin 2 fF on r), fast, because the race rests on the late clocks
xpysd ys_p ym vdd vdd sg13_lv_pmos w=0.9u l=0.13u ; delay tt inv wn=0.6 (cin 3 fF), the load that keeps the charge on ym under 40 mV
xpysc ys ck_div2_late ys_p vdd sg13_lv_pmos w=0.15u l=0.13u ; narrowest clock device
xnysc ys ck_div2b_late ys_n vss sg13_lv_nmos w=0.15u l=0.13u ; narrowest clock device
xnysd ys_n ym vss vss sg13_lv_nmos w=0.9u l=0.13u ; delay tt inv wn=0.6 (cin 3 fF), the load that keeps the charge on ym under 40 mV
xpyrd yn_p ys vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; delay tt inv wn=0.8 (cin 4 fF), the load that keeps the charge on ys under 40 mV
xpyrc yn ck_div2b yn_p vdd sg13_lv_pmos w=0.15u l=0.13u ; narrowest clock device, it turns off last while yn holds a one
xnyrc yn ck_div2 yn_n vss sg13_lv_nmos w=0.15u l=0.13u ; narrowest clock device
xnyrd yn_n ys vss vss sg13_lv_nmos w=1u l=0.13u ; delay tt inv wn=0.8 (cin 4 fF), the load that keeps the charge on ys under 40 mV
xpy y yn vdd vdd sg13_lv_pmos w=0.9u l=0.13u ; delay tt inv wn=0.6 (cin 3 fF), load on yn against the charge of xpyrc
xny y yn vss vss sg13_lv_nmos w=0.6u l=0.13u ; delay tt inv wn=0.6 (cin 3 fF), load on yn against the charge of xpyrc
xpxn xn x vdd vdd sg13_lv_pmos w=0.9u l=0.13u ; delay tt inv wn=0.6 (cin 3 fF), load on x against the charge of xpxsc
xnxn xn x vss vss sg13_lv_nmos w=0.6u l=0.13u ; delay tt inv wn=0.6 (cin 3 fF), load on x against the charge of xpxsc

* second 1:2 from y
xpq2md q2m_p y vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; delay tt inv wn=0.4 (cin 2 fF), fast, because the race rests on the late clocks
xpq2mc q2m ck_div4_late q2m_p vdd sg13_lv_pmos w=0.15u l=0.13u ; narrowest clock device
xnq2mc q2m ck_div4b_late q2m_n vss sg13_lv_nmos w=0.15u l=0.13u ; narrowest clock device
xnq2md q2m_n y vss vss sg13_lv_nmos w=0.6u l=0.13u ; delay tt inv wn=0.4 (cin 2 fF), fast, because the race rests on the late clocks
xpq2sd q2_p q2m vdd vdd sg13_lv_pmos w=1.4u l=0.13u ; delay tt inv wn=1 (cin 5 fF), the load that keeps the charge on q2m under 40 mV
xpq2sc q2 ck_div4b q2_p vdd sg13_lv_pmos w=0.45u l=0.13u ; delay tt inv wn=0.3 into 13 fF, its charge on q2 under 30 mV
xnq2sc q2 ck_div4 q2_n vss sg13_lv_nmos w=0.3u l=0.13u ; delay tt inv wn=0.3 into 13 fF, its charge on q2 under 30 mV
xnq2sd q2_n q2m vss vss sg13_lv_nmos w=1u l=0.13u ; delay tt inv wn=1 (cin 5 fF), the load that keeps the charge on q2m under 40 mV
xpq0md q0m_p yn vdd vdd sg13_lv_pmos w=0.3u l=0.3u ; gmid tt pmos l=0.3 (id/w 47 uA/um), slow enough to lose the race to the q0s nmos
xpq0mc q0m ck_div4b_late q0m_p vdd sg13_lv_pmos w=0.15u l=0.13u ; narrowest clock device
xnq0mc q0m ck_div4_later q0m_n vss sg13_lv_nmos w=0.15u l=0.13u ; narrowest clock device
xnq0md q0m_n yn vss vss sg13_lv_nmos w=0.6u l=0.13u ; delay tt inv wn=0.4 (cin 2 fF), fast, because the race rests on the late clocks
xpq0sd q0s_p q0m vdd vdd sg13_lv_pmos w=0.9u l=0.13u ; delay tt inv wn=0.6 (cin 3 fF), the load that keeps the charge on q0m under 40 mV
xpq0sc q0s ck_div4_late q0s_p vdd sg13_lv_pmos w=0.15u l=0.13u ; narrowest clock device
xnq0sc q0s ck_div4b_late q0s_n vss sg13_lv_nmos w=0.15u l=0.13u ; narrowest clock device
xnq0sd q0s_n q0m vss vss sg13_lv_nmos w=0.9u l=0.13u ; delay tt inv wn=0.6 (cin 3 fF), the load that keeps the charge on q0m under 40 mV
xpq0rd q0_p q0s vdd vdd sg13_lv_pmos w=1.4u l=0.13u ; delay tt inv wn=1 (cin 5 fF), the load that keeps the charge on q0s under 40 mV
xpq0rc q0 ck_div4b q0_p vdd sg13_lv_pmos w=0.45u l=0.13u ; delay tt inv wn=0.3 into 13 fF, its charge on q0 under 30 mV
xnq0rc q0 ck_div4 q0_n vss sg13_lv_nmos w=0.3u l=0.13u ; delay tt inv wn=0.3 into 13 fF, its charge on q0 under 30 mV
xnq0rd q0_n q0s vss vss sg13_lv_nmos w=1u l=0.13u ; delay tt inv wn=1 (cin 5 fF), the load that keeps the charge on q0s under 40 mV

* second 1:2 from x
xpq3md q3m_p x vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; delay tt inv wn=0.4 (cin 2 fF), fast, because the race rests on the late clocks
xpq3mc q3m ck_div4_late q3m_p vdd sg13_lv_pmos w=0.15u l=0.13u ; narrowest clock device
xnq3mc q3m ck_div4b_late q3m_n vss sg13_lv_nmos w=0.15u l=0.13u ; narrowest clock device
xnq3md q3m_n x vss vss sg13_lv_nmos w=0.6u l=0.13u ; delay tt inv wn=0.4 (cin 2 fF), fast, because the race rests on the late clocks
xpq3sd q3_p q3m vdd vdd sg13_lv_pmos w=1.4u l=0.13u ; delay tt inv wn=1 (cin 5 fF), the load that keeps the charge on q3m under 40 mV
xpq3sc q3 ck_div4b q3_p vdd sg13_lv_pmos w=0.45u l=0.13u ; delay tt inv wn=0.3 into 13 fF, its charge on q3 under 30 mV
xnq3sc q3 ck_div4 q3_n vss sg13_lv_nmos w=0.3u l=0.13u ; delay tt inv wn=0.3 into 13 fF, its charge on q3 under 30 mV
xnq3sd q3_n q3m vss vss sg13_lv_nmos w=1u l=0.13u ; delay tt inv wn=1 (cin 5 fF), the load that keeps the charge on q3m under 40 mV
xpq1md q1m_p xn vdd vdd sg13_lv_pmos w=0.3u l=0.3u ; gmid tt pmos l=0.3 (id/w 47 uA/um), slow enough to lose the race to the q1s nmos
xpq1mc q1m ck_div4b_late q1m_p vdd sg13_lv_pmos w=0.15u l=0.13u ; narrowest clock device
xnq1mc q1m ck_div4_later q1m_n vss sg13_lv_nmos w=0.15u l=0.13u ; narrowest clock device
xnq1md q1m_n xn vss vss sg13_lv_nmos w=0.6u l=0.13u ; delay tt inv wn=0.4 (cin 2 fF), fast, because the race rests on the late clocks
xpq1sd q1s_p q1m vdd vdd sg13_lv_pmos w=0.9u l=0.13u ; delay tt inv wn=0.6 (cin 3 fF), the load that keeps the charge on q1m under 40 mV
xpq1sc q1s ck_div4_late q1s_p vdd sg13_lv_pmos w=0.15u l=0.13u ; narrowest clock device
xnq1sc q1s ck_div4b_late q1s_n vss sg13_lv_nmos w=0.15u l=0.13u ; narrowest clock device
xnq1sd q1s_n q1m vss vss sg13_lv_nmos w=0.9u l=0.13u ; delay tt inv wn=0.6 (cin 3 fF), the load that keeps the charge on q1m under 40 mV
xpq1rd q1_p q1s vdd vdd sg13_lv_pmos w=1.4u l=0.13u ; delay tt inv wn=1 (cin 5 fF), the load that keeps the charge on q1s under 40 mV
xpq1rc q1 ck_div4b q1_p vdd sg13_lv_pmos w=0.45u l=0.13u ; delay tt inv wn=0.3 into 13 fF, its charge on q1 under 30 mV
xnq1rc q1 ck_div4 q1_n vss sg13_lv_nmos w=0.3u l=0.13u ; delay tt inv wn=0.3 into 13 fF, its charge on q1 under 30 mV
xnq1rd q1_n q1s vss vss sg13_lv_nmos w=1u l=0.13u ; delay tt inv wn=1 (cin 5 fF), the load that keeps the charge on q1s under 40 mV
.ends demux4
