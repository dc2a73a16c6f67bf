sampler bootstrap terminal voltages and track settling with the clock generator

vsup vdd 0 {vdd}
vgnd vss 0 0

* STIMULUS
* The 62.5 MHz input peaks at every other sampling instant, so the samples alternate between
* 0.8 V and 0.4 V. The held top is run down to about 0 V before each track phase.
* Starts in hold, where every bootstrap node is driven, so the operating point is defined.
vclk clk_source 0 pwl(0 0 0.5n 0 0.53n {vdd} 2n {vdd} 2.03n 0 6n 0 6.03n {vdd} 10n {vdd} 10.03n 0 14n 0 14.03n {vdd} 18n {vdd} 18.03n 0 22n 0 22.03n {vdd} 26n {vdd} 26.03n 0)
rclk clk_source clk 50
vpd pd 0 0
vin input_source 0 sin(0.6 0.2 62.5meg 0 0 43)
rin input_source in 50
vv0 v0_source 0 0.4
rv0 v0_source v0 2k
cv0 v0 0 3.75p
vlift vlift_source 0 0.2
rlift vlift_source vlift 20
clift vlift 0 2p

* DEVICE UNDER TEST
xclock clk pd trk trkb bot botb lift liftb dis en enc_clk vdd vss clockgen
xinput in top_input trk trkb bot botb lift liftb vlift vdd vss sampler
xreference v0 top_reference trk trkb bot botb lift liftb vlift vdd vss sampler

* LOADS
* A single NMOS on dis stands in for each discharge and pulls the top to vss.
xsink_input top_input dis vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink_reference top_reference dis vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
ctop_input top_input 0 14f
ctop_reference top_reference 0 14f
cdis dis 0 4f
cen en 0 4f
cenc enc_clk 0 5f

.tran 2p 26.5n
.save v(clk) v(in) v(input_source) v(top_input) v(bot) v(trk) v(trkb) v(xinput.gate) v(xinput.boost_top) v(xinput.boost_bot) v(xinput.pgate) v(xinput.gate_off)

* TRACK SETTLING
* taken at the hold edge, ahead of the kick that the bot edge gives the plate
.meas tran settle_error find par('v(top_input)-v(input_source)') when v(clk)='vdd/2' fall=3
.meas tran track_settle_error_mv param='settle_error*1e3'
.meas tran sampled_input_v find v(input_source) when v(bot)='vdd/2' fall=3
.meas tran top_start_v find v(top_input) when v(trk)='vdd/2' rise=2

* GATE DRIVE
.meas tran boost_vgs_min_v find par('v(xinput.gate)-v(in)') when v(bot)='vdd/2' fall=3
.meas tran boost_gate_max_v max v(xinput.gate) from=6n to=26n

* BOOTSTRAP TERMINAL VOLTAGES
* gate, drain, source and well pairs of every device in the bootstrap path; the substrate
* side of the NMOS devices is reported as boost_gate_max_v
.meas tran hi_gate_top max par('v(xinput.gate)-v(top_input)') from=6n to=26n
.meas tran lo_gate_top min par('v(xinput.gate)-v(top_input)') from=6n to=26n
.meas tran hi_gate_in max par('v(xinput.gate)-v(in)') from=6n to=26n
.meas tran lo_gate_in min par('v(xinput.gate)-v(in)') from=6n to=26n
.meas tran hi_top_in max par('v(top_input)-v(in)') from=6n to=26n
.meas tran lo_top_in min par('v(top_input)-v(in)') from=6n to=26n
.meas tran hi_trkb_top max par('v(trkb)-v(top_input)') from=6n to=26n
.meas tran lo_trkb_top min par('v(trkb)-v(top_input)') from=6n to=26n
.meas tran hi_trkb_in max par('v(trkb)-v(in)') from=6n to=26n
.meas tran lo_trkb_in min par('v(trkb)-v(in)') from=6n to=26n
.meas tran hi_vdd_top max par('v(vdd)-v(top_input)') from=6n to=26n
.meas tran lo_vdd_top min par('v(vdd)-v(top_input)') from=6n to=26n
.meas tran hi_vdd_in max par('v(vdd)-v(in)') from=6n to=26n
.meas tran lo_vdd_in min par('v(vdd)-v(in)') from=6n to=26n
.meas tran hi_vdd_trkb max par('v(vdd)-v(trkb)') from=6n to=26n
.meas tran lo_vdd_trkb min par('v(vdd)-v(trkb)') from=6n to=26n
.meas tran hi_gate_btop max par('v(xinput.gate)-v(xinput.boost_top)') from=6n to=26n
.meas tran lo_gate_btop min par('v(xinput.gate)-v(xinput.boost_top)') from=6n to=26n
.meas tran hi_gate_vdd max par('v(xinput.gate)-v(vdd)') from=6n to=26n
.meas tran lo_gate_vdd min par('v(xinput.gate)-v(vdd)') from=6n to=26n
.meas tran hi_btop_vdd max par('v(xinput.boost_top)-v(vdd)') from=6n to=26n
.meas tran lo_btop_vdd min par('v(xinput.boost_top)-v(vdd)') from=6n to=26n
.meas tran hi_trk_vdd max par('v(trk)-v(vdd)') from=6n to=26n
.meas tran lo_trk_vdd min par('v(trk)-v(vdd)') from=6n to=26n
.meas tran hi_trk_goff max par('v(trk)-v(xinput.gate_off)') from=6n to=26n
.meas tran lo_trk_goff min par('v(trk)-v(xinput.gate_off)') from=6n to=26n
.meas tran hi_trkb_bbot max par('v(trkb)-v(xinput.boost_bot)') from=6n to=26n
.meas tran lo_trkb_bbot min par('v(trkb)-v(xinput.boost_bot)') from=6n to=26n
.meas tran hi_trkb_vss max par('v(trkb)') from=6n to=26n
.meas tran lo_trkb_vss min par('v(trkb)') from=6n to=26n
.meas tran hi_bbot_vss max par('v(xinput.boost_bot)') from=6n to=26n
.meas tran lo_bbot_vss min par('v(xinput.boost_bot)') from=6n to=26n
.meas tran hi_pg_gate max par('v(xinput.pgate)-v(xinput.gate)') from=6n to=26n
.meas tran lo_pg_gate min par('v(xinput.pgate)-v(xinput.gate)') from=6n to=26n
.meas tran hi_pg_btop max par('v(xinput.pgate)-v(xinput.boost_top)') from=6n to=26n
.meas tran lo_pg_btop min par('v(xinput.pgate)-v(xinput.boost_top)') from=6n to=26n
.meas tran hi_gate_bbot max par('v(xinput.gate)-v(xinput.boost_bot)') from=6n to=26n
.meas tran lo_gate_bbot min par('v(xinput.gate)-v(xinput.boost_bot)') from=6n to=26n
.meas tran hi_in_bbot max par('v(in)-v(xinput.boost_bot)') from=6n to=26n
.meas tran lo_in_bbot min par('v(in)-v(xinput.boost_bot)') from=6n to=26n
.meas tran hi_vdd_bbot max par('v(vdd)-v(xinput.boost_bot)') from=6n to=26n
.meas tran lo_vdd_bbot min par('v(vdd)-v(xinput.boost_bot)') from=6n to=26n
.meas tran hi_pg_bbot max par('v(xinput.pgate)-v(xinput.boost_bot)') from=6n to=26n
.meas tran lo_pg_bbot min par('v(xinput.pgate)-v(xinput.boost_bot)') from=6n to=26n
.meas tran hi_trk_pg max par('v(trk)-v(xinput.pgate)') from=6n to=26n
.meas tran lo_trk_pg min par('v(trk)-v(xinput.pgate)') from=6n to=26n
.meas tran hi_trk_bbot max par('v(trk)-v(xinput.boost_bot)') from=6n to=26n
.meas tran lo_trk_bbot min par('v(trk)-v(xinput.boost_bot)') from=6n to=26n
.meas tran hi_pg_vdd max par('v(xinput.pgate)-v(vdd)') from=6n to=26n
.meas tran lo_pg_vdd min par('v(xinput.pgate)-v(vdd)') from=6n to=26n
.meas tran hi_vdd_goff max par('v(vdd)-v(xinput.gate_off)') from=6n to=26n
.meas tran lo_vdd_goff min par('v(vdd)-v(xinput.gate_off)') from=6n to=26n
.meas tran hi_gate_goff max par('v(xinput.gate)-v(xinput.gate_off)') from=6n to=26n
.meas tran lo_gate_goff min par('v(xinput.gate)-v(xinput.gate_off)') from=6n to=26n
.meas tran hi_trkb_goff max par('v(trkb)-v(xinput.gate_off)') from=6n to=26n
.meas tran lo_trkb_goff min par('v(trkb)-v(xinput.gate_off)') from=6n to=26n
.meas tran hi_goff_vss max par('v(xinput.gate_off)') from=6n to=26n
.meas tran lo_goff_vss min par('v(xinput.gate_off)') from=6n to=26n
.meas tran stress0 param='max(hi_gate_top,-lo_gate_top)'
.meas tran stress1 param='max(stress0,max(hi_gate_in,-lo_gate_in))'
.meas tran stress2 param='max(stress1,max(hi_top_in,-lo_top_in))'
.meas tran stress3 param='max(stress2,max(hi_trkb_top,-lo_trkb_top))'
.meas tran stress4 param='max(stress3,max(hi_trkb_in,-lo_trkb_in))'
.meas tran stress5 param='max(stress4,max(hi_vdd_top,-lo_vdd_top))'
.meas tran stress6 param='max(stress5,max(hi_vdd_in,-lo_vdd_in))'
.meas tran stress7 param='max(stress6,max(hi_vdd_trkb,-lo_vdd_trkb))'
.meas tran stress8 param='max(stress7,max(hi_gate_btop,-lo_gate_btop))'
.meas tran stress9 param='max(stress8,max(hi_gate_vdd,-lo_gate_vdd))'
.meas tran stress10 param='max(stress9,max(hi_btop_vdd,-lo_btop_vdd))'
.meas tran stress11 param='max(stress10,max(hi_trk_vdd,-lo_trk_vdd))'
.meas tran stress12 param='max(stress11,max(hi_trk_goff,-lo_trk_goff))'
.meas tran stress13 param='max(stress12,max(hi_trkb_bbot,-lo_trkb_bbot))'
.meas tran stress14 param='max(stress13,max(hi_trkb_vss,-lo_trkb_vss))'
.meas tran stress15 param='max(stress14,max(hi_bbot_vss,-lo_bbot_vss))'
.meas tran stress16 param='max(stress15,max(hi_pg_gate,-lo_pg_gate))'
.meas tran stress17 param='max(stress16,max(hi_pg_btop,-lo_pg_btop))'
.meas tran stress18 param='max(stress17,max(hi_gate_bbot,-lo_gate_bbot))'
.meas tran stress19 param='max(stress18,max(hi_in_bbot,-lo_in_bbot))'
.meas tran stress20 param='max(stress19,max(hi_vdd_bbot,-lo_vdd_bbot))'
.meas tran stress21 param='max(stress20,max(hi_pg_bbot,-lo_pg_bbot))'
.meas tran stress22 param='max(stress21,max(hi_trk_pg,-lo_trk_pg))'
.meas tran stress23 param='max(stress22,max(hi_trk_bbot,-lo_trk_bbot))'
.meas tran stress24 param='max(stress23,max(hi_pg_vdd,-lo_pg_vdd))'
.meas tran stress25 param='max(stress24,max(hi_vdd_goff,-lo_vdd_goff))'
.meas tran stress26 param='max(stress25,max(hi_gate_goff,-lo_gate_goff))'
.meas tran stress27 param='max(stress26,max(hi_trkb_goff,-lo_trkb_goff))'
.meas tran stress28 param='max(stress27,max(hi_goff_vss,-lo_goff_vss))'
.meas tran boost_vmax_v param='stress28'
.end
