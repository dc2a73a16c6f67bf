.subckt sampler in top trk trkb bot botb lift liftb vlift vdd vss

* TRACK SWITCH
xmain top gate in vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 239 ohm at ss_cold and 0.8 V, drains inside so top sees the small side
xpass top trkb in vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, signal-dependent charge near 1 fC

* BOOST CAPACITOR
xcboost boost_top boost_bot cap_cmim w=9.5u l=9.5u $ 137 fF against about 25 fF on gate, 0.83 vdd of gate drive at tt
xcharge boost_top gate vdd boost_top sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ recharges to vdd in hold, well on the boosted plate
xreset boost_bot trkb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ lower plate down before gate falls
* 20 fF holds boost_bot within a few mV of vss while xconnect first shares the boost charge
* with gate and neither xreset nor the input devices drive it.
xsteady boost_bot vss cap_cmim w=3.6u l=3.6u $ 20 fF

* GATE DRIVE
* The gate is first raised from vdd through the pull-down cascode, so the boost capacitor
* only supplies the last part of the gate charge and boost_bot does not dip below vss at the
* start of track. Feeding gate_off rather than gate keeps trk off the boosted node when it falls.
xpredrive vdd trk gate_off vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ precharges gate through xcasc before the boost
xconnect gate pgate boost_top boost_top sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ charges gate in about 100 ps
xinput in gate boost_bot vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ bootstrapped, sets boost_bot to in
xinput_p in trkb boost_bot vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ helps boost_bot up before gate is high
xfollow pgate gate boost_bot vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds pgate at boost_bot through track
xstart pgate trk boost_bot vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ turns xconnect on at the start of track
xrelease pgate trk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ turns xconnect off in hold
* The rising trk pushes charge into pgate through xrelease and xstart, and the falling trkb
* takes it back through this MIM, so pgate stays below vdd as track starts.
xcancel trkb pgate cap_cmim w=1.14u l=1.14u $ smallest MIM, 2 fF
* The gate reaches vin plus the boost, about 1.9 V at ff_hot, and a drain in the substrate
* would see all of it. The cascode therefore sits in an isolated p-well tied to its source,
* so its drain junction sees only its own drain-source voltage.
xcasc gate vdd gate_off gate_off sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ twice xoff, gate_off stays up while gate falls; drain inside
xcasc_well gate_off vdd vss isolbox w=5u l=5u $ p-well in the deep n-well at vdd
xoff gate_off trkb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ gate falls in about 40 ps

* SAMPLING CAPACITOR
xcs top plate cap_cmim w=11.5u l=11.5u $ 200 fF, top plate is the sensed node
xbot plate bot vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ below 200 ohm at ss_cold with the plate at vss
xdummy plate botb plate vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half of xbot, takes back its channel charge
xlift plate lift vlift vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ under 5 mV drop at 130 uA from vlift at ss_cold
xlift_dummy plate liftb plate vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ half of xlift, cancels its kick when lift falls

* WIRES
cwtop top vss 3f $ wire to the discharge and comparator
cwgate gate vss 1f $ wire to the boost devices
cwplate plate vss 2f $ wire to the bottom-plate switches
.ends sampler
