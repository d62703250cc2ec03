* Threshold bench cross-check: high-threshold nMOS stack and pMOS, each at its on and off operating point
{models}
.temp {temp}
.param vdd={vdd}
.option {options}

vsup sup 0 'vdd'
vhigh hi 0 'vdd'

* two sg13_lv_nmos 0.30/0.13 in series, gate at vdd and at 0
vn_on sup dn_on 0
xn_on_top dn_on hi mid_on 0 sg13_lv_nmos w=0.3u l=0.13u
xn_on_bottom mid_on hi 0 0 sg13_lv_nmos w=0.3u l=0.13u
vn_off sup dn_off 0
xn_off_top dn_off 0 mid_off 0 sg13_lv_nmos w=0.3u l=0.13u
xn_off_bottom mid_off 0 0 0 sg13_lv_nmos w=0.3u l=0.13u

* sg13_lv_pmos 0.30/0.35, gate at 0 and at vdd
vp_on dp_on 0 0
xp_on dp_on 0 sup sup sg13_lv_pmos w=0.3u l=0.35u
vp_off dp_off 0 0
xp_off dp_off hi sup sup sg13_lv_pmos w=0.3u l=0.35u

.control
op
print i(vn_on) i(vn_off) i(vp_on) i(vp_off)
quit
.endc
.end
