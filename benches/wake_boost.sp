Coptiq bias wake boost: boosted levels and the one-shot after a short power-down

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vrefsup refsup 0 1.2
iset refd 0 20u
xrefd refd refd refsup refsup sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefo_timer iref_timer refd refsup refsup sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefo_forced iref_forced refd refsup refsup sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ONE-SHOT AFTER A SHORT AND A LONG POWER-DOWN
* From the running state PD is high for 40 ns from 20 ns, then for 1 us from 400 ns.
vpd pd 0 pwl(0 0 20n 0 20.03n {vdd} 60n {vdd} 60.03n 0 400n 0 400.03n {vdd} 1400n {vdd} 1400.03n 0)
xtimer iref_timer pd vn_timer vp_timer vbn_timer vbc_timer vlift_timer v0_timer vdd 0 bias

* BOOSTED LEVELS
* A second bias has its one-shot output held by a source on dly: 1.08 V, a logic high at
* every corner, leaves boost low until 10 ns, and 0 V then holds boost high. The static
* levels are the operating point's, and the boosted ones are read at the end.
vpd_running pd_running 0 0
vdly xforced.dly 0 pwl(0 1.08 10n 1.08 10.1n 0)
xforced iref_forced pd_running vn vp vbn vbc vlift v0 vdd 0 bias

.tran 0.5n 1700n

* FIGURES
.meas tran vn_static find v(vn) at=1n
.meas tran vn_boosted find v(vn) at=1690n
.meas tran vp_static find v(vp) at=1n
.meas tran vp_boosted find v(vp) at=1690n
.meas tran vbn_static find v(vbn) at=1n
.meas tran vbn_boosted find v(vbn) at=1690n
.meas tran vbc_static find v(vbc) at=1n
.meas tran vbc_boosted find v(vbc) at=1690n
.meas tran boost_vn_mv param='1e3*(vn_boosted-vn_static)'
.meas tran boost_vp_mv param='1e3*(vp_boosted-vp_static)'
.meas tran boost_vbn_mv param='1e3*(vbn_boosted-vbn_static)'
.meas tran boost_vbc_mv param='1e3*(vbc_boosted-vbc_static)'
.meas tran boost_level_mv param='1e3*max(max(abs(vn_boosted-vn_static),abs(vp_boosted-vp_static)),max(abs(vbn_boosted-vbn_static),abs(vbc_boosted-vbc_static)))'
.meas tran short_rise when v(xtimer.boost)='vdd/2' rise=1 from=60n to=400n
.meas tran short_fall when v(xtimer.boost)='vdd/2' fall=1 from=60n to=400n
.meas tran long_rise when v(xtimer.boost)='vdd/2' rise=1 from=1400n to=1700n
.meas tran long_fall when v(xtimer.boost)='vdd/2' fall=1 from=1400n to=1700n
.meas tran boost_short_ns param='(short_fall-short_rise)*1e9'
.meas tran boost_long_ns param='(long_fall-long_rise)*1e9'
.meas tran boost_start_ns param='(short_rise-60n)*1e9'
.meas tran boost_short_ratio param='(short_fall-short_rise)/(long_fall-long_rise)'
.end
