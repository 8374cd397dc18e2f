* Divide-by-4 prescaler

.subckt prescaler ck rstb q vdd vss

* Retime the reset release to ck
* rstb arrives on a reference edge, asynchronous to the ring. Static flops take
* it, because a TSPC stage holds a half-resolved level instead of regenerating.
* The second flop is clocked on the falling edge, so armedb moves while the
* first TSPC stage is transparent and never inside its evaluate phase.
Nckb_p ckb ck vdd vdd pmos_lvt l=20n nfin=1 $ clocks only the two retiming flops
Nckb_n ckb ck vss vss nmos_lvt l=20n nfin=1 $ clocks only the two retiming flops
Xsample rstb sample sampleb ck ckb vdd vss prescaler_flop
Xarm sample armed armedb ckb ck vdd vss prescaler_flop

* First TSPC stage, next q1 = not q2, forced low while armedb is high
Nl1_p1 stack1a q2 vdd vdd pmos_lvt l=20n nfin=2 $ three in series, doubled
Nl1_p2 stack1b armedb stack1a vdd pmos_lvt l=20n nfin=2 $ three in series, doubled
Nl1_p3 lat1 ck stack1b vdd pmos_lvt l=20n nfin=2 $ three in series, doubled
Nl1_n1 lat1 q2 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nl1_n2 lat1 armedb vss vss nmos_lvt l=20n nfin=1 $ minimum
Np1_p pre1 ck vdd vdd pmos_lvt l=20n nfin=1 $ precharge, minimum
Np1_n1 pre1 lat1 mid1 vss nmos_lvt l=20n nfin=2 $ two in series, doubled
Np1_n2 mid1 ck vss vss nmos_lvt l=20n nfin=2 $ two in series, doubled
No1_p q1 pre1 vdd vdd pmos_lvt l=20n nfin=2 $ drives the inverter and the output stage
No1_n1 q1 ck foot1 vss nmos_lvt l=20n nfin=2 $ two in series, doubled
No1_n2 foot1 pre1 vss vss nmos_lvt l=20n nfin=2 $ two in series, doubled

* Invert between the stages, so the two TSPC stages form a Johnson counter
Ni1_p q1b q1 vdd vdd pmos_lvt l=20n nfin=1 $ one gate pair of load
Ni1_n q1b q1 vss vss nmos_lvt l=20n nfin=1 $ one gate pair of load

* Second TSPC stage, next q2 = q1
Nl2_p1 stack2 q1b vdd vdd pmos_lvt l=20n nfin=2 $ two in series, doubled
Nl2_p2 lat2 ck stack2 vdd pmos_lvt l=20n nfin=2 $ two in series, doubled
Nl2_n lat2 q1b vss vss nmos_lvt l=20n nfin=1 $ minimum
Np2_p pre2 ck vdd vdd pmos_lvt l=20n nfin=1 $ precharge, minimum
Np2_n1 pre2 lat2 mid2 vss nmos_lvt l=20n nfin=2 $ two in series, doubled
Np2_n2 mid2 ck vss vss nmos_lvt l=20n nfin=2 $ two in series, doubled
No2_p q2 pre2 vdd vdd pmos_lvt l=20n nfin=2 $ drives the first stage and the buffer
No2_n1 q2 ck foot2 vss nmos_lvt l=20n nfin=2 $ two in series, doubled
No2_n2 foot2 pre2 vss vss nmos_lvt l=20n nfin=2 $ two in series, doubled

* Buffer the output
Nbuf1_p q2b q2 vdd vdd pmos_lvt l=20n nfin=1 $ keeps the dynamic node's load small
Nbuf1_n q2b q2 vss vss nmos_lvt l=20n nfin=1 $ keeps the dynamic node's load small
Nbuf2_p q q2b vdd vdd pmos_lvt l=20n nfin=3 $ drives the counter's clock buffers and retiming flop
Nbuf2_n q q2b vss vss nmos_lvt l=20n nfin=2 $ drives the counter's clock buffers and retiming flop

Cw_ck ck 0 {cwire}
Cw_rstb rstb 0 {cwire}
Cw_q q 0 {cwire}
Cw_ckb ckb 0 {cwire}
Cw_sample sample 0 {cwire}
Cw_sampleb sampleb 0 {cwire}
Cw_armed armed 0 {cwire}
Cw_armedb armedb 0 {cwire}
Cw_stack1a stack1a 0 {cwire}
Cw_stack1b stack1b 0 {cwire}
Cw_lat1 lat1 0 {cwire}
Cw_pre1 pre1 0 {cwire}
Cw_mid1 mid1 0 {cwire}
Cw_q1 q1 0 {cwire}
Cw_foot1 foot1 0 {cwire}
Cw_q1b q1b 0 {cwire}
Cw_stack2 stack2 0 {cwire}
Cw_lat2 lat2 0 {cwire}
Cw_pre2 pre2 0 {cwire}
Cw_mid2 mid2 0 {cwire}
Cw_q2 q2 0 {cwire}
Cw_foot2 foot2 0 {cwire}
Cw_q2b q2b 0 {cwire}
.ends prescaler

* Static master-slave flip-flop, rising edge of ck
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
Nsq_p q s1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, drives one flop or two gates
Nsq_n q s1 vss vss nmos_lvt l=20n nfin=1 $ minimum, drives one flop or two gates
Nsk_p qb q vdd vdd pmos_lvt l=20n nfin=1 $ keeper, also the complement output
Nsk_n qb q vss vss nmos_lvt l=20n nfin=1 $ keeper, also the complement output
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
