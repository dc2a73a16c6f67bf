.subckt discharge top vbn vbc dis edge vdd vss

* CURRENT SINK
xmain mid vbn vss vss sg13_lv_nmos w=16u l=1u ng=4 as=2.7p ad=2.7p ps=33.4u pd=33.4u
* 16 um / 1 um: 131 uA near 0.1 V overdrive, long for output resistance and matching
xcasc top vbc cs vss sg13_lv_nmos w=10u l=0.3u ng=2 as=1.7p ad=1.7p ps=20.7u pd=20.7u
* 10 um / 0.3 um cascode: compliance under 0.28 V, drain adds about 4 fF to top

* RUN CONTROL
* The sink turns off about 80 ps after the comparator edge, so the held node parks just below
* the trip point. This cuts the charge drawn from vlift and v0 to about a third.
xdinvn disb dis vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xdinvp disb dis vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
* minimum inverters, the dis route is shared by both paths
xe1n e1 edge vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xe1p e1 edge vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xe2n e2 e1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xe2p e2 e1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
* two minimum inverters: about 40 ps of stop delay, the edge is not loaded much

* run = not (disb or e2)
xr1p rn1 disb vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.82p ad=0.82p ps=5.48u pd=5.48u
xr2p run e2 rn1 vdd sg13_lv_pmos w=2.4u l=0.13u as=0.82p ad=0.82p ps=5.48u pd=5.48u
* stacked nor pull-up, drives the 8 um switch gate
xr1n run disb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xr2n run e2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* STACK SWITCH
* The switch sits between the sink and its cascode. Switching the cascode gate from the
* bias line dragged vbc down, and a source switch kicked vbn down through the sink's
* gate-source capacitance, so either way the current arrived late and low.
xsw cs run mid vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=17.4u pd=17.4u
* 8 um, drops about 15 mV at 131 uA

* WIRES
cwtop top vss 2f
* wire from the sampler top plate
.ends discharge
