Coptiq channel on one ramp segment
* coptiq.segments puts signoff's corner header and cells in after the title, and the bias
* nodesets ahead of the control section.
.include cells/channel.spice
.include benches/encoder_cosim.inc
* d_cosim looks for a relative library under ngspice's own folder, so coptiq.segments gives
* the absolute path here.
.param encoder_library="$ROOT/build/cosim/coptiq_encoder_cosim.so"

* SEGMENT
* The ramp's first segment. The run stops once the last sample's code has been read.
.param first_sample=0 segment_samples=17 warm_up=2 stop_time=1.691e-07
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
vpd pdsrc 0 0
rpd pdsrc pd 1k
vclk clksrc 0 pulse({vdd} 0 4n 30p 30p 3.97n 8n)
rclk clksrc clk 50

* RAMP
* Ramp sample n sits at 0.4 + 0.4 n / 63 V. The segment holds its first sample's level through
* the warm-up cycles, and that sample is held at the clock edge that follows them. The under-range
* run sets ramp_start and ramp_end itself, a near-full-scale sample followed by a 0.2 V one.
.param ramp_start = {0.4 + 0.4*first_sample/63}
.param ramp_end = {0.4 + 0.4*(first_sample + segment_samples - 1)/63}
.param ramp_hold = {warm_up*8e-9 + 4e-9}
.param ramp_stop = {ramp_hold + 8e-9*(segment_samples - 1)}
vin insrc 0 pwl(0 {ramp_start} {ramp_hold} {ramp_start} {ramp_stop} {ramp_end} 1e-6 {ramp_end})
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
* The running channel's operating point failed at ff_hot by gmin and source stepping, even from
* the bias nodesets, while a transient with the sources held at their first values finds it.
* The segments therefore go straight to that transient (optran below). With trap its 1 ns steps
* failed at ss_cold, and 0.1 ns steps solved every corner.
* A channel cycle took 4,500 Newton iterations with gear at reltol 1e-3 and 2,300 with trap at
* 3e-3. On a tt segment both gave the same power and capture margins, and the same codes but
* for one sample on a code boundary. The 15 ps cap stops the step from growing into the next
* edge of the delay line, which had a third of the time points rejected, and costs no iterations.
.option klu method=trap reltol=3e-3

.control
optran 0 0 0 0.1n 200n 0
set wr_singlescale
set wr_vecnames
save v(clk) v(enc_clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vdd) i(viref) v(xchannel.xvdl.slow1) v(xchannel.xvdl.fast1) v(xchannel.xvdl.xstage1.xarb.decision_slow) v(xchannel.xvdl.xstage1.xarb.decision_fast) v(xchannel.xvdl.slow64) v(xchannel.xvdl.fast64) v(xchannel.xvdl.xstage64.xarb.decision_slow) v(xchannel.xvdl.xstage64.xarb.decision_fast)
tran 50p $&stop_time 0 15p
wrdata waves.txt v(clk) v(enc_clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vdd) i(viref) v(xchannel.xvdl.slow1) v(xchannel.xvdl.fast1) v(xchannel.xvdl.xstage1.xarb.decision_slow) v(xchannel.xvdl.xstage1.xarb.decision_fast) v(xchannel.xvdl.slow64) v(xchannel.xvdl.fast64) v(xchannel.xvdl.xstage64.xarb.decision_slow) v(xchannel.xvdl.xstage64.xarb.decision_fast)
rusage all
.endc
.end
