* Tomrel clock synthesizer

* ratio[2:0] is M - 4 of the counter, so N = 4 * (ratio + 4).
* The phase detector's reference-leads output drives the pump's sinking input,
* because the ring speeds up as vc falls.
.subckt tomrel_pll vdd vss refclk ibias band0 band1 band2 band3 band4 band5 band6
+ ratio0 ratio1 ratio2 ff_en hold track en oe divrstb clkout fbclk range_flag

* regulator and loop filter
Xldo ffx vl0 ff_en vl ibias en vdd vss ldo
Xlpf vc ffx vl0 ibias hold ff_en vmid vdd vss lpf

* phase detector and pump
Xpfd refclk fbclk hold up upb dn dnb vdd vss pfd
Xcp dn dnb up upb icp vc vdd vss cp

* centring path
Xcenter vc vmid hold track ibias vt range_flag vdd vss center

* ring and dividers
Xbias vt hold ibias isum icp vdd vss bias
Xvco vl vc isum hold band0 band1 band2 band3 band4 band5 band6 ring ck vdd vss vco
Xpre ck divrstb ck4 vdd vss prescaler
Xcnt ck4 ratio0 ratio1 ratio2 divrstb fbclk vdd vss counter

* output
Xobuf ring oe clkout vdd vss obuf
.ends tomrel_pll
