Coptiq Vernier stage between its neighbours: delays, step, arbiter offset, starving headroom, charge and leakage

.include ../cells/vdl_array.spice
.option klu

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
* The first conversion (slow edge 100 ps ahead) gives the delays and the charge. Then
* 31 conversions step the input difference by 2.0 ps across the threshold of the
* stage under test, and the count of ones gives the difference at which its arbiter flips.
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
+ 52.0300n 0
+ )
vconv_src conv_src 0 pwl(
+ 0 0 0.77n 0 0.80n {vdd} 1.6n {vdd} 1.63n 0 3.13000n 0 3.16000n {vdd} 3.96000n {vdd}
+ 3.99000n 0 4.73200n 0 4.76200n {vdd} 5.56200n {vdd} 5.59200n 0 6.33400n 0 6.36400n {vdd} 7.16400n {vdd}
+ 7.19400n 0 7.93600n 0 7.96600n {vdd} 8.76600n {vdd} 8.79600n 0 9.53800n 0 9.56800n {vdd} 10.36800n {vdd}
+ 10.39800n 0 11.14000n 0 11.17000n {vdd} 11.97000n {vdd} 12.00000n 0 12.74200n 0 12.77200n {vdd} 13.57200n {vdd}
+ 13.60200n 0 14.34400n 0 14.37400n {vdd} 15.17400n {vdd} 15.20400n 0 15.94600n 0 15.97600n {vdd} 16.77600n {vdd}
+ 16.80600n 0 17.54800n 0 17.57800n {vdd} 18.37800n {vdd} 18.40800n 0 19.15000n 0 19.18000n {vdd} 19.98000n {vdd}
+ 20.01000n 0 20.75200n 0 20.78200n {vdd} 21.58200n {vdd} 21.61200n 0 22.35400n 0 22.38400n {vdd} 23.18400n {vdd}
+ 23.21400n 0 23.95600n 0 23.98600n {vdd} 24.78600n {vdd} 24.81600n 0 25.55800n 0 25.58800n {vdd} 26.38800n {vdd}
+ 26.41800n 0 27.16000n 0 27.19000n {vdd} 27.99000n {vdd} 28.02000n 0 28.76200n 0 28.79200n {vdd} 29.59200n {vdd}
+ 29.62200n 0 30.36400n 0 30.39400n {vdd} 31.19400n {vdd} 31.22400n 0 31.96600n 0 31.99600n {vdd} 32.79600n {vdd}
+ 32.82600n 0 33.56800n 0 33.59800n {vdd} 34.39800n {vdd} 34.42800n 0 35.17000n 0 35.20000n {vdd} 36.00000n {vdd}
+ 36.03000n 0 36.77200n 0 36.80200n {vdd} 37.60200n {vdd} 37.63200n 0 38.37400n 0 38.40400n {vdd} 39.20400n {vdd}
+ 39.23400n 0 39.97600n 0 40.00600n {vdd} 40.80600n {vdd} 40.83600n 0 41.57800n 0 41.60800n {vdd} 42.40800n {vdd}
+ 42.43800n 0 43.18000n 0 43.21000n {vdd} 44.01000n {vdd} 44.04000n 0 44.78200n 0 44.81200n {vdd} 45.61200n {vdd}
+ 45.64200n 0 46.38400n 0 46.41400n {vdd} 47.21400n {vdd} 47.24400n 0 47.98600n 0 48.01600n {vdd} 48.81600n {vdd}
+ 48.84600n 0 49.58800n 0 49.61800n {vdd} 50.41800n {vdd} 50.44800n 0 51.19000n 0 51.22000n {vdd} 52.02000n {vdd}
+ 52.05000n 0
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
.tran 2p 53.35n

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
.meas tran therm_mean avg v(therm) from=3.65n to=53.25n
.meas tran flip_ps param='20.000-2.0*(therm_mean/vdd*31-0.5)'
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
