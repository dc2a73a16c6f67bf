* STARVED INVERTER
* The starving device sits at the rail and the switch on the output, so the output sees only the
* switch's drain and the release switch. During a release the cut opens the pull-down, whatever
* the input, and the stage's vp-starved pull-up raises the output through the release switch.
.subckt starved_inverter in out vn relb pull vdd vss
xswitch out in tail vss sg13_lv_nmos w=1.7u l=0.13u ng=2 as=0.85p ad=0.425p ps=6.36u pd=3.18u $ small drop at 160 uA
xcut tail relb foot vss sg13_lv_nmos w=2.1u l=0.13u ng=2 as=0.51p ad=1.02p ps=3.68u pd=7.36u $ below the switch, so its drain stays off the output
xstarve foot vn vss vss sg13_lv_nmos w=5.4u l=0.7u ng=4 as=1.36p ad=1.36p ps=17.36u pd=17.36u $ four 40 uA fingers of the vn replica, 160 uA sets the step
xrelease out relb pull vdd sg13_lv_pmos w=1.2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ small, its drain is on the output

* START
* Between releases the output is held only by its capacitance, so with the clock in track it has
* no operating point of its own. It starts at rest.
.ic v(out)={vdd}
.ends starved_inverter

* TRIP INVERTER
* Skewed high, so the output crosses early in the starved ramp. The pull-down only returns the
* output during the release, when the timing does not matter.
.subckt trip_inverter in out vddv vdd vss
xp out in vddv vdd sg13_lv_pmos w=3u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ drives the next switch and the arbiter on the leading edge
xn out in vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u $ release edge only
.ends trip_inverter

* ARBITER
* Cross-coupled NAND2 mutual-exclusion latch. The side whose input rises first falls and holds the
* other side high for as long as both inputs stay high, and both sides return high once both
* inputs are low. therm is 1 while the slow tap leads.
* If the fast tap returns first after the fast edge won, decision_slow falls until the slow tap
* returns too, so therm pulses once after capture. cwire_decision_fast stands for the output
* inverter's gate on decision_slow, because a dummy inverter would take two more devices.
.subckt arbiter slow fast therm vddv vdd vss

* LATCH
xslow_in stack_slow slow vss vss sg13_lv_nmos w=1.75u l=0.2u as=0.6p ad=0.6p ps=4.18u pd=4.18u $ at vss, so the tap sees only the stack node; its threshold carries most of the offset, and 3 um at 0.13 um put kickback at 0.69 ps, so the area comes from length
xslow_cross decision_slow decision_fast stack_slow vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ its threshold sets the stack precharge, the second share of the offset; two fingers with the decision node in the middle
xslow_reset decision_slow slow vddv vdd sg13_lv_pmos w=0.75u l=0.13u as=0.26p ad=0.26p ps=2.18u pd=2.18u $ back at vdd well before the next edges; at 0.4 um the late return of the last winner read -0.70 ps of history at ss_cold
xslow_hold decision_slow decision_fast vddv vdd sg13_lv_pmos w=0.4u l=0.13u as=0.14p ad=0.14p ps=1.48u pd=1.48u $ holds the losing side at vdd against leakage only
xfast_in stack_fast fast vss vss sg13_lv_nmos w=1.75u l=0.2u as=0.6p ad=0.6p ps=4.18u pd=4.18u
xfast_cross decision_fast decision_slow stack_fast vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xfast_reset decision_fast fast vddv vdd sg13_lv_pmos w=0.75u l=0.13u as=0.26p ad=0.26p ps=2.18u pd=2.18u
xfast_hold decision_fast decision_slow vddv vdd sg13_lv_pmos w=0.4u l=0.13u as=0.14p ad=0.14p ps=1.48u pd=1.48u

* OUTPUT
xout_p therm decision_slow vddv vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 17 fF of wire and flip-flop pin
xout_n therm decision_slow vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half width keeps the gate small near vdd, where the race is run
cwire_decision_fast decision_fast vss 2f $ wire, 2.1 fF gate charge of the output inverter from vdd to 0.7 V at tt
.ends arbiter

* VERNIER STAGE
.subckt vernier_stage slow_in fast_in slow_out fast_out therm vn vp relb vddv vdd vss
xslow_a slow_in slow_mid vn relb pull vdd vss starved_inverter
xslow_b slow_mid slow_out vddv vdd vss trip_inverter
xfast_a fast_in fast_mid vn relb pull vdd vss starved_inverter
xfast_b fast_mid fast_out vddv vdd vss trip_inverter
xpull pull vp vddv vdd sg13_lv_pmos w=8u l=0.13u ng=8 as=1.36p ad=1.36p ps=17.36u pd=17.36u $ eight 50 uA fingers of the vp replica, shared by both release switches
xdelta slow_mid vss cap_cmim w=1.14u l=1.14u $ 2.1 fF, a 10 ps step at 160 uA
xarb slow_out fast_out therm vddv vdd vss arbiter
cwire_slow slow_out vss 0.5f $ wire
cwire_fast fast_out vss 0.5f $ wire
.ends vernier_stage

* END STAGES
* The first is a whole stage with its decision left open, so stage 1 sees the same edges and
* loads as every other stage. The last only loads stage 64's taps, so it holds the starved
* inverters alone.
.subckt vernier_tail slow_in fast_in vn vp relb vddv vdd vss
xslow_a slow_in slow_mid vn relb pull vdd vss starved_inverter
xfast_a fast_in fast_mid vn relb pull vdd vss starved_inverter
xpull pull vp vddv vdd sg13_lv_pmos w=8u l=0.13u ng=8 as=1.36p ad=1.36p ps=17.36u pd=17.36u
.ends vernier_tail


* VERNIER DELAY LINE
* The n-wells stay on vdd, so the PMOS devices see reverse body bias when the header is off.
.subckt vdl_array edge_ref edge_conv vn vp rel pd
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

* RELEASE DRIVER
* relb opens 132 cuts and closes 132 release switches, about 1.1 pF with its wire.
xrel1n rel_n rel vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrel1p rel_n rel vddv vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrel2n rel_d rel_n vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.02p ad=1.02p ps=9.4u pd=9.4u
xrel2p rel_d rel_n vddv vdd sg13_lv_pmos w=12u l=0.13u ng=6 as=2.04p ad=2.04p ps=16u pd=16u
xrel3n relb rel_d vss vss sg13_lv_nmos w=24u l=0.13u ng=12 as=4.08p ad=4.08p ps=32u pd=32u
xrel3p relb rel_d vddv vdd sg13_lv_pmos w=48u l=0.13u ng=24 as=8.16p ad=8.16p ps=64u pd=64u
cwire_relb relb vss 60f $ wire, 66 stages

xfirst edge_ref edge_conv slow0 fast0 spare0 vn vp relb vddv vdd vss vernier_stage
xstage1 slow0 fast0 slow1 fast1 therm1 vn vp relb vddv vdd vss vernier_stage
xstage2 slow1 fast1 slow2 fast2 therm2 vn vp relb vddv vdd vss vernier_stage
xstage3 slow2 fast2 slow3 fast3 therm3 vn vp relb vddv vdd vss vernier_stage
xstage4 slow3 fast3 slow4 fast4 therm4 vn vp relb vddv vdd vss vernier_stage
xstage5 slow4 fast4 slow5 fast5 therm5 vn vp relb vddv vdd vss vernier_stage
xstage6 slow5 fast5 slow6 fast6 therm6 vn vp relb vddv vdd vss vernier_stage
xstage7 slow6 fast6 slow7 fast7 therm7 vn vp relb vddv vdd vss vernier_stage
xstage8 slow7 fast7 slow8 fast8 therm8 vn vp relb vddv vdd vss vernier_stage
xstage9 slow8 fast8 slow9 fast9 therm9 vn vp relb vddv vdd vss vernier_stage
xstage10 slow9 fast9 slow10 fast10 therm10 vn vp relb vddv vdd vss vernier_stage
xstage11 slow10 fast10 slow11 fast11 therm11 vn vp relb vddv vdd vss vernier_stage
xstage12 slow11 fast11 slow12 fast12 therm12 vn vp relb vddv vdd vss vernier_stage
xstage13 slow12 fast12 slow13 fast13 therm13 vn vp relb vddv vdd vss vernier_stage
xstage14 slow13 fast13 slow14 fast14 therm14 vn vp relb vddv vdd vss vernier_stage
xstage15 slow14 fast14 slow15 fast15 therm15 vn vp relb vddv vdd vss vernier_stage
xstage16 slow15 fast15 slow16 fast16 therm16 vn vp relb vddv vdd vss vernier_stage
xstage17 slow16 fast16 slow17 fast17 therm17 vn vp relb vddv vdd vss vernier_stage
xstage18 slow17 fast17 slow18 fast18 therm18 vn vp relb vddv vdd vss vernier_stage
xstage19 slow18 fast18 slow19 fast19 therm19 vn vp relb vddv vdd vss vernier_stage
xstage20 slow19 fast19 slow20 fast20 therm20 vn vp relb vddv vdd vss vernier_stage
xstage21 slow20 fast20 slow21 fast21 therm21 vn vp relb vddv vdd vss vernier_stage
xstage22 slow21 fast21 slow22 fast22 therm22 vn vp relb vddv vdd vss vernier_stage
xstage23 slow22 fast22 slow23 fast23 therm23 vn vp relb vddv vdd vss vernier_stage
xstage24 slow23 fast23 slow24 fast24 therm24 vn vp relb vddv vdd vss vernier_stage
xstage25 slow24 fast24 slow25 fast25 therm25 vn vp relb vddv vdd vss vernier_stage
xstage26 slow25 fast25 slow26 fast26 therm26 vn vp relb vddv vdd vss vernier_stage
xstage27 slow26 fast26 slow27 fast27 therm27 vn vp relb vddv vdd vss vernier_stage
xstage28 slow27 fast27 slow28 fast28 therm28 vn vp relb vddv vdd vss vernier_stage
xstage29 slow28 fast28 slow29 fast29 therm29 vn vp relb vddv vdd vss vernier_stage
xstage30 slow29 fast29 slow30 fast30 therm30 vn vp relb vddv vdd vss vernier_stage
xstage31 slow30 fast30 slow31 fast31 therm31 vn vp relb vddv vdd vss vernier_stage
xstage32 slow31 fast31 slow32 fast32 therm32 vn vp relb vddv vdd vss vernier_stage
xstage33 slow32 fast32 slow33 fast33 therm33 vn vp relb vddv vdd vss vernier_stage
xstage34 slow33 fast33 slow34 fast34 therm34 vn vp relb vddv vdd vss vernier_stage
xstage35 slow34 fast34 slow35 fast35 therm35 vn vp relb vddv vdd vss vernier_stage
xstage36 slow35 fast35 slow36 fast36 therm36 vn vp relb vddv vdd vss vernier_stage
xstage37 slow36 fast36 slow37 fast37 therm37 vn vp relb vddv vdd vss vernier_stage
xstage38 slow37 fast37 slow38 fast38 therm38 vn vp relb vddv vdd vss vernier_stage
xstage39 slow38 fast38 slow39 fast39 therm39 vn vp relb vddv vdd vss vernier_stage
xstage40 slow39 fast39 slow40 fast40 therm40 vn vp relb vddv vdd vss vernier_stage
xstage41 slow40 fast40 slow41 fast41 therm41 vn vp relb vddv vdd vss vernier_stage
xstage42 slow41 fast41 slow42 fast42 therm42 vn vp relb vddv vdd vss vernier_stage
xstage43 slow42 fast42 slow43 fast43 therm43 vn vp relb vddv vdd vss vernier_stage
xstage44 slow43 fast43 slow44 fast44 therm44 vn vp relb vddv vdd vss vernier_stage
xstage45 slow44 fast44 slow45 fast45 therm45 vn vp relb vddv vdd vss vernier_stage
xstage46 slow45 fast45 slow46 fast46 therm46 vn vp relb vddv vdd vss vernier_stage
xstage47 slow46 fast46 slow47 fast47 therm47 vn vp relb vddv vdd vss vernier_stage
xstage48 slow47 fast47 slow48 fast48 therm48 vn vp relb vddv vdd vss vernier_stage
xstage49 slow48 fast48 slow49 fast49 therm49 vn vp relb vddv vdd vss vernier_stage
xstage50 slow49 fast49 slow50 fast50 therm50 vn vp relb vddv vdd vss vernier_stage
xstage51 slow50 fast50 slow51 fast51 therm51 vn vp relb vddv vdd vss vernier_stage
xstage52 slow51 fast51 slow52 fast52 therm52 vn vp relb vddv vdd vss vernier_stage
xstage53 slow52 fast52 slow53 fast53 therm53 vn vp relb vddv vdd vss vernier_stage
xstage54 slow53 fast53 slow54 fast54 therm54 vn vp relb vddv vdd vss vernier_stage
xstage55 slow54 fast54 slow55 fast55 therm55 vn vp relb vddv vdd vss vernier_stage
xstage56 slow55 fast55 slow56 fast56 therm56 vn vp relb vddv vdd vss vernier_stage
xstage57 slow56 fast56 slow57 fast57 therm57 vn vp relb vddv vdd vss vernier_stage
xstage58 slow57 fast57 slow58 fast58 therm58 vn vp relb vddv vdd vss vernier_stage
xstage59 slow58 fast58 slow59 fast59 therm59 vn vp relb vddv vdd vss vernier_stage
xstage60 slow59 fast59 slow60 fast60 therm60 vn vp relb vddv vdd vss vernier_stage
xstage61 slow60 fast60 slow61 fast61 therm61 vn vp relb vddv vdd vss vernier_stage
xstage62 slow61 fast61 slow62 fast62 therm62 vn vp relb vddv vdd vss vernier_stage
xstage63 slow62 fast62 slow63 fast63 therm63 vn vp relb vddv vdd vss vernier_stage
xstage64 slow63 fast63 slow64 fast64 therm64 vn vp relb vddv vdd vss vernier_stage
xlast slow64 fast64 vn vp relb vddv vdd vss vernier_tail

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
