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

* error amplifier first stage
Ntail tail ibias vss vss nmos_lvt l=60n nfin=8 $ 80 uA tail
Nin1 mir vl tail vss nmos_lvt l=60n nfin=32 $ weak inversion for gm at 40 uA
Nin2 ea inp tail vss nmos_lvt l=60n nfin=32 $ matches Nin1
Nld1 mir mir vdd vdd pmos_lvt l=60n nfin=64 $ load diode
Nld2 ea mir vdd vdd pmos_lvt l=60n nfin=64 $ matches Nld1

* level shift to the pass gate
* The follower lets the first stage sit near 0.55 V, where its pair and load both
* keep their drain voltage, while the pass gate goes down to 0.3 V at the slow corner.
Nfol vdd ea pg vss nmos_lvt l=20n nfin=400 $ deep weak inversion, shifts down about 0.15 V
Nfsk pg ibias vss vss nmos_lvt l=60n nfin=4 $ 40 uA sink
Nen pg en vdd vdd pmos_lvt l=20n nfin=8 $ turns the pass device off while en is low

* pass device and Miller compensation
Npass vl pg vdd vdd pmos_lvt l=20n nfin=600 $ 2 mA at 80 mV dropout, slow corner
Cm ea cmr {90f*cspread}
Rm cmr vl {500*rspread}
Cout vl vss {2p*cspread}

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
Cw_mir mir 0 {cwire}
Cw_ea ea 0 {cwire}
Cw_pg pg 0 {cwire}
Cw_cmr cmr 0 {cwire}
.ends ldo
