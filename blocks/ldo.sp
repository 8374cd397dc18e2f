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
Nsfn ffx ff_en inp vss nmos_lvt l=20n nfin=16 $ ffx path, weak at 0.55 V so PMOS carries
Nsfp ffx ffb inp vdd pmos_lvt l=20n nfin=16 $ wide, because its channel's thermal noise reaches vl unfiltered
Nsrn vl0 ffb inp vss nmos_lvt l=20n nfin=16 $ vl0 path
Nsrp vl0 ff_en inp vdd pmos_lvt l=20n nfin=16 $ wide, as the ffx path

* constant-gm bias
* A beta multiplier sets n1. The pair's tail is a third, degenerated leg on n1
* at under 1/100 of the diode's current density, so its current is
* n*UT*ln(190)/Rt, about 150 mV over Rt, and the pair's gm follows 1/R. The
* ibias copy into the PMOS diode keeps the multiplier out of its zero-current
* state. The pair's source resistors divide what is left of the multiplier's
* and the tail's offsets by 1+gm*Rs.
Nbm1_0 n1 n1 vss vss nmos_lvt l=60n nfin=2 $ diode, 12 units at 1.3 uA, behind the pair's degeneration
Nbm1_1 n1 n1 vss vss nmos_lvt l=60n nfin=2 $ diode unit
Nbm1_2 n1 n1 vss vss nmos_lvt l=60n nfin=2 $ diode unit
Nbm1_3 n1 n1 vss vss nmos_lvt l=60n nfin=2 $ diode unit
Nbm1_4 n1 n1 vss vss nmos_lvt l=60n nfin=2 $ diode unit
Nbm1_5 n1 n1 vss vss nmos_lvt l=60n nfin=2 $ diode unit
Nbm1_6 n1 n1 vss vss nmos_lvt l=60n nfin=2 $ diode unit
Nbm1_7 n1 n1 vss vss nmos_lvt l=60n nfin=2 $ diode unit
Nbm1_8 n1 n1 vss vss nmos_lvt l=60n nfin=2 $ diode unit
Nbm1_9 n1 n1 vss vss nmos_lvt l=60n nfin=2 $ diode unit
Nbm1_10 n1 n1 vss vss nmos_lvt l=60n nfin=2 $ diode unit
Nbm1_11 n1 n1 vss vss nmos_lvt l=60n nfin=2 $ diode unit
Nbm2_0 n2 n1 nr vss nmos_lvt l=60n nfin=200 $ 1/50 of the diode's density, enters only through the log
Nbm2_1 n2 n1 nr vss nmos_lvt l=60n nfin=200 $ unit
Nbm2_2 n2 n1 nr vss nmos_lvt l=60n nfin=200 $ unit
Nbm2_3 n2 n1 nr vss nmos_lvt l=60n nfin=200 $ unit
Nbm2_4 n2 n1 nr vss nmos_lvt l=60n nfin=200 $ unit
Nbm2_5 n2 n1 nr vss nmos_lvt l=60n nfin=200 $ unit
Rbm nr vss {7.9k*rspread}
Nbp1_0 n2 n2 sp1 vdd pmos_lvt l=60n nfin=12 $ PMOS mirror diode, wide to leave headroom for Rp1
Nbp1_1 n2 n2 sp1 vdd pmos_lvt l=60n nfin=12 $ mirror unit
Nbp1_2 n2 n2 sp1 vdd pmos_lvt l=60n nfin=12 $ mirror unit
Nbp1_3 n2 n2 sp1 vdd pmos_lvt l=60n nfin=12 $ mirror unit
Nbp1_4 n2 n2 sp1 vdd pmos_lvt l=60n nfin=12 $ mirror unit
Nbp1_5 n2 n2 sp1 vdd pmos_lvt l=60n nfin=12 $ mirror unit
Nbp2_0 n1 n2 sp2 vdd pmos_lvt l=60n nfin=12 $ matches the PMOS diode
Nbp2_1 n1 n2 sp2 vdd pmos_lvt l=60n nfin=12 $ mirror unit
Nbp2_2 n1 n2 sp2 vdd pmos_lvt l=60n nfin=12 $ mirror unit
Nbp2_3 n1 n2 sp2 vdd pmos_lvt l=60n nfin=12 $ mirror unit
Nbp2_4 n1 n2 sp2 vdd pmos_lvt l=60n nfin=12 $ mirror unit
Nbp2_5 n1 n2 sp2 vdd pmos_lvt l=60n nfin=12 $ mirror unit
* The PMOS mirror drops about 120 mV on each of its source resistors, which
* cuts its ratio error to about a third.
Rp1 vdd sp1 {8k*rspread}
Rp2 vdd sp2 {8k*rspread}
Nstart n2 ibias vss vss nmos_lvt l=1200n nfin=1 $ under 1 uA start-up from ibias, long so it barely moves the PTAT current

* error amplifier first stage
* Each side of the pair drops about 56 mV on its own source resistor, so
* gm*Rs is about 1.8 and the stage's transconductance is near 1/(Rs+1/gm).
* f_LDO then follows 1/(Rs*Cm), and the pair's current and the offsets that
* move it reach f_LDO divided by 1+gm*Rs. The degeneration also multiplies the
* loads' share of the input offset by 1+gm*Rs, which is why the loads have 12
* instances a side. A larger gm*Rs widened f_LDO's spread over the corners
* and raised the offset without narrowing the spread over seeds. The stage runs
* at twice the current it needs for f_LDO, with half the resistors and twice Cm,
* because its input noise reaches vl unfiltered and the ring follows vl.
Ntail_0 tail n1 st vss nmos_lvt l=60n nfin=5600 $ 1/190 of the diode's density, 228 uA in 12 units
Ntail_1 tail n1 st vss nmos_lvt l=60n nfin=5600 $ tail unit
Ntail_2 tail n1 st vss nmos_lvt l=60n nfin=5600 $ tail unit
Ntail_3 tail n1 st vss nmos_lvt l=60n nfin=5600 $ tail unit
Ntail_4 tail n1 st vss nmos_lvt l=60n nfin=5600 $ tail unit
Ntail_5 tail n1 st vss nmos_lvt l=60n nfin=5600 $ tail unit
Ntail_6 tail n1 st vss nmos_lvt l=60n nfin=5600 $ tail unit
Ntail_7 tail n1 st vss nmos_lvt l=60n nfin=5600 $ tail unit
Ntail_8 tail n1 st vss nmos_lvt l=60n nfin=5600 $ tail unit
Ntail_9 tail n1 st vss nmos_lvt l=60n nfin=5600 $ tail unit
Ntail_10 tail n1 st vss nmos_lvt l=60n nfin=5600 $ tail unit
Ntail_11 tail n1 st vss nmos_lvt l=60n nfin=5600 $ tail unit
Rt st vss {650*rspread}
Rsa sa tail {500*rspread}
Rsb sb tail {500*rspread}
Nin1_0 mir vl sa vss nmos_lvt l=60n nfin=96 $ weak inversion, 3.6 mS at 112 uA a side
Nin1_1 mir vl sa vss nmos_lvt l=60n nfin=96 $ pair unit
Nin1_2 mir vl sa vss nmos_lvt l=60n nfin=96 $ pair unit
Nin1_3 mir vl sa vss nmos_lvt l=60n nfin=96 $ pair unit
Nin1_4 mir vl sa vss nmos_lvt l=60n nfin=96 $ pair unit
Nin1_5 mir vl sa vss nmos_lvt l=60n nfin=96 $ pair unit
Nin2_0 ea inp sb vss nmos_lvt l=60n nfin=96 $ matches Nin1
Nin2_1 ea inp sb vss nmos_lvt l=60n nfin=96 $ pair unit
Nin2_2 ea inp sb vss nmos_lvt l=60n nfin=96 $ pair unit
Nin2_3 ea inp sb vss nmos_lvt l=60n nfin=96 $ pair unit
Nin2_4 ea inp sb vss nmos_lvt l=60n nfin=96 $ pair unit
Nin2_5 ea inp sb vss nmos_lvt l=60n nfin=96 $ pair unit
Nld1_0 mir lgr sl1 vdd pmos_lvt l=60n nfin=22 $ load, 12 units a side, gate from the replica follower
Nld1_1 mir lgr sl1 vdd pmos_lvt l=60n nfin=22 $ load unit
Nld1_2 mir lgr sl1 vdd pmos_lvt l=60n nfin=22 $ load unit
Nld1_3 mir lgr sl1 vdd pmos_lvt l=60n nfin=22 $ load unit
Nld1_4 mir lgr sl1 vdd pmos_lvt l=60n nfin=22 $ load unit
Nld1_5 mir lgr sl1 vdd pmos_lvt l=60n nfin=22 $ load unit
Nld1_6 mir lgr sl1 vdd pmos_lvt l=60n nfin=22 $ load unit
Nld1_7 mir lgr sl1 vdd pmos_lvt l=60n nfin=22 $ load unit
Nld1_8 mir lgr sl1 vdd pmos_lvt l=60n nfin=22 $ load unit
Nld1_9 mir lgr sl1 vdd pmos_lvt l=60n nfin=22 $ load unit
Nld1_10 mir lgr sl1 vdd pmos_lvt l=60n nfin=22 $ load unit
Nld1_11 mir lgr sl1 vdd pmos_lvt l=60n nfin=22 $ load unit
Nld2_0 ea lgr sl2 vdd pmos_lvt l=60n nfin=22 $ matches Nld1
Nld2_1 ea lgr sl2 vdd pmos_lvt l=60n nfin=22 $ load unit
Nld2_2 ea lgr sl2 vdd pmos_lvt l=60n nfin=22 $ load unit
Nld2_3 ea lgr sl2 vdd pmos_lvt l=60n nfin=22 $ load unit
Nld2_4 ea lgr sl2 vdd pmos_lvt l=60n nfin=22 $ load unit
Nld2_5 ea lgr sl2 vdd pmos_lvt l=60n nfin=22 $ load unit
Nld2_6 ea lgr sl2 vdd pmos_lvt l=60n nfin=22 $ load unit
Nld2_7 ea lgr sl2 vdd pmos_lvt l=60n nfin=22 $ load unit
Nld2_8 ea lgr sl2 vdd pmos_lvt l=60n nfin=22 $ load unit
Nld2_9 ea lgr sl2 vdd pmos_lvt l=60n nfin=22 $ load unit
Nld2_10 ea lgr sl2 vdd pmos_lvt l=60n nfin=22 $ load unit
Nld2_11 ea lgr sl2 vdd pmos_lvt l=60n nfin=22 $ load unit
* The loads drop about 42 mV on their source resistors. The load mirror's
* ratio sets half of the loop's gain at f_LDO, and without them one seed's
* load offsets moved f_LDO by 10%.
Rld1 vdd sl1 {375*rspread}
Rld2 vdd sl2 {375*rspread}
* A replica of the output follower sets the loads' gate from the pair's first
* drain. Both drains then sit one follower Vgs above their gates, so the pair
* sees nearly equal drain voltages and the regulator has no large systematic offset.
Nrep vdd mir lgr vss nmos_lvt l=20n nfin=225 $ denser than the follower by the loads' source drop, so mir stays near ea
Nrsk lgr ibias vss vss nmos_lvt l=60n nfin=2 $ 20 uA sink

* level shift to the pass gate
* The follower lets the first stage sit near 0.54 V, where its pair and load both
* keep their drain voltage, while the pass gate goes down to 0.3 V at the slow corner.
Nfol vdd ea pg vss nmos_lvt l=20n nfin=3600 $ deep weak inversion, shifts down about 0.13 V
Nfsk pg ibias vss vss nmos_lvt l=60n nfin=2 $ 20 uA sink
Nen pg en vdd vdd pmos_lvt l=20n nfin=8 $ turns the pass device off while en is low

* pass device and Miller compensation
* Cm sets f_LDO near 700 MHz with the oscillating ring as load. Cout stays
* small, because the ring's own source capacitance already loads vl. At 0.5 pF
* it put the output pole near the crossover, where the ring's own offsets
* moved f_LDO by 2.2% against 1.2% without it.
Npass vl pg vdd vdd pmos_lvt l=20n nfin=600 $ 2 mA at 80 mV dropout, slow corner
Cm ea cmr {260f*cspread}
Rm cmr vl {250*rspread}
Cout vl vss {150f*cspread}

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
Cw_sa sa 0 {cwire}
Cw_sb sb 0 {cwire}
Cw_n1 n1 0 {cwire}
Cw_n2 n2 0 {cwire}
Cw_nr nr 0 {cwire}
Cw_sp1 sp1 0 {cwire}
Cw_sp2 sp2 0 {cwire}
Cw_st st 0 {cwire}
Cw_mir mir 0 {cwire}
Cw_sl1 sl1 0 {cwire}
Cw_sl2 sl2 0 {cwire}
Cw_lgr lgr 0 {cwire}
Cw_ea ea 0 {cwire}
Cw_pg pg 0 {cwire}
Cw_cmr cmr 0 {cwire}
.ends ldo
