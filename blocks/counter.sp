* Programmable counter

.subckt counter ck4 m0 m1 m2 rstb fb vdd vss

* Buffer both clock phases
Nckb_p ckb ck4 vdd vdd pmos_lvt l=20n nfin=2 $ drives the gates of twenty transmission gates
Nckb_n ckb ck4 vss vss nmos_lvt l=20n nfin=2 $ drives the gates of twenty transmission gates
Nckd_p ckd ckb vdd vdd pmos_lvt l=20n nfin=2 $ matched to the first phase for equal edges
Nckd_n ckd ckb vss vss nmos_lvt l=20n nfin=2 $ matched to the first phase for equal edges

* Retime the reset release to ck4
* The prescaler stops ck4 low while rstb is low, so the release flop is cleared
* directly and the first ck4 edge after the release loads the ratio into every bit.
Nrst_p rst rstb vdd vdd pmos_lvt l=20n nfin=1 $ static clear, minimum
Nrst_n rst rstb vss vss nmos_lvt l=20n nfin=1 $ static clear, minimum
Xrelease rstb run runb ckd ckb rst vdd vss counter_release

* Load on the cycle after terminal count, and hold the load until the release
Nload_p1 load fbb vdd vdd pmos_lvt l=20n nfin=1 $ static select, not timing critical
Nload_p2 load run vdd vdd pmos_lvt l=20n nfin=1 $ static select, not timing critical
Nload_n1 load fbb nload vss nmos_lvt l=20n nfin=2 $ two in series, doubled to match the pull-up
Nload_n2 nload run vss vss nmos_lvt l=20n nfin=2 $ two in series, doubled to match the pull-up
Nloadb_p loadb load vdd vdd pmos_lvt l=20n nfin=1 $ drives eight mux gates
Nloadb_n loadb load vss vss nmos_lvt l=20n nfin=1 $ drives eight mux gates

* Count down, or load the ratio code
Xnext0 load loadb m0 s0b d0 vdd vss counter_mux
Xflip1 s0 s0b s1 s1b t1 vdd vss counter_mux
Xnext1 load loadb m1 t1 d1 vdd vss counter_mux
Xborrow2 s1 s1b s2 s2b u2 vdd vss counter_mux
Xflip2 s0 s0b s2 u2 t2 vdd vss counter_mux
Xnext2 load loadb m2 t2 d2 vdd vss counter_mux

* Hold the state
Xbit0 d0 s0 s0b ckd ckb vdd vss counter_flop
Xbit1 d1 s1 s1b ckd ckb vdd vss counter_flop
Xbit2 d2 s2 s2b ckd ckb vdd vss counter_flop

* Decode the terminal state 6 and retime it
Ntc_p1 tc1 s2b vdd vdd pmos_lvt l=20n nfin=2 $ three in series, doubled for a timely rise
Ntc_p2 tc2 s1b tc1 vdd pmos_lvt l=20n nfin=2 $ three in series, doubled for a timely rise
Ntc_p3 tc s0 tc2 vdd pmos_lvt l=20n nfin=2 $ three in series, doubled for a timely rise
Ntc_n1 tc s2b vss vss nmos_lvt l=20n nfin=1 $ parallel pull-down, minimum
Ntc_n2 tc s1b vss vss nmos_lvt l=20n nfin=1 $ parallel pull-down, minimum
Ntc_n3 tc s0 vss vss nmos_lvt l=20n nfin=1 $ parallel pull-down, minimum

* Mask the terminal count while loading
* State 6 never coincides with a load in counting, but on the first edge after a
* release the bits still hold the state from before the reset.
Xmask loadb load tc vss tcm vdd vss counter_mux
Xretime tcm fb fbb ckd ckb vdd vss counter_flop

Cw_ck4 ck4 0 {cwire}
Cw_m0 m0 0 {cwire}
Cw_m1 m1 0 {cwire}
Cw_m2 m2 0 {cwire}
Cw_rstb rstb 0 {cwire}
Cw_fb fb 0 {cwire}
Cw_ckb ckb 0 {cwire}
Cw_ckd ckd 0 {cwire}
Cw_load load 0 {cwire}
Cw_nload nload 0 {cwire}
Cw_loadb loadb 0 {cwire}
Cw_fbb fbb 0 {cwire}
Cw_s0 s0 0 {cwire}
Cw_s0b s0b 0 {cwire}
Cw_s1 s1 0 {cwire}
Cw_s1b s1b 0 {cwire}
Cw_s2 s2 0 {cwire}
Cw_s2b s2b 0 {cwire}
Cw_t1 t1 0 {cwire}
Cw_t2 t2 0 {cwire}
Cw_u2 u2 0 {cwire}
Cw_d0 d0 0 {cwire}
Cw_d1 d1 0 {cwire}
Cw_d2 d2 0 {cwire}
Cw_tc tc 0 {cwire}
Cw_tc1 tc1 0 {cwire}
Cw_tc2 tc2 0 {cwire}
Cw_tcm tcm 0 {cwire}
Cw_rst rst 0 {cwire}
Cw_run run 0 {cwire}
Cw_runb runb 0 {cwire}
.ends counter

* Transmission-gate mux, out follows a while sel is high and b while it is low
.subckt counter_mux sel selb a b out vdd vss
Na_n out sel a vss nmos_lvt l=20n nfin=1 $ minimum, drives one transmission gate
Na_p out selb a vdd pmos_lvt l=20n nfin=1 $ minimum, drives one transmission gate
Nb_n out selb b vss nmos_lvt l=20n nfin=1 $ minimum, drives one transmission gate
Nb_p out sel b vdd pmos_lvt l=20n nfin=1 $ minimum, drives one transmission gate
Cw_sel sel 0 {cwire}
Cw_selb selb 0 {cwire}
Cw_a a 0 {cwire}
Cw_b b 0 {cwire}
Cw_out out 0 {cwire}
.ends counter_mux

* Static master-slave flip-flop, rising edge of ck
.subckt counter_flop d q qb ck ckb vdd vss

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
Nsq_p q s1 vdd vdd pmos_lvt l=20n nfin=2 $ output, drives muxes or the fb wire
Nsq_n q s1 vss vss nmos_lvt l=20n nfin=2 $ output, drives muxes or the fb wire
Nsk_p qb q vdd vdd pmos_lvt l=20n nfin=1 $ keeper and complement output
Nsk_n qb q vss vss nmos_lvt l=20n nfin=1 $ keeper and complement output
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
.ends counter_flop

* Static master-slave flip-flop, rising edge of ck, output cleared while clear is high
.subckt counter_release d q qb ck ckb clear vdd vss

* Master, open while ck is low
Nmi_n m1 ckb d vss nmos_lvt l=20n nfin=1 $ minimum transmission gate
Nmi_p m1 ck d vdd pmos_lvt l=20n nfin=1 $ minimum transmission gate
Nma_p m2 m1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, drives the slave gate and the keeper
Nma_n m2 m1 vss vss nmos_lvt l=20n nfin=1 $ minimum, drives the slave gate and the keeper
Nmk_p m3 m2 vdd vdd pmos_lvt l=20n nfin=1 $ keeper inverter, minimum
Nmk_n m3 m2 vss vss nmos_lvt l=20n nfin=1 $ keeper inverter, minimum
Nmf_n m1 ck m3 vss nmos_lvt l=20n nfin=1 $ keeper gate, closed while the input is open
Nmf_p m1 ckb m3 vdd pmos_lvt l=20n nfin=1 $ keeper gate, closed while the input is open

* Slave, open while ck is high, its output a NOR with clear
Nsi_n s1 ck m2 vss nmos_lvt l=20n nfin=1 $ minimum transmission gate
Nsi_p s1 ckb m2 vdd pmos_lvt l=20n nfin=1 $ minimum transmission gate
Nsq_p1 sq s1 vdd vdd pmos_lvt l=20n nfin=2 $ two in series, doubled
Nsq_p2 q clear sq vdd pmos_lvt l=20n nfin=2 $ two in series, doubled
Nsq_n1 q s1 vss vss nmos_lvt l=20n nfin=1 $ parallel pull-down, minimum
Nsq_n2 q clear vss vss nmos_lvt l=20n nfin=1 $ parallel pull-down, minimum
Nsk_p qb q vdd vdd pmos_lvt l=20n nfin=1 $ keeper and complement output
Nsk_n qb q vss vss nmos_lvt l=20n nfin=1 $ keeper and complement output
Nsf_n s1 ckb qb vss nmos_lvt l=20n nfin=1 $ keeper gate, closed while the input is open
Nsf_p s1 ck qb vdd pmos_lvt l=20n nfin=1 $ keeper gate, closed while the input is open

Cw_d d 0 {cwire}
Cw_q q 0 {cwire}
Cw_qb qb 0 {cwire}
Cw_ck ck 0 {cwire}
Cw_ckb ckb 0 {cwire}
Cw_clear clear 0 {cwire}
Cw_m1 m1 0 {cwire}
Cw_m2 m2 0 {cwire}
Cw_m3 m3 0 {cwire}
Cw_s1 s1 0 {cwire}
Cw_sq sq 0 {cwire}
.ends counter_release
