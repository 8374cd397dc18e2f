* Ring supply regulator
.subckt ldo ffx vl0 ff_en vl ibias en vdd vss

* master bias
Nbias ibias ibias vss vss nmos_lvt l=60n nfin=1 $ IP master diode, 10 uA in
Cbias ibias vss {1p*cspread}

* reference vl0
* A divider of the supply, because a copy of ibias through two mirrors moves vl0
* by tens of millivolts under 20 mV per-device threshold offsets. The loop tracks
* the slow supply drift that the divider passes, and CL0 keeps vl0 an AC ground.
RL0top vdd vl0 {15k*rspread}
RL0 vl0 vss {55k*rspread}
CL0 vl0 vss {40p*cspread}

* input select
Nffi ffb ff_en vss vss nmos_lvt l=20n nfin=1 $ logic inverter
Nffp ffb ff_en vdd vdd pmos_lvt l=20n nfin=1 $ logic inverter
Nsfn ffx ff_en inp vss nmos_lvt l=20n nfin=2 $ ffx path, weak at 0.55 V so PMOS carries
Nsfp ffx ffb inp vdd pmos_lvt l=20n nfin=2 $ ffx path
Nsrn vl0 ffb inp vss nmos_lvt l=20n nfin=2 $ vl0 path
Nsrp vl0 ff_en inp vdd pmos_lvt l=20n nfin=2 $ vl0 path

* constant-gm bias
* The pair's tail copies a beta multiplier, whose current is n*UT*ln(K)/Rbm,
* so the pair's gm and f_LDO = gm/Cm follow 1/RC like f_HF over corners and
* temperature. The ibias copy into the PMOS diode keeps it out of its
* zero-current state.
Nbm1_0 n1 n1 vss vss nmos_lvt l=60n nfin=4 $ diode, 22 uA in 24 fins
Nbm1_1 n1 n1 vss vss nmos_lvt l=60n nfin=4 $ diode unit
Nbm1_2 n1 n1 vss vss nmos_lvt l=60n nfin=4 $ diode unit
Nbm1_3 n1 n1 vss vss nmos_lvt l=60n nfin=4 $ diode unit
Nbm1_4 n1 n1 vss vss nmos_lvt l=60n nfin=4 $ diode unit
Nbm1_5 n1 n1 vss vss nmos_lvt l=60n nfin=4 $ diode unit
Nbm2_0 n2 n1 nr vss nmos_lvt l=60n nfin=96 $ 24x the diode's fins, 20 uA
Nbm2_1 n2 n1 nr vss nmos_lvt l=60n nfin=96 $ unit
Nbm2_2 n2 n1 nr vss nmos_lvt l=60n nfin=96 $ unit
Nbm2_3 n2 n1 nr vss nmos_lvt l=60n nfin=96 $ unit
Nbm2_4 n2 n1 nr vss nmos_lvt l=60n nfin=96 $ unit
Nbm2_5 n2 n1 nr vss nmos_lvt l=60n nfin=96 $ unit
Rbm nr vss {5.5k*rspread}
Nbp1_0 n2 n2 vdd vdd pmos_lvt l=60n nfin=4 $ PMOS mirror diode
Nbp1_1 n2 n2 vdd vdd pmos_lvt l=60n nfin=4 $ mirror unit
Nbp1_2 n2 n2 vdd vdd pmos_lvt l=60n nfin=4 $ mirror unit
Nbp1_3 n2 n2 vdd vdd pmos_lvt l=60n nfin=4 $ mirror unit
Nbp1_4 n2 n2 vdd vdd pmos_lvt l=60n nfin=4 $ mirror unit
Nbp1_5 n2 n2 vdd vdd pmos_lvt l=60n nfin=4 $ mirror unit
Nbp2_0 n1 n2 vdd vdd pmos_lvt l=60n nfin=4 $ matches the PMOS diode
Nbp2_1 n1 n2 vdd vdd pmos_lvt l=60n nfin=4 $ mirror unit
Nbp2_2 n1 n2 vdd vdd pmos_lvt l=60n nfin=4 $ mirror unit
Nbp2_3 n1 n2 vdd vdd pmos_lvt l=60n nfin=4 $ mirror unit
Nbp2_4 n1 n2 vdd vdd pmos_lvt l=60n nfin=4 $ mirror unit
Nbp2_5 n1 n2 vdd vdd pmos_lvt l=60n nfin=4 $ mirror unit
Nstart n2 ibias vss vss nmos_lvt l=1200n nfin=1 $ under 1 uA start-up from ibias, long so it barely moves the PTAT current

* error amplifier first stage
Ntail_0 tail n1 vss vss nmos_lvt l=60n nfin=14 $ 3.5x the diode, 80 uA
Ntail_1 tail n1 vss vss nmos_lvt l=60n nfin=14 $ tail unit
Ntail_2 tail n1 vss vss nmos_lvt l=60n nfin=14 $ tail unit
Ntail_3 tail n1 vss vss nmos_lvt l=60n nfin=14 $ tail unit
Ntail_4 tail n1 vss vss nmos_lvt l=60n nfin=14 $ tail unit
Ntail_5 tail n1 vss vss nmos_lvt l=60n nfin=14 $ tail unit
Nin1_0 mir vl tail vss nmos_lvt l=60n nfin=8 $ weak inversion for gm at 40 uA
Nin1_1 mir vl tail vss nmos_lvt l=60n nfin=8 $ pair unit
Nin1_2 mir vl tail vss nmos_lvt l=60n nfin=8 $ pair unit
Nin1_3 mir vl tail vss nmos_lvt l=60n nfin=8 $ pair unit
Nin1_4 mir vl tail vss nmos_lvt l=60n nfin=8 $ pair unit
Nin1_5 mir vl tail vss nmos_lvt l=60n nfin=8 $ pair unit
Nin2_0 ea inp tail vss nmos_lvt l=60n nfin=8 $ matches Nin1
Nin2_1 ea inp tail vss nmos_lvt l=60n nfin=8 $ pair unit
Nin2_2 ea inp tail vss nmos_lvt l=60n nfin=8 $ pair unit
Nin2_3 ea inp tail vss nmos_lvt l=60n nfin=8 $ pair unit
Nin2_4 ea inp tail vss nmos_lvt l=60n nfin=8 $ pair unit
Nin2_5 ea inp tail vss nmos_lvt l=60n nfin=8 $ pair unit
Nld1_0 mir lg vdd vdd pmos_lvt l=60n nfin=11 $ load, gate from the replica follower
Nld1_1 mir lg vdd vdd pmos_lvt l=60n nfin=11 $ load unit
Nld1_2 mir lg vdd vdd pmos_lvt l=60n nfin=11 $ load unit
Nld1_3 mir lg vdd vdd pmos_lvt l=60n nfin=11 $ load unit
Nld1_4 mir lg vdd vdd pmos_lvt l=60n nfin=11 $ load unit
Nld1_5 mir lg vdd vdd pmos_lvt l=60n nfin=11 $ load unit
Nld2_0 ea lg vdd vdd pmos_lvt l=60n nfin=11 $ matches Nld1
Nld2_1 ea lg vdd vdd pmos_lvt l=60n nfin=11 $ load unit
Nld2_2 ea lg vdd vdd pmos_lvt l=60n nfin=11 $ load unit
Nld2_3 ea lg vdd vdd pmos_lvt l=60n nfin=11 $ load unit
Nld2_4 ea lg vdd vdd pmos_lvt l=60n nfin=11 $ load unit
Nld2_5 ea lg vdd vdd pmos_lvt l=60n nfin=11 $ load unit
* A replica of the output follower sets the loads' gate from the pair's first
* drain. Both drains then sit one follower Vgs above the pass gate, so the pair
* sees equal drain voltages and the regulator has no systematic offset.
Nrep vdd mir lg vss nmos_lvt l=20n nfin=100 $ a quarter of the output follower at a quarter of its current
Nrsk lg ibias vss vss nmos_lvt l=60n nfin=1 $ 10 uA sink

* level shift to the pass gate
* The follower lets the first stage sit near 0.55 V, where its pair and load both
* keep their drain voltage, while the pass gate goes down to 0.3 V at the slow corner.
Nfol vdd ea pg vss nmos_lvt l=20n nfin=400 $ deep weak inversion, shifts down about 0.15 V
Nfsk pg ibias vss vss nmos_lvt l=60n nfin=4 $ 40 uA sink
Nen pg en vdd vdd pmos_lvt l=20n nfin=8 $ turns the pass device off while en is low

* pass device and Miller compensation
* Cm sets f_LDO near 700 MHz with the oscillating ring as load. Cout stays small,
* because the ring's own source capacitance already loads vl and a larger Cout
* would bring the output pole down into the loop's crossover.
Npass vl pg vdd vdd pmos_lvt l=20n nfin=600 $ 2 mA at 80 mV dropout, slow corner
Cm ea cmr {118f*cspread}
Rm cmr vl {500*rspread}
Cout vl vss {0.5p*cspread}

* wire load
Cw_ffx ffx 0 {cwire}
Cw_vl0 vl0 0 {cwire}
Cw_ff_en ff_en 0 {cwire}
Cw_vl vl 0 {cwire}
Cw_ibias ibias 0 {cwire}
Cw_en en 0 {cwire}
Cw_ffb ffb 0 {cwire}
Cw_inp inp 0 {cwire}
Cw_tail tail 0 {cwire}
Cw_n1 n1 0 {cwire}
Cw_n2 n2 0 {cwire}
Cw_nr nr 0 {cwire}
Cw_mir mir 0 {cwire}
Cw_lg lg 0 {cwire}
Cw_ea ea 0 {cwire}
Cw_pg pg 0 {cwire}
Cw_cmr cmr 0 {cwire}
.ends ldo
