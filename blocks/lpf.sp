* Loop filter and hold reference
.subckt lpf vc ffx vl0 ibias hold ff_en vdd vss

* loop filter
R1 vc nc1 {7.5k*rspread}
C1 nc1 vss {60p*cspread}
C2 vc vss {0.4p*cspread}

* feed-forward high-pass
Chf vc ffx {0.8p*cspread}
Rhf ffx vl0 {13.9k*rspread}

* hold control
Nhi holdb hold vss vss nmos_lvt l=20n nfin=1 $ logic inverter
Nhip holdb hold vdd vdd pmos_lvt l=20n nfin=1 $ logic inverter

* vmid reference
* Divider of the supply, for the reason given at vl0 in the regulator, so vmid
* keeps its place in the window as vl0 follows the supply.
Rmidtop vdd vmid {37.5k*rspread}
Rmid vmid vss {32.5k*rspread}
Cmid vmid vss {2p*cspread}

* buffer bias
Ntn pb ibias vss vss nmos_lvt l=60n nfin=2 $ 20 uA copy of ibias
Ntd pb pb vdd vdd pmos_lvt l=40n nfin=16 $ low density so the tail keeps saturated at 0.665 V
Noff pb hold vdd vdd pmos_lvt l=20n nfin=2 $ powers the buffer down while hold is low

* vmid buffer
Nbt bt pb vdd vdd pmos_lvt l=40n nfin=400 $ 500 uA tail for under 300 ohm at 105 C
Nbp1 bm vmid bt vdd pmos_lvt l=20n nfin=450 $ weak inversion for gm
Nbp2 bo bo bt vdd pmos_lvt l=20n nfin=450 $ unity feedback side
Nbn1 bm bm vss vss nmos_lvt l=40n nfin=125 $ mirror load diode
Nbn2 bo bm vss vss nmos_lvt l=40n nfin=125 $ matches Nbn1

* hold gate
Ngn bo hold vc vss nmos_lvt l=20n nfin=8 $ about 1 kohm at vmid, 1.4 kohm at the slow corner
Ngp bo holdb vc vdd pmos_lvt l=20n nfin=8 $ about 1 kohm at vmid, 1.4 kohm at the slow corner

* wire load
Cw_vc vc 0 {cwire}
Cw_ffx ffx 0 {cwire}
Cw_vl0 vl0 0 {cwire}
Cw_ibias ibias 0 {cwire}
Cw_hold hold 0 {cwire}
Cw_ff_en ff_en 0 {cwire}
Cw_nc1 nc1 0 {cwire}
Cw_holdb holdb 0 {cwire}
Cw_pb pb 0 {cwire}
Cw_vmid vmid 0 {cwire}
Cw_bt bt 0 {cwire}
Cw_bm bm 0 {cwire}
Cw_bo bo 0 {cwire}
.ends lpf
