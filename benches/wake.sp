Coptiq channel waking from power-down
* coptiq.segments puts signoff's corner header and cells in after the title, and the bias
* nodesets ahead of the control section.
.include cells/channel.spice
.include benches/encoder_cosim.inc
* d_cosim looks for a relative library under ngspice's own folder, so coptiq.segments gives
* the absolute path here.
.param encoder_library="$ROOT/build/cosim/coptiq_encoder_cosim.so"

* WAKE
* The input alternates between a level near code 55 (odd samples) and one near code 5
* (even samples), which coptiq.segments sets from the corner's own transfer. PD is high
* from pd_rise to pd_fall, each in the middle of a track phase, with the clock running.
.param wake_high=0.7714 wake_low=0.4381 pd_initial=1 pd_rise=1e-09 pd_fall=3.4e-08 stop_time=2.58e-07
.csparam stop_time={stop_time}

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
vpd pdsrc 0 pwl(0 {vdd*pd_initial} {pd_rise} {vdd*pd_initial} {pd_rise+30p} {vdd} {pd_fall} {vdd} {pd_fall+30p} 0)
rpd pdsrc pd 1k
vclk clksrc 0 pulse({vdd} 0 4n 30p 30p 3.97n 8n)
rclk clksrc clk 50

* INPUT
* Each change comes 1 ns after a hold edge, so the sampler tracks a steady level.
vin insrc 0 pulse({wake_low} {wake_high} 5n 30p 30p 7.97n 16n)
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

* SOLVER
* In power-down the transient operating point alone failed at tt, and gmin and source stepping
* failed at ss_cold with reltol 1e-3, so the wake runs try those steps first (optran below) at
* 3e-3. trap with a 15 ps cap took 17% fewer Newton iterations at tt, but its last code
* read one code lower and moved wake_ns by two cycles, so gear stays.
.option klu method=gear reltol=3e-3

.control
optran 1 1 1 1n 200n 0
set wr_singlescale
set wr_vecnames
save v(pd) v(clk) v(enc_clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vdd) i(viref) v(xchannel.vn) v(xchannel.vp) v(xchannel.vbn) v(xchannel.vbc) v(xchannel.vlift) v(xchannel.v0) v(xchannel.xbias.boost)
tran 50p $&stop_time
wrdata waves.txt v(pd) v(clk) v(enc_clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vdd) i(viref) v(xchannel.vn) v(xchannel.vp) v(xchannel.vbn) v(xchannel.vbc) v(xchannel.vlift) v(xchannel.v0) v(xchannel.xbias.boost)
rusage all
.endc
.end
