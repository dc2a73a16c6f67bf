* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vrefsup refsup 0 1.2
iset refd 0 20u
xrefd refd refd refsup refsup sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefo iref refd refsup refsup sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vpd pd 0 0

* BIAS ALONE
xbias iref pd vn vp vbn vbc vlift v0 vdd 0 bias
