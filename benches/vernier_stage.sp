Coptiq Vernier stage between its neighbours: delays, step, arbiter offset, starving headroom, charge and leakage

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
* The first conversion (slow edge 100 ps ahead) gives the delays and the charge. The second
* (fast edge 150 ps ahead) clears the bit, because the flip point moves with the previous
* decision. Then 31 conversions step the input difference up by 0.5 ps across the
* threshold of the stage under test, and the count of ones gives the flip point.
* The grid is centred on the typical flip point, so at the other corners the figure can
* clip at an end. It sits 0.25 ps off the half-picosecond grid because a step at exactly
* -91.0 ps stopped the transient with a time step too small at ss_cold and ff_hot.
.subckt edge_driver in out vdd vss
xp1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn2 out mid vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends edge_driver
vref_src ref_src 0 pwl(
+ 0 0 0.67n 0 0.70n {vdd} 1.5n {vdd} 1.53n 0 3.1800n 0 3.2100n {vdd} 4.0100n {vdd}
+ 4.0400n 0 4.7800n 0 4.8100n {vdd} 5.6100n {vdd} 5.6400n 0 6.3800n 0 6.4100n {vdd} 7.2100n {vdd}
+ 7.2400n 0 7.9800n 0 8.0100n {vdd} 8.8100n {vdd} 8.8400n 0 9.5800n 0 9.6100n {vdd} 10.4100n {vdd}
+ 10.4400n 0 11.1800n 0 11.2100n {vdd} 12.0100n {vdd} 12.0400n 0 12.7800n 0 12.8100n {vdd} 13.6100n {vdd}
+ 13.6400n 0 14.3800n 0 14.4100n {vdd} 15.2100n {vdd} 15.2400n 0 15.9800n 0 16.0100n {vdd} 16.8100n {vdd}
+ 16.8400n 0 17.5800n 0 17.6100n {vdd} 18.4100n {vdd} 18.4400n 0 19.1800n 0 19.2100n {vdd} 20.0100n {vdd}
+ 20.0400n 0 20.7800n 0 20.8100n {vdd} 21.6100n {vdd} 21.6400n 0 22.3800n 0 22.4100n {vdd} 23.2100n {vdd}
+ 23.2400n 0 23.9800n 0 24.0100n {vdd} 24.8100n {vdd} 24.8400n 0 25.5800n 0 25.6100n {vdd} 26.4100n {vdd}
+ 26.4400n 0 27.1800n 0 27.2100n {vdd} 28.0100n {vdd} 28.0400n 0 28.7800n 0 28.8100n {vdd} 29.6100n {vdd}
+ 29.6400n 0 30.3800n 0 30.4100n {vdd} 31.2100n {vdd} 31.2400n 0 31.9800n 0 32.0100n {vdd} 32.8100n {vdd}
+ 32.8400n 0 33.5800n 0 33.6100n {vdd} 34.4100n {vdd} 34.4400n 0 35.1800n 0 35.2100n {vdd} 36.0100n {vdd}
+ 36.0400n 0 36.7800n 0 36.8100n {vdd} 37.6100n {vdd} 37.6400n 0 38.3800n 0 38.4100n {vdd} 39.2100n {vdd}
+ 39.2400n 0 39.9800n 0 40.0100n {vdd} 40.8100n {vdd} 40.8400n 0 41.5800n 0 41.6100n {vdd} 42.4100n {vdd}
+ 42.4400n 0 43.1800n 0 43.2100n {vdd} 44.0100n {vdd} 44.0400n 0 44.7800n 0 44.8100n {vdd} 45.6100n {vdd}
+ 45.6400n 0 46.3800n 0 46.4100n {vdd} 47.2100n {vdd} 47.2400n 0 47.9800n 0 48.0100n {vdd} 48.8100n {vdd}
+ 48.8400n 0 49.5800n 0 49.6100n {vdd} 50.4100n {vdd} 50.4400n 0 51.1800n 0 51.2100n {vdd} 52.0100n {vdd}
+ 52.0400n 0 52.7800n 0 52.8100n {vdd} 53.6100n {vdd} 53.6400n 0
+ )
vconv_src conv_src 0 pwl(
+ 0 0 0.77n 0 0.80n {vdd} 1.6n {vdd} 1.63n 0 3.03000n 0 3.06000n {vdd} 3.86000n {vdd}
+ 3.89000n 0 4.68425n 0 4.71425n {vdd} 5.51425n {vdd} 5.54425n 0 6.28475n 0 6.31475n {vdd} 7.11475n {vdd}
+ 7.14475n 0 7.88525n 0 7.91525n {vdd} 8.71525n {vdd} 8.74525n 0 9.48575n 0 9.51575n {vdd} 10.31575n {vdd}
+ 10.34575n 0 11.08625n 0 11.11625n {vdd} 11.91625n {vdd} 11.94625n 0 12.68675n 0 12.71675n {vdd} 13.51675n {vdd}
+ 13.54675n 0 14.28725n 0 14.31725n {vdd} 15.11725n {vdd} 15.14725n 0 15.88775n 0 15.91775n {vdd} 16.71775n {vdd}
+ 16.74775n 0 17.48825n 0 17.51825n {vdd} 18.31825n {vdd} 18.34825n 0 19.08875n 0 19.11875n {vdd} 19.91875n {vdd}
+ 19.94875n 0 20.68925n 0 20.71925n {vdd} 21.51925n {vdd} 21.54925n 0 22.28975n 0 22.31975n {vdd} 23.11975n {vdd}
+ 23.14975n 0 23.89025n 0 23.92025n {vdd} 24.72025n {vdd} 24.75025n 0 25.49075n 0 25.52075n {vdd} 26.32075n {vdd}
+ 26.35075n 0 27.09125n 0 27.12125n {vdd} 27.92125n {vdd} 27.95125n 0 28.69175n 0 28.72175n {vdd} 29.52175n {vdd}
+ 29.55175n 0 30.29225n 0 30.32225n {vdd} 31.12225n {vdd} 31.15225n 0 31.89275n 0 31.92275n {vdd} 32.72275n {vdd}
+ 32.75275n 0 33.49325n 0 33.52325n {vdd} 34.32325n {vdd} 34.35325n 0 35.09375n 0 35.12375n {vdd} 35.92375n {vdd}
+ 35.95375n 0 36.69425n 0 36.72425n {vdd} 37.52425n {vdd} 37.55425n 0 38.29475n 0 38.32475n {vdd} 39.12475n {vdd}
+ 39.15475n 0 39.89525n 0 39.92525n {vdd} 40.72525n {vdd} 40.75525n 0 41.49575n 0 41.52575n {vdd} 42.32575n {vdd}
+ 42.35575n 0 43.09625n 0 43.12625n {vdd} 43.92625n {vdd} 43.95625n 0 44.69675n 0 44.72675n {vdd} 45.52675n {vdd}
+ 45.55675n 0 46.29725n 0 46.32725n {vdd} 47.12725n {vdd} 47.15725n 0 47.89775n 0 47.92775n {vdd} 48.72775n {vdd}
+ 48.75775n 0 49.49825n 0 49.52825n {vdd} 50.32825n {vdd} 50.35825n 0 51.09875n 0 51.12875n {vdd} 51.92875n {vdd}
+ 51.95875n 0 52.69925n 0 52.72925n {vdd} 53.52925n {vdd} 53.55925n 0
+ )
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
xshare leak_rail pd_on leak_supply leak_supply sg13_lv_pmos w=2.58u l=0.25u as=0.88p ad=0.88p ps=5.84u pd=5.84u
xshare_decouple leak_rail 0 cap_cmim w=7.4u l=7.4u $ its share of the virtual-rail decoupling, 82 fF
xasleep 0 0 leak_slow leak_fast leak_therm pd_on off_n off_p leak_rail leak_supply 0 vernier_stage

.nodeset v(xdut.xhold.q)=0 v(xfront.xhold.q)=0 v(xback.xhold.q)=0 v(xasleep.xhold.q)=0

.save v(slow_in) v(slow_out) v(fast_in) v(fast_out) v(therm) v(xdut.slow_mid) v(xdut.fast_mid) v(xdut.clk)
.save v(xdut.xslow_a.tail) v(xdut.xfast_a.tail) i(vstage) i(vleak)
.save @n.xdut.xslow_a.xstarve_n.nsg13_lv_nmos[vdss] @n.xdut.xfast_a.xstarve_n.nsg13_lv_nmos[vdss]
.tran 2p 54.96n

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

* ARBITER OFFSET
* The arrival threshold is the input difference at which the slow crossing (slow_out equal
* to slow_mid) would meet the arbiter clock at vdd/2. The offset is the flip point found by
* the sweep less that threshold.
.meas tran t_cross when v(slow_out)=v(xdut.slow_mid) cross=1
.meas tran t_clock when v(xdut.clk)='vdd/2' rise=1
.meas tran arrival_threshold_ps param='100-(t_clock-t_cross)*1e12'
.meas tran therm_mean avg v(therm) from=5.26n to=54.86n
.meas tran flip_ps param='-80.750-0.5*(therm_mean/vdd*31-0.5)'
.meas tran ones param='therm_mean/vdd*31'
.meas tran arbiter_offset_ps param='flip_ps-arrival_threshold_ps'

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
