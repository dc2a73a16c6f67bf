sampler bootstrap terminal voltages, track settling and held-sample history with the clock generator

vsup vdd 0 {vdd}
vgnd vss 0 0

* STIMULUS
* The 62.5 MHz input peaks at every other sampling instant, so the samples alternate between
* 0.8 V and 0.4 V. The held top is run down to about 0 V before each track phase.
* Starts in hold, where every bootstrap node is driven, so the operating point is defined.
vclk clk_source 0 pwl(0 0 0.5n 0 0.53n {vdd} 2n {vdd} 2.03n 0 6n 0 6.03n {vdd} 10n {vdd} 10.03n 0
+ 14n 0 14.03n {vdd} 18n {vdd} 18.03n 0 22n 0 22.03n {vdd} 26n {vdd} 26.03n 0
+ 30n 0 30.03n {vdd} 34n {vdd} 34.03n 0 38n 0 38.03n {vdd} 42n {vdd} 42.03n 0)
rclk clk_source clk 50
vpd pd 0 0
vin input_source 0 sin(0.6 0.2 62.5meg 0 0 43)
rin input_source in 50

* REFERENCE CURRENT
* 20 uA from a PMOS mirror on the bench's own supply
vrefsup refsup 0 1.2
iset refd 0 20u
xrefd refd refd refsup refsup sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefo iref refd refsup refsup sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* BIAS
* vlift and v0 come from one bias for each clock generator and its two samplers, as in a channel.
xbias iref pd vn vp vbn vbc vlift v0 vdd vss bias
xbias_low iref_low pd vn_low vp_low vbn_low vbc_low vlift_low v0_low vdd vss bias
xbias_high iref_high pd vn_high vp_high vbn_high vbc_high vlift_high v0_high vdd vss bias
xrefo_low iref_low refd refsup refsup sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefo_high iref_high refd refsup refsup sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* DEVICE UNDER TEST
xclock clk pd trk trkb bot botb lift liftb dis en enc_clk rel vdd vss clockgen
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

* HISTORY
* The swing input steps 0.5 ns into each track phase, so samples held at 10, 18, 26, 34 and
* 42 ns are 0.8 0.4 0.8 0.4 0.8 V. Each clock generator carries one swinging and one steady
* sampler, like the two samplers of a channel, and the held tops are compared between them.
vswing swing_source 0 pwl(0 0.4 6.5n 0.4 6.6n 0.8 14.5n 0.8 14.6n 0.4 22.5n 0.4 22.6n 0.8
+ 30.5n 0.8 30.6n 0.4 38.5n 0.4 38.6n 0.8)
rswing_low swing_source swing_low 50
rswing_high swing_source swing_high 50
vsteady_low steady_low_source 0 0.4
rsteady_low steady_low_source steady_low 50
vsteady_high steady_high_source 0 0.8
rsteady_high steady_high_source steady_high 50

xclock_low clk pd trk_low trkb_low bot_low botb_low lift_low liftb_low dis_low en_low enc_low rel_low vdd vss clockgen
xswing_low swing_low top_swing_low trk_low trkb_low bot_low botb_low lift_low liftb_low vlift_low vdd vss sampler
xsteady_low steady_low top_steady_low trk_low trkb_low bot_low botb_low lift_low liftb_low vlift_low vdd vss sampler
xclock_high clk pd trk_high trkb_high bot_high botb_high lift_high liftb_high dis_high en_high enc_high rel_high vdd vss clockgen
xswing_high swing_high top_swing_high trk_high trkb_high bot_high botb_high lift_high liftb_high vlift_high vdd vss sampler
xsteady_high steady_high top_steady_high trk_high trkb_high bot_high botb_high lift_high liftb_high vlift_high vdd vss sampler

xsink_swing_low top_swing_low dis_low vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink_steady_low top_steady_low dis_low vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink_swing_high top_swing_high dis_high vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink_steady_high top_steady_high dis_high vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
ctop_swing_low top_swing_low 0 14f
ctop_steady_low top_steady_low 0 14f
ctop_swing_high top_swing_high 0 14f
ctop_steady_high top_steady_high 0 14f
cdis_low dis_low 0 4f
cen_low en_low 0 4f
cenc_low enc_low 0 5f
cdis_high dis_high 0 4f
cen_high en_high 0 4f
cenc_high enc_high 0 5f

.tran 2p 42.6n
.save v(clk) v(in) v(input_source) v(top_input) v(bot) v(trk) v(trkb) v(xinput.gate) v(xinput.boost_top) v(xinput.boost_bot) v(xinput.pgate) v(xinput.gate_off)
.save v(lift_low) v(lift_high) v(top_swing_low) v(top_steady_low) v(top_swing_high) v(top_steady_high)

* TRACK SETTLING
* taken at the hold edge, ahead of the kick that the bot edge gives the plate
.meas tran settle_error find par('v(top_input)-v(input_source)') when v(clk)='vdd/2' fall=3
.meas tran track_settle_error_mv param='settle_error*1e3'
.meas tran sampled_input_v find v(input_source) when v(bot)='vdd/2' fall=3
.meas tran top_start_v find v(top_input) when v(trk)='vdd/2' rise=2

* HELD HISTORY
* Read once the top switch is open and before the lift switch conducts.
.meas tran swing_low_v find v(top_swing_low) when v(lift_low)='vdd/4' rise=1 td=33n
.meas tran steady_low_v find v(top_steady_low) when v(lift_low)='vdd/4' rise=1 td=33n
.meas tran swing_high_v find v(top_swing_high) when v(lift_high)='vdd/4' rise=1 td=41n
.meas tran steady_high_v find v(top_steady_high) when v(lift_high)='vdd/4' rise=1 td=41n
.meas tran history_low_mv param='(swing_low_v-steady_low_v)*1e3'
.meas tran history_high_mv param='(swing_high_v-steady_high_v)*1e3'
.meas tran held_history_mv param='max(abs(history_low_mv),abs(history_high_mv))'

* GATE DRIVE
.meas tran boost_vgs_min_v find par('v(xinput.gate)-v(in)') when v(bot)='vdd/2' fall=3
.meas tran boost_gate_max_v max v(xinput.gate) from=6n to=42n

* BOOTSTRAP TERMINAL VOLTAGES
* Gate, source and drain pairs of every bootstrap device, and the gate to well of each PMOS.
* The boosted gates of xmain and xinput reach vin plus the boost (about 1.9 V) against the
* p-substrate, but only while their channels are inverted. The inversion layer then sits at
* source and drain potential and screens the substrate, so the oxide sees the gate-source and
* gate-drain pairs below, and gate to substrate is printed on its own as boost_gate_max_v.
* Source and drain junctions to the well or substrate are diodes, not oxide, and are printed
* as boost_junction_max_v. The cascode's drain on gate sits in a p-well on gate_off, so that
* junction is the gate to gate_off pair above.
.meas tran hi_gate_in max par('v(xinput.gate)-v(in)') from=6n to=42n
.meas tran lo_gate_in min par('v(xinput.gate)-v(in)') from=6n to=42n
.meas tran hi_gate_top max par('v(xinput.gate)-v(top_input)') from=6n to=42n
.meas tran lo_gate_top min par('v(xinput.gate)-v(top_input)') from=6n to=42n
.meas tran hi_top_in max par('v(top_input)-v(in)') from=6n to=42n
.meas tran lo_top_in min par('v(top_input)-v(in)') from=6n to=42n
.meas tran hi_in_trkb max par('v(in)-v(trkb)') from=6n to=42n
.meas tran lo_in_trkb min par('v(in)-v(trkb)') from=6n to=42n
.meas tran hi_top_trkb max par('v(top_input)-v(trkb)') from=6n to=42n
.meas tran lo_top_trkb min par('v(top_input)-v(trkb)') from=6n to=42n
.meas tran hi_trkb_vdd max par('v(trkb)-v(vdd)') from=6n to=42n
.meas tran lo_trkb_vdd min par('v(trkb)-v(vdd)') from=6n to=42n
.meas tran hi_gate_vdd max par('v(xinput.gate)-v(vdd)') from=6n to=42n
.meas tran lo_gate_vdd min par('v(xinput.gate)-v(vdd)') from=6n to=42n
.meas tran hi_gate_btop max par('v(xinput.gate)-v(xinput.boost_top)') from=6n to=42n
.meas tran lo_gate_btop min par('v(xinput.gate)-v(xinput.boost_top)') from=6n to=42n
.meas tran hi_btop_vdd max par('v(xinput.boost_top)-v(vdd)') from=6n to=42n
.meas tran lo_btop_vdd min par('v(xinput.boost_top)-v(vdd)') from=6n to=42n
.meas tran hi_trkb_vss max par('v(trkb)') from=6n to=42n
.meas tran lo_trkb_vss min par('v(trkb)') from=6n to=42n
.meas tran hi_trkb_bbot max par('v(trkb)-v(xinput.boost_bot)') from=6n to=42n
.meas tran lo_trkb_bbot min par('v(trkb)-v(xinput.boost_bot)') from=6n to=42n
.meas tran hi_bbot_vss max par('v(xinput.boost_bot)') from=6n to=42n
.meas tran lo_bbot_vss min par('v(xinput.boost_bot)') from=6n to=42n
.meas tran hi_trk_goff max par('v(trk)-v(xinput.gate_off)') from=6n to=42n
.meas tran lo_trk_goff min par('v(trk)-v(xinput.gate_off)') from=6n to=42n
.meas tran hi_trk_vdd max par('v(trk)-v(vdd)') from=6n to=42n
.meas tran lo_trk_vdd min par('v(trk)-v(vdd)') from=6n to=42n
.meas tran hi_goff_vdd max par('v(xinput.gate_off)-v(vdd)') from=6n to=42n
.meas tran lo_goff_vdd min par('v(xinput.gate_off)-v(vdd)') from=6n to=42n
.meas tran hi_btop_pg max par('v(xinput.boost_top)-v(xinput.pgate)') from=6n to=42n
.meas tran lo_btop_pg min par('v(xinput.boost_top)-v(xinput.pgate)') from=6n to=42n
.meas tran hi_gate_pg max par('v(xinput.gate)-v(xinput.pgate)') from=6n to=42n
.meas tran lo_gate_pg min par('v(xinput.gate)-v(xinput.pgate)') from=6n to=42n
.meas tran hi_gate_bbot max par('v(xinput.gate)-v(xinput.boost_bot)') from=6n to=42n
.meas tran lo_gate_bbot min par('v(xinput.gate)-v(xinput.boost_bot)') from=6n to=42n
.meas tran hi_in_bbot max par('v(in)-v(xinput.boost_bot)') from=6n to=42n
.meas tran lo_in_bbot min par('v(in)-v(xinput.boost_bot)') from=6n to=42n
.meas tran hi_bbot_pg max par('v(xinput.boost_bot)-v(xinput.pgate)') from=6n to=42n
.meas tran lo_bbot_pg min par('v(xinput.boost_bot)-v(xinput.pgate)') from=6n to=42n
.meas tran hi_trk_bbot max par('v(trk)-v(xinput.boost_bot)') from=6n to=42n
.meas tran lo_trk_bbot min par('v(trk)-v(xinput.boost_bot)') from=6n to=42n
.meas tran hi_trk_pg max par('v(trk)-v(xinput.pgate)') from=6n to=42n
.meas tran lo_trk_pg min par('v(trk)-v(xinput.pgate)') from=6n to=42n
.meas tran hi_pg_vdd max par('v(xinput.pgate)-v(vdd)') from=6n to=42n
.meas tran lo_pg_vdd min par('v(xinput.pgate)-v(vdd)') from=6n to=42n
.meas tran hi_gate_goff max par('v(xinput.gate)-v(xinput.gate_off)') from=6n to=42n
.meas tran lo_gate_goff min par('v(xinput.gate)-v(xinput.gate_off)') from=6n to=42n
.meas tran hi_trkb_goff max par('v(trkb)-v(xinput.gate_off)') from=6n to=42n
.meas tran lo_trkb_goff min par('v(trkb)-v(xinput.gate_off)') from=6n to=42n
.meas tran hi_goff_vss max par('v(xinput.gate_off)') from=6n to=42n
.meas tran lo_goff_vss min par('v(xinput.gate_off)') from=6n to=42n
.meas tran vmax_gate_in param='max(hi_gate_in,-lo_gate_in)'
.meas tran vmax_gate_top param='max(vmax_gate_in,max(hi_gate_top,-lo_gate_top))'
.meas tran vmax_top_in param='max(vmax_gate_top,max(hi_top_in,-lo_top_in))'
.meas tran vmax_in_trkb param='max(vmax_top_in,max(hi_in_trkb,-lo_in_trkb))'
.meas tran vmax_top_trkb param='max(vmax_in_trkb,max(hi_top_trkb,-lo_top_trkb))'
.meas tran vmax_trkb_vdd param='max(vmax_top_trkb,max(hi_trkb_vdd,-lo_trkb_vdd))'
.meas tran vmax_gate_vdd param='max(vmax_trkb_vdd,max(hi_gate_vdd,-lo_gate_vdd))'
.meas tran vmax_gate_btop param='max(vmax_gate_vdd,max(hi_gate_btop,-lo_gate_btop))'
.meas tran vmax_btop_vdd param='max(vmax_gate_btop,max(hi_btop_vdd,-lo_btop_vdd))'
.meas tran vmax_trkb_vss param='max(vmax_btop_vdd,max(hi_trkb_vss,-lo_trkb_vss))'
.meas tran vmax_trkb_bbot param='max(vmax_trkb_vss,max(hi_trkb_bbot,-lo_trkb_bbot))'
.meas tran vmax_bbot_vss param='max(vmax_trkb_bbot,max(hi_bbot_vss,-lo_bbot_vss))'
.meas tran vmax_trk_goff param='max(vmax_bbot_vss,max(hi_trk_goff,-lo_trk_goff))'
.meas tran vmax_trk_vdd param='max(vmax_trk_goff,max(hi_trk_vdd,-lo_trk_vdd))'
.meas tran vmax_goff_vdd param='max(vmax_trk_vdd,max(hi_goff_vdd,-lo_goff_vdd))'
.meas tran vmax_btop_pg param='max(vmax_goff_vdd,max(hi_btop_pg,-lo_btop_pg))'
.meas tran vmax_gate_pg param='max(vmax_btop_pg,max(hi_gate_pg,-lo_gate_pg))'
.meas tran vmax_gate_bbot param='max(vmax_gate_pg,max(hi_gate_bbot,-lo_gate_bbot))'
.meas tran vmax_in_bbot param='max(vmax_gate_bbot,max(hi_in_bbot,-lo_in_bbot))'
.meas tran vmax_bbot_pg param='max(vmax_in_bbot,max(hi_bbot_pg,-lo_bbot_pg))'
.meas tran vmax_trk_bbot param='max(vmax_bbot_pg,max(hi_trk_bbot,-lo_trk_bbot))'
.meas tran vmax_trk_pg param='max(vmax_trk_bbot,max(hi_trk_pg,-lo_trk_pg))'
.meas tran vmax_pg_vdd param='max(vmax_trk_pg,max(hi_pg_vdd,-lo_pg_vdd))'
.meas tran vmax_gate_goff param='max(vmax_pg_vdd,max(hi_gate_goff,-lo_gate_goff))'
.meas tran vmax_trkb_goff param='max(vmax_gate_goff,max(hi_trkb_goff,-lo_trkb_goff))'
.meas tran vmax_goff_vss param='max(vmax_trkb_goff,max(hi_goff_vss,-lo_goff_vss))'
.meas tran boost_vmax_v param='vmax_goff_vss'

.meas tran hi_top_vss max par('v(top_input)') from=6n to=42n
.meas tran lo_top_vss min par('v(top_input)') from=6n to=42n
.meas tran hi_in_vss max par('v(in)') from=6n to=42n
.meas tran lo_in_vss min par('v(in)') from=6n to=42n
.meas tran hi_top_vdd max par('v(top_input)-v(vdd)') from=6n to=42n
.meas tran lo_top_vdd min par('v(top_input)-v(vdd)') from=6n to=42n
.meas tran hi_in_vdd max par('v(in)-v(vdd)') from=6n to=42n
.meas tran lo_in_vdd min par('v(in)-v(vdd)') from=6n to=42n
.meas tran hi_bbot_vdd max par('v(xinput.boost_bot)-v(vdd)') from=6n to=42n
.meas tran lo_bbot_vdd min par('v(xinput.boost_bot)-v(vdd)') from=6n to=42n
.meas tran hi_pg_vss max par('v(xinput.pgate)') from=6n to=42n
.meas tran lo_pg_vss min par('v(xinput.pgate)') from=6n to=42n
.meas tran junction_top_vss param='max(hi_top_vss,-lo_top_vss)'
.meas tran junction_in_vss param='max(junction_top_vss,max(hi_in_vss,-lo_in_vss))'
.meas tran junction_top_vdd param='max(junction_in_vss,max(hi_top_vdd,-lo_top_vdd))'
.meas tran junction_in_vdd param='max(junction_top_vdd,max(hi_in_vdd,-lo_in_vdd))'
.meas tran junction_bbot_vdd param='max(junction_in_vdd,max(hi_bbot_vdd,-lo_bbot_vdd))'
.meas tran junction_pg_vss param='max(junction_bbot_vdd,max(hi_pg_vss,-lo_pg_vss))'
.meas tran boost_junction_max_v param='junction_pg_vss'
.end
