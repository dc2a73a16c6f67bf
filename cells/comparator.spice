.subckt comparator top en rel edge vdd vss

* ENABLE
xenn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xenp enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
* minimum inverter, en comes from the shared clock route

* SKEWED INVERTER
xhead h enb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ header, wide so it does not move the trip point
xinp out1 top h vdd sg13_lv_pmos w=0.4u l=0.13u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xinn out1 top vss vss sg13_lv_nmos w=2.4u l=0.5u as=0.82p ad=0.82p ps=5.48u pd=5.48u $ short PMOS against a long NMOS, trip 0.40 to 0.45 V over corners, 15 fF on top
xclamp out1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* holds out1 low while gated, so no static path

* RELEASE
xreln relb rel vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrelp relb rel vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* EDGE LATCH
* out2 = not (relb and (out1 or edge)). The crossing pulls out2 down through one device above
* the release switch, which has sat on at vss since rel fell, so the latch adds little delay.
* While rel is high the pull-down is cut, so the latch is clear and cannot set.
xsetn out2 out1 latch_tail vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xholdn out2 edge latch_tail vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* weak, so out2 stays up when rel ends before edge has fallen
xtailn latch_tail relb vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xclearp out2 relb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsetp out2 out1 latch_top vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xholdp latch_top edge vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* minimum, so the slowly rising out1 meets little fight

* OUTPUT BUFFER
xb2n edge out2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the first Vernier cell, the stop input and the edge route with a 30 ps edge
xb2p edge out2 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* START
* Both latch states solve the operating point with the clock stopped in track, and gmin stepping
* ignored a nodeset, so edge is held low while the operating point is found.
.ic v(edge)=0

* WIRES
cwout edge vss 5f
* edge route to the delay line
.ends comparator
