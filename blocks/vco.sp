* Supply-regulated ring oscillator
.subckt vco vl vc isum hold b0 b1 b2 b3 b4 b5 b6 ring ck vdd vss

* Fixed source bias
* The bias block sinks the diode's current from isum. Diode and fixed source
* drop about 0.10 V on their source resistors and run in weak inversion at
* about 35 nA a fin, which cuts their offsets' share of the ratio about
* threefold against a bare mirror, and the drop lifts the fixed source's
* output resistance as a cascode would.
Rbias_source vl dsrc {1.56k*rspread}
Nbias_diode0 isum isum dsrc vl pmos_lvt l=80n nfin=114 $ diode unit, 4 uA
Nbias_diode1 isum isum dsrc vl pmos_lvt l=80n nfin=114 $ unit
Nbias_diode2 isum isum dsrc vl pmos_lvt l=80n nfin=114 $ unit
Nbias_diode3 isum isum dsrc vl pmos_lvt l=80n nfin=114 $ unit
Nbias_diode4 isum isum dsrc vl pmos_lvt l=80n nfin=114 $ unit
Nbias_diode5 isum isum dsrc vl pmos_lvt l=80n nfin=114 $ unit
Nbias_diode6 isum isum dsrc vl pmos_lvt l=80n nfin=114 $ unit
Nbias_diode7 isum isum dsrc vl pmos_lvt l=80n nfin=114 $ unit
Nbias_diode8 isum isum dsrc vl pmos_lvt l=80n nfin=114 $ unit
Nbias_diode9 isum isum dsrc vl pmos_lvt l=80n nfin=114 $ unit
Nbias_diode10 isum isum dsrc vl pmos_lvt l=80n nfin=114 $ unit
Nbias_diode11 isum isum dsrc vl pmos_lvt l=80n nfin=114 $ unit
Nbias_diode12 isum isum dsrc vl pmos_lvt l=80n nfin=114 $ unit
Nbias_diode13 isum isum dsrc vl pmos_lvt l=80n nfin=114 $ unit
Nbias_diode14 isum isum dsrc vl pmos_lvt l=80n nfin=114 $ unit
Nbias_diode15 isum isum dsrc vl pmos_lvt l=80n nfin=114 $ unit
Cbypass isum vl {10p*cspread}

* Gate filter
* The bias block's output units and this diode add current noise that no
* filter inside the bias block removes, so the fixed source's gates sit behind
* a 10 kHz pole, far below the loop's crossover. The capacitor goes to vl, so
* the fixed source's Vsg holds when vl moves.
Rgate isum fgate {80k*rspread} $ carries no DC current, so the copy keeps its ratio
Cgate fgate vl {200p*cspread} $ large, because the resistor's own noise above the pole falls as 1/(C sqrt(R))

* Filter bypass while hold is high
* The filter's 16 us would still be settling when the band search counts, so a
* transmission gate shorts the resistor from start until hold is released.
Nhold_n holdb hold vss vss nmos_lvt l=20n nfin=2 $ hold inverter, drives only the switch gate
Nhold_p holdb hold vdd vdd pmos_lvt l=20n nfin=3 $ hold inverter
Nbypass_n isum hold fgate vss nmos_lvt l=20n nfin=16 $ weak at a 0.3 V gate drive, the PMOS carries most
Nbypass_p isum holdb fgate vl pmos_lvt l=20n nfin=32 $ a few kohm on, so the filter pole moves to about 250 kHz under hold at ss

* Ring supply sources
* The tuning PMOS is degenerated because vl - vc (0.16 to 0.29 V) lies below the
* pmos_lvt threshold, where a bare device gives K_VCO/f from 0.4 to 1.7 /V over
* the corners. Its current follows vl - vc, as the feed-forward path needs.
Rfixed_source vl fsrc {137*rspread}
Nfixed0 vr fgate fsrc vl pmos_lvt l=80n nfin=1300 $ 11.4x the diode unit
Nfixed1 vr fgate fsrc vl pmos_lvt l=80n nfin=1300 $ unit
Nfixed2 vr fgate fsrc vl pmos_lvt l=80n nfin=1300 $ unit
Nfixed3 vr fgate fsrc vl pmos_lvt l=80n nfin=1300 $ unit
Nfixed4 vr fgate fsrc vl pmos_lvt l=80n nfin=1300 $ unit
Nfixed5 vr fgate fsrc vl pmos_lvt l=80n nfin=1300 $ unit
Nfixed6 vr fgate fsrc vl pmos_lvt l=80n nfin=1300 $ unit
Nfixed7 vr fgate fsrc vl pmos_lvt l=80n nfin=1300 $ unit
Nfixed8 vr fgate fsrc vl pmos_lvt l=80n nfin=1300 $ unit
Nfixed9 vr fgate fsrc vl pmos_lvt l=80n nfin=1300 $ unit
Nfixed10 vr fgate fsrc vl pmos_lvt l=80n nfin=1300 $ unit
Nfixed11 vr fgate fsrc vl pmos_lvt l=80n nfin=1300 $ unit
Nfixed12 vr fgate fsrc vl pmos_lvt l=80n nfin=1300 $ unit
Nfixed13 vr fgate fsrc vl pmos_lvt l=80n nfin=1300 $ unit
Nfixed14 vr fgate fsrc vl pmos_lvt l=80n nfin=1300 $ unit
Nfixed15 vr fgate fsrc vl pmos_lvt l=80n nfin=1300 $ unit
Rdegen vl tsource {600*rspread}
Ntune0 vr vc tsource vl pmos_lvt l=40n nfin=750 $ wide, so the resistor sets gm for K_VCO/f near 0.9 /V
Ntune1 vr vc tsource vl pmos_lvt l=40n nfin=750 $ unit
Ntune2 vr vc tsource vl pmos_lvt l=40n nfin=750 $ unit
Ntune3 vr vc tsource vl pmos_lvt l=40n nfin=750 $ unit


* Three-stage ring
Nstage1n_0 s1 ring vss vss nmos_lvt l=20n nfin=275 $ wide, so the ring runs near 0.28 V and the sources keep headroom
Nstage1n_1 s1 ring vss vss nmos_lvt l=20n nfin=275 $ unit
Nstage1n_2 s1 ring vss vss nmos_lvt l=20n nfin=275 $ unit
Nstage1n_3 s1 ring vss vss nmos_lvt l=20n nfin=275 $ unit
Nstage1p_0 s1 ring vr vr pmos_lvt l=20n nfin=362 $ 4:3 to the NMOS for equal edges
Nstage1p_1 s1 ring vr vr pmos_lvt l=20n nfin=362 $ unit
Nstage1p_2 s1 ring vr vr pmos_lvt l=20n nfin=362 $ unit
Nstage1p_3 s1 ring vr vr pmos_lvt l=20n nfin=362 $ unit
Nstage2n_0 s2 s1 vss vss nmos_lvt l=20n nfin=275 $ as stage 1
Nstage2n_1 s2 s1 vss vss nmos_lvt l=20n nfin=275 $ unit
Nstage2n_2 s2 s1 vss vss nmos_lvt l=20n nfin=275 $ unit
Nstage2n_3 s2 s1 vss vss nmos_lvt l=20n nfin=275 $ unit
Nstage2p_0 s2 s1 vr vr pmos_lvt l=20n nfin=362 $ as stage 1
Nstage2p_1 s2 s1 vr vr pmos_lvt l=20n nfin=362 $ unit
Nstage2p_2 s2 s1 vr vr pmos_lvt l=20n nfin=362 $ unit
Nstage2p_3 s2 s1 vr vr pmos_lvt l=20n nfin=362 $ unit
Nstage3n_0 ring s2 vss vss nmos_lvt l=20n nfin=275 $ as stage 1
Nstage3n_1 ring s2 vss vss nmos_lvt l=20n nfin=275 $ unit
Nstage3n_2 ring s2 vss vss nmos_lvt l=20n nfin=275 $ unit
Nstage3n_3 ring s2 vss vss nmos_lvt l=20n nfin=275 $ unit
Nstage3p_0 ring s2 vr vr pmos_lvt l=20n nfin=362 $ as stage 1
Nstage3p_1 ring s2 vr vr pmos_lvt l=20n nfin=362 $ unit
Nstage3p_2 ring s2 vr vr pmos_lvt l=20n nfin=362 $ unit
Nstage3p_3 ring s2 vr vr pmos_lvt l=20n nfin=362 $ unit

* Band bank
* Seven binary banks a stage, 5.5 fF a unit, so 128 codes span 4.5:1 at ss and
* 3.8:1 at ff at vmid, with the largest step, near the fast end, about 2.7% at
* ss and 2.2% at ff. Cfix is 70 fF so the fastest band gives 3.4 GHz at vmid at
* ss, 0.665 V, -40 C on the loop's seed, and the slowest 1.4 GHz at ff, 105 C.
* Each switch node is pulled to vdd while its switch is off, so it rides above vss
* and the switch never conducts on the ring's low swing. Fins and 1/R scale with C.

* Band bank, stage 1
Cfix1 s1 vss {70f*cspread}
Cband1_0 s1 bank1_0 {5.5f*cspread}
Nswitch1_0 bank1_0 b0 vss vss nmos_lvt l=20n nfin=5 $ 5 fins a unit, about 6 ps RC at tt
Rpull1_0 bank1_0 vdd {2.1meg*rspread}
Cband1_1 s1 bank1_1 {11f*cspread}
Nswitch1_1 bank1_1 b1 vss vss nmos_lvt l=20n nfin=10 $ scaled with its capacitor
Rpull1_1 bank1_1 vdd {1.05meg*rspread}
Cband1_2 s1 bank1_2 {22f*cspread}
Nswitch1_2 bank1_2 b2 vss vss nmos_lvt l=20n nfin=20 $ scaled with its capacitor
Rpull1_2 bank1_2 vdd {525k*rspread}
Cband1_3 s1 bank1_3 {44f*cspread}
Nswitch1_3 bank1_3 b3 vss vss nmos_lvt l=20n nfin=40 $ scaled with its capacitor
Rpull1_3 bank1_3 vdd {262.5k*rspread}
Cband1_4 s1 bank1_4 {88f*cspread}
Nswitch1_4 bank1_4 b4 vss vss nmos_lvt l=20n nfin=80 $ scaled with its capacitor
Rpull1_4 bank1_4 vdd {131.25k*rspread}
Cband1_5 s1 bank1_5 {176f*cspread}
Nswitch1_5 bank1_5 b5 vss vss nmos_lvt l=20n nfin=160 $ scaled with its capacitor
Rpull1_5 bank1_5 vdd {65.625k*rspread}
Cband1_6 s1 bank1_6 {352f*cspread}
Nswitch1_6 bank1_6 b6 vss vss nmos_lvt l=20n nfin=320 $ scaled with its capacitor
Rpull1_6 bank1_6 vdd {32.8125k*rspread}

* Band bank, stage 2
Cfix2 s2 vss {70f*cspread}
Cband2_0 s2 bank2_0 {5.5f*cspread}
Nswitch2_0 bank2_0 b0 vss vss nmos_lvt l=20n nfin=5 $ as stage 1
Rpull2_0 bank2_0 vdd {2.1meg*rspread}
Cband2_1 s2 bank2_1 {11f*cspread}
Nswitch2_1 bank2_1 b1 vss vss nmos_lvt l=20n nfin=10 $ scaled with its capacitor
Rpull2_1 bank2_1 vdd {1.05meg*rspread}
Cband2_2 s2 bank2_2 {22f*cspread}
Nswitch2_2 bank2_2 b2 vss vss nmos_lvt l=20n nfin=20 $ scaled with its capacitor
Rpull2_2 bank2_2 vdd {525k*rspread}
Cband2_3 s2 bank2_3 {44f*cspread}
Nswitch2_3 bank2_3 b3 vss vss nmos_lvt l=20n nfin=40 $ scaled with its capacitor
Rpull2_3 bank2_3 vdd {262.5k*rspread}
Cband2_4 s2 bank2_4 {88f*cspread}
Nswitch2_4 bank2_4 b4 vss vss nmos_lvt l=20n nfin=80 $ scaled with its capacitor
Rpull2_4 bank2_4 vdd {131.25k*rspread}
Cband2_5 s2 bank2_5 {176f*cspread}
Nswitch2_5 bank2_5 b5 vss vss nmos_lvt l=20n nfin=160 $ scaled with its capacitor
Rpull2_5 bank2_5 vdd {65.625k*rspread}
Cband2_6 s2 bank2_6 {352f*cspread}
Nswitch2_6 bank2_6 b6 vss vss nmos_lvt l=20n nfin=320 $ scaled with its capacitor
Rpull2_6 bank2_6 vdd {32.8125k*rspread}

* Band bank, stage 3
Cfix3 ring vss {70f*cspread}
Cband3_0 ring bank3_0 {5.5f*cspread}
Nswitch3_0 bank3_0 b0 vss vss nmos_lvt l=20n nfin=5 $ as stage 1
Rpull3_0 bank3_0 vdd {2.1meg*rspread}
Cband3_1 ring bank3_1 {11f*cspread}
Nswitch3_1 bank3_1 b1 vss vss nmos_lvt l=20n nfin=10 $ scaled with its capacitor
Rpull3_1 bank3_1 vdd {1.05meg*rspread}
Cband3_2 ring bank3_2 {22f*cspread}
Nswitch3_2 bank3_2 b2 vss vss nmos_lvt l=20n nfin=20 $ scaled with its capacitor
Rpull3_2 bank3_2 vdd {525k*rspread}
Cband3_3 ring bank3_3 {44f*cspread}
Nswitch3_3 bank3_3 b3 vss vss nmos_lvt l=20n nfin=40 $ scaled with its capacitor
Rpull3_3 bank3_3 vdd {262.5k*rspread}
Cband3_4 ring bank3_4 {88f*cspread}
Nswitch3_4 bank3_4 b4 vss vss nmos_lvt l=20n nfin=80 $ scaled with its capacitor
Rpull3_4 bank3_4 vdd {131.25k*rspread}
Cband3_5 ring bank3_5 {176f*cspread}
Nswitch3_5 bank3_5 b5 vss vss nmos_lvt l=20n nfin=160 $ scaled with its capacitor
Rpull3_5 bank3_5 vdd {65.625k*rspread}
Cband3_6 ring bank3_6 {352f*cspread}
Nswitch3_6 bank3_6 b6 vss vss nmos_lvt l=20n nfin=320 $ scaled with its capacitor
Rpull3_6 bank3_6 vdd {32.8125k*rspread}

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
Cw_hold hold 0 {cwire}
Cw_holdb holdb 0 {cwire}
Cw_b0 b0 0 {cwire}
Cw_b1 b1 0 {cwire}
Cw_b2 b2 0 {cwire}
Cw_b3 b3 0 {cwire}
Cw_b4 b4 0 {cwire}
Cw_b5 b5 0 {cwire}
Cw_b6 b6 0 {cwire}
Cw_ring ring 0 {cwire}
Cw_ck ck 0 {cwire}
Cw_dsrc dsrc 0 {cwire}
Cw_fgate fgate 0 {cwire}
Cw_fsrc fsrc 0 {cwire}
Cw_tsource tsource 0 {cwire}
Cw_vr vr 0 {cwire}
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
Cw_bank1_6 bank1_6 0 {cwire}
Cw_bank2_0 bank2_0 0 {cwire}
Cw_bank2_1 bank2_1 0 {cwire}
Cw_bank2_2 bank2_2 0 {cwire}
Cw_bank2_3 bank2_3 0 {cwire}
Cw_bank2_4 bank2_4 0 {cwire}
Cw_bank2_5 bank2_5 0 {cwire}
Cw_bank2_6 bank2_6 0 {cwire}
Cw_bank3_0 bank3_0 0 {cwire}
Cw_bank3_1 bank3_1 0 {cwire}
Cw_bank3_2 bank3_2 0 {cwire}
Cw_bank3_3 bank3_3 0 {cwire}
Cw_bank3_4 bank3_4 0 {cwire}
Cw_bank3_5 bank3_5 0 {cwire}
Cw_bank3_6 bank3_6 0 {cwire}
.ends vco
