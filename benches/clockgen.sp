clockgen phases and power with two samplers, two comparators and the enable loads

vsup vdd 0 {vdd}
vsupc vdd_clock 0 {vdd}
vsups vdd_sampler 0 {vdd}
vgnd vss 0 0

* STIMULUS
* Starts in hold, where every bootstrap node is driven, so the operating point is defined.
vclk clk_source 0 pwl(0 0 0.5n 0 0.53n {vdd} 2n {vdd} 2.03n 0 6n 0 6.03n {vdd} 10n {vdd} 10.03n 0 14n 0 14.03n {vdd} 18n {vdd} 18.03n 0 22n 0 22.03n {vdd} 26n {vdd} 26.03n 0)
rclk clk_source clk 50
vpd pd 0 0
vin input_source 0 0.6
rin input_source in 50

* REFERENCE CURRENT
* 20 uA from a PMOS mirror on the bench's own supply
vrefsup refsup 0 1.2
iset refd 0 20u
xrefd refd refd refsup refsup sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefo iref refd refsup refsup sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* BIAS
* vlift and v0 come from the bias as in a channel. The bias runs from vsup, so the power row
* still counts only clockgen and the samplers.
xbias iref pd vn vp vbn vbc vlift v0 vdd vss bias

* DEVICE UNDER TEST
xclock clk pd trk trkb bot botb lift liftb dis en enc_clk rel vdd_clock vss clockgen
xinput in top_input trk trkb bot botb lift liftb vlift vdd_sampler vss sampler
xreference v0 top_reference trk trkb bot botb lift liftb vlift vdd_sampler vss sampler

* TOP LOADS
* A single NMOS on dis stands in for each discharge, with the top load of a discharge and a comparator.
xsink_input top_input dis vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink_reference top_reference dis vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
ctop_input top_input 0 14f
ctop_reference top_reference 0 14f

* ENABLE LOADS
* input inverters of two discharges
xdis1n dis1 dis vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xdis1p dis1 dis vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xdis2n dis2 dis vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xdis2p dis2 dis vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u

* COMPARATORS
* Both load en and rel as in the channel. One top node sits below the trip point, as an
* under-range input does once lifted, so its latch sets as soon as en rises after rel.
* The other sits above it and must stay clear.
vunder top_under 0 0.2
vover top_over 0 0.9
xunder top_under en rel edge_under vdd vss comparator
xover top_over en rel edge_over vdd vss comparator
* each edge drives a discharge stop input and the first Vernier cell
xstop1n stop1 edge_under vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xstop1p stop1 edge_under vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xstop2n stop2 edge_over vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xstop2p stop2 edge_over vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
ccell_under edge_under 0 7f
ccell_over edge_over 0 7f
* encoder bridge input
cenc enc_clk 0 5f

* reltol 1e-3 and a 5 ps step agree with reltol 1e-4 and 2 ps within 1 ps and 0.1 uW,
* at half the CPU time. A 10 ps step moved enc_clk by 4 ps.
.option reltol=1e-3
.tran 5p 26.5n
.save v(clk) v(trk) v(trkb) v(bot) v(botb) v(lift) v(liftb) v(dis) v(en) v(enc_clk) v(rel) v(edge_under) v(edge_over) i(vsupc) i(vsups)

* HOLD EDGE SEQUENCE
.meas tran hold_edge find time when v(clk)='vdd/2' fall=3
.meas tran bot_fall find time when v(bot)='vdd/2' fall=3
.meas tran botb_rise find time when v(botb)='vdd/2' rise=3
.meas tran trk_fall find time when v(trk)='vdd/2' fall=3
.meas tran trkb_rise find time when v(trkb)='vdd/2' rise=3
.meas tran lift_rise find time when v(lift)='vdd/2' rise=3
.meas tran liftb_fall find time when v(liftb)='vdd/2' fall=3
.meas tran en_rise find time when v(en)='vdd/2' rise=3
.meas tran dis_rise find time when v(dis)='vdd/2' rise=3
.meas tran enc_rise find time when v(enc_clk)='vdd/2' rise=3
.meas tran t_bot_ps param='(bot_fall-hold_edge)*1e12'
.meas tran t_trk_ps param='(trk_fall-hold_edge)*1e12'
.meas tran t_lift_ps param='(lift_rise-hold_edge)*1e12'
.meas tran t_en_ps param='(en_rise-hold_edge)*1e12'
.meas tran t_dis_ps param='(dis_rise-hold_edge)*1e12'
.meas tran t_enc_clk_ps param='(enc_rise-hold_edge)*1e12'
.meas tran bot_to_trk_ps param='(trk_fall-bot_fall)*1e12'
.meas tran botb_skew_ps param='(botb_rise-bot_fall)*1e12'
.meas tran trkb_skew_ps param='(trkb_rise-trk_fall)*1e12'
.meas tran liftb_skew_ps param='(liftb_fall-lift_rise)*1e12'

* CAPTURE AND RELEASE
.meas tran rel_rise find time when v(rel)='vdd/2' rise=3
.meas tran rel_fall find time when v(rel)='vdd/2' fall=3
.meas tran under_clear find time when v(edge_under)='vdd/2' fall=1 td=18n
.meas tran under_set find time when v(edge_under)='vdd/2' rise=1 td=18n
.meas tran t_rel_rise_ps param='(rel_rise-hold_edge)*1e12'
.meas tran t_rel_fall_ps param='(rel_fall-hold_edge)*1e12'
.meas tran enc_clk_to_rel_ps param='(rel_rise-enc_rise)*1e12'
.meas tran rel_to_en_ps param='(en_rise-rel_rise)*1e12'
.meas tran rel_fall_to_en_ps param='(en_rise-rel_fall)*1e12'
.meas tran rel_to_underrange_clear_ps param='(under_clear-rel_rise)*1e12'
.meas tran rel_to_underrange_set_ps param='(under_set-rel_rise)*1e12'
.meas tran en_to_underrange_set_ps param='(under_set-en_rise)*1e12'
.meas tran idle_edge_max_v max v(edge_over) from=2n to=26n

* TRACK EDGE SEQUENCE
.meas tran track_edge find time when v(clk)='vdd/2' rise=3
.meas tran en_fall find time when v(en)='vdd/2' fall=3
.meas tran dis_fall find time when v(dis)='vdd/2' fall=3
.meas tran lift_fall find time when v(lift)='vdd/2' fall=3
.meas tran trk_rise find time when v(trk)='vdd/2' rise=3
.meas tran bot_rise find time when v(bot)='vdd/2' rise=3
.meas tran enc_fall find time when v(enc_clk)='vdd/2' fall=3
.meas tran r_en_ps param='(en_fall-track_edge)*1e12'
.meas tran r_dis_ps param='(dis_fall-track_edge)*1e12'
.meas tran r_lift_ps param='(lift_fall-track_edge)*1e12'
.meas tran r_trk_ps param='(trk_rise-track_edge)*1e12'
.meas tran r_bot_ps param='(bot_rise-track_edge)*1e12'
.meas tran r_enc_clk_ps param='(enc_fall-track_edge)*1e12'
.meas tran lift_to_bot_ps param='(bot_rise-lift_fall)*1e12'

* POWER
* clockgen supply and the sampler supply, which feeds the bootstrap
.meas tran clock_current avg i(vsupc) from=10n to=26n
.meas tran sampler_current avg i(vsups) from=10n to=26n
.meas tran clockgen_power_uw param='-(clock_current+sampler_current)*vdd*1e6'
.end
