* Supply-regulated ring oscillator
.subckt vco vl vc isum ibias b0 b1 b2 b3 b4 b5 ring ck vdd vss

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
Nbias_cascode pgate ncas isum vss nmos_lvt l=40n nfin=40 $ holds isum near 0.15 V
Rncas vdd ncas {60k*rspread}
Nncas ncas ncas vss vss nmos_lvt l=200n nfin=1 $ long and dense, one Vgs above bsum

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
Cw_fdrain fdrain 0 {cwire}
Cw_ncas ncas 0 {cwire}
Cw_pcas pcas 0 {cwire}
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
