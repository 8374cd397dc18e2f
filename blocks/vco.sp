* Supply-regulated ring oscillator
.subckt vco vl vc vt ibias b0 b1 b2 b3 b4 b5 ring ck vdd vss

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

* Fixed source bias
* The sinks meet at the source of one cascode under the diode, so vl sees its
* drain and not theirs. The diode runs at 0.15 uA a fin over a 25 mV source
* drop to leave the cascode and sinks about 0.25 V under vl. Eight units a
* side keep the ratio within about 8% (1 sigma) under the 20 mV offsets.
Rbias_source vl dsrc {444*rspread}
Nbias_diode0 pgate pgate dsrc vl pmos_lvt l=80n nfin=45 $ diode unit
Nbias_diode1 pgate pgate dsrc vl pmos_lvt l=80n nfin=45 $ unit
Nbias_diode2 pgate pgate dsrc vl pmos_lvt l=80n nfin=45 $ unit
Nbias_diode3 pgate pgate dsrc vl pmos_lvt l=80n nfin=45 $ unit
Nbias_diode4 pgate pgate dsrc vl pmos_lvt l=80n nfin=45 $ unit
Nbias_diode5 pgate pgate dsrc vl pmos_lvt l=80n nfin=45 $ unit
Nbias_diode6 pgate pgate dsrc vl pmos_lvt l=80n nfin=45 $ unit
Nbias_diode7 pgate pgate dsrc vl pmos_lvt l=80n nfin=45 $ unit
Cbypass pgate vl {10p*cspread}
Nbias_cascode pgate ncas bsum vss nmos_lvt l=40n nfin=40 $ holds bsum near 0.15 V
Rncas vdd ncas {60k*rspread}
Nncas ncas ncas vss vss nmos_lvt l=200n nfin=1 $ long and dense, one Vgs above bsum
Nsum_th0 bsum thn sumth0 vss nmos_lvt l=80n nfin=4 $ temperature-falling share
Nsum_th1 bsum thn sumth1 vss nmos_lvt l=80n nfin=4 $ unit
Nsum_th2 bsum thn sumth2 vss nmos_lvt l=80n nfin=4 $ unit
Nsum_th3 bsum thn sumth3 vss nmos_lvt l=80n nfin=4 $ unit
Rsum_th0 sumth0 vss {3k*rspread}
Rsum_th1 sumth1 vss {3k*rspread}
Rsum_th2 sumth2 vss {3k*rspread}
Rsum_th3 sumth3 vss {3k*rspread}
Nsum_vt0 bsum vtn sumvt0 vss nmos_lvt l=80n nfin=6 $ centring share
Nsum_vt1 bsum vtn sumvt1 vss nmos_lvt l=80n nfin=6 $ unit
Nsum_vt2 bsum vtn sumvt2 vss nmos_lvt l=80n nfin=6 $ unit
Nsum_vt3 bsum vtn sumvt3 vss nmos_lvt l=80n nfin=6 $ unit
Rsum_vt0 sumvt0 vss {2.4k*rspread}
Rsum_vt1 sumvt1 vss {2.4k*rspread}
Rsum_vt2 sumvt2 vss {2.4k*rspread}
Rsum_vt3 sumvt3 vss {2.4k*rspread}

* Fixed source cascode bias
Npcas_diode pcas pcas vl vl pmos_lvt l=80n nfin=2 $ dense, so pcas sits about 0.1 V under pgate
Npcas_sink pcas ibias vss vss nmos_lvt l=60n nfin=1 $ 10 uA
Cpcas pcas vl {2p*cspread}

* Ring supply sources
* The tuning PMOS is degenerated because vl - vc (0.16 to 0.29 V) lies below the
* pmos_lvt threshold, where a bare device gives K_VCO/f from 0.4 to 1.7 /V over
* the corners. Its current follows vl - vc, as the feed-forward path needs.
Rfixed_source vl fsrc {40.78*rspread}
Nfixed0 fdrain pgate fsrc vl pmos_lvt l=80n nfin=490 $ 10.9x the bias diode in all
Nfixed1 fdrain pgate fsrc vl pmos_lvt l=80n nfin=490 $ unit
Nfixed2 fdrain pgate fsrc vl pmos_lvt l=80n nfin=490 $ unit
Nfixed3 fdrain pgate fsrc vl pmos_lvt l=80n nfin=490 $ unit
Nfixed4 fdrain pgate fsrc vl pmos_lvt l=80n nfin=490 $ unit
Nfixed5 fdrain pgate fsrc vl pmos_lvt l=80n nfin=490 $ unit
Nfixed6 fdrain pgate fsrc vl pmos_lvt l=80n nfin=490 $ unit
Nfixed7 fdrain pgate fsrc vl pmos_lvt l=80n nfin=490 $ unit
Nfixed_cascode vr pcas fdrain vl pmos_lvt l=40n nfin=4600 $ cascode, wide for a low Vsg that leaves the fixed source its drain voltage
Rdegen vl tsource {600*rspread}
Ntune vr vc tsource vl pmos_lvt l=40n nfin=3000 $ wide, so the resistor sets gm for K_VCO/f near 0.9 /V


* Three-stage ring
Nstage1n s1 ring vss vss nmos_lvt l=20n nfin=1100 $ wide, so the ring runs near 0.28 V and the sources keep headroom
Nstage1p s1 ring vr vr pmos_lvt l=20n nfin=1450 $ 4:3 to the NMOS for equal edges
Nstage2n s2 s1 vss vss nmos_lvt l=20n nfin=1100 $ as stage 1
Nstage2p s2 s1 vr vr pmos_lvt l=20n nfin=1450 $ as stage 1
Nstage3n ring s2 vss vss nmos_lvt l=20n nfin=1100 $ as stage 1
Nstage3p ring s2 vr vr pmos_lvt l=20n nfin=1450 $ as stage 1

* Band bank, stage 1
* Each switch node is pulled to vdd while its switch is off, so it rides above vss
* and the switch never conducts on the ring's low swing. R scales as 1/C.
Cfix1 s1 vss {100f*cspread}
Cband1_0 s1 bank1_0 {9.625f*cspread}
Nswitch1_0 bank1_0 b0 vss vss nmos_lvt l=20n nfin=8 $ 8 fins a unit, about 6 ps RC at tt
Rpull1_0 bank1_0 vdd {1.2meg*rspread}
Cband1_1 s1 bank1_1 {19.25f*cspread}
Nswitch1_1 bank1_1 b1 vss vss nmos_lvt l=20n nfin=16 $ scaled with its capacitor
Rpull1_1 bank1_1 vdd {600k*rspread}
Cband1_2 s1 bank1_2 {38.5f*cspread}
Nswitch1_2 bank1_2 b2 vss vss nmos_lvt l=20n nfin=32 $ scaled with its capacitor
Rpull1_2 bank1_2 vdd {300k*rspread}
Cband1_3 s1 bank1_3 {77f*cspread}
Nswitch1_3 bank1_3 b3 vss vss nmos_lvt l=20n nfin=64 $ scaled with its capacitor
Rpull1_3 bank1_3 vdd {150k*rspread}
Cband1_4 s1 bank1_4 {154f*cspread}
Nswitch1_4 bank1_4 b4 vss vss nmos_lvt l=20n nfin=128 $ scaled with its capacitor
Rpull1_4 bank1_4 vdd {75k*rspread}
Cband1_5 s1 bank1_5 {308f*cspread}
Nswitch1_5 bank1_5 b5 vss vss nmos_lvt l=20n nfin=256 $ scaled with its capacitor
Rpull1_5 bank1_5 vdd {37.5k*rspread}

* Band bank, stage 2
Cfix2 s2 vss {100f*cspread}
Cband2_0 s2 bank2_0 {9.625f*cspread}
Nswitch2_0 bank2_0 b0 vss vss nmos_lvt l=20n nfin=8 $ 8 fins a unit, about 6 ps RC at tt
Rpull2_0 bank2_0 vdd {1.2meg*rspread}
Cband2_1 s2 bank2_1 {19.25f*cspread}
Nswitch2_1 bank2_1 b1 vss vss nmos_lvt l=20n nfin=16 $ scaled with its capacitor
Rpull2_1 bank2_1 vdd {600k*rspread}
Cband2_2 s2 bank2_2 {38.5f*cspread}
Nswitch2_2 bank2_2 b2 vss vss nmos_lvt l=20n nfin=32 $ scaled with its capacitor
Rpull2_2 bank2_2 vdd {300k*rspread}
Cband2_3 s2 bank2_3 {77f*cspread}
Nswitch2_3 bank2_3 b3 vss vss nmos_lvt l=20n nfin=64 $ scaled with its capacitor
Rpull2_3 bank2_3 vdd {150k*rspread}
Cband2_4 s2 bank2_4 {154f*cspread}
Nswitch2_4 bank2_4 b4 vss vss nmos_lvt l=20n nfin=128 $ scaled with its capacitor
Rpull2_4 bank2_4 vdd {75k*rspread}
Cband2_5 s2 bank2_5 {308f*cspread}
Nswitch2_5 bank2_5 b5 vss vss nmos_lvt l=20n nfin=256 $ scaled with its capacitor
Rpull2_5 bank2_5 vdd {37.5k*rspread}

* Band bank, stage 3
Cfix3 ring vss {100f*cspread}
Cband3_0 ring bank3_0 {9.625f*cspread}
Nswitch3_0 bank3_0 b0 vss vss nmos_lvt l=20n nfin=8 $ 8 fins a unit, about 6 ps RC at tt
Rpull3_0 bank3_0 vdd {1.2meg*rspread}
Cband3_1 ring bank3_1 {19.25f*cspread}
Nswitch3_1 bank3_1 b1 vss vss nmos_lvt l=20n nfin=16 $ scaled with its capacitor
Rpull3_1 bank3_1 vdd {600k*rspread}
Cband3_2 ring bank3_2 {38.5f*cspread}
Nswitch3_2 bank3_2 b2 vss vss nmos_lvt l=20n nfin=32 $ scaled with its capacitor
Rpull3_2 bank3_2 vdd {300k*rspread}
Cband3_3 ring bank3_3 {77f*cspread}
Nswitch3_3 bank3_3 b3 vss vss nmos_lvt l=20n nfin=64 $ scaled with its capacitor
Rpull3_3 bank3_3 vdd {150k*rspread}
Cband3_4 ring bank3_4 {154f*cspread}
Nswitch3_4 bank3_4 b4 vss vss nmos_lvt l=20n nfin=128 $ scaled with its capacitor
Rpull3_4 bank3_4 vdd {75k*rspread}
Cband3_5 ring bank3_5 {308f*cspread}
Nswitch3_5 bank3_5 b5 vss vss nmos_lvt l=20n nfin=256 $ scaled with its capacitor
Rpull3_5 bank3_5 vdd {37.5k*rspread}

* Clock restorer
Ccouple ring rin {20f*cspread}
Rfeedback rin rmid {50k*rspread}
Nrestore1n rmid rin vss vss nmos_lvt l=20n nfin=6 $ self-biased at its trip point
Nrestore1p rmid rin vdd vdd pmos_lvt l=20n nfin=8 $ self-biased at its trip point
Nrestore2n ck rmid vss vss nmos_lvt l=20n nfin=8 $ drives the prescaler's 1.5 fF
Nrestore2p ck rmid vdd vdd pmos_lvt l=20n nfin=12 $ drives the prescaler's 1.5 fF

* Wire load
Cw_vl vl 0 {cwire}
Cw_vc vc 0 {cwire}
Cw_ibias ibias 0 {cwire}
Cw_b0 b0 0 {cwire}
Cw_b1 b1 0 {cwire}
Cw_b2 b2 0 {cwire}
Cw_b3 b3 0 {cwire}
Cw_b4 b4 0 {cwire}
Cw_b5 b5 0 {cwire}
Cw_ring ring 0 {cwire}
Cw_ck ck 0 {cwire}
Cw_pgate pgate 0 {cwire}
Cw_dsrc dsrc 0 {cwire}
Cw_fsrc fsrc 0 {cwire}
Cw_tsource tsource 0 {cwire}
Cw_vr vr 0 {cwire}
Cw_bsum bsum 0 {cwire}
Cw_fdrain fdrain 0 {cwire}
Cw_ncas ncas 0 {cwire}
Cw_pcas pcas 0 {cwire}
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
Cw_s1 s1 0 {cwire}
Cw_s2 s2 0 {cwire}
Cw_rin rin 0 {cwire}
Cw_rmid rmid 0 {cwire}
Cw_bank1_0 bank1_0 0 {cwire}
Cw_bank1_1 bank1_1 0 {cwire}
Cw_bank1_2 bank1_2 0 {cwire}
Cw_bank1_3 bank1_3 0 {cwire}
Cw_bank1_4 bank1_4 0 {cwire}
Cw_bank1_5 bank1_5 0 {cwire}
Cw_bank2_0 bank2_0 0 {cwire}
Cw_bank2_1 bank2_1 0 {cwire}
Cw_bank2_2 bank2_2 0 {cwire}
Cw_bank2_3 bank2_3 0 {cwire}
Cw_bank2_4 bank2_4 0 {cwire}
Cw_bank2_5 bank2_5 0 {cwire}
Cw_bank3_0 bank3_0 0 {cwire}
Cw_bank3_1 bank3_1 0 {cwire}
Cw_bank3_2 bank3_2 0 {cwire}
Cw_bank3_3 bank3_3 0 {cwire}
Cw_bank3_4 bank3_4 0 {cwire}
Cw_bank3_5 bank3_5 0 {cwire}
.ends vco
