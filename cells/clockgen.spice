* Conversion phases from the bench clock
.subckt clockgen clk pd trk trkb bot botb lift liftb dis en enc_clk rel vdd vss

* CLOCK GATE
xgatena hold clk vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ first gate, pd forces track; 2 um and 5 um drive the track and enable logic and the encoder clock chain
xgatenb hold pd vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgatepa gate_mid clk vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xgatepb hold pd gate_mid vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xhold_load hold vss cap_cmim w=2.6u l=2.6u $ 10 fF, so xgatena's channel charge moves hold about 50 mV instead of 70 mV, with 60 ps to spare before trk_n rises

* BOTTOM-PLATE PHASE
* clk reaches bot in two stages because bot sets the sampling instant
xbotlna bot_n trk botl_mid vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xbotlnb botl_mid clk vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xbotlnc botl_mid pd vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xbotlpa bot_n trk vdd vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u $ holds bot_n at vdd while the masked clk edge turns xbotlpb off
xbotlpb bot_n clk botl_top vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4 um with a 12 um pd device pulls up as hard as two 6 um devices, with two thirds of the clk charge
xbotlpc botl_top pd vdd vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ static in operation, so its width costs no clk charge
xbot_drvn bot bot_n vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ bot falls in about 40 ps into two bottom-plate switches
xbot_drvp bot bot_n vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xbotb_pren botb_n bot_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ keeps botb within about 30 ps of bot
xbotb_prep botb_n bot_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbotb_drvn botb botb_n vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ for two 2 um dummies
xbotb_drvp botb botb_n vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* TRACK PHASE
* trk waits for lift to fall so the lifted plate is released first
xtrklna trk_d0 lift_n trkl_mid vss sg13_lv_nmos w=2.3u l=0.13u as=0.782p ad=0.782p ps=5.28u pd=5.28u $ 2.3 um, with xliftlpc
xtrklnb trkl_mid clk vss vss sg13_lv_nmos w=2.3u l=0.13u as=0.782p ad=0.782p ps=5.28u pd=5.28u
xtrklnc trkl_mid pd vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtrklpa trk_d0 lift_n vdd vdd sg13_lv_pmos w=3.5u l=0.13u as=1.19p ad=1.19p ps=7.68u pd=7.68u $ holds trk_d0 at vdd while the masked clk edge turns xtrklpb off
xtrklpb trk_d0 clk trkl_top vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 5 um, 1 um more than xbotlpb, buys back the 3 ps that the MIMs on trk_n cost lift, en and dis
xtrklpc trkl_top pd vdd vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ as xbotlpc
xtrkd1n trk_d1 trk_d0 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three stages after the gate keep trk at least 30 ps behind bot
xtrkd1p trk_d1 trk_d0 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xtrkd2n trk_n trk_d1 vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ also drives the lift gate and two 2 fF MIMs
xtrkd2p trk_n trk_d1 vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xtrk_drvn trk trk_n vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ for two samplers
xtrk_drvp trk trk_n vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtrk_tgn trk_pass vdd trk_d1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ stands in for one inverter delay, so trkb switches with trk
xtrk_tgp trk_pass vss trk_d1 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xtrkb_drvn trkb trk_pass vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ PMOS switches and boost resets
xtrkb_drvp trkb trk_pass vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* trk_n kicks trk past the rail through the driver's gate-drain charge just before trk
* switches. trk_pass moves the other way at the same moment, so a MIM from it about equal to
* that charge takes most of the kick back. trkb and trk_n get the same treatment from a node
* that moves against their kick at both edges, and clk takes back trk_d0's kick on trk_d1.
xtrk_neutral trk_pass trk cap_cmim w=1.14u l=1.14u $ 2 fF
xtrkb_neutral trk_n trkb cap_cmim w=1.14u l=1.14u $ 2 fF
xtrkd1_neutral clk trk_d1 cap_cmim w=1.14u l=1.14u $ 2 fF
xtrk_clk_neutral clk trk cap_cmim w=1.14u l=1.14u $ 2 fF, against the kick of the bottom-plate gate on trk at the hold edge
xtrkn_neutral hold trk_n cap_cmim w=1.14u l=1.14u $ 2 fF

* LIFT PHASE
* lift rises once trk_n is high and falls only after dis is low. The dis device sits next to
* lift_n, so the node between the two series PMOS follows lift_n down at the hold edge. With
* the order reversed it was left at vdd, floated once dis rose, and was kicked 0.16 V above vdd.
xliftlna lift_n trk_n liftl_mid vss sg13_lv_nmos w=3.3u l=0.13u as=1.12p ad=1.12p ps=7.28u pd=7.28u $ 3.3 um, so lift, en and dis keep their time with the middle node on lift_n
xliftlnb liftl_mid hold vss vss sg13_lv_nmos w=3.3u l=0.13u as=1.12p ad=1.12p ps=7.28u pd=7.28u
xliftlnc liftl_mid dis vss vss sg13_lv_nmos w=3.3u l=0.13u as=1.12p ad=1.12p ps=7.28u pd=7.28u
xliftlpa lift_n trk_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xliftlpb liftl_top hold vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xliftlpc lift_n dis liftl_top vdd sg13_lv_pmos w=3.5u l=0.13u as=1.19p ad=1.19p ps=7.68u pd=7.68u $ 3.5 um and the 2.3 um trk_d0 pull-down bring back the track edge that the MIMs on lift_n, trk_n and trk delayed
* liftl_mid would otherwise float at about 0.6 V through track, and its fall when hold rises
* kicked trk_n 20 mV below vss through xliftlna. trk is low whenever trk_n is high, so lift_n
* keeps its logic.
xliftl_clear liftl_mid trk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ smallest device, holds liftl_mid at vss in track
xlift_neutral trk_pass lift_n cap_cmim w=1.14u l=1.14u $ 2 fF, against trk_n's kick on lift_n
xlift_tgn lift_pass vdd lift_n vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches lift to the two-inverter liftb path
xlift_tgp lift_pass vss lift_n vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlift_drvn lift lift_pass vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ for two 10 um lift switches
xlift_drvp lift lift_pass vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xliftb_pren liftb_n lift_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pre-driver
xliftb_prep liftb_n lift_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xliftb_drvn liftb liftb_n vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ for two 5 um lift dummies
xliftb_drvp liftb liftb_n vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ENABLES
xenlna en lift_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenlnb en clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenlnc en pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenlpa enl_top pd vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xenlpb enl_mid lift_n enl_top vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xenlpc en clk enl_mid vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* enl_mid is cut off at both ends through track, and xenlpb's channel charge left it 0.1 V
* over vdd for 3.85 ns. trk_d0 is low exactly while clk and lift_n are both high, and the
* keeper draws from enl_top so that it is off in power-down.
xenl_keep enl_mid trk_d0 enl_top vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ smallest device, adds 40 mV to en while it overlaps xenlpc at the hold edge
* en follows lift and falls straight from clk; pd holds it low so no latch forms with the clock stopped
xdis1n dis_n en vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdis1p dis_n en vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* dis trails en by two stages, after the lift has settled
xdis_drvn dis dis_n vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 1.5 um and 3 um for two discharge inputs and the route
xdis_drvp dis dis_n vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* ENCODER CLOCK
xencna enc_clk clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xencnb enc_clk pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xencpa enc_top pd vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xencpb enc_clk clk enc_top vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* own first gate, so the capture comes right after the hold edge and leaves room for rel before en

* RELEASE
* rel = enc_clk and not dis, with dis delayed by two stages. It rises once the encoder has
* captured and lasts until just after the discharges start, long enough to bring every Vernier
* cell back to rest before the reference edge. The comparators stay clear while it is high, so
* an input below range sets its comparator when rel falls.
xreld1n rel_d1 enc_clk vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreld1p rel_d1 enc_clk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdisd1n dis_d1 dis vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xdisd1p dis_d1 dis vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xdisd2n dis_d2 dis_d1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdisd2p dis_d2 dis_d1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* minimum first stage, so the discharges' start sees no more load
xrelna rel rel_d1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrelnb rel dis_d2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrelpa rel_top dis_d2 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrelpb rel rel_d1 rel_top vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* the series pull-up sets the lead over enc_clk that the encoder's hold time needs

* WIRES
cwtrk trk vss 4f $ wire, trk route to both samplers
cwtrkb trkb vss 4f $ wire, trkb route to both samplers
cwbot bot vss 4f $ wire, bot route to both samplers
cwbotb botb vss 3f $ wire, botb route to both samplers
cwlift lift vss 4f $ wire, lift route to both samplers
cwliftb liftb vss 2f $ wire, liftb route to both samplers
cwdis dis vss 5f
* wire, dis route to both discharges
cwen en vss 5f
* wire, en route to both comparators
cwenc_clk enc_clk vss 5f
* wire, enc_clk route to the encoder bridge
cwrel rel vss 5f
* wire, rel route to both comparators
.ends clockgen
