Coptiq channel waking from power-down with the clock running
.include ../cells/channel.spice
.include encoder_cosim.inc

* SUPPLIES
vdd vdd 0 {vdd}

* REFERENCE CURRENT
* 20 uA from a PMOS mirror on the bench's own supply. The pin current is counted in
* power-down, because an opened pin must stop the reference current.
vrefsup refsup 0 1.2
iset refd 0 20u
xrefd refd refd refsup refsup sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefo irefpin refd refsup refsup sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
viref irefpin iref 0

* POWER-DOWN, CLOCK AND INPUT
* PD is high for samples 0 to 6 and falls at 58 ns, mid-track. It rises again at 366 ns
* and falls at 434 ns. The input sits near code 55 for the first wake and near code 8 for
* the second, because a late bias shows as a gain error that grows with the code.
vpd pdsrc 0 pwl(0 {vdd} 58n {vdd} 58.03n 0 366n 0 366.03n {vdd} 434n {vdd} 434.03n 0)
rpd pdsrc pd 1k
vclk clksrc 0 pulse(0 {vdd} 0 30p 30p 3.97n 8n)
rclk clksrc clk 50
vin insrc 0 pwl(0 0.744 380n 0.744 380.1n 0.45)
rin insrc vin 50

* CHANNEL AND ENCODER
xchannel vin clk iref pd enc_clk
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12
+ therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24
+ therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34 therm35 therm36
+ therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47 therm48
+ therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60
+ therm61 therm62 therm63 therm64 vdd 0 channel
xencoder therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12
+ therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24
+ therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34 therm35 therm36
+ therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47 therm48
+ therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60
+ therm61 therm62 therm63 therm64 enc_clk pd code0 code1 code2 code3 code4 code5 encoder_cosim

.control
set wr_singlescale
set wr_vecnames
save v(pd) v(clk) v(enc_clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vdd) i(viref)
+ v(xchannel.vn) v(xchannel.vp) v(xchannel.vbn) v(xchannel.vbc) v(xchannel.vlift) v(xchannel.v0)
tran 20p 734n
wrdata wake.txt v(pd) v(clk) v(enc_clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vdd) i(viref)
+ v(xchannel.vn) v(xchannel.vp) v(xchannel.vbn) v(xchannel.vbc) v(xchannel.vlift) v(xchannel.v0)
.endc
.end
