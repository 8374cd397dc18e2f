* Ring and pump bias
.subckt bias vt hold ibias isum icp vdd vss

* Threshold reference
* The PMOS reference runs in weak inversion, where its Vsg falls about 0.5 mV/K.
* The follower holds that Vsg across Rth and passes the resistor current
* straight into the sum diode, so the threshold share goes through no mirror.
Nref0 vy vx vdd vdd pmos_lvt l=80n nfin=11 $ reference unit, 60 nA a fin, weak inversion for a falling Vsg
Nref1 vy vx vdd vdd pmos_lvt l=80n nfin=11 $ unit
Nref2 vy vx vdd vdd pmos_lvt l=80n nfin=11 $ unit
Nref3 vy vx vdd vdd pmos_lvt l=80n nfin=11 $ unit
Nref4 vy vx vdd vdd pmos_lvt l=80n nfin=11 $ unit
Nref5 vy vx vdd vdd pmos_lvt l=80n nfin=11 $ unit
Nref6 vy vx vdd vdd pmos_lvt l=80n nfin=11 $ unit
Nref7 vy vx vdd vdd pmos_lvt l=80n nfin=11 $ unit
Nref8 vy vx vdd vdd pmos_lvt l=80n nfin=11 $ unit
Nref9 vy vx vdd vdd pmos_lvt l=80n nfin=11 $ unit
Nref10 vy vx vdd vdd pmos_lvt l=80n nfin=11 $ unit
Nref11 vy vx vdd vdd pmos_lvt l=80n nfin=11 $ unit
Nref12 vy vx vdd vdd pmos_lvt l=80n nfin=11 $ unit
Nref13 vy vx vdd vdd pmos_lvt l=80n nfin=11 $ unit
Nref14 vy vx vdd vdd pmos_lvt l=80n nfin=11 $ unit
Nref15 vy vx vdd vdd pmos_lvt l=80n nfin=11 $ unit
Rth vdd vx {3.75k*rspread}
Nfollow sn vy vx vx pmos_lvt l=40n nfin=400 $ follower, wide so vy leaves the feed its headroom
Cref vy vdd {0.2p*cspread}
Nfeed0 vy sn fd0 vss nmos_lvt l=60n nfin=40 $ sum unit copy feeding the reference, whose Vsg moves only with its log
Rfeed0 fd0 vss {33k*rspread}
Nfeed1 vy sn fd1 vss nmos_lvt l=60n nfin=40 $ unit
Rfeed1 fd1 vss {33k*rspread}
Nfeed2 vy sn fd2 vss nmos_lvt l=60n nfin=40 $ unit
Rfeed2 fd2 vss {33k*rspread}
Nfeed3 vy sn fd3 vss nmos_lvt l=60n nfin=40 $ unit
Rfeed3 fd3 vss {33k*rspread}
Nstart vy ibias vss vss nmos_lvt l=800n nfin=1 $ long, under 1 uA from ibias, out of the zero-current state

* Sum diode
* The threshold share and the vt share meet here. Each unit drops about 90 mV
* on its resistor, which halves the offset error of a bare weak-inversion mirror.
Nsum0 sn sn sd0 vss nmos_lvt l=60n nfin=40 $ sum diode unit, 2.65 uA, low density for the follower's headroom
Rsum0 sd0 vss {33k*rspread}
Nsum1 sn sn sd1 vss nmos_lvt l=60n nfin=40 $ unit
Rsum1 sd1 vss {33k*rspread}
Nsum2 sn sn sd2 vss nmos_lvt l=60n nfin=40 $ unit
Rsum2 sd2 vss {33k*rspread}
Nsum3 sn sn sd3 vss nmos_lvt l=60n nfin=40 $ unit
Rsum3 sd3 vss {33k*rspread}
Nsum4 sn sn sd4 vss nmos_lvt l=60n nfin=40 $ unit
Rsum4 sd4 vss {33k*rspread}
Nsum5 sn sn sd5 vss nmos_lvt l=60n nfin=40 $ unit
Rsum5 sd5 vss {33k*rspread}
Nsum6 sn sn sd6 vss nmos_lvt l=60n nfin=40 $ unit
Rsum6 sd6 vss {33k*rspread}
Nsum7 sn sn sd7 vss nmos_lvt l=60n nfin=40 $ unit
Rsum7 sd7 vss {33k*rspread}
Nsum8 sn sn sd8 vss nmos_lvt l=60n nfin=40 $ unit
Rsum8 sd8 vss {33k*rspread}
Nsum9 sn sn sd9 vss nmos_lvt l=60n nfin=40 $ unit
Rsum9 sd9 vss {33k*rspread}
Nsum10 sn sn sd10 vss nmos_lvt l=60n nfin=40 $ unit
Rsum10 sd10 vss {33k*rspread}
Nsum11 sn sn sd11 vss nmos_lvt l=60n nfin=40 $ unit
Rsum11 sd11 vss {33k*rspread}
Nsum12 sn sn sd12 vss nmos_lvt l=60n nfin=40 $ unit
Rsum12 sd12 vss {33k*rspread}
Nsum13 sn sn sd13 vss nmos_lvt l=60n nfin=40 $ unit
Rsum13 sd13 vss {33k*rspread}
Nsum14 sn sn sd14 vss nmos_lvt l=60n nfin=40 $ unit
Rsum14 sd14 vss {33k*rspread}
Nsum15 sn sn sd15 vss nmos_lvt l=60n nfin=40 $ unit
Rsum15 sd15 vss {33k*rspread}
Nsum16 sn sn sd16 vss nmos_lvt l=60n nfin=40 $ unit
Rsum16 sd16 vss {33k*rspread}
Nsum17 sn sn sd17 vss nmos_lvt l=60n nfin=40 $ unit
Rsum17 sd17 vss {33k*rspread}
Nsum18 sn sn sd18 vss nmos_lvt l=60n nfin=40 $ unit
Rsum18 sd18 vss {33k*rspread}
Nsum19 sn sn sd19 vss nmos_lvt l=60n nfin=40 $ unit
Rsum19 sd19 vss {33k*rspread}
Nsum20 sn sn sd20 vss nmos_lvt l=60n nfin=40 $ unit
Rsum20 sd20 vss {33k*rspread}
Nsum21 sn sn sd21 vss nmos_lvt l=60n nfin=40 $ unit
Rsum21 sd21 vss {33k*rspread}
Nsum22 sn sn sd22 vss nmos_lvt l=60n nfin=40 $ unit
Rsum22 sd22 vss {33k*rspread}
Nsum23 sn sn sd23 vss nmos_lvt l=60n nfin=40 $ unit
Rsum23 sd23 vss {33k*rspread}

* Centring share from vt
* The PMOS pair steers its tail between the sum and ground about vt0, a divider
* of the supply like the centring preset, so vt adds or removes current.
* The tail is a quarter of the sum, so about a tenth of the ring current is
* steered, and vt0 gives the split at balance.
Ntcopy0 tp sn tc0 vss nmos_lvt l=60n nfin=80 $ two sum units, the tail's copy of the sum
Rtcopy0 tc0 vss {16.5k*rspread}
Ntcopy1 tp sn tc1 vss nmos_lvt l=60n nfin=80 $ unit
Rtcopy1 tc1 vss {16.5k*rspread}
Ntcopy2 tp sn tc2 vss nmos_lvt l=60n nfin=80 $ unit
Rtcopy2 tc2 vss {16.5k*rspread}
Ntdiode0 tp tp tpd0 vdd pmos_lvt l=60n nfin=8 $ tail mirror diode, 60 mV drop, all the pair's headroom allows at ss -40 C
Rtdiode0 vdd tpd0 {22k*rspread}
Ntdiode1 tp tp tpd1 vdd pmos_lvt l=60n nfin=8 $ unit
Rtdiode1 vdd tpd1 {22k*rspread}
Ntdiode2 tp tp tpd2 vdd pmos_lvt l=60n nfin=8 $ unit
Rtdiode2 vdd tpd2 {22k*rspread}
Ntdiode3 tp tp tpd3 vdd pmos_lvt l=60n nfin=8 $ unit
Rtdiode3 vdd tpd3 {22k*rspread}
Ntdiode4 tp tp tpd4 vdd pmos_lvt l=60n nfin=8 $ unit
Rtdiode4 vdd tpd4 {22k*rspread}
Ntdiode5 tp tp tpd5 vdd pmos_lvt l=60n nfin=8 $ unit
Rtdiode5 vdd tpd5 {22k*rspread}
Ntail0 tail tp tps0 vdd pmos_lvt l=60n nfin=8 $ tail unit
Rtail0 vdd tps0 {22k*rspread}
Ntail1 tail tp tps1 vdd pmos_lvt l=60n nfin=8 $ unit
Rtail1 vdd tps1 {22k*rspread}
Ntail2 tail tp tps2 vdd pmos_lvt l=60n nfin=8 $ unit
Rtail2 vdd tps2 {22k*rspread}
Ntail3 tail tp tps3 vdd pmos_lvt l=60n nfin=8 $ unit
Rtail3 vdd tps3 {22k*rspread}
Ntail4 tail tp tps4 vdd pmos_lvt l=60n nfin=8 $ unit
Rtail4 vdd tps4 {22k*rspread}
Ntail5 tail tp tps5 vdd pmos_lvt l=60n nfin=8 $ unit
Rtail5 vdd tps5 {22k*rspread}
Npair_ref0 sn vref pr0 vdd pmos_lvt l=40n nfin=120 $ vt0 side into the sum, 8 nA a fin, so the tail steers within the flags
Rpair_ref0 tail pr0 {2k*rspread}
Npair_ref1 sn vref pr1 vdd pmos_lvt l=40n nfin=120 $ unit
Rpair_ref1 tail pr1 {2k*rspread}
Npair_ref2 sn vref pr2 vdd pmos_lvt l=40n nfin=120 $ unit
Rpair_ref2 tail pr2 {2k*rspread}
Npair_ref3 sn vref pr3 vdd pmos_lvt l=40n nfin=120 $ unit
Rpair_ref3 tail pr3 {2k*rspread}
Npair_ref4 sn vref pr4 vdd pmos_lvt l=40n nfin=120 $ unit
Rpair_ref4 tail pr4 {2k*rspread}
Npair_ref5 sn vref pr5 vdd pmos_lvt l=40n nfin=120 $ unit
Rpair_ref5 tail pr5 {2k*rspread}
Npair_ref6 sn vref pr6 vdd pmos_lvt l=40n nfin=120 $ unit
Rpair_ref6 tail pr6 {2k*rspread}
Npair_ref7 sn vref pr7 vdd pmos_lvt l=40n nfin=120 $ unit
Rpair_ref7 tail pr7 {2k*rspread}
Npair_vt0 vss vt pv0 vdd pmos_lvt l=40n nfin=120 $ vt side to ground
Rpair_vt0 tail pv0 {2k*rspread}
Npair_vt1 vss vt pv1 vdd pmos_lvt l=40n nfin=120 $ unit
Rpair_vt1 tail pv1 {2k*rspread}
Npair_vt2 vss vt pv2 vdd pmos_lvt l=40n nfin=120 $ unit
Rpair_vt2 tail pv2 {2k*rspread}
Npair_vt3 vss vt pv3 vdd pmos_lvt l=40n nfin=120 $ unit
Rpair_vt3 tail pv3 {2k*rspread}
Npair_vt4 vss vt pv4 vdd pmos_lvt l=40n nfin=120 $ unit
Rpair_vt4 tail pv4 {2k*rspread}
Npair_vt5 vss vt pv5 vdd pmos_lvt l=40n nfin=120 $ unit
Rpair_vt5 tail pv5 {2k*rspread}
Npair_vt6 vss vt pv6 vdd pmos_lvt l=40n nfin=120 $ unit
Rpair_vt6 tail pv6 {2k*rspread}
Npair_vt7 vss vt pv7 vdd pmos_lvt l=40n nfin=120 $ unit
Rpair_vt7 tail pv7 {2k*rspread}
Rvref_top vdd vref {536k*rspread}
Rvref_bottom vref vss {464k*rspread}

* Filter
* The outputs' gates sit behind a 50 kHz low-pass at tt, which takes the reference
* resistor's and the sum's noise off the ring and the pump above the loop's crossover.
Rfilter sn snf {100k*rspread}
Cfilter snf vss {32p*cspread}
Nfast sn hold snf vss nmos_lvt l=20n nfin=8 $ shorts the filter while hold is high, so start-up is not its 4 us at ss

* Ring output
Nring0 isum snf ro0 vss nmos_lvt l=60n nfin=40 $ sum unit copy, 24 to the sum diode's 24
Rring0 ro0 vss {33k*rspread}
Nring1 isum snf ro1 vss nmos_lvt l=60n nfin=40 $ unit
Rring1 ro1 vss {33k*rspread}
Nring2 isum snf ro2 vss nmos_lvt l=60n nfin=40 $ unit
Rring2 ro2 vss {33k*rspread}
Nring3 isum snf ro3 vss nmos_lvt l=60n nfin=40 $ unit
Rring3 ro3 vss {33k*rspread}
Nring4 isum snf ro4 vss nmos_lvt l=60n nfin=40 $ unit
Rring4 ro4 vss {33k*rspread}
Nring5 isum snf ro5 vss nmos_lvt l=60n nfin=40 $ unit
Rring5 ro5 vss {33k*rspread}
Nring6 isum snf ro6 vss nmos_lvt l=60n nfin=40 $ unit
Rring6 ro6 vss {33k*rspread}
Nring7 isum snf ro7 vss nmos_lvt l=60n nfin=40 $ unit
Rring7 ro7 vss {33k*rspread}
Nring8 isum snf ro8 vss nmos_lvt l=60n nfin=40 $ unit
Rring8 ro8 vss {33k*rspread}
Nring9 isum snf ro9 vss nmos_lvt l=60n nfin=40 $ unit
Rring9 ro9 vss {33k*rspread}
Nring10 isum snf ro10 vss nmos_lvt l=60n nfin=40 $ unit
Rring10 ro10 vss {33k*rspread}
Nring11 isum snf ro11 vss nmos_lvt l=60n nfin=40 $ unit
Rring11 ro11 vss {33k*rspread}
Nring12 isum snf ro12 vss nmos_lvt l=60n nfin=40 $ unit
Rring12 ro12 vss {33k*rspread}
Nring13 isum snf ro13 vss nmos_lvt l=60n nfin=40 $ unit
Rring13 ro13 vss {33k*rspread}
Nring14 isum snf ro14 vss nmos_lvt l=60n nfin=40 $ unit
Rring14 ro14 vss {33k*rspread}
Nring15 isum snf ro15 vss nmos_lvt l=60n nfin=40 $ unit
Rring15 ro15 vss {33k*rspread}
Nring16 isum snf ro16 vss nmos_lvt l=60n nfin=40 $ unit
Rring16 ro16 vss {33k*rspread}
Nring17 isum snf ro17 vss nmos_lvt l=60n nfin=40 $ unit
Rring17 ro17 vss {33k*rspread}
Nring18 isum snf ro18 vss nmos_lvt l=60n nfin=40 $ unit
Rring18 ro18 vss {33k*rspread}
Nring19 isum snf ro19 vss nmos_lvt l=60n nfin=40 $ unit
Rring19 ro19 vss {33k*rspread}
Nring20 isum snf ro20 vss nmos_lvt l=60n nfin=40 $ unit
Rring20 ro20 vss {33k*rspread}
Nring21 isum snf ro21 vss nmos_lvt l=60n nfin=40 $ unit
Rring21 ro21 vss {33k*rspread}
Nring22 isum snf ro22 vss nmos_lvt l=60n nfin=40 $ unit
Rring22 ro22 vss {33k*rspread}
Nring23 isum snf ro23 vss nmos_lvt l=60n nfin=40 $ unit
Rring23 ro23 vss {33k*rspread}

* Pump output
Npump0 icp snf po0 vss nmos_lvt l=60n nfin=120 $ three sum units, 64 uA to the pump at tt
Rpump0 po0 vss {11k*rspread}
Npump1 icp snf po1 vss nmos_lvt l=60n nfin=120 $ unit
Rpump1 po1 vss {11k*rspread}
Npump2 icp snf po2 vss nmos_lvt l=60n nfin=120 $ unit
Rpump2 po2 vss {11k*rspread}
Npump3 icp snf po3 vss nmos_lvt l=60n nfin=120 $ unit
Rpump3 po3 vss {11k*rspread}
Npump4 icp snf po4 vss nmos_lvt l=60n nfin=120 $ unit
Rpump4 po4 vss {11k*rspread}
Npump5 icp snf po5 vss nmos_lvt l=60n nfin=120 $ unit
Rpump5 po5 vss {11k*rspread}
Npump6 icp snf po6 vss nmos_lvt l=60n nfin=120 $ unit
Rpump6 po6 vss {11k*rspread}
Npump7 icp snf po7 vss nmos_lvt l=60n nfin=120 $ unit
Rpump7 po7 vss {11k*rspread}

* Wire load
Cw_vx vx 0 {cwire}
Cw_vy vy 0 {cwire}
Cw_sn sn 0 {cwire}
Cw_snf snf 0 {cwire}
Cw_tp tp 0 {cwire}
Cw_tail tail 0 {cwire}
Cw_vref vref 0 {cwire}
Cw_vt vt 0 {cwire}
Cw_isum isum 0 {cwire}
Cw_icp icp 0 {cwire}
Cw_ibias ibias 0 {cwire}
Cw_hold hold 0 {cwire}
Cw_fd0 fd0 0 {cwire}
Cw_fd1 fd1 0 {cwire}
Cw_fd2 fd2 0 {cwire}
Cw_fd3 fd3 0 {cwire}
Cw_sd0 sd0 0 {cwire}
Cw_sd1 sd1 0 {cwire}
Cw_sd2 sd2 0 {cwire}
Cw_sd3 sd3 0 {cwire}
Cw_sd4 sd4 0 {cwire}
Cw_sd5 sd5 0 {cwire}
Cw_sd6 sd6 0 {cwire}
Cw_sd7 sd7 0 {cwire}
Cw_sd8 sd8 0 {cwire}
Cw_sd9 sd9 0 {cwire}
Cw_sd10 sd10 0 {cwire}
Cw_sd11 sd11 0 {cwire}
Cw_sd12 sd12 0 {cwire}
Cw_sd13 sd13 0 {cwire}
Cw_sd14 sd14 0 {cwire}
Cw_sd15 sd15 0 {cwire}
Cw_sd16 sd16 0 {cwire}
Cw_sd17 sd17 0 {cwire}
Cw_sd18 sd18 0 {cwire}
Cw_sd19 sd19 0 {cwire}
Cw_sd20 sd20 0 {cwire}
Cw_sd21 sd21 0 {cwire}
Cw_sd22 sd22 0 {cwire}
Cw_sd23 sd23 0 {cwire}
Cw_tc0 tc0 0 {cwire}
Cw_tc1 tc1 0 {cwire}
Cw_tc2 tc2 0 {cwire}
Cw_tpd0 tpd0 0 {cwire}
Cw_tpd1 tpd1 0 {cwire}
Cw_tpd2 tpd2 0 {cwire}
Cw_tpd3 tpd3 0 {cwire}
Cw_tpd4 tpd4 0 {cwire}
Cw_tpd5 tpd5 0 {cwire}
Cw_tps0 tps0 0 {cwire}
Cw_tps1 tps1 0 {cwire}
Cw_tps2 tps2 0 {cwire}
Cw_tps3 tps3 0 {cwire}
Cw_tps4 tps4 0 {cwire}
Cw_tps5 tps5 0 {cwire}
Cw_pr0 pr0 0 {cwire}
Cw_pr1 pr1 0 {cwire}
Cw_pr2 pr2 0 {cwire}
Cw_pr3 pr3 0 {cwire}
Cw_pr4 pr4 0 {cwire}
Cw_pr5 pr5 0 {cwire}
Cw_pr6 pr6 0 {cwire}
Cw_pr7 pr7 0 {cwire}
Cw_pv0 pv0 0 {cwire}
Cw_pv1 pv1 0 {cwire}
Cw_pv2 pv2 0 {cwire}
Cw_pv3 pv3 0 {cwire}
Cw_pv4 pv4 0 {cwire}
Cw_pv5 pv5 0 {cwire}
Cw_pv6 pv6 0 {cwire}
Cw_pv7 pv7 0 {cwire}
Cw_ro0 ro0 0 {cwire}
Cw_ro1 ro1 0 {cwire}
Cw_ro2 ro2 0 {cwire}
Cw_ro3 ro3 0 {cwire}
Cw_ro4 ro4 0 {cwire}
Cw_ro5 ro5 0 {cwire}
Cw_ro6 ro6 0 {cwire}
Cw_ro7 ro7 0 {cwire}
Cw_ro8 ro8 0 {cwire}
Cw_ro9 ro9 0 {cwire}
Cw_ro10 ro10 0 {cwire}
Cw_ro11 ro11 0 {cwire}
Cw_ro12 ro12 0 {cwire}
Cw_ro13 ro13 0 {cwire}
Cw_ro14 ro14 0 {cwire}
Cw_ro15 ro15 0 {cwire}
Cw_ro16 ro16 0 {cwire}
Cw_ro17 ro17 0 {cwire}
Cw_ro18 ro18 0 {cwire}
Cw_ro19 ro19 0 {cwire}
Cw_ro20 ro20 0 {cwire}
Cw_ro21 ro21 0 {cwire}
Cw_ro22 ro22 0 {cwire}
Cw_ro23 ro23 0 {cwire}
Cw_po0 po0 0 {cwire}
Cw_po1 po1 0 {cwire}
Cw_po2 po2 0 {cwire}
Cw_po3 po3 0 {cwire}
Cw_po4 po4 0 {cwire}
Cw_po5 po5 0 {cwire}
Cw_po6 po6 0 {cwire}
Cw_po7 po7 0 {cwire}
.ends bias
