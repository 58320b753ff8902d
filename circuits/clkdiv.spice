* clkdiv: c2mos toggle dividers

.subckt clkdiv clk clkb rstb clk_div2 clk_div4 word_clk vdd vss

* reset hold and release
* rst rises as soon as rstb falls, but falls only while clk is high, when every master that it holds is closed.
xprst rst rstb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; gmid tt pmos l=0.13 (id/w 106 uA/um), 160 uA, twice nrclk and nrweak together
xnrclk rst clk vss vss sg13_lv_nmos w=0.15u l=0.13u ; gmid tt nmos l=0.13 (id/w 247 uA/um), 37 uA, five times prweak
xprkeep rst_b rst vdd vdd sg13_lv_pmos w=0.45u l=0.13u ; delay tt inv wn=0.3 (71 ps)
xnrkeep rst_b rst vss vss sg13_lv_nmos w=0.3u l=0.13u ; delay tt inv wn=0.3 (71 ps)
xprweak rst rst_b vdd vdd sg13_lv_pmos w=0.15u l=0.3u ; gmid tt pmos l=0.3 (id/w 47 uA/um), 7 uA keeper
xnrweak rst rst_b vss vss sg13_lv_nmos w=0.15u l=0.13u ; gmid tt nmos l=0.13 (id/w 247 uA/um), 37 uA keeper

* divide by two
xpm2d m2_p clk_div2 vdd vdd sg13_lv_pmos w=0.15u l=0.2u ; gmid tt pmos l=0.2 (id/w 68 uA/um), slows the master so its slave closes first
xpm2c m2 clk m2_p vdd sg13_lv_pmos w=0.9u l=0.13u ; delay tt inv wn=0.3 (71 ps), stacked at twice the width
xnm2c m2 clkb m2_n vss sg13_lv_nmos w=0.6u l=0.13u ; delay tt inv wn=0.3 (71 ps), stacked at twice the width
xnm2d m2_n clk_div2 vss vss sg13_lv_nmos w=0.15u l=0.5u ; gmid tt nmos l=0.5 (id/w 110 uA/um), slows the master so its slave closes first
xps2d s2_p m2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; delay tt inv wn=0.5 (71 ps), stacked at twice the width
xps2c s2 clkb s2_p vdd sg13_lv_pmos w=0.75u l=0.13u ; delay tt inv wn=0.5 (71 ps), stacked at the same width, so its charge on s2 stays under 40 mV
xns2c s2 clk s2_n vss sg13_lv_nmos w=0.5u l=0.13u ; delay tt inv wn=0.5 (71 ps), stacked at the same width, so its charge on s2 stays under 40 mV
xns2d s2_n m2 vss vss sg13_lv_nmos w=1u l=0.13u ; delay tt inv wn=0.5 (71 ps), stacked at twice the width
xnr2 m2 rst vss vss sg13_lv_nmos w=0.3u l=0.13u ; gmid tt nmos l=0.13 (id/w 247 uA/um), 74 uA against the 10 uA master pull-up
xpr2 s2 rst_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ; delay tt inv wn=0.3 (71 ps), holds s2 while clk is low
xpo2 clk_div2 s2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; delay tt inv wn=2 (64 ps)
xno2 clk_div2 s2 vss vss sg13_lv_nmos w=2u l=0.13u ; delay tt inv wn=2 (64 ps)

* divide by four
xpm4d m4_p clk_div4 vdd vdd sg13_lv_pmos w=0.15u l=0.2u ; gmid tt pmos l=0.2 (id/w 68 uA/um), slows the master so its slave closes first
xpm4c m4 s2 m4_p vdd sg13_lv_pmos w=0.45u l=0.13u ; delay tt inv wn=0.3 (71 ps), stacked at the same width, so its charge on m4 stays under 40 mV
xnm4c m4 clk_div2 m4_n vss sg13_lv_nmos w=0.3u l=0.13u ; delay tt inv wn=0.3 (71 ps), stacked at the same width, so its charge on m4 stays under 40 mV
xnm4d m4_n clk_div4 vss vss sg13_lv_nmos w=0.15u l=0.5u ; gmid tt nmos l=0.5 (id/w 110 uA/um), slows the master so its slave closes first
xps4d s4_p m4 vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=2 ; delay tt inv wn=0.5 (71 ps), stacked, pmos strong because its clock lags by one inverter
xps4c s4 clk_div2 s4_p vdd sg13_lv_pmos w=0.6u l=0.13u ; turns off one inverter after the nmos while s4 holds a one, so narrow enough to leave under 40 mV there (clk_div4 duty 51.6% at ss)
xns4c s4 s2 s4_n vss sg13_lv_nmos w=0.6u l=0.13u ; delay tt inv wn=0.5 (71 ps), stacked, pmos strong because its clock lags by one inverter
xns4d s4_n m4 vss vss sg13_lv_nmos w=0.6u l=0.13u ; delay tt inv wn=0.5 (71 ps), stacked, pmos strong because its clock lags by one inverter
xnr4 m4 rst vss vss sg13_lv_nmos w=0.3u l=0.13u ; gmid tt nmos l=0.13 (id/w 247 uA/um), 74 uA against the 10 uA master pull-up
xpo4 clk_div4 s4 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=3 ; delay tt inv wn=3 (60 ps)
xno4 clk_div4 s4 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; delay tt inv wn=3 (60 ps)

* word clock
xpm8d m8_p word_clk vdd vdd sg13_lv_pmos w=0.15u l=0.2u ; gmid tt pmos l=0.2 (id/w 68 uA/um), slows the master so its slave closes first
xpm8c m8 s4 m8_p vdd sg13_lv_pmos w=0.45u l=0.13u ; delay tt inv wn=0.3 (71 ps), stacked at the same width, so its charge on m8 stays under 40 mV
xnm8c m8 clk_div4 m8_n vss sg13_lv_nmos w=0.3u l=0.13u ; delay tt inv wn=0.3 (71 ps), stacked at the same width, so its charge on m8 stays under 40 mV
xnm8d m8_n word_clk vss vss sg13_lv_nmos w=0.15u l=0.5u ; gmid tt nmos l=0.5 (id/w 110 uA/um), slows the master so its slave closes first
xps8d s8_p m8 vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=2 ; delay tt inv wn=0.5 (71 ps), stacked, pmos strong because its clock lags by one inverter
xps8c s8 clk_div4 s8_p vdd sg13_lv_pmos w=0.4u l=0.13u ; turns off one inverter after the nmos while s8 holds a one, so narrow enough to leave under 40 mV there
xns8c s8 s4 s8_n vss sg13_lv_nmos w=0.6u l=0.13u ; delay tt inv wn=0.5 (71 ps), stacked, pmos strong because its clock lags by one inverter
xns8d s8_n m8 vss vss sg13_lv_nmos w=0.6u l=0.13u ; delay tt inv wn=0.5 (71 ps), stacked, pmos strong because its clock lags by one inverter
xnr8 m8 rst vss vss sg13_lv_nmos w=0.3u l=0.13u ; gmid tt nmos l=0.13 (id/w 247 uA/um), 74 uA against the 10 uA master pull-up
xpo8 word_clk s8 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; delay tt inv wn=1 (70 ps)
xno8 word_clk s8 vss vss sg13_lv_nmos w=1u l=0.13u ; delay tt inv wn=1 (70 ps)
.ends clkdiv
