.subckt bias iref pd vn vp vbn vbc vlift v0 vdd vss

* POWER-DOWN LOGIC
xpd_inverter_n pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum inverter
xpd_inverter_p pdb pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u

* REFERENCE INPUT
* The pin is opened in power-down and the mirror gate is clamped inside, so the
* bench's reference current stops instead of flowing into a clamp. The pin sits near
* mid-rail, where each device of the T switch has only 0.55 V of drive at ss_cold.
xpin_outer_n iref pdb pinmid vss sg13_lv_nmos w=16u l=0.13u ng=2 as=2.72p ad=2.72p ps=34.7u pd=34.7u $ passes 20 uA only at 16 um
xpin_outer_p iref pd pinmid vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=2.72p ad=2.72p ps=34.7u pd=34.7u
xpin_inner_n pinmid pdb nref vss sg13_lv_nmos w=16u l=0.13u ng=2 as=2.72p ad=2.72p ps=34.7u pd=34.7u
xpin_inner_p pinmid pd nref vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=2.72p ad=2.72p ps=34.7u pd=34.7u
xpin_lift pinmid pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ no drain-source voltage on the outer gate in power-down
xref_diode nref nref vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit sink, 20 uA, long for matching
xref_clamp nref pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clamp to the off rail

* INTERNAL PMOS RAIL
* The boost sources hang on a copy of this rail, so pb carries only the static gates.
xpb_sink pb nref vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit, 20 uA
xpb_diode pb pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=1.36p ad=1.36p ps=17.4u pd=17.4u $ two PMOS units, 20 uA
xpb_clamp pb pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clamp to the off rail

* DISCHARGE CURRENT
xvbn_source vbn pb vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 10 uA into the replica
xvbn_switch vbn pdb drc vss sg13_lv_nmos w=0.35u l=0.13u as=0.12p ad=0.12p ps=1.38u pd=1.38u $ top switch replica, held on
xvbn_cascode drc vbc drm vss sg13_lv_nmos w=0.52u l=0.3u as=0.18p ad=0.18p ps=1.72u pd=1.72u $ 1/11.6 of the discharge cascode
xvbn_sink drm vbn vss vss sg13_lv_nmos w=0.71u l=0.5u as=0.24p ad=0.24p ps=2.1u pd=2.1u $ 1/11.6 of the discharge sink, trimmed by simulation to 131 uA
xvbn_clamp vbn pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clamp to the off rail

* CASCODE BIAS
xvbc_source vbc pb vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 5 uA
xvbc_diode vbc vbc cbm vss sg13_lv_nmos w=0.23u l=0.3u as=0.08p ad=0.08p ps=1.14u pd=1.14u $ cascode at the discharge current density
xvbc_triode cbm vbc vss vss sg13_lv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ drops about 0.2 V for the sink's drain
xvbc_clamp vbc pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clamp to the off rail

* CODE-ZERO LEVEL v0
xv0_source g0 pb vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 10 uA through the level resistor
xv0_replica g0 g0 a0 vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ follower replica at the follower's current density
xv0_resistor a0 vss vss rppd w=1u l=153u $ 40 kohm, 0.4 V from 10 uA
xv0_follower vdd g0 v0 vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four replicas, 30 uA bias plus the sampler's 10 uA
xv0_bias v0 nref vss vss sg13_lv_nmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 30 uA
xv0_clamp g0 pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clamp to the off rail
xv0_hold v0 vss cap_cmim w=50u l=50u $ 3.75 pF, holds v0 while the reference sampler recharges

* LIFT LEVEL vlift
xlift_header lh pd vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the comparator's
xlift_trip_p tr tr lh vdd sg13_lv_pmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u $ comparator replica at twice its width, sits at the trip point
xlift_trip_n tr tr vss vss sg13_lv_nmos w=4.8u l=0.5u ng=2 as=0.82p ad=0.82p ps=10.3u pd=10.3u
xlift_resistor tr lx vss rppd w=0.5u l=140u $ 73 kohm, the held reference 0.18 V above the trip point at tt
xlift_shift lx nref vss vss sg13_lv_nmos w=0.7u l=1u as=0.24p ad=0.24p ps=2.08u pd=2.08u $ 7 uA, the shift current plus the follower replica current
xlift_source gl pb vdd vdd sg13_lv_pmos w=0.8u l=1u as=0.27p ad=0.27p ps=2.28u pd=2.28u $ 2 uA
xlift_replica gl gl lx vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ follower replica, 1/10
xlift_follower vdd gl vlift vss sg13_lv_nmos w=10u l=0.5u ng=2 as=1.7p ad=1.7p ps=20.7u pd=20.7u $ 20 replicas, 10 uA bias plus 30 uA of discharge charge
xlift_bias vlift nref vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 10 uA
xlift_clamp gl pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clamp to the off rail
xlift_hold vlift vss cap_cmim w=115u l=115u $ 20 pF, the droop rate halves when the reference path stops, and the bend must stay under 1 ps

* STARVING PMOS GATE vp
* One finger of a stage's release pull-up under a quarter of a release switch, at its 50 uA
xvp_sink vp nref vss vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 50 uA
xvp_switch vp vss vp_tail vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ release switch finger, on
xvp_replica vp_tail vp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one of the twelve fingers of a stage's pull-up
xvp_clamp vp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clamp to the off rail

* STARVING NMOS GATE vn
* One finger of a cell's starving device under a sixth of its switch and a quarter of its cut, at its 40 uA
xvn_source vn pb vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=2.72p ad=2.72p ps=33.4u pd=33.4u $ 40 uA
xvn_switch vn vdd vn_tail vss sg13_lv_nmos w=0.43u l=0.13u as=0.105p ad=0.105p ps=1.3u pd=1.3u $ a sixth of the cell's switch
xvn_cut vn_tail vdd vn_foot vss sg13_lv_nmos w=0.53u l=0.13u as=0.13p ad=0.13p ps=1.44u pd=1.44u $ a quarter of the cell's cut
xvn_replica vn_foot vn vss vss sg13_lv_nmos w=1.35u l=0.7u as=0.46p ad=0.46p ps=3.38u pd=3.38u $ one of the six fingers of a cell's starving device
xvn_clamp vn pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clamp to the off rail

* WAKE ONE-SHOT
* boost is high from PD falling until the RC delay has passed. pd empties the timing
* capacitor at once, so a PD pulse of any length restarts the full boost.
xtimer_drive_n timer_drive pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ drives the resistor, so pdb carries no current
xtimer_drive_p timer_drive pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xtimer_resistor timer_drive rc vss rppd w=0.5u l=322u $ 168 kohm
xtimer_cap rc vss cap_cmim w=23u l=23u $ 0.79 pF
xtimer_reset rc pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ empties the capacitor while pd is high
xtimer_square1_n rcb rc vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum inverters square the slow RC edge
xtimer_square1_p rcb rc vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xtimer_square2_n dly rcb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xtimer_square2_p dly rcb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xboost_nor_p1 boost_mid pd vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u $ boost = not (pd or dly)
xboost_nor_p2 boost dly boost_mid vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xboost_nor_n1 boost pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xboost_nor_n2 boost dly vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xboost_inverter_n boostb boost vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xboost_inverter_p boostb boost vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BOOST RAILS
* The boost sources hang on a copy of pb, so pb carries only the static gates.
xpb_boost_sink pb_boost nref_boost vss vss sg13_lv_nmos w=30u l=1u ng=15 as=5.1p ad=5.1p ps=61.4u pd=61.4u $ 15 pb sink units, 300 uA
xpb_boost_diode pb_boost pb_boost vdd vdd sg13_lv_pmos w=120u l=1u ng=30 as=20.4p ad=20.4p ps=241u pd=241u $ 15 pb diodes
xpb_boost_clamp pb_boost boost vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the boost sources off between wakes
xnref_pass_n nref boost nref_boost vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=17.4u pd=17.4u $ nref sits mid-rail, where a small gate took 50 ns at ss_cold
xnref_pass_p nref boostb nref_boost vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=17.4u pd=17.4u
xnref_boost_clamp nref_boost boostb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the boost sinks off between wakes

* BOOST GENERATORS
* Each is a whole number of its static generator's units, so it makes the same level on a
* node of its own, and a transmission gate ties that node to the line while boost is high.
* Switching a source or a replica alone would leave the two unbalanced for the nanosecond
* that a gate takes to turn, which kicked vn, vbc and vp by 40 to 50 mV at tt. pd cuts each
* replica path, so the sources' leakage has nowhere to go in power-down.
xvp_boost_sink vp_boost nref_boost vss vss sg13_lv_nmos w=20u l=1u ng=4 as=3.4p ad=3.4p ps=41.4u pd=41.4u $ four vp units, 200 uA
xvp_boost_switch vp_boost pd vp_boost_tail vdd sg13_lv_pmos w=2u l=0.13u ng=4 as=0.34p ad=0.34p ps=5.36u pd=5.36u
xvp_boost_replica vp_boost_tail vp_boost vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 as=0.68p ad=0.68p ps=9.36u pd=9.36u
xvn_boost_source vn_boost pb_boost vdd vdd sg13_lv_pmos w=288u l=1u ng=36 as=49p ad=49p ps=577u pd=577u $ 18 vn units, 720 uA
xvn_boost_switch vn_boost pdb vn_boost_tail vss sg13_lv_nmos w=7.74u l=0.13u ng=18 as=1.32p ad=1.32p ps=16.8u pd=16.8u
xvn_boost_cut vn_boost_tail vdd vn_boost_foot vss sg13_lv_nmos w=9.54u l=0.13u ng=18 as=1.62p ad=1.62p ps=20.4u pd=20.4u
xvn_boost_replica vn_boost_foot vn_boost vss vss sg13_lv_nmos w=24.3u l=0.7u ng=18 as=4.13p ad=4.13p ps=50u pd=50u
xvbn_boost_source vbn_boost pb_boost vdd vdd sg13_lv_pmos w=64u l=1u ng=16 as=10.9p ad=10.9p ps=129u pd=129u $ 16 vbn units, 160 uA
xvbn_boost_switch vbn_boost pdb vbn_boost_top vss sg13_lv_nmos w=5.6u l=0.13u ng=16 as=0.952p ad=0.952p ps=12.6u pd=12.6u
xvbn_boost_cascode vbn_boost_top vbc vbn_boost_mid vss sg13_lv_nmos w=8.32u l=0.3u ng=16 as=1.41p ad=1.41p ps=18u pd=18u
xvbn_boost_sink vbn_boost_mid vbn_boost vss vss sg13_lv_nmos w=11.36u l=0.5u ng=16 as=1.93p ad=1.93p ps=24.1u pd=24.1u
xvbc_boost_source vbc_boost pb_boost vdd vdd sg13_lv_pmos w=128u l=1u ng=64 as=21.8p ad=21.8p ps=257u pd=257u $ 64 vbc units, 320 uA
xvbc_boost_switch vbc_boost pd vbc_boost_top vdd sg13_lv_pmos w=64u l=0.13u ng=32 as=10.9p ad=10.9p ps=129u pd=129u
xvbc_boost_diode vbc_boost_top vbc_boost vbc_boost_mid vss sg13_lv_nmos w=14.72u l=0.3u ng=64 as=2.5p ad=2.5p ps=30.8u pd=30.8u
xvbc_boost_triode vbc_boost_mid vbc_boost vss vss sg13_lv_nmos w=19.2u l=2u ng=64 as=3.26p ad=3.26p ps=39.8u pd=39.8u

* BOOST SWITCHES
xvp_tie_n vp boost vp_boost vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=9.36u pd=9.36u
xvp_tie_p vp boostb vp_boost vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=9.36u pd=9.36u
xvn_tie_n vn boost vn_boost vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=9.36u pd=9.36u
xvn_tie_p vn boostb vn_boost vdd sg13_lv_pmos w=24u l=0.13u ng=6 as=4.08p ad=4.08p ps=49.4u pd=49.4u $ carries the current near the top of vn at ss_cold
xvbn_tie_n vbn boost vbn_boost vss sg13_lv_nmos w=16u l=0.13u ng=4 as=2.72p ad=2.72p ps=33.4u pd=33.4u $ vbn sits mid-rail, where 4 um took 40 ns at ss_cold
xvbn_tie_p vbn boostb vbn_boost vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=2.72p ad=2.72p ps=33.4u pd=33.4u
xvbc_tie_n vbc boost vbc_boost vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=9.36u pd=9.36u
xvbc_tie_p vbc boostb vbc_boost vdd sg13_lv_pmos w=24u l=0.13u ng=6 as=4.08p ad=4.08p ps=49.4u pd=49.4u

* DECOUPLING
xvbn_hold vbn vss cap_cmim w=52u l=52u $ 4 pF, holds the discharge gates against the kick at every start
xvbc_hold vbc vss cap_cmim w=52u l=52u $ 4 pF

* WIRES
cwvn vn vss 60f $ wire, along the delay line without its gates
cwvp vp vss 60f $ wire
cwbn vbn vss 5f $ wire
cwbc vbc vss 5f $ wire
.ends bias
