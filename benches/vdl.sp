Coptiq Vernier delay line: one conversion past full scale with bias and edge drivers

* SOLVER
* A 3 ps step cap in place of 2 ps holds every figure at tt within a tenth of its margin
* (0.1 ps where there is no limit) with two thirds of the time points.
.option klu method=gear reltol=1e-4

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE CURRENT
* 20 uA from a PMOS mirror on the bench's own supply
vrefsup refsup 0 1.2
iset refd 0 20u
xrefd refd refd refsup refsup sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefo iref refd refsup refsup sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* BIAS
vpd pdsrc 0 0
rpd pdsrc pd 1k
xbias iref pd vn vp vbn vbc vlift v0 vdd 0 bias

* EDGE DRIVERS
* Each edge is held until the release, as the comparators hold theirs. The first conversion
* leaves the history. The second, which the figures come from, has edge_conv lagging past the
* last threshold at every corner, so every stage sees the slow edge first.
* coptiq.vdl sets these times and adds the control section, which runs until stage 64 has decided.
.param first_reference=7e-10 first_lag=3e-10 release=8.2e-9 release_width=4e-10 measured_reference=9.1e-9 measured_lag=1.3e-9
.subckt edge_driver in out vdd vss
xp1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn2 out mid vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends edge_driver
vref_src ref_src 0 pwl(0 0 {first_reference-3e-11} 0 {first_reference} {vdd} {release-3e-11} {vdd} {release} 0
+ {measured_reference-3e-11} 0 {measured_reference} {vdd})
vconv_src conv_src 0 pwl(0 0 {first_reference+first_lag-3e-11} 0 {first_reference+first_lag} {vdd}
+ {release-3e-11} {vdd} {release} 0 {measured_reference+measured_lag-3e-11} 0 {measured_reference+measured_lag} {vdd})
* rel releases every cell at the start, and after the first conversion for as long as clockgen's
* rel lasts at the corner (0.40 / 0.63 / 0.30 ns at tt / ss_cold / ff_hot).
vrel_src rel_src 0 pwl(0 {vdd} 0.3n {vdd} 0.33n 0 {release-3e-11} 0 {release} {vdd} {release+release_width} {vdd}
+ {release+release_width+3e-11} 0)
rrel rel_src rel_in 100
xdrive_rel rel_in rel vdd 0 edge_driver
rref ref_src ref_in 100
rconv conv_src conv_in 100
xdrive_ref ref_in edge_ref vdd 0 edge_driver
xdrive_conv conv_in edge_conv vdd 0 edge_driver

* DELAY LINE
xvdl edge_ref edge_conv vn vp rel pd
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12
+ therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24
+ therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34 therm35 therm36
+ therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47 therm48
+ therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60
+ therm61 therm62 therm63 therm64
+ vdd 0 vdl_array

* ENCODER INPUTS
* one flip-flop D pin each, the wire is inside the array
cload1 therm1 0 2f
cload2 therm2 0 2f
cload3 therm3 0 2f
cload4 therm4 0 2f
cload5 therm5 0 2f
cload6 therm6 0 2f
cload7 therm7 0 2f
cload8 therm8 0 2f
cload9 therm9 0 2f
cload10 therm10 0 2f
cload11 therm11 0 2f
cload12 therm12 0 2f
cload13 therm13 0 2f
cload14 therm14 0 2f
cload15 therm15 0 2f
cload16 therm16 0 2f
cload17 therm17 0 2f
cload18 therm18 0 2f
cload19 therm19 0 2f
cload20 therm20 0 2f
cload21 therm21 0 2f
cload22 therm22 0 2f
cload23 therm23 0 2f
cload24 therm24 0 2f
cload25 therm25 0 2f
cload26 therm26 0 2f
cload27 therm27 0 2f
cload28 therm28 0 2f
cload29 therm29 0 2f
cload30 therm30 0 2f
cload31 therm31 0 2f
cload32 therm32 0 2f
cload33 therm33 0 2f
cload34 therm34 0 2f
cload35 therm35 0 2f
cload36 therm36 0 2f
cload37 therm37 0 2f
cload38 therm38 0 2f
cload39 therm39 0 2f
cload40 therm40 0 2f
cload41 therm41 0 2f
cload42 therm42 0 2f
cload43 therm43 0 2f
cload44 therm44 0 2f
cload45 therm45 0 2f
cload46 therm46 0 2f
cload47 therm47 0 2f
cload48 therm48 0 2f
cload49 therm49 0 2f
cload50 therm50 0 2f
cload51 therm51 0 2f
cload52 therm52 0 2f
cload53 therm53 0 2f
cload54 therm54 0 2f
cload55 therm55 0 2f
cload56 therm56 0 2f
cload57 therm57 0 2f
cload58 therm58 0 2f
cload59 therm59 0 2f
cload60 therm60 0 2f
cload61 therm61 0 2f
cload62 therm62 0 2f
cload63 therm63 0 2f
cload64 therm64 0 2f
.end
