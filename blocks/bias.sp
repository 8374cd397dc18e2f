* Ring and pump bias
.subckt bias vt ibias isum icp vdd vss

* Threshold-referenced current
* Nth_ref runs in deep weak inversion, about 20 nA a fin, where its Vgs falls
* about 0.5 mV/K. The loop of Nth_ref and Nth_fol holds that Vgs across Rth, so
* the resistor current falls with temperature and moves as 1/rspread like ibias.
Nth_ref0 vy vx vss vss nmos_lvt l=80n nfin=100 $ reference, weak inversion for a falling Vgs
Nth_ref1 vy vx vss vss nmos_lvt l=80n nfin=100 $ unit
Nth_ref2 vy vx vss vss nmos_lvt l=80n nfin=100 $ unit
Nth_ref3 vy vx vss vss nmos_lvt l=80n nfin=100 $ unit
Nth_ref4 vy vx vss vss nmos_lvt l=80n nfin=100 $ unit
Nth_ref5 vy vx vss vss nmos_lvt l=80n nfin=100 $ unit
Nth_fol vz vy vx vss nmos_lvt l=40n nfin=40 $ follower, wide to keep vy under the PMOS headroom
Rth vx vss {15k*rspread}
Cth vy vss {0.5p*cspread}
Nth_start vz ibias vss vss nmos_lvt l=300n nfin=1 $ a few uA, out of the zero-current state at 105 C
Nth_pd0 vz vz thpd0 vdd pmos_lvt l=80n nfin=2 $ mirror diode, split as finely as its outputs
Nth_pd1 vz vz thpd1 vdd pmos_lvt l=80n nfin=2 $ unit
Nth_pd2 vz vz thpd2 vdd pmos_lvt l=80n nfin=2 $ unit
Nth_pd3 vz vz thpd3 vdd pmos_lvt l=80n nfin=2 $ unit
Nth_pd4 vz vz thpd4 vdd pmos_lvt l=80n nfin=2 $ unit
Nth_pd5 vz vz thpd5 vdd pmos_lvt l=80n nfin=2 $ unit
Nth_pd6 vz vz thpd6 vdd pmos_lvt l=80n nfin=2 $ unit
Nth_pd7 vz vz thpd7 vdd pmos_lvt l=80n nfin=2 $ unit
Rth_pd0 vdd thpd0 {40k*rspread}
Rth_pd1 vdd thpd1 {40k*rspread}
Rth_pd2 vdd thpd2 {40k*rspread}
Rth_pd3 vdd thpd3 {40k*rspread}
Rth_pd4 vdd thpd4 {40k*rspread}
Rth_pd5 vdd thpd5 {40k*rspread}
Rth_pd6 vdd thpd6 {40k*rspread}
Rth_pd7 vdd thpd7 {40k*rspread}
Nth_pm0 vy vz thpm0 vdd pmos_lvt l=80n nfin=8 $ feeds the reference
Nth_pm1 vy vz thpm1 vdd pmos_lvt l=80n nfin=8 $ unit
Rth_pm0 vdd thpm0 {10k*rspread}
Rth_pm1 vdd thpm1 {10k*rspread}

* Temperature-falling share
* Twelve times the reference current less twelve ibias copies. The difference
* falls by about half over -40 to 105 C, which cancels most of the ring's own
* speed-up at a constant current. The subtraction scales every error of the
* reference and its mirror by about five, so the mirror is split into eight
* units a side.
Nth_po0 thn vz thpo0 vdd pmos_lvt l=80n nfin=24 $ twelve times a diode unit
Nth_po1 thn vz thpo1 vdd pmos_lvt l=80n nfin=24 $ unit
Nth_po2 thn vz thpo2 vdd pmos_lvt l=80n nfin=24 $ unit
Nth_po3 thn vz thpo3 vdd pmos_lvt l=80n nfin=24 $ unit
Nth_po4 thn vz thpo4 vdd pmos_lvt l=80n nfin=24 $ unit
Nth_po5 thn vz thpo5 vdd pmos_lvt l=80n nfin=24 $ unit
Nth_po6 thn vz thpo6 vdd pmos_lvt l=80n nfin=24 $ unit
Nth_po7 thn vz thpo7 vdd pmos_lvt l=80n nfin=24 $ unit
Rth_po0 vdd thpo0 {3.33k*rspread}
Rth_po1 vdd thpo1 {3.33k*rspread}
Rth_po2 vdd thpo2 {3.33k*rspread}
Rth_po3 vdd thpo3 {3.33k*rspread}
Rth_po4 vdd thpo4 {3.33k*rspread}
Rth_po5 vdd thpo5 {3.33k*rspread}
Rth_po6 vdd thpo6 {3.33k*rspread}
Rth_po7 vdd thpo7 {3.33k*rspread}
Nth_steal0 thn ibias vss vss nmos_lvt l=60n nfin=1 $ ibias copy, 10 uA
Nth_steal1 thn ibias vss vss nmos_lvt l=60n nfin=1 $ unit
Nth_steal2 thn ibias vss vss nmos_lvt l=60n nfin=1 $ unit
Nth_steal3 thn ibias vss vss nmos_lvt l=60n nfin=1 $ unit
Nth_steal4 thn ibias vss vss nmos_lvt l=60n nfin=1 $ unit
Nth_steal5 thn ibias vss vss nmos_lvt l=60n nfin=1 $ unit
Nth_steal6 thn ibias vss vss nmos_lvt l=60n nfin=1 $ unit
Nth_steal7 thn ibias vss vss nmos_lvt l=60n nfin=1 $ unit
Nth_steal8 thn ibias vss vss nmos_lvt l=60n nfin=1 $ unit
Nth_steal9 thn ibias vss vss nmos_lvt l=60n nfin=1 $ unit
Nth_steal10 thn ibias vss vss nmos_lvt l=60n nfin=1 $ unit
Nth_steal11 thn ibias vss vss nmos_lvt l=60n nfin=1 $ unit
Nth_nd0 thn thn thnd0 vss nmos_lvt l=80n nfin=4 $ share mirror diode
Nth_nd1 thn thn thnd1 vss nmos_lvt l=80n nfin=4 $ unit
Nth_nd2 thn thn thnd2 vss nmos_lvt l=80n nfin=4 $ unit
Nth_nd3 thn thn thnd3 vss nmos_lvt l=80n nfin=4 $ unit
Rth_nd0 thnd0 vss {3k*rspread}
Rth_nd1 thnd1 vss {3k*rspread}
Rth_nd2 thnd2 vss {3k*rspread}
Rth_nd3 thnd3 vss {3k*rspread}

* Centring share from vt
* Nvt_in is wide so that its current starts near vt = 0.15 V and rises about
* linearly to 0.5 V. The share sits inside the centring loop, so its match is
* of no concern.
Nvt_in0 vtp vt vtsrc vss nmos_lvt l=40n nfin=50 $ wide, Vgs near 0.15 V
Nvt_in1 vtp vt vtsrc vss nmos_lvt l=40n nfin=50 $ unit
Nvt_in2 vtp vt vtsrc vss nmos_lvt l=40n nfin=50 $ unit
Nvt_in3 vtp vt vtsrc vss nmos_lvt l=40n nfin=50 $ unit
Rvt vtsrc vss {6k*rspread}
Nvt_pd0 vtp vtp vtpd0 vdd pmos_lvt l=80n nfin=16 $ mirror diode, low Vsg so Nvt_in stays saturated at vt = 0.5 V
Nvt_pd1 vtp vtp vtpd1 vdd pmos_lvt l=80n nfin=16 $ unit
Nvt_pd2 vtp vtp vtpd2 vdd pmos_lvt l=80n nfin=16 $ unit
Nvt_pd3 vtp vtp vtpd3 vdd pmos_lvt l=80n nfin=16 $ unit
Rvt_pd0 vdd vtpd0 {2.4k*rspread}
Rvt_pd1 vdd vtpd1 {2.4k*rspread}
Rvt_pd2 vdd vtpd2 {2.4k*rspread}
Rvt_pd3 vdd vtpd3 {2.4k*rspread}
Nvt_pm0 vtn vtp vtpm0 vdd pmos_lvt l=80n nfin=16 $ mirror output
Nvt_pm1 vtn vtp vtpm1 vdd pmos_lvt l=80n nfin=16 $ unit
Nvt_pm2 vtn vtp vtpm2 vdd pmos_lvt l=80n nfin=16 $ unit
Nvt_pm3 vtn vtp vtpm3 vdd pmos_lvt l=80n nfin=16 $ unit
Rvt_pm0 vdd vtpm0 {2.4k*rspread}
Rvt_pm1 vdd vtpm1 {2.4k*rspread}
Rvt_pm2 vdd vtpm2 {2.4k*rspread}
Rvt_pm3 vdd vtpm3 {2.4k*rspread}
Nvt_nd0 vtn vtn vtnd0 vss nmos_lvt l=80n nfin=6 $ share mirror diode
Nvt_nd1 vtn vtn vtnd1 vss nmos_lvt l=80n nfin=6 $ unit
Nvt_nd2 vtn vtn vtnd2 vss nmos_lvt l=80n nfin=6 $ unit
Nvt_nd3 vtn vtn vtnd3 vss nmos_lvt l=80n nfin=6 $ unit
Rvt_nd0 vtnd0 vss {2.4k*rspread}
Rvt_nd1 vtnd1 vss {2.4k*rspread}
Rvt_nd2 vtnd2 vss {2.4k*rspread}
Rvt_nd3 vtnd3 vss {2.4k*rspread}

* Ring bias sum
* The shares sink the fixed source diode's current from its cascode's source.
Nsum_th0 isum thn sumth0 vss nmos_lvt l=80n nfin=4 $ temperature-falling share
Nsum_th1 isum thn sumth1 vss nmos_lvt l=80n nfin=4 $ unit
Nsum_th2 isum thn sumth2 vss nmos_lvt l=80n nfin=4 $ unit
Nsum_th3 isum thn sumth3 vss nmos_lvt l=80n nfin=4 $ unit
Rsum_th0 sumth0 vss {3k*rspread}
Rsum_th1 sumth1 vss {3k*rspread}
Rsum_th2 sumth2 vss {3k*rspread}
Rsum_th3 sumth3 vss {3k*rspread}
Nsum_vt0 isum vtn sumvt0 vss nmos_lvt l=80n nfin=6 $ centring share
Nsum_vt1 isum vtn sumvt1 vss nmos_lvt l=80n nfin=6 $ unit
Nsum_vt2 isum vtn sumvt2 vss nmos_lvt l=80n nfin=6 $ unit
Nsum_vt3 isum vtn sumvt3 vss nmos_lvt l=80n nfin=6 $ unit
Rsum_vt0 sumvt0 vss {2.4k*rspread}
Rsum_vt1 sumvt1 vss {2.4k*rspread}
Rsum_vt2 sumvt2 vss {2.4k*rspread}
Rsum_vt3 sumvt3 vss {2.4k*rspread}

* Pump bias
* Eight 1:1 copies of ibias sink 80 uA from the pump's P reference.
Ncp_copy0 icp ibias vss vss nmos_lvt l=60n nfin=1 $ 10 uA copy of ibias, one of eight
Ncp_copy1 icp ibias vss vss nmos_lvt l=60n nfin=1 $ 10 uA copy of ibias, one of eight
Ncp_copy2 icp ibias vss vss nmos_lvt l=60n nfin=1 $ 10 uA copy of ibias, one of eight
Ncp_copy3 icp ibias vss vss nmos_lvt l=60n nfin=1 $ 10 uA copy of ibias, one of eight
Ncp_copy4 icp ibias vss vss nmos_lvt l=60n nfin=1 $ 10 uA copy of ibias, one of eight
Ncp_copy5 icp ibias vss vss nmos_lvt l=60n nfin=1 $ 10 uA copy of ibias, one of eight
Ncp_copy6 icp ibias vss vss nmos_lvt l=60n nfin=1 $ 10 uA copy of ibias, one of eight
Ncp_copy7 icp ibias vss vss nmos_lvt l=60n nfin=1 $ 10 uA copy of ibias, one of eight

* Wire load
Cw_sumth0 sumth0 0 {cwire}
Cw_sumth1 sumth1 0 {cwire}
Cw_sumth2 sumth2 0 {cwire}
Cw_sumth3 sumth3 0 {cwire}
Cw_sumvt0 sumvt0 0 {cwire}
Cw_sumvt1 sumvt1 0 {cwire}
Cw_sumvt2 sumvt2 0 {cwire}
Cw_sumvt3 sumvt3 0 {cwire}
Cw_thn thn 0 {cwire}
Cw_thnd0 thnd0 0 {cwire}
Cw_thnd1 thnd1 0 {cwire}
Cw_thnd2 thnd2 0 {cwire}
Cw_thnd3 thnd3 0 {cwire}
Cw_thpd0 thpd0 0 {cwire}
Cw_thpd1 thpd1 0 {cwire}
Cw_thpd2 thpd2 0 {cwire}
Cw_thpd3 thpd3 0 {cwire}
Cw_thpd4 thpd4 0 {cwire}
Cw_thpd5 thpd5 0 {cwire}
Cw_thpd6 thpd6 0 {cwire}
Cw_thpd7 thpd7 0 {cwire}
Cw_thpm0 thpm0 0 {cwire}
Cw_thpm1 thpm1 0 {cwire}
Cw_thpo0 thpo0 0 {cwire}
Cw_thpo1 thpo1 0 {cwire}
Cw_thpo2 thpo2 0 {cwire}
Cw_thpo3 thpo3 0 {cwire}
Cw_thpo4 thpo4 0 {cwire}
Cw_thpo5 thpo5 0 {cwire}
Cw_thpo6 thpo6 0 {cwire}
Cw_thpo7 thpo7 0 {cwire}
Cw_vt vt 0 {cwire}
Cw_vtn vtn 0 {cwire}
Cw_vtnd0 vtnd0 0 {cwire}
Cw_vtnd1 vtnd1 0 {cwire}
Cw_vtnd2 vtnd2 0 {cwire}
Cw_vtnd3 vtnd3 0 {cwire}
Cw_vtp vtp 0 {cwire}
Cw_vtpd0 vtpd0 0 {cwire}
Cw_vtpd1 vtpd1 0 {cwire}
Cw_vtpd2 vtpd2 0 {cwire}
Cw_vtpd3 vtpd3 0 {cwire}
Cw_vtpm0 vtpm0 0 {cwire}
Cw_vtpm1 vtpm1 0 {cwire}
Cw_vtpm2 vtpm2 0 {cwire}
Cw_vtpm3 vtpm3 0 {cwire}
Cw_vtsrc vtsrc 0 {cwire}
Cw_vx vx 0 {cwire}
Cw_vy vy 0 {cwire}
Cw_vz vz 0 {cwire}
Cw_isum isum 0 {cwire}
Cw_icp icp 0 {cwire}
Cw_ibias ibias 0 {cwire}
.ends bias
