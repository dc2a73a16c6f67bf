Coptiq Vernier delay line: one full-scale conversion with bias and edge drivers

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

* REST STATE
* Hints for the operating point only: edges low, sense amplifiers precharged, latches
* cleared, bias near its typical levels. The line is too long for gmin stepping alone.
.nodeset v(vn)=0.64 v(vp)={vdd-0.65} v(xbias.pdb)={vdd} v(xbias.nref)=0.49 v(xbias.pb)={vdd-0.59}
.nodeset v(xbias.boost)=0 v(xbias.boostb)={vdd} v(xbias.dly)={vdd} v(xbias.rc)={vdd} v(xbias.bo1)={vdd}
.nodeset v(vbn)=0.47 v(vbc)=0.75 v(xbias.g0)=0.88 v(xbias.gl)=0.59 v(xbias.tr)=0.42 v(xbias.lh)={vdd}
.nodeset v(edge_ref)=0 v(edge_conv)=0 v(xdrive_ref.mid)={vdd} v(xdrive_conv.mid)={vdd} v(xvdl.vddv)={vdd}
.nodeset v(xvdl.slow_end)=0 v(xvdl.fast_end)=0 v(xvdl.spare0)=0 v(xvdl.spare_end)=0
.nodeset v(xvdl.slow0)=0 v(xvdl.fast0)=0
.nodeset v(xvdl.slow1)=0 v(xvdl.fast1)=0
.nodeset v(xvdl.slow2)=0 v(xvdl.fast2)=0
.nodeset v(xvdl.slow3)=0 v(xvdl.fast3)=0
.nodeset v(xvdl.slow4)=0 v(xvdl.fast4)=0
.nodeset v(xvdl.slow5)=0 v(xvdl.fast5)=0
.nodeset v(xvdl.slow6)=0 v(xvdl.fast6)=0
.nodeset v(xvdl.slow7)=0 v(xvdl.fast7)=0
.nodeset v(xvdl.slow8)=0 v(xvdl.fast8)=0
.nodeset v(xvdl.slow9)=0 v(xvdl.fast9)=0
.nodeset v(xvdl.slow10)=0 v(xvdl.fast10)=0
.nodeset v(xvdl.slow11)=0 v(xvdl.fast11)=0
.nodeset v(xvdl.slow12)=0 v(xvdl.fast12)=0
.nodeset v(xvdl.slow13)=0 v(xvdl.fast13)=0
.nodeset v(xvdl.slow14)=0 v(xvdl.fast14)=0
.nodeset v(xvdl.slow15)=0 v(xvdl.fast15)=0
.nodeset v(xvdl.slow16)=0 v(xvdl.fast16)=0
.nodeset v(xvdl.slow17)=0 v(xvdl.fast17)=0
.nodeset v(xvdl.slow18)=0 v(xvdl.fast18)=0
.nodeset v(xvdl.slow19)=0 v(xvdl.fast19)=0
.nodeset v(xvdl.slow20)=0 v(xvdl.fast20)=0
.nodeset v(xvdl.slow21)=0 v(xvdl.fast21)=0
.nodeset v(xvdl.slow22)=0 v(xvdl.fast22)=0
.nodeset v(xvdl.slow23)=0 v(xvdl.fast23)=0
.nodeset v(xvdl.slow24)=0 v(xvdl.fast24)=0
.nodeset v(xvdl.slow25)=0 v(xvdl.fast25)=0
.nodeset v(xvdl.slow26)=0 v(xvdl.fast26)=0
.nodeset v(xvdl.slow27)=0 v(xvdl.fast27)=0
.nodeset v(xvdl.slow28)=0 v(xvdl.fast28)=0
.nodeset v(xvdl.slow29)=0 v(xvdl.fast29)=0
.nodeset v(xvdl.slow30)=0 v(xvdl.fast30)=0
.nodeset v(xvdl.slow31)=0 v(xvdl.fast31)=0
.nodeset v(xvdl.slow32)=0 v(xvdl.fast32)=0
.nodeset v(xvdl.slow33)=0 v(xvdl.fast33)=0
.nodeset v(xvdl.slow34)=0 v(xvdl.fast34)=0
.nodeset v(xvdl.slow35)=0 v(xvdl.fast35)=0
.nodeset v(xvdl.slow36)=0 v(xvdl.fast36)=0
.nodeset v(xvdl.slow37)=0 v(xvdl.fast37)=0
.nodeset v(xvdl.slow38)=0 v(xvdl.fast38)=0
.nodeset v(xvdl.slow39)=0 v(xvdl.fast39)=0
.nodeset v(xvdl.slow40)=0 v(xvdl.fast40)=0
.nodeset v(xvdl.slow41)=0 v(xvdl.fast41)=0
.nodeset v(xvdl.slow42)=0 v(xvdl.fast42)=0
.nodeset v(xvdl.slow43)=0 v(xvdl.fast43)=0
.nodeset v(xvdl.slow44)=0 v(xvdl.fast44)=0
.nodeset v(xvdl.slow45)=0 v(xvdl.fast45)=0
.nodeset v(xvdl.slow46)=0 v(xvdl.fast46)=0
.nodeset v(xvdl.slow47)=0 v(xvdl.fast47)=0
.nodeset v(xvdl.slow48)=0 v(xvdl.fast48)=0
.nodeset v(xvdl.slow49)=0 v(xvdl.fast49)=0
.nodeset v(xvdl.slow50)=0 v(xvdl.fast50)=0
.nodeset v(xvdl.slow51)=0 v(xvdl.fast51)=0
.nodeset v(xvdl.slow52)=0 v(xvdl.fast52)=0
.nodeset v(xvdl.slow53)=0 v(xvdl.fast53)=0
.nodeset v(xvdl.slow54)=0 v(xvdl.fast54)=0
.nodeset v(xvdl.slow55)=0 v(xvdl.fast55)=0
.nodeset v(xvdl.slow56)=0 v(xvdl.fast56)=0
.nodeset v(xvdl.slow57)=0 v(xvdl.fast57)=0
.nodeset v(xvdl.slow58)=0 v(xvdl.fast58)=0
.nodeset v(xvdl.slow59)=0 v(xvdl.fast59)=0
.nodeset v(xvdl.slow60)=0 v(xvdl.fast60)=0
.nodeset v(xvdl.slow61)=0 v(xvdl.fast61)=0
.nodeset v(xvdl.slow62)=0 v(xvdl.fast62)=0
.nodeset v(xvdl.slow63)=0 v(xvdl.fast63)=0
.nodeset v(xvdl.slow64)=0 v(xvdl.fast64)=0
.nodeset v(xvdl.xstage1.slow_mid)={vdd} v(xvdl.xstage1.fast_mid)={vdd} v(xvdl.xstage1.clk)=0 v(xvdl.xstage1.outp)={vdd} v(xvdl.xstage1.outm)={vdd} v(xvdl.xstage1.xhold.q)=0 v(xvdl.xstage1.xhold.qb)={vdd}
.nodeset v(xvdl.xstage2.slow_mid)={vdd} v(xvdl.xstage2.fast_mid)={vdd} v(xvdl.xstage2.clk)=0 v(xvdl.xstage2.outp)={vdd} v(xvdl.xstage2.outm)={vdd} v(xvdl.xstage2.xhold.q)=0 v(xvdl.xstage2.xhold.qb)={vdd}
.nodeset v(xvdl.xstage3.slow_mid)={vdd} v(xvdl.xstage3.fast_mid)={vdd} v(xvdl.xstage3.clk)=0 v(xvdl.xstage3.outp)={vdd} v(xvdl.xstage3.outm)={vdd} v(xvdl.xstage3.xhold.q)=0 v(xvdl.xstage3.xhold.qb)={vdd}
.nodeset v(xvdl.xstage4.slow_mid)={vdd} v(xvdl.xstage4.fast_mid)={vdd} v(xvdl.xstage4.clk)=0 v(xvdl.xstage4.outp)={vdd} v(xvdl.xstage4.outm)={vdd} v(xvdl.xstage4.xhold.q)=0 v(xvdl.xstage4.xhold.qb)={vdd}
.nodeset v(xvdl.xstage5.slow_mid)={vdd} v(xvdl.xstage5.fast_mid)={vdd} v(xvdl.xstage5.clk)=0 v(xvdl.xstage5.outp)={vdd} v(xvdl.xstage5.outm)={vdd} v(xvdl.xstage5.xhold.q)=0 v(xvdl.xstage5.xhold.qb)={vdd}
.nodeset v(xvdl.xstage6.slow_mid)={vdd} v(xvdl.xstage6.fast_mid)={vdd} v(xvdl.xstage6.clk)=0 v(xvdl.xstage6.outp)={vdd} v(xvdl.xstage6.outm)={vdd} v(xvdl.xstage6.xhold.q)=0 v(xvdl.xstage6.xhold.qb)={vdd}
.nodeset v(xvdl.xstage7.slow_mid)={vdd} v(xvdl.xstage7.fast_mid)={vdd} v(xvdl.xstage7.clk)=0 v(xvdl.xstage7.outp)={vdd} v(xvdl.xstage7.outm)={vdd} v(xvdl.xstage7.xhold.q)=0 v(xvdl.xstage7.xhold.qb)={vdd}
.nodeset v(xvdl.xstage8.slow_mid)={vdd} v(xvdl.xstage8.fast_mid)={vdd} v(xvdl.xstage8.clk)=0 v(xvdl.xstage8.outp)={vdd} v(xvdl.xstage8.outm)={vdd} v(xvdl.xstage8.xhold.q)=0 v(xvdl.xstage8.xhold.qb)={vdd}
.nodeset v(xvdl.xstage9.slow_mid)={vdd} v(xvdl.xstage9.fast_mid)={vdd} v(xvdl.xstage9.clk)=0 v(xvdl.xstage9.outp)={vdd} v(xvdl.xstage9.outm)={vdd} v(xvdl.xstage9.xhold.q)=0 v(xvdl.xstage9.xhold.qb)={vdd}
.nodeset v(xvdl.xstage10.slow_mid)={vdd} v(xvdl.xstage10.fast_mid)={vdd} v(xvdl.xstage10.clk)=0 v(xvdl.xstage10.outp)={vdd} v(xvdl.xstage10.outm)={vdd} v(xvdl.xstage10.xhold.q)=0 v(xvdl.xstage10.xhold.qb)={vdd}
.nodeset v(xvdl.xstage11.slow_mid)={vdd} v(xvdl.xstage11.fast_mid)={vdd} v(xvdl.xstage11.clk)=0 v(xvdl.xstage11.outp)={vdd} v(xvdl.xstage11.outm)={vdd} v(xvdl.xstage11.xhold.q)=0 v(xvdl.xstage11.xhold.qb)={vdd}
.nodeset v(xvdl.xstage12.slow_mid)={vdd} v(xvdl.xstage12.fast_mid)={vdd} v(xvdl.xstage12.clk)=0 v(xvdl.xstage12.outp)={vdd} v(xvdl.xstage12.outm)={vdd} v(xvdl.xstage12.xhold.q)=0 v(xvdl.xstage12.xhold.qb)={vdd}
.nodeset v(xvdl.xstage13.slow_mid)={vdd} v(xvdl.xstage13.fast_mid)={vdd} v(xvdl.xstage13.clk)=0 v(xvdl.xstage13.outp)={vdd} v(xvdl.xstage13.outm)={vdd} v(xvdl.xstage13.xhold.q)=0 v(xvdl.xstage13.xhold.qb)={vdd}
.nodeset v(xvdl.xstage14.slow_mid)={vdd} v(xvdl.xstage14.fast_mid)={vdd} v(xvdl.xstage14.clk)=0 v(xvdl.xstage14.outp)={vdd} v(xvdl.xstage14.outm)={vdd} v(xvdl.xstage14.xhold.q)=0 v(xvdl.xstage14.xhold.qb)={vdd}
.nodeset v(xvdl.xstage15.slow_mid)={vdd} v(xvdl.xstage15.fast_mid)={vdd} v(xvdl.xstage15.clk)=0 v(xvdl.xstage15.outp)={vdd} v(xvdl.xstage15.outm)={vdd} v(xvdl.xstage15.xhold.q)=0 v(xvdl.xstage15.xhold.qb)={vdd}
.nodeset v(xvdl.xstage16.slow_mid)={vdd} v(xvdl.xstage16.fast_mid)={vdd} v(xvdl.xstage16.clk)=0 v(xvdl.xstage16.outp)={vdd} v(xvdl.xstage16.outm)={vdd} v(xvdl.xstage16.xhold.q)=0 v(xvdl.xstage16.xhold.qb)={vdd}
.nodeset v(xvdl.xstage17.slow_mid)={vdd} v(xvdl.xstage17.fast_mid)={vdd} v(xvdl.xstage17.clk)=0 v(xvdl.xstage17.outp)={vdd} v(xvdl.xstage17.outm)={vdd} v(xvdl.xstage17.xhold.q)=0 v(xvdl.xstage17.xhold.qb)={vdd}
.nodeset v(xvdl.xstage18.slow_mid)={vdd} v(xvdl.xstage18.fast_mid)={vdd} v(xvdl.xstage18.clk)=0 v(xvdl.xstage18.outp)={vdd} v(xvdl.xstage18.outm)={vdd} v(xvdl.xstage18.xhold.q)=0 v(xvdl.xstage18.xhold.qb)={vdd}
.nodeset v(xvdl.xstage19.slow_mid)={vdd} v(xvdl.xstage19.fast_mid)={vdd} v(xvdl.xstage19.clk)=0 v(xvdl.xstage19.outp)={vdd} v(xvdl.xstage19.outm)={vdd} v(xvdl.xstage19.xhold.q)=0 v(xvdl.xstage19.xhold.qb)={vdd}
.nodeset v(xvdl.xstage20.slow_mid)={vdd} v(xvdl.xstage20.fast_mid)={vdd} v(xvdl.xstage20.clk)=0 v(xvdl.xstage20.outp)={vdd} v(xvdl.xstage20.outm)={vdd} v(xvdl.xstage20.xhold.q)=0 v(xvdl.xstage20.xhold.qb)={vdd}
.nodeset v(xvdl.xstage21.slow_mid)={vdd} v(xvdl.xstage21.fast_mid)={vdd} v(xvdl.xstage21.clk)=0 v(xvdl.xstage21.outp)={vdd} v(xvdl.xstage21.outm)={vdd} v(xvdl.xstage21.xhold.q)=0 v(xvdl.xstage21.xhold.qb)={vdd}
.nodeset v(xvdl.xstage22.slow_mid)={vdd} v(xvdl.xstage22.fast_mid)={vdd} v(xvdl.xstage22.clk)=0 v(xvdl.xstage22.outp)={vdd} v(xvdl.xstage22.outm)={vdd} v(xvdl.xstage22.xhold.q)=0 v(xvdl.xstage22.xhold.qb)={vdd}
.nodeset v(xvdl.xstage23.slow_mid)={vdd} v(xvdl.xstage23.fast_mid)={vdd} v(xvdl.xstage23.clk)=0 v(xvdl.xstage23.outp)={vdd} v(xvdl.xstage23.outm)={vdd} v(xvdl.xstage23.xhold.q)=0 v(xvdl.xstage23.xhold.qb)={vdd}
.nodeset v(xvdl.xstage24.slow_mid)={vdd} v(xvdl.xstage24.fast_mid)={vdd} v(xvdl.xstage24.clk)=0 v(xvdl.xstage24.outp)={vdd} v(xvdl.xstage24.outm)={vdd} v(xvdl.xstage24.xhold.q)=0 v(xvdl.xstage24.xhold.qb)={vdd}
.nodeset v(xvdl.xstage25.slow_mid)={vdd} v(xvdl.xstage25.fast_mid)={vdd} v(xvdl.xstage25.clk)=0 v(xvdl.xstage25.outp)={vdd} v(xvdl.xstage25.outm)={vdd} v(xvdl.xstage25.xhold.q)=0 v(xvdl.xstage25.xhold.qb)={vdd}
.nodeset v(xvdl.xstage26.slow_mid)={vdd} v(xvdl.xstage26.fast_mid)={vdd} v(xvdl.xstage26.clk)=0 v(xvdl.xstage26.outp)={vdd} v(xvdl.xstage26.outm)={vdd} v(xvdl.xstage26.xhold.q)=0 v(xvdl.xstage26.xhold.qb)={vdd}
.nodeset v(xvdl.xstage27.slow_mid)={vdd} v(xvdl.xstage27.fast_mid)={vdd} v(xvdl.xstage27.clk)=0 v(xvdl.xstage27.outp)={vdd} v(xvdl.xstage27.outm)={vdd} v(xvdl.xstage27.xhold.q)=0 v(xvdl.xstage27.xhold.qb)={vdd}
.nodeset v(xvdl.xstage28.slow_mid)={vdd} v(xvdl.xstage28.fast_mid)={vdd} v(xvdl.xstage28.clk)=0 v(xvdl.xstage28.outp)={vdd} v(xvdl.xstage28.outm)={vdd} v(xvdl.xstage28.xhold.q)=0 v(xvdl.xstage28.xhold.qb)={vdd}
.nodeset v(xvdl.xstage29.slow_mid)={vdd} v(xvdl.xstage29.fast_mid)={vdd} v(xvdl.xstage29.clk)=0 v(xvdl.xstage29.outp)={vdd} v(xvdl.xstage29.outm)={vdd} v(xvdl.xstage29.xhold.q)=0 v(xvdl.xstage29.xhold.qb)={vdd}
.nodeset v(xvdl.xstage30.slow_mid)={vdd} v(xvdl.xstage30.fast_mid)={vdd} v(xvdl.xstage30.clk)=0 v(xvdl.xstage30.outp)={vdd} v(xvdl.xstage30.outm)={vdd} v(xvdl.xstage30.xhold.q)=0 v(xvdl.xstage30.xhold.qb)={vdd}
.nodeset v(xvdl.xstage31.slow_mid)={vdd} v(xvdl.xstage31.fast_mid)={vdd} v(xvdl.xstage31.clk)=0 v(xvdl.xstage31.outp)={vdd} v(xvdl.xstage31.outm)={vdd} v(xvdl.xstage31.xhold.q)=0 v(xvdl.xstage31.xhold.qb)={vdd}
.nodeset v(xvdl.xstage32.slow_mid)={vdd} v(xvdl.xstage32.fast_mid)={vdd} v(xvdl.xstage32.clk)=0 v(xvdl.xstage32.outp)={vdd} v(xvdl.xstage32.outm)={vdd} v(xvdl.xstage32.xhold.q)=0 v(xvdl.xstage32.xhold.qb)={vdd}
.nodeset v(xvdl.xstage33.slow_mid)={vdd} v(xvdl.xstage33.fast_mid)={vdd} v(xvdl.xstage33.clk)=0 v(xvdl.xstage33.outp)={vdd} v(xvdl.xstage33.outm)={vdd} v(xvdl.xstage33.xhold.q)=0 v(xvdl.xstage33.xhold.qb)={vdd}
.nodeset v(xvdl.xstage34.slow_mid)={vdd} v(xvdl.xstage34.fast_mid)={vdd} v(xvdl.xstage34.clk)=0 v(xvdl.xstage34.outp)={vdd} v(xvdl.xstage34.outm)={vdd} v(xvdl.xstage34.xhold.q)=0 v(xvdl.xstage34.xhold.qb)={vdd}
.nodeset v(xvdl.xstage35.slow_mid)={vdd} v(xvdl.xstage35.fast_mid)={vdd} v(xvdl.xstage35.clk)=0 v(xvdl.xstage35.outp)={vdd} v(xvdl.xstage35.outm)={vdd} v(xvdl.xstage35.xhold.q)=0 v(xvdl.xstage35.xhold.qb)={vdd}
.nodeset v(xvdl.xstage36.slow_mid)={vdd} v(xvdl.xstage36.fast_mid)={vdd} v(xvdl.xstage36.clk)=0 v(xvdl.xstage36.outp)={vdd} v(xvdl.xstage36.outm)={vdd} v(xvdl.xstage36.xhold.q)=0 v(xvdl.xstage36.xhold.qb)={vdd}
.nodeset v(xvdl.xstage37.slow_mid)={vdd} v(xvdl.xstage37.fast_mid)={vdd} v(xvdl.xstage37.clk)=0 v(xvdl.xstage37.outp)={vdd} v(xvdl.xstage37.outm)={vdd} v(xvdl.xstage37.xhold.q)=0 v(xvdl.xstage37.xhold.qb)={vdd}
.nodeset v(xvdl.xstage38.slow_mid)={vdd} v(xvdl.xstage38.fast_mid)={vdd} v(xvdl.xstage38.clk)=0 v(xvdl.xstage38.outp)={vdd} v(xvdl.xstage38.outm)={vdd} v(xvdl.xstage38.xhold.q)=0 v(xvdl.xstage38.xhold.qb)={vdd}
.nodeset v(xvdl.xstage39.slow_mid)={vdd} v(xvdl.xstage39.fast_mid)={vdd} v(xvdl.xstage39.clk)=0 v(xvdl.xstage39.outp)={vdd} v(xvdl.xstage39.outm)={vdd} v(xvdl.xstage39.xhold.q)=0 v(xvdl.xstage39.xhold.qb)={vdd}
.nodeset v(xvdl.xstage40.slow_mid)={vdd} v(xvdl.xstage40.fast_mid)={vdd} v(xvdl.xstage40.clk)=0 v(xvdl.xstage40.outp)={vdd} v(xvdl.xstage40.outm)={vdd} v(xvdl.xstage40.xhold.q)=0 v(xvdl.xstage40.xhold.qb)={vdd}
.nodeset v(xvdl.xstage41.slow_mid)={vdd} v(xvdl.xstage41.fast_mid)={vdd} v(xvdl.xstage41.clk)=0 v(xvdl.xstage41.outp)={vdd} v(xvdl.xstage41.outm)={vdd} v(xvdl.xstage41.xhold.q)=0 v(xvdl.xstage41.xhold.qb)={vdd}
.nodeset v(xvdl.xstage42.slow_mid)={vdd} v(xvdl.xstage42.fast_mid)={vdd} v(xvdl.xstage42.clk)=0 v(xvdl.xstage42.outp)={vdd} v(xvdl.xstage42.outm)={vdd} v(xvdl.xstage42.xhold.q)=0 v(xvdl.xstage42.xhold.qb)={vdd}
.nodeset v(xvdl.xstage43.slow_mid)={vdd} v(xvdl.xstage43.fast_mid)={vdd} v(xvdl.xstage43.clk)=0 v(xvdl.xstage43.outp)={vdd} v(xvdl.xstage43.outm)={vdd} v(xvdl.xstage43.xhold.q)=0 v(xvdl.xstage43.xhold.qb)={vdd}
.nodeset v(xvdl.xstage44.slow_mid)={vdd} v(xvdl.xstage44.fast_mid)={vdd} v(xvdl.xstage44.clk)=0 v(xvdl.xstage44.outp)={vdd} v(xvdl.xstage44.outm)={vdd} v(xvdl.xstage44.xhold.q)=0 v(xvdl.xstage44.xhold.qb)={vdd}
.nodeset v(xvdl.xstage45.slow_mid)={vdd} v(xvdl.xstage45.fast_mid)={vdd} v(xvdl.xstage45.clk)=0 v(xvdl.xstage45.outp)={vdd} v(xvdl.xstage45.outm)={vdd} v(xvdl.xstage45.xhold.q)=0 v(xvdl.xstage45.xhold.qb)={vdd}
.nodeset v(xvdl.xstage46.slow_mid)={vdd} v(xvdl.xstage46.fast_mid)={vdd} v(xvdl.xstage46.clk)=0 v(xvdl.xstage46.outp)={vdd} v(xvdl.xstage46.outm)={vdd} v(xvdl.xstage46.xhold.q)=0 v(xvdl.xstage46.xhold.qb)={vdd}
.nodeset v(xvdl.xstage47.slow_mid)={vdd} v(xvdl.xstage47.fast_mid)={vdd} v(xvdl.xstage47.clk)=0 v(xvdl.xstage47.outp)={vdd} v(xvdl.xstage47.outm)={vdd} v(xvdl.xstage47.xhold.q)=0 v(xvdl.xstage47.xhold.qb)={vdd}
.nodeset v(xvdl.xstage48.slow_mid)={vdd} v(xvdl.xstage48.fast_mid)={vdd} v(xvdl.xstage48.clk)=0 v(xvdl.xstage48.outp)={vdd} v(xvdl.xstage48.outm)={vdd} v(xvdl.xstage48.xhold.q)=0 v(xvdl.xstage48.xhold.qb)={vdd}
.nodeset v(xvdl.xstage49.slow_mid)={vdd} v(xvdl.xstage49.fast_mid)={vdd} v(xvdl.xstage49.clk)=0 v(xvdl.xstage49.outp)={vdd} v(xvdl.xstage49.outm)={vdd} v(xvdl.xstage49.xhold.q)=0 v(xvdl.xstage49.xhold.qb)={vdd}
.nodeset v(xvdl.xstage50.slow_mid)={vdd} v(xvdl.xstage50.fast_mid)={vdd} v(xvdl.xstage50.clk)=0 v(xvdl.xstage50.outp)={vdd} v(xvdl.xstage50.outm)={vdd} v(xvdl.xstage50.xhold.q)=0 v(xvdl.xstage50.xhold.qb)={vdd}
.nodeset v(xvdl.xstage51.slow_mid)={vdd} v(xvdl.xstage51.fast_mid)={vdd} v(xvdl.xstage51.clk)=0 v(xvdl.xstage51.outp)={vdd} v(xvdl.xstage51.outm)={vdd} v(xvdl.xstage51.xhold.q)=0 v(xvdl.xstage51.xhold.qb)={vdd}
.nodeset v(xvdl.xstage52.slow_mid)={vdd} v(xvdl.xstage52.fast_mid)={vdd} v(xvdl.xstage52.clk)=0 v(xvdl.xstage52.outp)={vdd} v(xvdl.xstage52.outm)={vdd} v(xvdl.xstage52.xhold.q)=0 v(xvdl.xstage52.xhold.qb)={vdd}
.nodeset v(xvdl.xstage53.slow_mid)={vdd} v(xvdl.xstage53.fast_mid)={vdd} v(xvdl.xstage53.clk)=0 v(xvdl.xstage53.outp)={vdd} v(xvdl.xstage53.outm)={vdd} v(xvdl.xstage53.xhold.q)=0 v(xvdl.xstage53.xhold.qb)={vdd}
.nodeset v(xvdl.xstage54.slow_mid)={vdd} v(xvdl.xstage54.fast_mid)={vdd} v(xvdl.xstage54.clk)=0 v(xvdl.xstage54.outp)={vdd} v(xvdl.xstage54.outm)={vdd} v(xvdl.xstage54.xhold.q)=0 v(xvdl.xstage54.xhold.qb)={vdd}
.nodeset v(xvdl.xstage55.slow_mid)={vdd} v(xvdl.xstage55.fast_mid)={vdd} v(xvdl.xstage55.clk)=0 v(xvdl.xstage55.outp)={vdd} v(xvdl.xstage55.outm)={vdd} v(xvdl.xstage55.xhold.q)=0 v(xvdl.xstage55.xhold.qb)={vdd}
.nodeset v(xvdl.xstage56.slow_mid)={vdd} v(xvdl.xstage56.fast_mid)={vdd} v(xvdl.xstage56.clk)=0 v(xvdl.xstage56.outp)={vdd} v(xvdl.xstage56.outm)={vdd} v(xvdl.xstage56.xhold.q)=0 v(xvdl.xstage56.xhold.qb)={vdd}
.nodeset v(xvdl.xstage57.slow_mid)={vdd} v(xvdl.xstage57.fast_mid)={vdd} v(xvdl.xstage57.clk)=0 v(xvdl.xstage57.outp)={vdd} v(xvdl.xstage57.outm)={vdd} v(xvdl.xstage57.xhold.q)=0 v(xvdl.xstage57.xhold.qb)={vdd}
.nodeset v(xvdl.xstage58.slow_mid)={vdd} v(xvdl.xstage58.fast_mid)={vdd} v(xvdl.xstage58.clk)=0 v(xvdl.xstage58.outp)={vdd} v(xvdl.xstage58.outm)={vdd} v(xvdl.xstage58.xhold.q)=0 v(xvdl.xstage58.xhold.qb)={vdd}
.nodeset v(xvdl.xstage59.slow_mid)={vdd} v(xvdl.xstage59.fast_mid)={vdd} v(xvdl.xstage59.clk)=0 v(xvdl.xstage59.outp)={vdd} v(xvdl.xstage59.outm)={vdd} v(xvdl.xstage59.xhold.q)=0 v(xvdl.xstage59.xhold.qb)={vdd}
.nodeset v(xvdl.xstage60.slow_mid)={vdd} v(xvdl.xstage60.fast_mid)={vdd} v(xvdl.xstage60.clk)=0 v(xvdl.xstage60.outp)={vdd} v(xvdl.xstage60.outm)={vdd} v(xvdl.xstage60.xhold.q)=0 v(xvdl.xstage60.xhold.qb)={vdd}
.nodeset v(xvdl.xstage61.slow_mid)={vdd} v(xvdl.xstage61.fast_mid)={vdd} v(xvdl.xstage61.clk)=0 v(xvdl.xstage61.outp)={vdd} v(xvdl.xstage61.outm)={vdd} v(xvdl.xstage61.xhold.q)=0 v(xvdl.xstage61.xhold.qb)={vdd}
.nodeset v(xvdl.xstage62.slow_mid)={vdd} v(xvdl.xstage62.fast_mid)={vdd} v(xvdl.xstage62.clk)=0 v(xvdl.xstage62.outp)={vdd} v(xvdl.xstage62.outm)={vdd} v(xvdl.xstage62.xhold.q)=0 v(xvdl.xstage62.xhold.qb)={vdd}
.nodeset v(xvdl.xstage63.slow_mid)={vdd} v(xvdl.xstage63.fast_mid)={vdd} v(xvdl.xstage63.clk)=0 v(xvdl.xstage63.outp)={vdd} v(xvdl.xstage63.outm)={vdd} v(xvdl.xstage63.xhold.q)=0 v(xvdl.xstage63.xhold.qb)={vdd}
.nodeset v(xvdl.xstage64.slow_mid)={vdd} v(xvdl.xstage64.fast_mid)={vdd} v(xvdl.xstage64.clk)=0 v(xvdl.xstage64.outp)={vdd} v(xvdl.xstage64.outm)={vdd} v(xvdl.xstage64.xhold.q)=0 v(xvdl.xstage64.xhold.qb)={vdd}
.nodeset v(xvdl.xfirst.slow_mid)={vdd} v(xvdl.xfirst.fast_mid)={vdd} v(xvdl.xfirst.clk)=0 v(xvdl.xfirst.outp)={vdd} v(xvdl.xfirst.outm)={vdd} v(xvdl.xfirst.xhold.q)=0 v(xvdl.xfirst.xhold.qb)={vdd}
.nodeset v(xvdl.xlast.slow_mid)={vdd} v(xvdl.xlast.fast_mid)={vdd} v(xvdl.xlast.clk)=0 v(xvdl.xlast.outp)={vdd} v(xvdl.xlast.outm)={vdd} v(xvdl.xlast.xhold.q)=0 v(xvdl.xlast.xhold.qb)={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(edge_ref) v(edge_conv)
save v(xvdl.slow1) v(xvdl.xstage1.slow_mid) v(xvdl.xstage1.clk) v(xvdl.slow2) v(xvdl.xstage2.slow_mid) v(xvdl.xstage2.clk)
save v(xvdl.slow3) v(xvdl.xstage3.slow_mid) v(xvdl.xstage3.clk) v(xvdl.slow4) v(xvdl.xstage4.slow_mid) v(xvdl.xstage4.clk)
save v(xvdl.slow5) v(xvdl.xstage5.slow_mid) v(xvdl.xstage5.clk) v(xvdl.slow6) v(xvdl.xstage6.slow_mid) v(xvdl.xstage6.clk)
save v(xvdl.slow7) v(xvdl.xstage7.slow_mid) v(xvdl.xstage7.clk) v(xvdl.slow8) v(xvdl.xstage8.slow_mid) v(xvdl.xstage8.clk)
save v(xvdl.slow9) v(xvdl.xstage9.slow_mid) v(xvdl.xstage9.clk) v(xvdl.slow10) v(xvdl.xstage10.slow_mid) v(xvdl.xstage10.clk)
save v(xvdl.slow11) v(xvdl.xstage11.slow_mid) v(xvdl.xstage11.clk) v(xvdl.slow12) v(xvdl.xstage12.slow_mid) v(xvdl.xstage12.clk)
save v(xvdl.slow13) v(xvdl.xstage13.slow_mid) v(xvdl.xstage13.clk) v(xvdl.slow14) v(xvdl.xstage14.slow_mid) v(xvdl.xstage14.clk)
save v(xvdl.slow15) v(xvdl.xstage15.slow_mid) v(xvdl.xstage15.clk) v(xvdl.slow16) v(xvdl.xstage16.slow_mid) v(xvdl.xstage16.clk)
save v(xvdl.slow17) v(xvdl.xstage17.slow_mid) v(xvdl.xstage17.clk) v(xvdl.slow18) v(xvdl.xstage18.slow_mid) v(xvdl.xstage18.clk)
save v(xvdl.slow19) v(xvdl.xstage19.slow_mid) v(xvdl.xstage19.clk) v(xvdl.slow20) v(xvdl.xstage20.slow_mid) v(xvdl.xstage20.clk)
save v(xvdl.slow21) v(xvdl.xstage21.slow_mid) v(xvdl.xstage21.clk) v(xvdl.slow22) v(xvdl.xstage22.slow_mid) v(xvdl.xstage22.clk)
save v(xvdl.slow23) v(xvdl.xstage23.slow_mid) v(xvdl.xstage23.clk) v(xvdl.slow24) v(xvdl.xstage24.slow_mid) v(xvdl.xstage24.clk)
save v(xvdl.slow25) v(xvdl.xstage25.slow_mid) v(xvdl.xstage25.clk) v(xvdl.slow26) v(xvdl.xstage26.slow_mid) v(xvdl.xstage26.clk)
save v(xvdl.slow27) v(xvdl.xstage27.slow_mid) v(xvdl.xstage27.clk) v(xvdl.slow28) v(xvdl.xstage28.slow_mid) v(xvdl.xstage28.clk)
save v(xvdl.slow29) v(xvdl.xstage29.slow_mid) v(xvdl.xstage29.clk) v(xvdl.slow30) v(xvdl.xstage30.slow_mid) v(xvdl.xstage30.clk)
save v(xvdl.slow31) v(xvdl.xstage31.slow_mid) v(xvdl.xstage31.clk) v(xvdl.slow32) v(xvdl.xstage32.slow_mid) v(xvdl.xstage32.clk)
save v(xvdl.slow33) v(xvdl.xstage33.slow_mid) v(xvdl.xstage33.clk) v(xvdl.slow34) v(xvdl.xstage34.slow_mid) v(xvdl.xstage34.clk)
save v(xvdl.slow35) v(xvdl.xstage35.slow_mid) v(xvdl.xstage35.clk) v(xvdl.slow36) v(xvdl.xstage36.slow_mid) v(xvdl.xstage36.clk)
save v(xvdl.slow37) v(xvdl.xstage37.slow_mid) v(xvdl.xstage37.clk) v(xvdl.slow38) v(xvdl.xstage38.slow_mid) v(xvdl.xstage38.clk)
save v(xvdl.slow39) v(xvdl.xstage39.slow_mid) v(xvdl.xstage39.clk) v(xvdl.slow40) v(xvdl.xstage40.slow_mid) v(xvdl.xstage40.clk)
save v(xvdl.slow41) v(xvdl.xstage41.slow_mid) v(xvdl.xstage41.clk) v(xvdl.slow42) v(xvdl.xstage42.slow_mid) v(xvdl.xstage42.clk)
save v(xvdl.slow43) v(xvdl.xstage43.slow_mid) v(xvdl.xstage43.clk) v(xvdl.slow44) v(xvdl.xstage44.slow_mid) v(xvdl.xstage44.clk)
save v(xvdl.slow45) v(xvdl.xstage45.slow_mid) v(xvdl.xstage45.clk) v(xvdl.slow46) v(xvdl.xstage46.slow_mid) v(xvdl.xstage46.clk)
save v(xvdl.slow47) v(xvdl.xstage47.slow_mid) v(xvdl.xstage47.clk) v(xvdl.slow48) v(xvdl.xstage48.slow_mid) v(xvdl.xstage48.clk)
save v(xvdl.slow49) v(xvdl.xstage49.slow_mid) v(xvdl.xstage49.clk) v(xvdl.slow50) v(xvdl.xstage50.slow_mid) v(xvdl.xstage50.clk)
save v(xvdl.slow51) v(xvdl.xstage51.slow_mid) v(xvdl.xstage51.clk) v(xvdl.slow52) v(xvdl.xstage52.slow_mid) v(xvdl.xstage52.clk)
save v(xvdl.slow53) v(xvdl.xstage53.slow_mid) v(xvdl.xstage53.clk) v(xvdl.slow54) v(xvdl.xstage54.slow_mid) v(xvdl.xstage54.clk)
save v(xvdl.slow55) v(xvdl.xstage55.slow_mid) v(xvdl.xstage55.clk) v(xvdl.slow56) v(xvdl.xstage56.slow_mid) v(xvdl.xstage56.clk)
save v(xvdl.slow57) v(xvdl.xstage57.slow_mid) v(xvdl.xstage57.clk) v(xvdl.slow58) v(xvdl.xstage58.slow_mid) v(xvdl.xstage58.clk)
save v(xvdl.slow59) v(xvdl.xstage59.slow_mid) v(xvdl.xstage59.clk) v(xvdl.slow60) v(xvdl.xstage60.slow_mid) v(xvdl.xstage60.clk)
save v(xvdl.slow61) v(xvdl.xstage61.slow_mid) v(xvdl.xstage61.clk) v(xvdl.slow62) v(xvdl.xstage62.slow_mid) v(xvdl.xstage62.clk)
save v(xvdl.slow63) v(xvdl.xstage63.slow_mid) v(xvdl.xstage63.clk) v(xvdl.slow64) v(xvdl.xstage64.slow_mid) v(xvdl.xstage64.clk)
save v(xvdl.xstage64.outp) v(xvdl.xstage64.outm)
tran 2p 20n 8.4n
wrdata vdl_edges.txt v(edge_ref) v(edge_conv) v(xvdl.slow1) v(xvdl.xstage1.slow_mid) v(xvdl.xstage1.clk) v(xvdl.slow2) v(xvdl.xstage2.slow_mid) v(xvdl.xstage2.clk) v(xvdl.slow3) v(xvdl.xstage3.slow_mid) v(xvdl.xstage3.clk) v(xvdl.slow4) v(xvdl.xstage4.slow_mid) v(xvdl.xstage4.clk) v(xvdl.slow5) v(xvdl.xstage5.slow_mid) v(xvdl.xstage5.clk) v(xvdl.slow6) v(xvdl.xstage6.slow_mid) v(xvdl.xstage6.clk) v(xvdl.slow7) v(xvdl.xstage7.slow_mid) v(xvdl.xstage7.clk) v(xvdl.slow8) v(xvdl.xstage8.slow_mid) v(xvdl.xstage8.clk) v(xvdl.slow9) v(xvdl.xstage9.slow_mid) v(xvdl.xstage9.clk) v(xvdl.slow10) v(xvdl.xstage10.slow_mid) v(xvdl.xstage10.clk) v(xvdl.slow11) v(xvdl.xstage11.slow_mid) v(xvdl.xstage11.clk) v(xvdl.slow12) v(xvdl.xstage12.slow_mid) v(xvdl.xstage12.clk) v(xvdl.slow13) v(xvdl.xstage13.slow_mid) v(xvdl.xstage13.clk) v(xvdl.slow14) v(xvdl.xstage14.slow_mid) v(xvdl.xstage14.clk) v(xvdl.slow15) v(xvdl.xstage15.slow_mid) v(xvdl.xstage15.clk) v(xvdl.slow16) v(xvdl.xstage16.slow_mid) v(xvdl.xstage16.clk) v(xvdl.slow17) v(xvdl.xstage17.slow_mid) v(xvdl.xstage17.clk) v(xvdl.slow18) v(xvdl.xstage18.slow_mid) v(xvdl.xstage18.clk) v(xvdl.slow19) v(xvdl.xstage19.slow_mid) v(xvdl.xstage19.clk) v(xvdl.slow20) v(xvdl.xstage20.slow_mid) v(xvdl.xstage20.clk) v(xvdl.slow21) v(xvdl.xstage21.slow_mid) v(xvdl.xstage21.clk) v(xvdl.slow22) v(xvdl.xstage22.slow_mid) v(xvdl.xstage22.clk) v(xvdl.slow23) v(xvdl.xstage23.slow_mid) v(xvdl.xstage23.clk) v(xvdl.slow24) v(xvdl.xstage24.slow_mid) v(xvdl.xstage24.clk) v(xvdl.slow25) v(xvdl.xstage25.slow_mid) v(xvdl.xstage25.clk) v(xvdl.slow26) v(xvdl.xstage26.slow_mid) v(xvdl.xstage26.clk) v(xvdl.slow27) v(xvdl.xstage27.slow_mid) v(xvdl.xstage27.clk) v(xvdl.slow28) v(xvdl.xstage28.slow_mid) v(xvdl.xstage28.clk) v(xvdl.slow29) v(xvdl.xstage29.slow_mid) v(xvdl.xstage29.clk) v(xvdl.slow30) v(xvdl.xstage30.slow_mid) v(xvdl.xstage30.clk) v(xvdl.slow31) v(xvdl.xstage31.slow_mid) v(xvdl.xstage31.clk) v(xvdl.slow32) v(xvdl.xstage32.slow_mid) v(xvdl.xstage32.clk) v(xvdl.slow33) v(xvdl.xstage33.slow_mid) v(xvdl.xstage33.clk) v(xvdl.slow34) v(xvdl.xstage34.slow_mid) v(xvdl.xstage34.clk) v(xvdl.slow35) v(xvdl.xstage35.slow_mid) v(xvdl.xstage35.clk) v(xvdl.slow36) v(xvdl.xstage36.slow_mid) v(xvdl.xstage36.clk) v(xvdl.slow37) v(xvdl.xstage37.slow_mid) v(xvdl.xstage37.clk) v(xvdl.slow38) v(xvdl.xstage38.slow_mid) v(xvdl.xstage38.clk) v(xvdl.slow39) v(xvdl.xstage39.slow_mid) v(xvdl.xstage39.clk) v(xvdl.slow40) v(xvdl.xstage40.slow_mid) v(xvdl.xstage40.clk) v(xvdl.slow41) v(xvdl.xstage41.slow_mid) v(xvdl.xstage41.clk) v(xvdl.slow42) v(xvdl.xstage42.slow_mid) v(xvdl.xstage42.clk) v(xvdl.slow43) v(xvdl.xstage43.slow_mid) v(xvdl.xstage43.clk) v(xvdl.slow44) v(xvdl.xstage44.slow_mid) v(xvdl.xstage44.clk) v(xvdl.slow45) v(xvdl.xstage45.slow_mid) v(xvdl.xstage45.clk) v(xvdl.slow46) v(xvdl.xstage46.slow_mid) v(xvdl.xstage46.clk) v(xvdl.slow47) v(xvdl.xstage47.slow_mid) v(xvdl.xstage47.clk) v(xvdl.slow48) v(xvdl.xstage48.slow_mid) v(xvdl.xstage48.clk) v(xvdl.slow49) v(xvdl.xstage49.slow_mid) v(xvdl.xstage49.clk) v(xvdl.slow50) v(xvdl.xstage50.slow_mid) v(xvdl.xstage50.clk) v(xvdl.slow51) v(xvdl.xstage51.slow_mid) v(xvdl.xstage51.clk) v(xvdl.slow52) v(xvdl.xstage52.slow_mid) v(xvdl.xstage52.clk) v(xvdl.slow53) v(xvdl.xstage53.slow_mid) v(xvdl.xstage53.clk) v(xvdl.slow54) v(xvdl.xstage54.slow_mid) v(xvdl.xstage54.clk) v(xvdl.slow55) v(xvdl.xstage55.slow_mid) v(xvdl.xstage55.clk) v(xvdl.slow56) v(xvdl.xstage56.slow_mid) v(xvdl.xstage56.clk) v(xvdl.slow57) v(xvdl.xstage57.slow_mid) v(xvdl.xstage57.clk) v(xvdl.slow58) v(xvdl.xstage58.slow_mid) v(xvdl.xstage58.clk) v(xvdl.slow59) v(xvdl.xstage59.slow_mid) v(xvdl.xstage59.clk) v(xvdl.slow60) v(xvdl.xstage60.slow_mid) v(xvdl.xstage60.clk) v(xvdl.slow61) v(xvdl.xstage61.slow_mid) v(xvdl.xstage61.clk) v(xvdl.slow62) v(xvdl.xstage62.slow_mid) v(xvdl.xstage62.clk) v(xvdl.slow63) v(xvdl.xstage63.slow_mid) v(xvdl.xstage63.clk) v(xvdl.slow64) v(xvdl.xstage64.slow_mid) v(xvdl.xstage64.clk) v(xvdl.xstage64.outp) v(xvdl.xstage64.outm)
.endc
.end
