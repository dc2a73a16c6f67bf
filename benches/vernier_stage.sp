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
.subckt edge_driver in out vdd vss
xp1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn2 out mid vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends edge_driver
vref_src ref_src 0 pwl(
+ 0 0 0.67n 0 0.70n {vdd} 1.5n {vdd} 1.53n 0 3.1700n 0 3.2000n {vdd} 4.0000n {vdd}
+ 4.0300n 0 4.7700n 0 4.8000n {vdd} 5.6000n {vdd} 5.6300n 0 6.3700n 0 6.4000n {vdd} 7.2000n {vdd}
+ 7.2300n 0 7.9700n 0 8.0000n {vdd} 8.8000n {vdd} 8.8300n 0 9.5700n 0 9.6000n {vdd} 10.4000n {vdd}
+ 10.4300n 0 11.1700n 0 11.2000n {vdd} 12.0000n {vdd} 12.0300n 0 12.7700n 0 12.8000n {vdd} 13.6000n {vdd}
+ 13.6300n 0 14.3700n 0 14.4000n {vdd} 15.2000n {vdd} 15.2300n 0 15.9700n 0 16.0000n {vdd} 16.8000n {vdd}
+ 16.8300n 0 17.5700n 0 17.6000n {vdd} 18.4000n {vdd} 18.4300n 0 19.1700n 0 19.2000n {vdd} 20.0000n {vdd}
+ 20.0300n 0 20.7700n 0 20.8000n {vdd} 21.6000n {vdd} 21.6300n 0 22.3700n 0 22.4000n {vdd} 23.2000n {vdd}
+ 23.2300n 0 23.9700n 0 24.0000n {vdd} 24.8000n {vdd} 24.8300n 0 25.5700n 0 25.6000n {vdd} 26.4000n {vdd}
+ 26.4300n 0 27.1700n 0 27.2000n {vdd} 28.0000n {vdd} 28.0300n 0 28.7700n 0 28.8000n {vdd} 29.6000n {vdd}
+ 29.6300n 0 30.3700n 0 30.4000n {vdd} 31.2000n {vdd} 31.2300n 0 31.9700n 0 32.0000n {vdd} 32.8000n {vdd}
+ 32.8300n 0 33.5700n 0 33.6000n {vdd} 34.4000n {vdd} 34.4300n 0 35.1700n 0 35.2000n {vdd} 36.0000n {vdd}
+ 36.0300n 0 36.7700n 0 36.8000n {vdd} 37.6000n {vdd} 37.6300n 0 38.3700n 0 38.4000n {vdd} 39.2000n {vdd}
+ 39.2300n 0 39.9700n 0 40.0000n {vdd} 40.8000n {vdd} 40.8300n 0 41.5700n 0 41.6000n {vdd} 42.4000n {vdd}
+ 42.4300n 0 43.1700n 0 43.2000n {vdd} 44.0000n {vdd} 44.0300n 0 44.7700n 0 44.8000n {vdd} 45.6000n {vdd}
+ 45.6300n 0 46.3700n 0 46.4000n {vdd} 47.2000n {vdd} 47.2300n 0 47.9700n 0 48.0000n {vdd} 48.8000n {vdd}
+ 48.8300n 0 49.5700n 0 49.6000n {vdd} 50.4000n {vdd} 50.4300n 0 51.1700n 0 51.2000n {vdd} 52.0000n {vdd}
+ 52.0300n 0 52.7700n 0 52.8000n {vdd} 53.6000n {vdd} 53.6300n 0
+ )
vconv_src conv_src 0 pwl(
+ 0 0 0.77n 0 0.80n {vdd} 1.6n {vdd} 1.63n 0 3.02000n 0 3.05000n {vdd} 3.85000n {vdd}
+ 3.88000n 0 4.67450n 0 4.70450n {vdd} 5.50450n {vdd} 5.53450n 0 6.27500n 0 6.30500n {vdd} 7.10500n {vdd}
+ 7.13500n 0 7.87550n 0 7.90550n {vdd} 8.70550n {vdd} 8.73550n 0 9.47600n 0 9.50600n {vdd} 10.30600n {vdd}
+ 10.33600n 0 11.07650n 0 11.10650n {vdd} 11.90650n {vdd} 11.93650n 0 12.67700n 0 12.70700n {vdd} 13.50700n {vdd}
+ 13.53700n 0 14.27750n 0 14.30750n {vdd} 15.10750n {vdd} 15.13750n 0 15.87800n 0 15.90800n {vdd} 16.70800n {vdd}
+ 16.73800n 0 17.47850n 0 17.50850n {vdd} 18.30850n {vdd} 18.33850n 0 19.07900n 0 19.10900n {vdd} 19.90900n {vdd}
+ 19.93900n 0 20.67950n 0 20.70950n {vdd} 21.50950n {vdd} 21.53950n 0 22.28000n 0 22.31000n {vdd} 23.11000n {vdd}
+ 23.14000n 0 23.88050n 0 23.91050n {vdd} 24.71050n {vdd} 24.74050n 0 25.48100n 0 25.51100n {vdd} 26.31100n {vdd}
+ 26.34100n 0 27.08150n 0 27.11150n {vdd} 27.91150n {vdd} 27.94150n 0 28.68200n 0 28.71200n {vdd} 29.51200n {vdd}
+ 29.54200n 0 30.28250n 0 30.31250n {vdd} 31.11250n {vdd} 31.14250n 0 31.88300n 0 31.91300n {vdd} 32.71300n {vdd}
+ 32.74300n 0 33.48350n 0 33.51350n {vdd} 34.31350n {vdd} 34.34350n 0 35.08400n 0 35.11400n {vdd} 35.91400n {vdd}
+ 35.94400n 0 36.68450n 0 36.71450n {vdd} 37.51450n {vdd} 37.54450n 0 38.28500n 0 38.31500n {vdd} 39.11500n {vdd}
+ 39.14500n 0 39.88550n 0 39.91550n {vdd} 40.71550n {vdd} 40.74550n 0 41.48600n 0 41.51600n {vdd} 42.31600n {vdd}
+ 42.34600n 0 43.08650n 0 43.11650n {vdd} 43.91650n {vdd} 43.94650n 0 44.68700n 0 44.71700n {vdd} 45.51700n {vdd}
+ 45.54700n 0 46.28750n 0 46.31750n {vdd} 47.11750n {vdd} 47.14750n 0 47.88800n 0 47.91800n {vdd} 48.71800n {vdd}
+ 48.74800n 0 49.48850n 0 49.51850n {vdd} 50.31850n {vdd} 50.34850n 0 51.08900n 0 51.11900n {vdd} 51.91900n {vdd}
+ 51.94900n 0 52.68950n 0 52.71950n {vdd} 53.51950n {vdd} 53.54950n 0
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
xasleep 0 0 leak_slow leak_fast leak_therm pd_on off_n off_p leak_rail leak_supply 0 vernier_stage

.nodeset v(xdut.xhold.q)=0 v(xfront.xhold.q)=0 v(xback.xhold.q)=0 v(xasleep.xhold.q)=0

.save v(slow_in) v(slow_out) v(fast_in) v(fast_out) v(therm) v(xdut.slow_mid) v(xdut.fast_mid) v(xdut.clk)
.save v(xdut.xslow_a.tail) v(xdut.xfast_a.tail) i(vstage) i(vleak)
.save @n.xdut.xslow_a.xstarve_n.nsg13_lv_nmos[vdss] @n.xdut.xfast_a.xstarve_n.nsg13_lv_nmos[vdss]
.tran 2p 54.95n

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
.meas tran therm_mean avg v(therm) from=5.25n to=54.85n
.meas tran flip_ps param='-80.500-0.5*(therm_mean/vdd*31-0.5)'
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
