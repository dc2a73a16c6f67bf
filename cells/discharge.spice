.subckt discharge top vbn vbc dis edge vdd vss

* CURRENT SINK
* The sink's drain falls to vss while stopped and rises at every start. Its gate-drain
* charge then kicks vbn, so the sink is kept small and the cascodes give the output resistance.
xmain cs vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=1.36p ad=1.36p ps=17.4u pd=17.4u $ 131 uA at 0.15 V overdrive
xcasc mid vbc cs vss sg13_lv_nmos w=6u l=0.3u ng=2 as=1.02p ad=1.02p ps=13.4u pd=13.4u $ cascode, compliance under 0.28 V

* RUN CONTROL
* The sink turns off about 80 ps after the comparator edge, so the held node parks just below
* the trip point. This cuts the charge drawn from vlift and v0 to about a third.
xdinvn disb dis vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum inverter, the dis route is shared by both paths
xdinvp disb dis vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xe1n e1 edge vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ two minimum inverters, about 40 ps of stop delay, the edge is not loaded much
xe1p e1 edge vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xe2n e2 e1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xe2p e2 e1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u

* run = not (disb or e2)
xr1p rn1 disb vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.82p ad=0.82p ps=5.48u pd=5.48u $ stacked nor pull-up, drives the 8 um switch gate
xr2p run e2 rn1 vdd sg13_lv_pmos w=2.4u l=0.13u as=0.82p ad=0.82p ps=5.48u pd=5.48u
xr1n run disb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xr2n run e2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* TOP SWITCH
* The switch sits on the held node, above the cascode. Below the cascode, the cascode's
* channel hung on the held node during track and its capacitance changed by 35 fF between
* 0.3 and 0.8 V, which bent the transfer by 5 ps at ff_hot. Switching a gate instead
* dragged the bias lines and the current arrived late.
xsw top run mid vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=9.4u pd=9.4u $ 30 mV at the trip point, and little channel charge on the held node

* WIRES
cwtop top vss 2f
* wire from the sampler top plate
.ends discharge
