Coptiq Vernier stage between its neighbours: delays, step, starving headroom, release, charge and leakage

.include ../cells/vdl_array.spice

* SUPPLIES
* The stage under test has its own rail source, so its charge per conversion is read alone.
vdd vdd 0 {vdd}
vstage stage_rail 0 {vdd}

* REFERENCE CURRENT
* 20 uA from a PMOS mirror on the bench's own supply
vrefsup refsup 0 1.2
iset refd 0 20u
xrefd refd refd refsup refsup sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefo iref refd refsup refsup sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* BIAS
* cline_n and cline_p stand for the starving gates of the other 63 stages.
vpd pdsrc 0 0
rpd pdsrc pd 1k
xbias iref pd vn vp vbn vbc vlift v0 vdd 0 bias
cline_n vn 0 15p
cline_p vp 0 1.5p

* EDGES AND RELEASE
* A release brings every cell to rest, then one conversion with the slow edge 100 ps ahead,
* held for 7 ns as the comparators hold theirs, and a second release of 350 ps, as clockgen
* gives at tt. relb comes from a driver scaled to the three stages it loads.
.subckt edge_driver in out vdd vss
xp1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn2 out mid vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends edge_driver
vrel_src rel_src 0 pwl(0 {vdd} 0.3n {vdd} 0.33n 0 7.8n 0 7.83n {vdd} 8.15n {vdd} 8.18n 0)
vref_src ref_src 0 pwl(0 0 0.67n 0 0.70n {vdd} 7.77n {vdd} 7.80n 0)
vconv_src conv_src 0 pwl(0 0 0.77n 0 0.80n {vdd} 7.77n {vdd} 7.80n 0)
rref ref_src ref_in 100
rconv conv_src conv_in 100
xdrive_ref ref_in edge_ref vdd 0 edge_driver
xdrive_conv conv_in edge_conv vdd 0 edge_driver
xreln relb rel_src 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrelp relb rel_src vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* STAGE AND NEIGHBOURS
xfront edge_ref edge_conv slow_in fast_in therm_front vn vp relb vdd vdd 0 vernier_stage
xdut slow_in fast_in slow_out fast_out therm vn vp relb stage_rail vdd 0 vernier_stage
xback slow_out fast_out slow_end fast_end therm_back vn vp relb vdd vdd 0 vernier_stage
ctherm therm 0 17f
ctherm_front therm_front 0 17f
ctherm_back therm_back 0 17f

* POWER-DOWN COPY
* A second stage sits behind its share of the array header (1/66) with pd high and the
* starving gates at their off rails, as the bias parks them.
vleak leak_supply 0 {vdd}
voff_n off_n 0 0
voff_p off_p 0 {vdd}
vpd_on pd_on 0 {vdd}
xshare leak_rail pd_on leak_supply leak_supply sg13_lv_pmos w=123.6u l=0.25u as=42p ad=42p ps=248u pd=248u
xshare_decouple leak_rail 0 cap_cmim w=7.4u l=7.4u $ its share of the virtual-rail decoupling, 82 fF
xasleep 0 0 leak_slow leak_fast leak_therm off_n off_p leak_rail leak_rail leak_supply 0 vernier_stage

.save v(slow_in) v(slow_out) v(fast_in) v(fast_out) v(therm) v(xdut.slow_mid) v(xdut.fast_mid) v(vn) v(vp)
.save v(xdut.xslow_a.foot) v(xdut.xfast_a.foot) i(vstage) i(vleak)
.save @n.xdut.xslow_a.xstarve.nsg13_lv_nmos[vdss] @n.xdut.xfast_a.xstarve.nsg13_lv_nmos[vdss]
.save @n.xdut.xslow_a.xstarve.nsg13_lv_nmos[ids] @n.xdut.xfast_a.xstarve.nsg13_lv_nmos[ids]
.tran 2p 8.5n

* DELAYS AND STEP
.meas tran t_slow_in when v(slow_in)='vdd/2' rise=1
.meas tran t_slow_out when v(slow_out)='vdd/2' rise=1
.meas tran t_fast_in when v(fast_in)='vdd/2' rise=1
.meas tran t_fast_out when v(fast_out)='vdd/2' rise=1
.meas tran slow_delay_ps param='(t_slow_out-t_slow_in)*1e12'
.meas tran fast_delay_ps param='(t_fast_out-t_fast_in)*1e12'
.meas tran delta_ps param='slow_delay_ps-fast_delay_ps'

* SUPPLY TERM
* The trip point is the starved node's level as the restoring inverter's output crosses vdd/2.
.meas tran trip_slow find v(xdut.slow_mid) when v(slow_out)='vdd/2' rise=1
.meas tran trip_fast find v(xdut.fast_mid) when v(fast_out)='vdd/2' rise=1
.meas tran supply_term_v param='vdd-(trip_slow+trip_fast)/2'

* STARVING CURRENT AND HEADROOM
* At the starved node's crossing of the trip point, against the 240 uA of six 40 uA replica fingers
.meas tran slow_ids find @n.xdut.xslow_a.xstarve.nsg13_lv_nmos[ids] when v(slow_out)='vdd/2' rise=1
.meas tran fast_ids find @n.xdut.xfast_a.xstarve.nsg13_lv_nmos[ids] when v(fast_out)='vdd/2' rise=1
.meas tran slow_current_error_pct param='(slow_ids/240e-6-1)*100'
.meas tran fast_current_error_pct param='(fast_ids/240e-6-1)*100'
.meas tran slow_vds find v(xdut.xslow_a.foot) when v(slow_out)='vdd/2' rise=1
.meas tran slow_vdsat find @n.xdut.xslow_a.xstarve.nsg13_lv_nmos[vdss] when v(slow_out)='vdd/2' rise=1
.meas tran fast_vds find v(xdut.xfast_a.foot) when v(fast_out)='vdd/2' rise=1
.meas tran fast_vdsat find @n.xdut.xfast_a.xstarve.nsg13_lv_nmos[vdss] when v(fast_out)='vdd/2' rise=1
.meas tran slow_starve_margin_mv param='(slow_vds-slow_vdsat)*1e3'
.meas tran fast_starve_margin_mv param='(fast_vds-fast_vdsat)*1e3'

* RELEASE
* Starved nodes against the rail and taps against ground as the release ends
.meas tran rest_slow find v(xdut.slow_mid) at=8.15n
.meas tran rest_fast find v(xdut.fast_mid) at=8.15n
.meas tran rest_tap find v(slow_out) at=8.4n
.meas tran release_rest_mv param='(vdd-min(rest_slow,rest_fast))*1e3'
.meas tran release_tap_mv param='rest_tap*1e3'

* CHARGE AND LEAKAGE
.meas tran stage_rail_charge integ i(vstage) from=0.4n to=8.5n
.meas tran stage_charge_fc param='-stage_rail_charge*1e15'
.meas tran leak_current avg i(vleak) from=1n to=3n
.meas tran stage_leak_na param='-leak_current*1e9'
.meas tran vn_v find v(vn) at=0.5n
.meas tran vp_v find v(vp) at=0.5n

.end
