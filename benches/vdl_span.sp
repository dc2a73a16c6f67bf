Coptiq converter span for the code gain: both converter paths at 0.4 and 0.8 V

* SOLVER
.option klu method=gear reltol=1e-4

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE CURRENT
* 20 uA from a PMOS mirror on the bench's own supply
vrefsup refsup 0 1.2
iset refd 0 20u
xrefd refd refd refsup refsup sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefo iref refd refsup refsup sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* POWER-DOWN, CLOCK AND INPUT
* Samples 0 to 3 are held at 0.4 V and samples 4 and 5 at 0.8 V, at 8k + 4 ns. The last
* sample of each level follows one at the same level.
vpd pdsrc 0 0
rpd pdsrc pd 1k
vclk clksrc 0 pulse({vdd} 0 4n 30p 30p 3.97n 8n)
rclk clksrc clk 50
vin insrc 0 pwl(0 0.4 32.5n 0.4 32.6n 0.8)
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
xload_end edge_ref edge_conv slow0 fast0 spare0 vn vp relb vdd vdd 0 vernier_stage
xload_stage slow0 fast0 slow1 fast1 therm1 vn vp relb vdd vdd 0 vernier_stage
cload_slow slow1 0 10f
cload_fast fast1 0 10f
cencclk enc_clk 0 5f

.control
set wr_singlescale
set wr_vecnames
save v(edge_ref) v(edge_conv)
tran 10p 48n
wrdata span.txt v(edge_ref) v(edge_conv)
.endc
.end
