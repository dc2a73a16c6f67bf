Coptiq Vernier delay line: one full-scale conversion with bias and edge drivers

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
* The first conversion sets every latch from a decision. The second is the full-scale
* conversion that the figures come from (hold edge at 8 ns, edge_conv 640 ps after edge_ref).
.subckt edge_driver in out vdd vss
xp1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn2 out mid vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends edge_driver
vref_src ref_src 0 pwl(0 0 0.67n 0 0.70n {vdd} 4n {vdd} 4.03n 0 8.67n 0 8.70n {vdd} 12n {vdd} 12.03n 0)
vconv_src conv_src 0 pwl(0 0 0.99n 0 1.02n {vdd} 4n {vdd} 4.03n 0 9.31n 0 9.34n {vdd} 12n {vdd} 12.03n 0)
rref ref_src ref_in 100
rconv conv_src conv_in 100
xdrive_ref ref_in edge_ref vdd 0 edge_driver
xdrive_conv conv_in edge_conv vdd 0 edge_driver

* DELAY LINE
xvdl edge_ref edge_conv vn vp pd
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

* LATCH START
* The latches get a defined state, since a failed operating point would leave them metastable.
.nodeset v(xvdl.xstage1.xhold.q)=0 v(xvdl.xstage2.xhold.q)=0 v(xvdl.xstage3.xhold.q)=0 v(xvdl.xstage4.xhold.q)=0
.nodeset v(xvdl.xstage5.xhold.q)=0 v(xvdl.xstage6.xhold.q)=0 v(xvdl.xstage7.xhold.q)=0 v(xvdl.xstage8.xhold.q)=0
.nodeset v(xvdl.xstage9.xhold.q)=0 v(xvdl.xstage10.xhold.q)=0 v(xvdl.xstage11.xhold.q)=0 v(xvdl.xstage12.xhold.q)=0
.nodeset v(xvdl.xstage13.xhold.q)=0 v(xvdl.xstage14.xhold.q)=0 v(xvdl.xstage15.xhold.q)=0 v(xvdl.xstage16.xhold.q)=0
.nodeset v(xvdl.xstage17.xhold.q)=0 v(xvdl.xstage18.xhold.q)=0 v(xvdl.xstage19.xhold.q)=0 v(xvdl.xstage20.xhold.q)=0
.nodeset v(xvdl.xstage21.xhold.q)=0 v(xvdl.xstage22.xhold.q)=0 v(xvdl.xstage23.xhold.q)=0 v(xvdl.xstage24.xhold.q)=0
.nodeset v(xvdl.xstage25.xhold.q)=0 v(xvdl.xstage26.xhold.q)=0 v(xvdl.xstage27.xhold.q)=0 v(xvdl.xstage28.xhold.q)=0
.nodeset v(xvdl.xstage29.xhold.q)=0 v(xvdl.xstage30.xhold.q)=0 v(xvdl.xstage31.xhold.q)=0 v(xvdl.xstage32.xhold.q)=0
.nodeset v(xvdl.xstage33.xhold.q)=0 v(xvdl.xstage34.xhold.q)=0 v(xvdl.xstage35.xhold.q)=0 v(xvdl.xstage36.xhold.q)=0
.nodeset v(xvdl.xstage37.xhold.q)=0 v(xvdl.xstage38.xhold.q)=0 v(xvdl.xstage39.xhold.q)=0 v(xvdl.xstage40.xhold.q)=0
.nodeset v(xvdl.xstage41.xhold.q)=0 v(xvdl.xstage42.xhold.q)=0 v(xvdl.xstage43.xhold.q)=0 v(xvdl.xstage44.xhold.q)=0
.nodeset v(xvdl.xstage45.xhold.q)=0 v(xvdl.xstage46.xhold.q)=0 v(xvdl.xstage47.xhold.q)=0 v(xvdl.xstage48.xhold.q)=0
.nodeset v(xvdl.xstage49.xhold.q)=0 v(xvdl.xstage50.xhold.q)=0 v(xvdl.xstage51.xhold.q)=0 v(xvdl.xstage52.xhold.q)=0
.nodeset v(xvdl.xstage53.xhold.q)=0 v(xvdl.xstage54.xhold.q)=0 v(xvdl.xstage55.xhold.q)=0 v(xvdl.xstage56.xhold.q)=0
.nodeset v(xvdl.xstage57.xhold.q)=0 v(xvdl.xstage58.xhold.q)=0 v(xvdl.xstage59.xhold.q)=0 v(xvdl.xstage60.xhold.q)=0
.nodeset v(xvdl.xstage61.xhold.q)=0 v(xvdl.xstage62.xhold.q)=0 v(xvdl.xstage63.xhold.q)=0 v(xvdl.xstage64.xhold.q)=0

* OPERATING POINT
* At ss_cold the direct operating point diverges to NaN, and gmin and source stepping stop on a
* singular matrix (rppd internal nodes in the bias, sense amplifier tails), so every corner goes
* straight to a transient with the sources held. It lasts 1 us because vn is still 10 mV low
* after 200 ns.
.control
optran 0 0 0 1n 1u 0
set wr_singlescale
set wr_vecnames
save v(edge_ref) v(edge_conv) v(xvdl.slow1) v(xvdl.xstage1.slow_mid) v(xvdl.xstage1.clk) v(xvdl.slow2)
save v(xvdl.xstage2.slow_mid) v(xvdl.xstage2.clk) v(xvdl.slow3) v(xvdl.xstage3.slow_mid) v(xvdl.xstage3.clk) v(xvdl.slow4)
save v(xvdl.xstage4.slow_mid) v(xvdl.xstage4.clk) v(xvdl.slow5) v(xvdl.xstage5.slow_mid) v(xvdl.xstage5.clk) v(xvdl.slow6)
save v(xvdl.xstage6.slow_mid) v(xvdl.xstage6.clk) v(xvdl.slow7) v(xvdl.xstage7.slow_mid) v(xvdl.xstage7.clk) v(xvdl.slow8)
save v(xvdl.xstage8.slow_mid) v(xvdl.xstage8.clk) v(xvdl.slow9) v(xvdl.xstage9.slow_mid) v(xvdl.xstage9.clk) v(xvdl.slow10)
save v(xvdl.xstage10.slow_mid) v(xvdl.xstage10.clk) v(xvdl.slow11) v(xvdl.xstage11.slow_mid) v(xvdl.xstage11.clk) v(xvdl.slow12)
save v(xvdl.xstage12.slow_mid) v(xvdl.xstage12.clk) v(xvdl.slow13) v(xvdl.xstage13.slow_mid) v(xvdl.xstage13.clk) v(xvdl.slow14)
save v(xvdl.xstage14.slow_mid) v(xvdl.xstage14.clk) v(xvdl.slow15) v(xvdl.xstage15.slow_mid) v(xvdl.xstage15.clk) v(xvdl.slow16)
save v(xvdl.xstage16.slow_mid) v(xvdl.xstage16.clk) v(xvdl.slow17) v(xvdl.xstage17.slow_mid) v(xvdl.xstage17.clk) v(xvdl.slow18)
save v(xvdl.xstage18.slow_mid) v(xvdl.xstage18.clk) v(xvdl.slow19) v(xvdl.xstage19.slow_mid) v(xvdl.xstage19.clk) v(xvdl.slow20)
save v(xvdl.xstage20.slow_mid) v(xvdl.xstage20.clk) v(xvdl.slow21) v(xvdl.xstage21.slow_mid) v(xvdl.xstage21.clk) v(xvdl.slow22)
save v(xvdl.xstage22.slow_mid) v(xvdl.xstage22.clk) v(xvdl.slow23) v(xvdl.xstage23.slow_mid) v(xvdl.xstage23.clk) v(xvdl.slow24)
save v(xvdl.xstage24.slow_mid) v(xvdl.xstage24.clk) v(xvdl.slow25) v(xvdl.xstage25.slow_mid) v(xvdl.xstage25.clk) v(xvdl.slow26)
save v(xvdl.xstage26.slow_mid) v(xvdl.xstage26.clk) v(xvdl.slow27) v(xvdl.xstage27.slow_mid) v(xvdl.xstage27.clk) v(xvdl.slow28)
save v(xvdl.xstage28.slow_mid) v(xvdl.xstage28.clk) v(xvdl.slow29) v(xvdl.xstage29.slow_mid) v(xvdl.xstage29.clk) v(xvdl.slow30)
save v(xvdl.xstage30.slow_mid) v(xvdl.xstage30.clk) v(xvdl.slow31) v(xvdl.xstage31.slow_mid) v(xvdl.xstage31.clk) v(xvdl.slow32)
save v(xvdl.xstage32.slow_mid) v(xvdl.xstage32.clk) v(xvdl.slow33) v(xvdl.xstage33.slow_mid) v(xvdl.xstage33.clk) v(xvdl.slow34)
save v(xvdl.xstage34.slow_mid) v(xvdl.xstage34.clk) v(xvdl.slow35) v(xvdl.xstage35.slow_mid) v(xvdl.xstage35.clk) v(xvdl.slow36)
save v(xvdl.xstage36.slow_mid) v(xvdl.xstage36.clk) v(xvdl.slow37) v(xvdl.xstage37.slow_mid) v(xvdl.xstage37.clk) v(xvdl.slow38)
save v(xvdl.xstage38.slow_mid) v(xvdl.xstage38.clk) v(xvdl.slow39) v(xvdl.xstage39.slow_mid) v(xvdl.xstage39.clk) v(xvdl.slow40)
save v(xvdl.xstage40.slow_mid) v(xvdl.xstage40.clk) v(xvdl.slow41) v(xvdl.xstage41.slow_mid) v(xvdl.xstage41.clk) v(xvdl.slow42)
save v(xvdl.xstage42.slow_mid) v(xvdl.xstage42.clk) v(xvdl.slow43) v(xvdl.xstage43.slow_mid) v(xvdl.xstage43.clk) v(xvdl.slow44)
save v(xvdl.xstage44.slow_mid) v(xvdl.xstage44.clk) v(xvdl.slow45) v(xvdl.xstage45.slow_mid) v(xvdl.xstage45.clk) v(xvdl.slow46)
save v(xvdl.xstage46.slow_mid) v(xvdl.xstage46.clk) v(xvdl.slow47) v(xvdl.xstage47.slow_mid) v(xvdl.xstage47.clk) v(xvdl.slow48)
save v(xvdl.xstage48.slow_mid) v(xvdl.xstage48.clk) v(xvdl.slow49) v(xvdl.xstage49.slow_mid) v(xvdl.xstage49.clk) v(xvdl.slow50)
save v(xvdl.xstage50.slow_mid) v(xvdl.xstage50.clk) v(xvdl.slow51) v(xvdl.xstage51.slow_mid) v(xvdl.xstage51.clk) v(xvdl.slow52)
save v(xvdl.xstage52.slow_mid) v(xvdl.xstage52.clk) v(xvdl.slow53) v(xvdl.xstage53.slow_mid) v(xvdl.xstage53.clk) v(xvdl.slow54)
save v(xvdl.xstage54.slow_mid) v(xvdl.xstage54.clk) v(xvdl.slow55) v(xvdl.xstage55.slow_mid) v(xvdl.xstage55.clk) v(xvdl.slow56)
save v(xvdl.xstage56.slow_mid) v(xvdl.xstage56.clk) v(xvdl.slow57) v(xvdl.xstage57.slow_mid) v(xvdl.xstage57.clk) v(xvdl.slow58)
save v(xvdl.xstage58.slow_mid) v(xvdl.xstage58.clk) v(xvdl.slow59) v(xvdl.xstage59.slow_mid) v(xvdl.xstage59.clk) v(xvdl.slow60)
save v(xvdl.xstage60.slow_mid) v(xvdl.xstage60.clk) v(xvdl.slow61) v(xvdl.xstage61.slow_mid) v(xvdl.xstage61.clk) v(xvdl.slow62)
save v(xvdl.xstage62.slow_mid) v(xvdl.xstage62.clk) v(xvdl.slow63) v(xvdl.xstage63.slow_mid) v(xvdl.xstage63.clk) v(xvdl.slow64)
save v(xvdl.xstage64.slow_mid) v(xvdl.xstage64.clk) v(xvdl.xstage64.outp) v(xvdl.xstage64.outm)
tran 2p 15.5n 8.4n 3p
wrdata vdl_edges.txt v(edge_ref) v(edge_conv) v(xvdl.slow1) v(xvdl.xstage1.slow_mid) v(xvdl.xstage1.clk) v(xvdl.slow2) v(xvdl.xstage2.slow_mid) v(xvdl.xstage2.clk) v(xvdl.slow3) v(xvdl.xstage3.slow_mid) v(xvdl.xstage3.clk) v(xvdl.slow4) v(xvdl.xstage4.slow_mid) v(xvdl.xstage4.clk) v(xvdl.slow5) v(xvdl.xstage5.slow_mid) v(xvdl.xstage5.clk) v(xvdl.slow6) v(xvdl.xstage6.slow_mid) v(xvdl.xstage6.clk) v(xvdl.slow7) v(xvdl.xstage7.slow_mid) v(xvdl.xstage7.clk) v(xvdl.slow8) v(xvdl.xstage8.slow_mid) v(xvdl.xstage8.clk) v(xvdl.slow9) v(xvdl.xstage9.slow_mid) v(xvdl.xstage9.clk) v(xvdl.slow10) v(xvdl.xstage10.slow_mid) v(xvdl.xstage10.clk) v(xvdl.slow11) v(xvdl.xstage11.slow_mid) v(xvdl.xstage11.clk) v(xvdl.slow12) v(xvdl.xstage12.slow_mid) v(xvdl.xstage12.clk) v(xvdl.slow13) v(xvdl.xstage13.slow_mid) v(xvdl.xstage13.clk) v(xvdl.slow14) v(xvdl.xstage14.slow_mid) v(xvdl.xstage14.clk) v(xvdl.slow15) v(xvdl.xstage15.slow_mid) v(xvdl.xstage15.clk) v(xvdl.slow16) v(xvdl.xstage16.slow_mid) v(xvdl.xstage16.clk) v(xvdl.slow17) v(xvdl.xstage17.slow_mid) v(xvdl.xstage17.clk) v(xvdl.slow18) v(xvdl.xstage18.slow_mid) v(xvdl.xstage18.clk) v(xvdl.slow19) v(xvdl.xstage19.slow_mid) v(xvdl.xstage19.clk) v(xvdl.slow20) v(xvdl.xstage20.slow_mid) v(xvdl.xstage20.clk) v(xvdl.slow21) v(xvdl.xstage21.slow_mid) v(xvdl.xstage21.clk) v(xvdl.slow22) v(xvdl.xstage22.slow_mid) v(xvdl.xstage22.clk) v(xvdl.slow23) v(xvdl.xstage23.slow_mid) v(xvdl.xstage23.clk) v(xvdl.slow24) v(xvdl.xstage24.slow_mid) v(xvdl.xstage24.clk) v(xvdl.slow25) v(xvdl.xstage25.slow_mid) v(xvdl.xstage25.clk) v(xvdl.slow26) v(xvdl.xstage26.slow_mid) v(xvdl.xstage26.clk) v(xvdl.slow27) v(xvdl.xstage27.slow_mid) v(xvdl.xstage27.clk) v(xvdl.slow28) v(xvdl.xstage28.slow_mid) v(xvdl.xstage28.clk) v(xvdl.slow29) v(xvdl.xstage29.slow_mid) v(xvdl.xstage29.clk) v(xvdl.slow30) v(xvdl.xstage30.slow_mid) v(xvdl.xstage30.clk) v(xvdl.slow31) v(xvdl.xstage31.slow_mid) v(xvdl.xstage31.clk) v(xvdl.slow32) v(xvdl.xstage32.slow_mid) v(xvdl.xstage32.clk) v(xvdl.slow33) v(xvdl.xstage33.slow_mid) v(xvdl.xstage33.clk) v(xvdl.slow34) v(xvdl.xstage34.slow_mid) v(xvdl.xstage34.clk) v(xvdl.slow35) v(xvdl.xstage35.slow_mid) v(xvdl.xstage35.clk) v(xvdl.slow36) v(xvdl.xstage36.slow_mid) v(xvdl.xstage36.clk) v(xvdl.slow37) v(xvdl.xstage37.slow_mid) v(xvdl.xstage37.clk) v(xvdl.slow38) v(xvdl.xstage38.slow_mid) v(xvdl.xstage38.clk) v(xvdl.slow39) v(xvdl.xstage39.slow_mid) v(xvdl.xstage39.clk) v(xvdl.slow40) v(xvdl.xstage40.slow_mid) v(xvdl.xstage40.clk) v(xvdl.slow41) v(xvdl.xstage41.slow_mid) v(xvdl.xstage41.clk) v(xvdl.slow42) v(xvdl.xstage42.slow_mid) v(xvdl.xstage42.clk) v(xvdl.slow43) v(xvdl.xstage43.slow_mid) v(xvdl.xstage43.clk) v(xvdl.slow44) v(xvdl.xstage44.slow_mid) v(xvdl.xstage44.clk) v(xvdl.slow45) v(xvdl.xstage45.slow_mid) v(xvdl.xstage45.clk) v(xvdl.slow46) v(xvdl.xstage46.slow_mid) v(xvdl.xstage46.clk) v(xvdl.slow47) v(xvdl.xstage47.slow_mid) v(xvdl.xstage47.clk) v(xvdl.slow48) v(xvdl.xstage48.slow_mid) v(xvdl.xstage48.clk) v(xvdl.slow49) v(xvdl.xstage49.slow_mid) v(xvdl.xstage49.clk) v(xvdl.slow50) v(xvdl.xstage50.slow_mid) v(xvdl.xstage50.clk) v(xvdl.slow51) v(xvdl.xstage51.slow_mid) v(xvdl.xstage51.clk) v(xvdl.slow52) v(xvdl.xstage52.slow_mid) v(xvdl.xstage52.clk) v(xvdl.slow53) v(xvdl.xstage53.slow_mid) v(xvdl.xstage53.clk) v(xvdl.slow54) v(xvdl.xstage54.slow_mid) v(xvdl.xstage54.clk) v(xvdl.slow55) v(xvdl.xstage55.slow_mid) v(xvdl.xstage55.clk) v(xvdl.slow56) v(xvdl.xstage56.slow_mid) v(xvdl.xstage56.clk) v(xvdl.slow57) v(xvdl.xstage57.slow_mid) v(xvdl.xstage57.clk) v(xvdl.slow58) v(xvdl.xstage58.slow_mid) v(xvdl.xstage58.clk) v(xvdl.slow59) v(xvdl.xstage59.slow_mid) v(xvdl.xstage59.clk) v(xvdl.slow60) v(xvdl.xstage60.slow_mid) v(xvdl.xstage60.clk) v(xvdl.slow61) v(xvdl.xstage61.slow_mid) v(xvdl.xstage61.clk) v(xvdl.slow62) v(xvdl.xstage62.slow_mid) v(xvdl.xstage62.clk) v(xvdl.slow63) v(xvdl.xstage63.slow_mid) v(xvdl.xstage63.clk) v(xvdl.slow64) v(xvdl.xstage64.slow_mid) v(xvdl.xstage64.clk) v(xvdl.xstage64.outp) v(xvdl.xstage64.outm)
.endc
.end
