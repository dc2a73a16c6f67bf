Coptiq converter transfer: both converter paths with bias and clock generator
.include ../cells/vdl_array.spice

* SOLVER
* reltol 3e-4 and 1e-3 moved history_ps by 0.14 and 0.06 ps at ff_hot, more than a tenth of
* its 0.22 ps margin there. A 50 ps step at 1e-3 moved it by 2 ps at tt.
.option method=gear reltol=1e-4

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE CURRENT
* 20 uA from a PMOS mirror on the bench's own supply
vrefsup refsup 0 1.2
iset refd 0 20u
xrefd refd refd refsup refsup sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefo iref refd refsup refsup sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* POWER-DOWN, CLOCK AND INPUT
vpd pdsrc 0 0
rpd pdsrc pd 1k
vclk clksrc 0 pulse({vdd} 0 4n 30p 30p 3.97n 8n)
rclk clksrc clk 50
* Sample k is held at 8k + 4 ns. Levels 0.4 to 0.8 V in 25 mV steps, two samples each
* from sample 6, then 0.8 0.4 0.4 0.8 0.4 0.8 0.8 V from sample 40, so each sample that
* follows a jump has a neighbour at the same level that follows none.
vin insrc 0 pwl(0n 0.400 64.5n 0.400 64.6n 0.425 80.5n 0.425 80.6n 0.450 96.5n 0.450 96.6n 0.475
+ 112.5n 0.475 112.6n 0.500 128.5n 0.500 128.6n 0.525 144.5n 0.525 144.6n 0.550 160.5n 0.550
+ 160.6n 0.575 176.5n 0.575 176.6n 0.600 192.5n 0.600 192.6n 0.625 208.5n 0.625 208.6n 0.650
+ 224.5n 0.650 224.6n 0.675 240.5n 0.675 240.6n 0.700 256.5n 0.700 256.6n 0.725 272.5n 0.725
+ 272.6n 0.750 288.5n 0.750 288.6n 0.775 304.5n 0.775 304.6n 0.800 328.5n 0.800 328.6n 0.400
+ 344.5n 0.400 344.6n 0.800 352.5n 0.800 352.6n 0.400 360.5n 0.400 360.6n 0.800)
rin insrc vin 50

* CONVERTER PATHS
xbias iref pd vn vp vbn vbc vlift v0 vdd 0 bias
xclockgen clk pd trk trkb bot botb lift liftb dis en enc_clk rel vdd 0 clockgen
xsample_in vin top_in trk trkb bot botb lift liftb vlift vdd 0 sampler
xdischarge_in top_in vbn vbc dis edge_conv vdd 0 discharge
xcompare_in top_in en rel edge_conv vdd 0 comparator
xsample_ref v0 top_ref trk trkb bot botb lift liftb vlift vdd 0 sampler
xdischarge_ref top_ref vbn vbc dis edge_ref vdd 0 discharge
xcompare_ref top_ref en rel edge_ref vdd 0 comparator

* NEXT STAGES
* rel releases them through an inverter, as the array's driver does.
xrelbn relb rel 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrelbp relb rel vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The first array stage loads the comparators, and the stage after it gives the step.
xload_end edge_ref edge_conv slow0 fast0 spare0 vn vp relb vdd vdd 0 vernier_stage
xload_stage slow0 fast0 slow1 fast1 therm1 vn vp relb vdd vdd 0 vernier_stage
cload_slow slow1 0 10f
cload_fast fast1 0 10f
cencclk enc_clk 0 5f

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(dis) v(edge_ref) v(edge_conv) v(top_in) v(top_ref) v(xbias.tr) v(slow0) v(fast0) v(slow1) v(fast1) v(vlift) v(v0) v(vbn) v(vbc)
tran 10p 378n
wrdata vtc.txt v(clk) v(dis) v(edge_ref) v(edge_conv) v(top_in) v(top_ref) v(xbias.tr) v(slow0) v(fast0) v(slow1) v(fast1) v(vlift) v(v0) v(vbn) v(vbc)
.endc
.end
