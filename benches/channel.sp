* SUPPLIES
vdd vdd 0 {vdd}

* REFERENCE CURRENT
* 20 uA from a PMOS mirror on the bench's own supply, measured at the pin
vrefsup refsup 0 1.2
iset refd 0 20u
xrefd refd refd refsup refsup sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefo irefpin refd refsup refsup sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
viref irefpin iref 0

* POWER-DOWN AND CLOCK
vpd pdsrc 0 0
rpd pdsrc pd 1k
vclk clksrc 0 pulse({vdd} 0 4n 30p 30p 3.97n 8n)
rclk clksrc clk 50

* RAMP
* Ramp sample n sits at 0.4 + 0.4 n / 63 V. The segment holds its first sample's level for
* two warm-up cycles, and that sample is held at 20 ns.
.param ramp_start = {0.4 + 0.4*first_sample/63}
.param ramp_end = {0.4 + 0.4*(first_sample + segment_samples - 1)/63}
.param ramp_stop = {20e-9 + 8e-9*(segment_samples - 1)}
vin insrc 0 pwl(0 {ramp_start} 20e-9 {ramp_start} {ramp_stop} {ramp_end} 1e-6 {ramp_end})
rin insrc vin 50

* CHANNEL AND ENCODER
xchannel vin clk iref pd enc_clk
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12
+ therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24
+ therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34 therm35 therm36
+ therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47 therm48
+ therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60
+ therm61 therm62 therm63 therm64
+ vdd 0 channel
xencoder therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12
+ therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24
+ therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34 therm35 therm36
+ therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47 therm48
+ therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60
+ therm61 therm62 therm63 therm64
+ enc_clk pd code0 code1 code2 code3 code4 code5 encoder_cosim
