Coptiq channel in power-down, supply current of each block
* coptiq.segments puts signoff's corner header and cells in after the title, and writes
* channel_blocks.spice beside the deck: the instances of cells/channel.spice at the top level,
* each on its own supply node vdd_NAME fed from vdd through a source vsupply_NAME.
.include channel_blocks.spice

* SUPPLIES
vdd vdd 0 {vdd}
vground vss 0 0

* REFERENCE CURRENT
* The wake bench's 20 uA mirror, which sees the opened pin
vrefsup refsup 0 1.2
iset refd 0 20u
xrefd refd refd refsup refsup sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefo irefpin refd refsup refsup sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
viref irefpin iref 0

* POWER-DOWN, CLOCK AND INPUT
vpd pdsrc 0 {vdd}
rpd pdsrc pd 1k
vclk clksrc 0 pulse({vdd} 0 4n 30p 30p 3.97n 8n)
rclk clksrc clk 50
vin insrc 0 0.6
rin insrc vin 50

* SOLVER
* The wake bench's settings, whose operating point holds in power-down
.option klu method=gear reltol=3e-3

.control
optran 1 1 1 1n 200n 0
set wr_singlescale
set wr_vecnames
tran 50p 40n
wrdata waves.txt alli
rusage all
.endc
.end
