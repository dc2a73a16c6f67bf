Coptiq Vernier stage between its neighbours: delays, step, starving headroom, charge and leakage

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
* cline_n stands for the starving gates of the other 63 stages on vn.
vpd pdsrc 0 0
rpd pdsrc pd 1k
xbias iref pd vn vp vbn vbc vlift v0 vdd 0 bias
cline_n vn 0 8p

* EDGE DRIVERS
* One conversion, slow edge 100 ps ahead, gives the delays, the return delay and the charge.
.subckt edge_driver in out vdd vss
xp1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn2 out mid vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends edge_driver
vref_src ref_src 0 pwl(0 0 0.67n 0 0.70n {vdd} 1.5n {vdd} 1.53n 0)
vconv_src conv_src 0 pwl(0 0 0.77n 0 0.80n {vdd} 1.6n {vdd} 1.63n 0)
rref ref_src ref_in 100
rconv conv_src conv_in 100
xdrive_ref ref_in edge_ref vdd 0 edge_driver
xdrive_conv conv_in edge_conv vdd 0 edge_driver

* STAGE AND NEIGHBOURS
xfront edge_ref edge_conv slow_in fast_in therm_front pd vn vp vdd vdd 0 vernier_stage
xdut slow_in fast_in slow_out fast_out therm pd vn vp stage_rail vdd 0 vernier_stage
xback slow_out fast_out slow_end fast_end therm_back pd vn vp vdd vdd 0 vernier_stage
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
xshare leak_rail pd_on leak_supply leak_supply sg13_lv_pmos w=30.9u l=0.25u as=10.5p ad=10.5p ps=62.5u pd=62.5u
xshare_decouple leak_rail 0 cap_cmim w=7.4u l=7.4u $ its share of the virtual-rail decoupling, 82 fF
xasleep 0 0 leak_slow leak_fast leak_therm pd_on off_n off_p leak_rail leak_supply 0 vernier_stage

.nodeset v(xdut.xarb.bit)=0 v(xfront.xarb.bit)=0 v(xback.xarb.bit)=0 v(xasleep.xarb.bit)=0

.save v(slow_in) v(slow_out) v(fast_in) v(fast_out) v(therm) v(xdut.slow_mid) v(xdut.fast_mid)
.save v(xdut.xslow_a.tail) v(xdut.xfast_a.tail) i(vstage) i(vleak)
.save @n.xdut.xslow_a.xstarve_n.nsg13_lv_nmos[vdss] @n.xdut.xfast_a.xstarve_n.nsg13_lv_nmos[vdss]
.tran 2p 3.2n

* DELAYS AND STEP
.meas tran t_slow_in when v(slow_in)='vdd/2' rise=1
.meas tran t_slow_out when v(slow_out)='vdd/2' rise=1
.meas tran t_fast_in when v(fast_in)='vdd/2' rise=1
.meas tran t_fast_out when v(fast_out)='vdd/2' rise=1
.meas tran slow_delay_ps param='(t_slow_out-t_slow_in)*1e12'
.meas tran fast_delay_ps param='(t_fast_out-t_fast_in)*1e12'
.meas tran delta_ps param='slow_delay_ps-fast_delay_ps'
.meas tran t_slow_back when v(slow_in)='vdd/2' fall=1
.meas tran t_slow_out_back when v(slow_out)='vdd/2' fall=1
.meas tran return_delay_ps param='(t_slow_out_back-t_slow_back)*1e12'

* STARVING HEADROOM
* Vds minus Vdsat of the starving NMOS when the loaded node crosses vdd/2
.meas tran slow_vds find v(xdut.xslow_a.tail) when v(xdut.slow_mid)='vdd/2' fall=1
.meas tran slow_vdsat find @n.xdut.xslow_a.xstarve_n.nsg13_lv_nmos[vdss] when v(xdut.slow_mid)='vdd/2' fall=1
.meas tran fast_vds find v(xdut.xfast_a.tail) when v(xdut.fast_mid)='vdd/2' fall=1
.meas tran fast_vdsat find @n.xdut.xfast_a.xstarve_n.nsg13_lv_nmos[vdss] when v(xdut.fast_mid)='vdd/2' fall=1
.meas tran slow_starve_margin_mv param='(slow_vds-slow_vdsat)*1e3'
.meas tran fast_starve_margin_mv param='(fast_vds-fast_vdsat)*1e3'

* CHARGE AND LEAKAGE
.meas tran stage_rail_charge integ i(vstage) from=0.2n to=3.0n
.meas tran stage_charge_fc param='-stage_rail_charge*1e15'
.meas tran leak_current avg i(vleak) from=1n to=3n
.meas tran stage_leak_na param='-leak_current*1e9'

.end
