sampler and clock driver terminal voltages over whole cycles, in the converter paths of a channel

vsup vdd 0 {vdd}
vgnd vss 0 0

* STIMULUS
* The 62.5 MHz input peaks at every other sampling instant, so the samples alternate between
* 0.8 V and 0.4 V. The run starts in hold, where every bootstrap node is driven, so the
* operating point is defined.
vclk clk_source 0 pwl(0 0 0.5n 0 0.53n {vdd} 2n {vdd} 2.03n 0 6n 0 6.03n {vdd} 10n {vdd} 10.03n 0
+ 14n 0 14.03n {vdd} 18n {vdd} 18.03n 0 22n 0 22.03n {vdd} 26n {vdd} 26.03n 0)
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

* DEVICE UNDER TEST
* The channel without its delay line
xbias iref pd vn vp vbn vbc vlift v0 vdd vss bias
xclock clk pd trk trkb bot botb lift liftb dis en enc_clk rel vdd vss clockgen
xinput in top_input trk trkb bot botb lift liftb vlift vdd vss sampler
xdischarge_input top_input vbn vbc dis edge_input vdd vss discharge
xcompare_input top_input en rel edge_input vdd vss comparator
xreference v0 top_reference trk trkb bot botb lift liftb vlift vdd vss sampler
xdischarge_reference top_reference vbn vbc dis edge_reference vdd vss discharge
xcompare_reference top_reference en rel edge_reference vdd vss comparator

* DELAY LINE LOADS
* first Vernier cell on each edge, the starving lines and the line's release input
cedge_input edge_input 0 7f
cedge_reference edge_reference 0 7f
cline_n vn 0 15p
cline_p vp 0 1.5p
crel rel 0 5f
cenc enc_clk 0 5f

* The post-processing reads every terminal of every sampler and clockgen device from these
* columns, and fails if one is missing.
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(vss) v(clk) v(pd) v(in) v(v0) v(vlift) v(top_input) v(top_reference)
save v(trk) v(trkb) v(bot) v(botb) v(lift) v(liftb) v(dis) v(en) v(enc_clk) v(rel)
save v(xinput.gate) v(xinput.boost_top) v(xinput.boost_bot) v(xinput.pgate) v(xinput.gate_off) v(xinput.plate)
save v(xreference.gate) v(xreference.boost_top) v(xreference.boost_bot) v(xreference.pgate) v(xreference.gate_off) v(xreference.plate)
save v(xclock.hold) v(xclock.gate_mid) v(xclock.bot_n) v(xclock.botl_mid) v(xclock.botl_top) v(xclock.botb_n)
save v(xclock.trk_d0) v(xclock.trkl_mid) v(xclock.trkl_top) v(xclock.trk_d1) v(xclock.trk_n) v(xclock.trk_pass)
save v(xclock.lift_n) v(xclock.liftl_mid) v(xclock.liftl_top) v(xclock.lift_pass) v(xclock.liftb_n)
save v(xclock.enl_top) v(xclock.enl_mid) v(xclock.dis_n) v(xclock.enc_top) v(xclock.rel_d1) v(xclock.dis_d1) v(xclock.dis_d2) v(xclock.rel_top)
* A 1 ps step moved no figure by more than 2 mV at twice the CPU time, and reltol 1e-3 saved
* nothing, because the 2 ps cap sets the step.
tran 2p 26.5n
wrdata stress.txt v(vdd) v(vss) v(clk) v(pd) v(in) v(v0) v(vlift) v(top_input) v(top_reference) v(trk) v(trkb) v(bot) v(botb) v(lift) v(liftb) v(dis) v(en) v(enc_clk) v(rel) v(xinput.gate) v(xinput.boost_top) v(xinput.boost_bot) v(xinput.pgate) v(xinput.gate_off) v(xinput.plate) v(xreference.gate) v(xreference.boost_top) v(xreference.boost_bot) v(xreference.pgate) v(xreference.gate_off) v(xreference.plate) v(xclock.hold) v(xclock.gate_mid) v(xclock.bot_n) v(xclock.botl_mid) v(xclock.botl_top) v(xclock.botb_n) v(xclock.trk_d0) v(xclock.trkl_mid) v(xclock.trkl_top) v(xclock.trk_d1) v(xclock.trk_n) v(xclock.trk_pass) v(xclock.lift_n) v(xclock.liftl_mid) v(xclock.liftl_top) v(xclock.lift_pass) v(xclock.liftb_n) v(xclock.enl_top) v(xclock.enl_mid) v(xclock.dis_n) v(xclock.enc_top) v(xclock.rel_d1) v(xclock.dis_d1) v(xclock.dis_d2) v(xclock.rel_top)
rusage all
.endc
.end
