* STARVED INVERTER
* The starving device sits at the rail, so its gate charge on vn returns to the same value after every edge.
.subckt starved_inverter in out vn vddv vdd vss
xswitch_n out in tail vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u $ keeps the starving device in saturation at 260 uA
xstarve_n tail vn vss vss sg13_lv_nmos w=8u l=0.7u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u $ 20 replicas of the bias diode, 260 uA sets the step
xswitch_p out in vddv vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ return edge within 110 ps a stage
.ends starved_inverter

* TRIP INVERTER
* Plain inverter: its trip point, not a threshold of a starved stack, sets the swing of the loaded node.
.subckt trip_inverter in out vddv vdd vss
xp out in vddv vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ fast rising edge into the next switch
xn out in vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u $ return edge
.ends trip_inverter

* ARBITER
* A mutual-exclusion latch whose precharge on each side is gated by the other input, so it keeps
* its decision until both inputs are low and cannot re-decide on the trailing edges. A filter
* passes only a split above a PMOS threshold to the hold latch. The devices are a quarter of the
* widths that gave 0.62 ps offset sigma, because at those widths the array alone drew 0.5 mW more.
.subckt arbiter slow fast therm pd vddv vdd vss

* CORE
xc_slow_in a slow sa vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ 0.85 um of gate on each tap with the precharge device
xc_slow_xn sa b vss vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ source at vss, so the loop gain is not degenerated
xc_slow_xp a b vddv vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ restores the losing node before the filter opens
xc_slow_pre a fast vddv vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ gated by the other input, minimum against the pull-down
xc_fast_in b fast sb vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xc_fast_xn sb a vss vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xc_fast_xp b a vddv vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc_fast_pre b slow vddv vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* FILTER
xf_slow_p win_slow a b vdd sg13_lv_pmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u $ source on b, opens once b exceeds a by a PMOS threshold
xf_slow_n win_slow a vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ holds win_slow low during precharge
xf_fast_p win_fast b a vdd sg13_lv_pmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
xf_fast_n win_fast b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* HOLD LATCH
xh_set therm_b win_slow vss vss sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u $ no fight, the pull-up stack opens with it
xh_bitb_n therm_b bit vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xh_bitb_p bitb_stack bit vddv vdd sg13_lv_pmos w=0.62u l=0.13u as=0.211p ad=0.211p ps=1.92u pd=1.92u $ a write of 0 rises through this stack
xh_set_p therm_b win_slow bitb_stack vdd sg13_lv_pmos w=0.62u l=0.13u as=0.211p ad=0.211p ps=1.92u pd=1.92u $ cuts the pull-up while setting
xh_reset bit win_fast vss vss sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u $ same load on win_fast as xh_set on win_slow
xh_bit_n bit therm_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xh_bit_p bit_stack therm_b vddv vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xh_reset_p bit win_fast bit_stack vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ cuts the pull-up while resetting
xh_clear bit pd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ overpowers the two-PMOS stack once, then no current

* OUTPUT
xo_p therm therm_b vddv vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 17 fF of wire and flip-flop pin
xo_n therm therm_b vss vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
.ends arbiter

* VERNIER STAGE
.subckt vernier_stage slow_in fast_in slow_out fast_out therm pd vn vp vddv vdd vss
xslow_a slow_in slow_mid vn vddv vdd vss starved_inverter
xslow_b slow_mid slow_out vddv vdd vss trip_inverter
xfast_a fast_in fast_mid vn vddv vdd vss starved_inverter
xfast_b fast_mid fast_out vddv vdd vss trip_inverter
xdelta slow_mid vss cap_cmim w=1.37u l=1.37u $ 3.0 fF, a 9.6 ps line-average step at tt
xarb slow_out fast_out therm pd vddv vdd vss arbiter
cwire_slow slow_out vss 0.5f $ wire
cwire_fast fast_out vss 0.5f $ wire
.ends vernier_stage

* END STAGE
* Both chains equal, so the line keeps its step count while the end stages shape the edges and loads.
.subckt vernier_end slow_in fast_in slow_out fast_out therm pd vn vp vddv vdd vss
xslow_a slow_in slow_mid vn vddv vdd vss starved_inverter
xslow_b slow_mid slow_out vddv vdd vss trip_inverter
xfast_a fast_in fast_mid vn vddv vdd vss starved_inverter
xfast_b fast_mid fast_out vddv vdd vss trip_inverter
xarb slow_out fast_out therm pd vddv vdd vss arbiter
cwire_slow slow_out vss 0.5f $ wire
cwire_fast fast_out vss 0.5f $ wire
.ends vernier_end


* VERNIER DELAY LINE
* The n-wells stay on vdd, so the PMOS devices see reverse body bias when the header is off.
* vp carries no load in this version. The port stays for the bias and the channel netlist.
.subckt vdl_array edge_ref edge_conv vn vp pd
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16
+ therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32
+ therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47 therm48
+ therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60 therm61 therm62 therm63 therm64
+ vdd vss
xheader vddv pd vdd vdd sg13_lv_pmos w=2040u l=0.25u ng=24 as=310p ad=310p ps=2100u pd=2100u $ about 2 ohm against the conversion burst, about 0.1 uA off at ff_hot
xdecouple1 vddv vss cap_cmim w=30u l=30u $ 1.35 pF, four smooth the conversion burst
xdecouple2 vddv vss cap_cmim w=30u l=30u $ 1.35 pF, four smooth the conversion burst
xdecouple3 vddv vss cap_cmim w=30u l=30u $ 1.35 pF, four smooth the conversion burst
xdecouple4 vddv vss cap_cmim w=30u l=30u $ 1.35 pF, four smooth the conversion burst

xfirst edge_ref edge_conv slow0 fast0 spare0 pd vn vp vddv vdd vss vernier_end
xstage1 slow0 fast0 slow1 fast1 therm1 pd vn vp vddv vdd vss vernier_stage
xstage2 slow1 fast1 slow2 fast2 therm2 pd vn vp vddv vdd vss vernier_stage
xstage3 slow2 fast2 slow3 fast3 therm3 pd vn vp vddv vdd vss vernier_stage
xstage4 slow3 fast3 slow4 fast4 therm4 pd vn vp vddv vdd vss vernier_stage
xstage5 slow4 fast4 slow5 fast5 therm5 pd vn vp vddv vdd vss vernier_stage
xstage6 slow5 fast5 slow6 fast6 therm6 pd vn vp vddv vdd vss vernier_stage
xstage7 slow6 fast6 slow7 fast7 therm7 pd vn vp vddv vdd vss vernier_stage
xstage8 slow7 fast7 slow8 fast8 therm8 pd vn vp vddv vdd vss vernier_stage
xstage9 slow8 fast8 slow9 fast9 therm9 pd vn vp vddv vdd vss vernier_stage
xstage10 slow9 fast9 slow10 fast10 therm10 pd vn vp vddv vdd vss vernier_stage
xstage11 slow10 fast10 slow11 fast11 therm11 pd vn vp vddv vdd vss vernier_stage
xstage12 slow11 fast11 slow12 fast12 therm12 pd vn vp vddv vdd vss vernier_stage
xstage13 slow12 fast12 slow13 fast13 therm13 pd vn vp vddv vdd vss vernier_stage
xstage14 slow13 fast13 slow14 fast14 therm14 pd vn vp vddv vdd vss vernier_stage
xstage15 slow14 fast14 slow15 fast15 therm15 pd vn vp vddv vdd vss vernier_stage
xstage16 slow15 fast15 slow16 fast16 therm16 pd vn vp vddv vdd vss vernier_stage
xstage17 slow16 fast16 slow17 fast17 therm17 pd vn vp vddv vdd vss vernier_stage
xstage18 slow17 fast17 slow18 fast18 therm18 pd vn vp vddv vdd vss vernier_stage
xstage19 slow18 fast18 slow19 fast19 therm19 pd vn vp vddv vdd vss vernier_stage
xstage20 slow19 fast19 slow20 fast20 therm20 pd vn vp vddv vdd vss vernier_stage
xstage21 slow20 fast20 slow21 fast21 therm21 pd vn vp vddv vdd vss vernier_stage
xstage22 slow21 fast21 slow22 fast22 therm22 pd vn vp vddv vdd vss vernier_stage
xstage23 slow22 fast22 slow23 fast23 therm23 pd vn vp vddv vdd vss vernier_stage
xstage24 slow23 fast23 slow24 fast24 therm24 pd vn vp vddv vdd vss vernier_stage
xstage25 slow24 fast24 slow25 fast25 therm25 pd vn vp vddv vdd vss vernier_stage
xstage26 slow25 fast25 slow26 fast26 therm26 pd vn vp vddv vdd vss vernier_stage
xstage27 slow26 fast26 slow27 fast27 therm27 pd vn vp vddv vdd vss vernier_stage
xstage28 slow27 fast27 slow28 fast28 therm28 pd vn vp vddv vdd vss vernier_stage
xstage29 slow28 fast28 slow29 fast29 therm29 pd vn vp vddv vdd vss vernier_stage
xstage30 slow29 fast29 slow30 fast30 therm30 pd vn vp vddv vdd vss vernier_stage
xstage31 slow30 fast30 slow31 fast31 therm31 pd vn vp vddv vdd vss vernier_stage
xstage32 slow31 fast31 slow32 fast32 therm32 pd vn vp vddv vdd vss vernier_stage
xstage33 slow32 fast32 slow33 fast33 therm33 pd vn vp vddv vdd vss vernier_stage
xstage34 slow33 fast33 slow34 fast34 therm34 pd vn vp vddv vdd vss vernier_stage
xstage35 slow34 fast34 slow35 fast35 therm35 pd vn vp vddv vdd vss vernier_stage
xstage36 slow35 fast35 slow36 fast36 therm36 pd vn vp vddv vdd vss vernier_stage
xstage37 slow36 fast36 slow37 fast37 therm37 pd vn vp vddv vdd vss vernier_stage
xstage38 slow37 fast37 slow38 fast38 therm38 pd vn vp vddv vdd vss vernier_stage
xstage39 slow38 fast38 slow39 fast39 therm39 pd vn vp vddv vdd vss vernier_stage
xstage40 slow39 fast39 slow40 fast40 therm40 pd vn vp vddv vdd vss vernier_stage
xstage41 slow40 fast40 slow41 fast41 therm41 pd vn vp vddv vdd vss vernier_stage
xstage42 slow41 fast41 slow42 fast42 therm42 pd vn vp vddv vdd vss vernier_stage
xstage43 slow42 fast42 slow43 fast43 therm43 pd vn vp vddv vdd vss vernier_stage
xstage44 slow43 fast43 slow44 fast44 therm44 pd vn vp vddv vdd vss vernier_stage
xstage45 slow44 fast44 slow45 fast45 therm45 pd vn vp vddv vdd vss vernier_stage
xstage46 slow45 fast45 slow46 fast46 therm46 pd vn vp vddv vdd vss vernier_stage
xstage47 slow46 fast46 slow47 fast47 therm47 pd vn vp vddv vdd vss vernier_stage
xstage48 slow47 fast47 slow48 fast48 therm48 pd vn vp vddv vdd vss vernier_stage
xstage49 slow48 fast48 slow49 fast49 therm49 pd vn vp vddv vdd vss vernier_stage
xstage50 slow49 fast49 slow50 fast50 therm50 pd vn vp vddv vdd vss vernier_stage
xstage51 slow50 fast50 slow51 fast51 therm51 pd vn vp vddv vdd vss vernier_stage
xstage52 slow51 fast51 slow52 fast52 therm52 pd vn vp vddv vdd vss vernier_stage
xstage53 slow52 fast52 slow53 fast53 therm53 pd vn vp vddv vdd vss vernier_stage
xstage54 slow53 fast53 slow54 fast54 therm54 pd vn vp vddv vdd vss vernier_stage
xstage55 slow54 fast54 slow55 fast55 therm55 pd vn vp vddv vdd vss vernier_stage
xstage56 slow55 fast55 slow56 fast56 therm56 pd vn vp vddv vdd vss vernier_stage
xstage57 slow56 fast56 slow57 fast57 therm57 pd vn vp vddv vdd vss vernier_stage
xstage58 slow57 fast57 slow58 fast58 therm58 pd vn vp vddv vdd vss vernier_stage
xstage59 slow58 fast58 slow59 fast59 therm59 pd vn vp vddv vdd vss vernier_stage
xstage60 slow59 fast59 slow60 fast60 therm60 pd vn vp vddv vdd vss vernier_stage
xstage61 slow60 fast60 slow61 fast61 therm61 pd vn vp vddv vdd vss vernier_stage
xstage62 slow61 fast61 slow62 fast62 therm62 pd vn vp vddv vdd vss vernier_stage
xstage63 slow62 fast62 slow63 fast63 therm63 pd vn vp vddv vdd vss vernier_stage
xstage64 slow63 fast63 slow64 fast64 therm64 pd vn vp vddv vdd vss vernier_stage
xlast slow64 fast64 slow_end fast_end spare_end pd vn vp vddv vdd vss vernier_end

cwire_therm1 therm1 vss 15f $ wire
cwire_therm2 therm2 vss 15f $ wire
cwire_therm3 therm3 vss 15f $ wire
cwire_therm4 therm4 vss 15f $ wire
cwire_therm5 therm5 vss 15f $ wire
cwire_therm6 therm6 vss 15f $ wire
cwire_therm7 therm7 vss 15f $ wire
cwire_therm8 therm8 vss 15f $ wire
cwire_therm9 therm9 vss 15f $ wire
cwire_therm10 therm10 vss 15f $ wire
cwire_therm11 therm11 vss 15f $ wire
cwire_therm12 therm12 vss 15f $ wire
cwire_therm13 therm13 vss 15f $ wire
cwire_therm14 therm14 vss 15f $ wire
cwire_therm15 therm15 vss 15f $ wire
cwire_therm16 therm16 vss 15f $ wire
cwire_therm17 therm17 vss 15f $ wire
cwire_therm18 therm18 vss 15f $ wire
cwire_therm19 therm19 vss 15f $ wire
cwire_therm20 therm20 vss 15f $ wire
cwire_therm21 therm21 vss 15f $ wire
cwire_therm22 therm22 vss 15f $ wire
cwire_therm23 therm23 vss 15f $ wire
cwire_therm24 therm24 vss 15f $ wire
cwire_therm25 therm25 vss 15f $ wire
cwire_therm26 therm26 vss 15f $ wire
cwire_therm27 therm27 vss 15f $ wire
cwire_therm28 therm28 vss 15f $ wire
cwire_therm29 therm29 vss 15f $ wire
cwire_therm30 therm30 vss 15f $ wire
cwire_therm31 therm31 vss 15f $ wire
cwire_therm32 therm32 vss 15f $ wire
cwire_therm33 therm33 vss 15f $ wire
cwire_therm34 therm34 vss 15f $ wire
cwire_therm35 therm35 vss 15f $ wire
cwire_therm36 therm36 vss 15f $ wire
cwire_therm37 therm37 vss 15f $ wire
cwire_therm38 therm38 vss 15f $ wire
cwire_therm39 therm39 vss 15f $ wire
cwire_therm40 therm40 vss 15f $ wire
cwire_therm41 therm41 vss 15f $ wire
cwire_therm42 therm42 vss 15f $ wire
cwire_therm43 therm43 vss 15f $ wire
cwire_therm44 therm44 vss 15f $ wire
cwire_therm45 therm45 vss 15f $ wire
cwire_therm46 therm46 vss 15f $ wire
cwire_therm47 therm47 vss 15f $ wire
cwire_therm48 therm48 vss 15f $ wire
cwire_therm49 therm49 vss 15f $ wire
cwire_therm50 therm50 vss 15f $ wire
cwire_therm51 therm51 vss 15f $ wire
cwire_therm52 therm52 vss 15f $ wire
cwire_therm53 therm53 vss 15f $ wire
cwire_therm54 therm54 vss 15f $ wire
cwire_therm55 therm55 vss 15f $ wire
cwire_therm56 therm56 vss 15f $ wire
cwire_therm57 therm57 vss 15f $ wire
cwire_therm58 therm58 vss 15f $ wire
cwire_therm59 therm59 vss 15f $ wire
cwire_therm60 therm60 vss 15f $ wire
cwire_therm61 therm61 vss 15f $ wire
cwire_therm62 therm62 vss 15f $ wire
cwire_therm63 therm63 vss 15f $ wire
cwire_therm64 therm64 vss 15f $ wire
.ends vdl_array
