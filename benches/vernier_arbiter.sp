Coptiq Vernier arbiter between nominal tap drivers: flip point, history, kickback, decision time and charge

* coptiq.stage runs this deck. It adds the corner header, the cells and the nominal copies
* (NAME_nominal, NAME_load) of the stages and the bias, so the arbiter under test is the only
* block with a mismatch draw, and it sets the parameters below for each run.
.param previous_difference=30p
.param difference=0
.param release_lead=0
.param first_edge=0.3n
.param release=7.3n
.param second_edge=8.3n
.param edge_rise=30p
.param release_width=300p

* SUPPLIES
* The arbiter and the stage that drives its taps have rails of their own, so their charge is read alone.
vdd vdd 0 {vdd}
varbiter arbiter_rail 0 {vdd}
vtap tap_rail 0 {vdd}

* REFERENCE CURRENT
* 20 uA from a PMOS mirror on the bench's own supply
vrefsup refsup 0 1.2
iset refd 0 20u
xrefd refd refd refsup refsup sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok=0
xrefo iref refd refsup refsup sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok=0

* BIAS
* cline_n and cline_p stand for the starving gates of the other stages.
vpd pdsrc 0 0
rpd pdsrc pd 1k
xbias iref pd vn vp vbn vbc vlift v0 vdd 0 bias_nominal
cline_n vn 0 10p
cline_p vp 0 1p

* EDGE DRIVERS
* Two conversions. The first leaves the previous decision and is released after its hold, the
* fast chain by release_lead first. The second is the measured one.
.subckt edge_driver in out vdd vss
xp1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok=0
xn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u mm_ok=0
xp2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok=0
xn2 out mid vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u mm_ok=0
.ends edge_driver
vslow_src slow_src 0 pwl(0 0 {first_edge} 0 {first_edge+edge_rise} {vdd} {release} {vdd} {release+edge_rise} 0
+ {second_edge} 0 {second_edge+edge_rise} {vdd})
vfast_src fast_src 0 pwl(0 0 {first_edge+previous_difference} 0 {first_edge+previous_difference+edge_rise} {vdd}
+ {release-release_lead} {vdd} {release-release_lead+edge_rise} 0
+ {second_edge+difference} 0 {second_edge+difference+edge_rise} {vdd})
rslow slow_src slow_drive 100
rfast fast_src fast_drive 100
xdrive_slow slow_drive slow_edge vdd 0 edge_driver
xdrive_fast fast_drive fast_edge vdd 0 edge_driver

* RELEASE
* Every cell is released at the start and after the first pair, as in the line.
vrelb relb 0 pwl(0 0 0.2n 0 {0.2n+edge_rise} {vdd} {release} {vdd} {release+edge_rise} 0
+ {release+release_width} 0 {release+release_width+edge_rise} {vdd})

* STAGES
* The stage before shapes the tap drivers' input edges, the stage after loads the taps. Neither
* holds an arbiter, so only the one under test kicks back onto the chains.
xbefore slow_edge fast_edge slow_in fast_in therm_before vn vp relb vdd vdd 0 vernier_stage_load
xtap slow_in fast_in slow_out fast_out therm_tap vn vp relb tap_rail vdd 0 vernier_stage_load
xafter slow_out fast_out slow_next fast_next therm_after vn vp relb vdd vdd 0 vernier_stage_load

* ARBITER UNDER TEST
xarb slow_out fast_out therm arbiter_rail vdd 0 arbiter
vline therm therm_line 0
cline therm_line 0 17f $ 15 fF of wire and a 2 fF flip-flop pin

.control
set wr_singlescale
set wr_vecnames
save v(slow_out) v(fast_out) v(slow_next) v(fast_next) v(therm)
save v(xarb.decision_slow) v(xarb.decision_fast) i(varbiter) i(vtap) i(vline)
tran 1p 9.5n 0 5p
wrdata arbiter.txt v(slow_out) v(fast_out) v(slow_next) v(fast_next) v(therm) v(xarb.decision_slow) v(xarb.decision_fast) i(varbiter) i(vtap) i(vline)
.endc

.end
