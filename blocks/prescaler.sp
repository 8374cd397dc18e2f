* Divide-by-4 prescaler

.subckt prescaler ck q vdd vss

* Derive the complement clock
Nckb_p ckb ck vdd vdd pmos_lvt l=20n nfin=2 $ drives the four gates of the first stage's clock
Nckb_n ckb ck vss vss nmos_lvt l=20n nfin=2 $ drives the four gates of the first stage's clock

* Toggle on ck, then on half
Xfirst halfb half halfb ck ckb vdd vss prescaler_flop
Xsecond qb q qb half halfb vdd vss prescaler_flop

Cw_ck ck 0 {cwire}
Cw_q q 0 {cwire}
Cw_ckb ckb 0 {cwire}
Cw_half half 0 {cwire}
Cw_halfb halfb 0 {cwire}
Cw_qb qb 0 {cwire}
.ends prescaler

* Static master-slave flip-flop, rising edge of ck
* Static flops are used in place of TSPC stages, whose leakage-held nodes stop the ngspice operating point
* at tt and make the transient diverge at ff.
.subckt prescaler_flop d q qb ck ckb vdd vss

* Master, open while ck is low
Nmi_n m1 ckb d vss nmos_lvt l=20n nfin=1 $ minimum transmission gate
Nmi_p m1 ck d vdd pmos_lvt l=20n nfin=1 $ minimum transmission gate
Nma_p m2 m1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, drives the slave gate and the keeper
Nma_n m2 m1 vss vss nmos_lvt l=20n nfin=1 $ minimum, drives the slave gate and the keeper
Nmk_p m3 m2 vdd vdd pmos_lvt l=20n nfin=1 $ keeper inverter, minimum
Nmk_n m3 m2 vss vss nmos_lvt l=20n nfin=1 $ keeper inverter, minimum
Nmf_n m1 ck m3 vss nmos_lvt l=20n nfin=1 $ keeper gate, closed while the input is open
Nmf_p m1 ckb m3 vdd pmos_lvt l=20n nfin=1 $ keeper gate, closed while the input is open

* Slave, open while ck is high
Nsi_n s1 ck m2 vss nmos_lvt l=20n nfin=1 $ minimum transmission gate
Nsi_p s1 ckb m2 vdd pmos_lvt l=20n nfin=1 $ minimum transmission gate
Nsq_p q s1 vdd vdd pmos_lvt l=20n nfin=2 $ drives the next stage's clock or the counter
Nsq_n q s1 vss vss nmos_lvt l=20n nfin=2 $ drives the next stage's clock or the counter
Nsk_p qb q vdd vdd pmos_lvt l=20n nfin=1 $ keeper, also the fed-back data
Nsk_n qb q vss vss nmos_lvt l=20n nfin=1 $ keeper, also the fed-back data
Nsf_n s1 ckb qb vss nmos_lvt l=20n nfin=1 $ keeper gate, closed while the input is open
Nsf_p s1 ck qb vdd pmos_lvt l=20n nfin=1 $ keeper gate, closed while the input is open

Cw_d d 0 {cwire}
Cw_q q 0 {cwire}
Cw_qb qb 0 {cwire}
Cw_ck ck 0 {cwire}
Cw_ckb ckb 0 {cwire}
Cw_m1 m1 0 {cwire}
Cw_m2 m2 0 {cwire}
Cw_m3 m3 0 {cwire}
Cw_s1 s1 0 {cwire}
.ends prescaler_flop
