.subckt bias iref pd vn vp vbn vbc vlift v0 vdd vss

* POWER-DOWN LOGIC
xpdn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpdp pdb pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
* minimum inverter

* REFERENCE INPUT
* The pin is opened in power-down and the mirror gate is clamped inside, so the
* bench's reference current stops instead of flowing into a clamp.
xpin1n iref pdb pinmid vss sg13_lv_nmos w=16u l=0.13u ng=2 as=2.72p ad=2.72p ps=34.7u pd=34.7u
xpin1p iref pd pinmid vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=2.72p ad=2.72p ps=34.7u pd=34.7u
xpin2n pinmid pdb nref vss sg13_lv_nmos w=16u l=0.13u ng=2 as=2.72p ad=2.72p ps=34.7u pd=34.7u
xpin2p pinmid pd nref vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=2.72p ad=2.72p ps=34.7u pd=34.7u
* T switch of two transmission gates: the pin sits near mid-rail, where each device has
* only 0.55 V of drive at ss_cold, so each passes 20 uA only at 16 um
xpinh pinmid pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* lifts the middle in power-down, so the outer gate sees no drain-source voltage and the pin leaks nothing
xref nref nref vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* unit sink: 20 uA, long for matching
xrefc nref pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* clamp to the off rail

* INTERNAL PMOS RAIL
xpbk pb nref vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* unit, 20 uA, so pb settles quickly under the boost fingers' gates
xpbd pb pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=1.36p ad=1.36p ps=17.4u pd=17.4u
* two PMOS units, 20 uA
xpbc pb pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* clamp to the off rail

* DISCHARGE CURRENT
xdrs vbn pb vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 10 uA into the replica
xdrc drc vbc drm vss sg13_lv_nmos w=0.52u l=0.3u as=0.18p ad=0.18p ps=1.72u pd=1.72u
* cascode replica, 1/11.6 of the discharge cascode
xdrm drm vbn vss vss sg13_lv_nmos w=0.71u l=0.5u as=0.24p ad=0.24p ps=2.1u pd=2.1u
* sink replica, 1/11.6 of the discharge sink, trimmed by simulation to 131 uA
xdrw vbn pdb drc vss sg13_lv_nmos w=0.35u l=0.13u as=0.12p ad=0.12p ps=1.38u pd=1.38u
* top switch replica, held on
xdrcl vbn pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* clamp to the off rail

* CASCODE BIAS
xcbs vbc pb vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 5 uA
xcb1 vbc vbc cbm vss sg13_lv_nmos w=0.23u l=0.3u as=0.08p ad=0.08p ps=1.14u pd=1.14u
* cascode at the discharge current density
xcb2 cbm vbc vss vss sg13_lv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* long triode device, drops about 0.2 V for the sink's drain
xcbcl vbc pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* clamp to the off rail

* CODE-ZERO LEVEL v0
xv0s g0 pb vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 10 uA through the level resistor
xv0r g0 g0 a0 vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* follower replica at the follower's current density
xr0 a0 vss vss rppd w=1u l=153u
* 40 kohm, sets 0.4 V from 10 uA
xv0f vdd g0 v0 vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* follower, four replicas: matches the replica at 30 uA bias plus the 10 uA the sampler draws
xv0k v0 nref vss vss sg13_lv_nmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* follower bias, 30 uA
xv0c g0 pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* clamp to the off rail
xc0 v0 vss cap_cmim w=50u l=50u
* 3.75 pF, holds v0 while the reference sampler recharges

* LIFT LEVEL vlift
xlre lh pd vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* header, twice the comparator's
xlrp tr tr lh vdd sg13_lv_pmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u
xlrn tr tr vss vss sg13_lv_nmos w=4.8u l=0.5u ng=2 as=0.82p ad=0.82p ps=10.3u pd=10.3u
* comparator replica at twice its width, sits at the trip point
xrl tr lx vss rppd w=0.5u l=140u
* 73 kohm, sets the held reference 0.18 V above the trip point at tt
xlxk lx nref vss vss sg13_lv_nmos w=0.7u l=1u as=0.24p ad=0.24p ps=2.08u pd=2.08u
* 7 uA: the shift current plus the follower replica current
xlrs gl pb vdd vdd sg13_lv_pmos w=0.8u l=1u as=0.27p ad=0.27p ps=2.28u pd=2.28u
* 2 uA
xlrd gl gl lx vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* follower replica, 1/10
xlf vdd gl vlift vss sg13_lv_nmos w=10u l=0.5u ng=2 as=1.7p ad=1.7p ps=20.7u pd=20.7u
* follower, 20 replicas: matches the replica at 10 uA bias plus the 30 uA of discharge charge
xlk vlift nref vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* follower bias, 10 uA
xlc gl pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* clamp to the off rail
xcl vlift vss cap_cmim w=115u l=115u
* 20 pF: the droop rate halves when the reference path stops, and the bend must stay under 1 ps

* STARVING PMOS GATE vp
* One finger of a stage's release pull-up under a quarter of a release switch, at its 50 uA
xvpk vp nref vss vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* 50 uA
xvprs vp vss vpt vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* release switch finger, on
xvprd vpt vp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* replica, one of the eight fingers of a stage's pull-up
xvpc vp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* clamp to the off rail

* STARVING NMOS GATE vn
* One finger of a cell's starving device under a quarter of its switch and cut, at its 40 uA
xvns vn pb vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=2.72p ad=2.72p ps=33.4u pd=33.4u
* 40 uA
xvnrs vn vdd vnt vss sg13_lv_nmos w=0.43u l=0.13u as=0.105p ad=0.105p ps=1.3u pd=1.3u
xvnrc vnt vdd vnf vss sg13_lv_nmos w=0.53u l=0.13u as=0.13p ad=0.13p ps=1.44u pd=1.44u
* switch and cut, each a quarter of the cell's, so the starving finger sees the cell's drain voltage
xvnd vnf vn vss vss sg13_lv_nmos w=1.35u l=0.7u as=0.46p ad=0.46p ps=3.38u pd=3.38u
* replica, one of the four fingers of a cell's starving device
xvnc vn pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* clamp to the off rail

* WAKE ONE-SHOT
* boost is high from PD falling until the RC delay (about 60 ns) has passed
xwr pdb rc vss rppd w=0.5u l=230u
* 120 kohm
xwc rc vss cap_cmim w=23u l=23u
* 0.79 pF
xw1n rcb rc vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xw1p rcb rc vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xw2n dly rcb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xw2p dly rcb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
* minimum inverters square the slow RC edge
xb1p bo1 pd vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xb2p boost dly bo1 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xb1n boost pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xb2n boost dly vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* boost = not (pd or dly)
xbbn boostb boost vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbbp boostb boost vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WAKE BOOST FINGERS
* More replica fingers with as many times the current: the same levels, more gm, and enough
* current to slew the starving gates from their off rails within the one-shot.
xvpbw bs1 boost vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=17.4u pd=17.4u
xvpbk vp nref bs1 vss sg13_lv_nmos w=20u l=1u ng=4 as=3.4p ad=3.4p ps=41.4u pd=41.4u
* 200 uA while boosted
xvpbs vp boostb vpbt vdd sg13_lv_pmos w=2u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xvpbd vpbt vp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 as=0.68p ad=0.68p ps=6.72u pd=6.72u
* four replica fingers, switched in by their release switch
xvnbv bs3 boostb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=17.4u pd=17.4u
xvnbs vn pb bs3 vdd sg13_lv_pmos w=72u l=1u ng=8 as=12.2p ad=12.2p ps=145u pd=145u
* 180 uA while boosted
xvnbw vn boost vnbt vss sg13_lv_nmos w=1.86u l=0.13u as=0.63p ad=0.63p ps=4.4u pd=4.4u
xvnbc vnbt vdd vnbf vss sg13_lv_nmos w=2.28u l=0.13u as=0.78p ad=0.78p ps=4.56u pd=4.56u
xvnbd vnbf vn vss vss sg13_lv_nmos w=6u l=0.7u ng=6 as=1.02p ad=1.02p ps=13.4u pd=13.4u
* six replica fingers, switched in by their switch

* DECOUPLING
xcbn vbn vss cap_cmim w=52u l=52u
xcbc vbc vss cap_cmim w=52u l=52u
* 4 pF each, holds the discharge gates against the kick at every start

* DISCHARGE BIAS BOOST
* vbn and vbc carry 4 pF each, which 10 and 5 uA take 180 and 600 ns to charge. The one-shot
* adds replica stacks with their currents, so the levels stay and the slew is 9 and 17 times faster.
xdbs vbn pb dbs vdd sg13_lv_pmos w=32u l=1u ng=4 as=5.44p ad=5.44p ps=68u pd=68u
* 80 uA while boosted
xdbsw dbs boostb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=17.4u pd=17.4u
xdbw vbn pdb dbc vss sg13_lv_nmos w=2.8u l=0.13u as=0.95p ad=0.95p ps=6.28u pd=6.28u
xdbc dbc vbc dbm vss sg13_lv_nmos w=4.16u l=0.3u as=1.41p ad=1.41p ps=9.0u pd=9.0u
xdbm dbm vbn dbg vss sg13_lv_nmos w=5.68u l=0.5u as=1.93p ad=1.93p ps=12.0u pd=12.0u
* eight replica stacks
xdbg dbg boost vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=17.4u pd=17.4u
* bottom switch, under 10 mV at 80 uA
xcbbs vbc pb cbs vdd sg13_lv_pmos w=32u l=1u ng=4 as=5.44p ad=5.44p ps=68u pd=68u
* 80 uA while boosted
xcbbsw cbs boostb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=17.4u pd=17.4u
xcbb1 vbc vbc cbbm vss sg13_lv_nmos w=3.68u l=0.3u as=1.25p ad=1.25p ps=8.04u pd=8.04u
xcbb2 cbbm vbc cbg vss sg13_lv_nmos w=4.8u l=2u as=1.63p ad=1.63p ps=10.3u pd=10.3u
* sixteen replica diodes
xcbbg cbg boost vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=17.4u pd=17.4u
* bottom switch

* WIRES
cwvn vn vss 60f
cwvp vp vss 60f
* bias lines along the delay line, counted without its gates
cwbn vbn vss 5f
cwbc vbc vss 5f
.ends bias
