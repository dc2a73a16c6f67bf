.subckt channel vin clk iref pd enc_clk
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32
+ therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47 therm48 therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60 therm61 therm62 therm63 therm64
+ vdd vss

* BIAS AND PHASES
xbias iref pd vn vp vbn vbc vlift v0 vdd vss bias
xclockgen clk pd trk trkb bot botb lift liftb dis en enc_clk rel vdd vss clockgen

* INPUT PATH
xsample_in vin top_in trk trkb bot botb lift liftb vlift vdd vss sampler
xdischarge_in top_in vbn vbc dis edge_conv vdd vss discharge
xcompare_in top_in en rel edge_conv vdd vss comparator

* REFERENCE PATH
xsample_ref v0 top_ref trk trkb bot botb lift liftb vlift vdd vss sampler
xdischarge_ref top_ref vbn vbc dis edge_ref vdd vss discharge
xcompare_ref top_ref en rel edge_ref vdd vss comparator

* DELAY LINE
xvdl edge_ref edge_conv vn vp rel pd
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32
+ therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47 therm48 therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60 therm61 therm62 therm63 therm64
+ vdd vss vdl_array
.ends channel
