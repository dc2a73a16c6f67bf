sampler on-resistance in track and top-node parasitics in hold

* SOLVER
* reltol 1e-3 and a 10 ps step agree with reltol 1e-4 and 2 ps within 0.2 ohm and 0.01 fF,
* at a quarter of the CPU time.
.option reltol=1e-3

vsup vdd 0 {vdd}
vgnd vss 0 0

* PHASES
* Starts in hold, where every bootstrap node is driven, so the operating point is defined.
vclk clk_source 0 pwl(0 0 0.5n 0 0.53n {vdd} 2n {vdd} 2.03n 0 6n 0 6.03n {vdd} 10n {vdd} 10.03n 0 14n 0 14.03n {vdd} 18n {vdd} 18.03n 0 22n 0 22.03n {vdd} 26n {vdd} 26.03n 0)
rclk clk_source clk 50
vpd pd 0 0
xclock clk pd trk trkb bot botb lift liftb dis en enc_clk rel vdd vss clockgen
cenc enc_clk 0 5f
cdis dis 0 4f
cen en 0 4f

* REFERENCE CURRENT
* 20 uA from a PMOS mirror on the bench's own supply
vrefsup refsup 0 1.2
iset refd 0 20u
xrefd refd refd refsup refsup sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefo iref refd refsup refsup sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* LIFT LEVEL
xbias iref pd vn vp vbn vbc vlift v0 vdd vss bias

* ON-RESISTANCE
* A 20 uA step is drawn from each top late in the second track phase; the resistance is
* the step in the in-to-top drop over the step in current.
vin4 source4 0 0.4
rin4 source4 in4 50
vin6 source6 0 0.6
rin6 source6 in6 50
vin8 source8 0 0.8
rin8 source8 in8 50
x4 in4 top4 trk trkb bot botb lift liftb vlift vdd vss sampler
x6 in6 top6 trk trkb bot botb lift liftb vlift vdd vss sampler
x8 in8 top8 trk trkb bot botb lift liftb vlift vdd vss sampler
iprobe4 top4 0 pwl(0 0 9n 0 9.03n 20u)
iprobe6 top6 0 pwl(0 0 9n 0 9.03n 20u)
iprobe8 top8 0 pwl(0 0 9n 0 9.03n 20u)

* TOP PARASITICS
* The held top is ramped down by 131 uA, like the discharge, and compared with a bare
* 200 fF capacitor ramped by the same current.
vinp sourcep 0 0.8
rinp sourcep inp 50
xp inp topp trk trkb bot botb lift liftb vlift vdd vss sampler
isinkp topp 0 pwl(0 0 10.6n 0 10.63n 131u)
xcref topref 0 cap_cmim w=11.5u l=11.5u
rref topref refsource 100meg
vref refsource 0 1.0
isinkr topref 0 pwl(0 0 10.6n 0 10.63n 131u)

* The run starts from an operating point, so the bias and vlift are settled from the start.
.tran 10p 12n
.save v(in4) v(top4) v(in6) v(top6) v(in8) v(top8) v(topp) v(topref)

.meas tran drop4_0 find par('v(in4)-v(top4)') at=8.95n
.meas tran drop4_1 find par('v(in4)-v(top4)') at=9.9n
.meas tran drop6_0 find par('v(in6)-v(top6)') at=8.95n
.meas tran drop6_1 find par('v(in6)-v(top6)') at=9.9n
.meas tran drop8_0 find par('v(in8)-v(top8)') at=8.95n
.meas tran drop8_1 find par('v(in8)-v(top8)') at=9.9n
.meas tran ron_0p4_ohm param='(drop4_1-drop4_0)/20u'
.meas tran ron_0p6_ohm param='(drop6_1-drop6_0)/20u'
.meas tran ron_0p8_ohm param='(drop8_1-drop8_0)/20u'
.meas tran ron_max_ohm param='max(ron_0p4_ohm,max(ron_0p6_ohm,ron_0p8_ohm))'

.meas tran top_early find v(topp) at=10.8n
.meas tran top_late find v(topp) at=11.3n
.meas tran ref_early find v(topref) at=10.8n
.meas tran ref_late find v(topref) at=11.3n
.meas tran top_total_ff param='131u*0.5n/(top_early-top_late)*1e15'
.meas tran cs_ff param='131u*0.5n/(ref_early-ref_late)*1e15'
.meas tran top_parasitic_ff param='top_total_ff-cs_ff'
.end
