* Tomrel loop, every block behavioural

.include vco_divider.sp
.include pfd_cp.sp
.include lpf.sp
.include ldo.sp
.param vdd=0.7 rspread=1 cspread=1
.option method=trap reltol=1e-4

* supply, controls, and a reference 50 ps behind the first feedback edge
Vdd vdd 0 {vdd}
Vref refclk 0 PULSE(0 {vdd} 0.05n 20p 20p 4.98n 10n)
Vffen ff_en 0 {vdd}
Vhold hold 0 0

Xpfd refclk fbclk hold up upb dn dnb vdd 0 pfd_behavioural
Xcp dn dnb up upb vc vdd 0 cp_behavioural
Xlpf vc ffx vl0 0 lpf_behavioural
Xldo ffx vl0 ff_en vl 0 ldo_behavioural
Xvco vl vc ck fbclk vdd 0 vco_divider_behavioural

.ic v(vc)=0.325 v(xlpf.nc1)=0.325
.control
set wr_singlescale
set wr_vecnames
tran 20p 1.5u
wrdata loop_behavioural.dat v(refclk) v(fbclk) v(vc)
.endc
.end
