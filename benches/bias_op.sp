Coptiq bias operating point
* coptiq.segments puts signoff's corner header and cells in after the title.

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vrefsup refsup 0 1.2
iset refd 0 20u
xrefd refd refd refsup refsup sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefo iref refd refsup refsup sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vpd pd 0 0

* BIAS ALONE
xbias iref pd vn vp vbn vbc vlift v0 vdd 0 bias

* LEVELS
* Every level printed here becomes a nodeset on the same node of the channel's bias.
.control
optran 1 1 1 1n 200n 0
op
echo "vn = $&v(vn)"
echo "vp = $&v(vp)"
echo "vbn = $&v(vbn)"
echo "vbc = $&v(vbc)"
echo "vlift = $&v(vlift)"
echo "v0 = $&v(v0)"
echo "xbias.nref = $&v(xbias.nref)"
echo "xbias.pb = $&v(xbias.pb)"
echo "xbias.pinmid = $&v(xbias.pinmid)"
echo "xbias.pdb = $&v(xbias.pdb)"
echo "xbias.g0 = $&v(xbias.g0)"
echo "xbias.a0 = $&v(xbias.a0)"
echo "xbias.tr = $&v(xbias.tr)"
echo "xbias.lh = $&v(xbias.lh)"
echo "xbias.lx = $&v(xbias.lx)"
echo "xbias.gl = $&v(xbias.gl)"
echo "xbias.drm = $&v(xbias.drm)"
echo "xbias.drc = $&v(xbias.drc)"
echo "xbias.cbm = $&v(xbias.cbm)"
echo "xbias.rc = $&v(xbias.rc)"
echo "xbias.rcb = $&v(xbias.rcb)"
echo "xbias.dly = $&v(xbias.dly)"
echo "xbias.boost = $&v(xbias.boost)"
echo "xbias.boostb = $&v(xbias.boostb)"
.endc
.end
