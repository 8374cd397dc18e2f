* Loop filter and hold reference
.subckt lpf vc ffx vl0 ibias hold ff_en vmid vdd vss

* loop filter
* C1 is 54 pF, under the plan's 60 pF, so the lock at ss from band 1, whose
* residual lies far from vmid, settles within 3 us. The phase margin keeps 58.3 degrees or
* more at every corner and ratio (model bench, CI run of commit 0b0e66a).
R1 vc nc1 {7.5k*rspread}
C1 nc1 vss {54p*cspread}
C2 vc vss {0.4p*cspread}

* feed-forward high-pass
* R_HF's thermal noise reaches vl below f_HF as kT/C_HF, so C_HF is 1.2 pF rather
* than the plan's 0.8 pF; the phase margin pays about 2 degrees for its load on vc.
* R_HF sets f_HF near the plan's 14.3 MHz at tt (13.96 MHz measured with the ring
* oscillating). The ring's gain from vl beyond vl - vc is still 10 to 20% of its vc gain,
* over the plan's 10%, and the phase margin holds above 55 degrees at ss with it.
Chf vc ffx {1.2p*cspread}
Rhf ffx vl0 {9.1k*rspread} $ f_HF 14.3 MHz at tt

* hold control
Nhi holdb hold vss vss nmos_lvt l=20n nfin=1 $ logic inverter
Nhip holdb hold vdd vdd pmos_lvt l=20n nfin=1 $ logic inverter

* vmid reference
* A divider of the supply, centred in the control window at 0.70 V. It moves with the
* supply by 0.46 V/V (0.309 V at 0.665 V, 0.341 V at 0.735 V) and with nothing else, and
* the pump's upper headroom moves the same way. A copy of ibias into a resistor would hold
* vmid against the supply, but it would inherit the single ibias diode's threshold offset,
* about 20% of the current.
Rmidtop vdd vmid {37.5k*rspread}
Rmid vmid vss {32.5k*rspread}
Cmid vmid vss {2p*cspread}

* buffer bias
Ntn pb ibias vss vss nmos_lvt l=60n nfin=2 $ 20 uA copy of ibias
Ntd pb pb vdd vdd pmos_lvt l=40n nfin=16 $ low density so the tail keeps saturated at 0.665 V
Noff pb hold vdd vdd pmos_lvt l=20n nfin=2 $ powers the buffer down while hold is low

* vmid buffer
* The input pair and the mirror carry the buffer's offset, so each is split into parallel
* instances, 24 a side for the pair and twelve for the mirror. The mirror runs in deep weak
* inversion over source resistors, which cut its share of the offset to under a third while
* bm stays level with bo, so the pair's drains match. About 7 mV (1 sigma) in all.
Nbt bt pb vdd vdd pmos_lvt l=40n nfin=480 $ 600 uA tail for under 300 ohm at 105 C
Nbp1_1 bm vmid bt vdd pmos_lvt l=40n nfin=19 $ vmid input, weak inversion for gm, one of 24
Nbp1_2 bm vmid bt vdd pmos_lvt l=40n nfin=19 $ vmid input, weak inversion for gm, one of 24
Nbp1_3 bm vmid bt vdd pmos_lvt l=40n nfin=19 $ vmid input, weak inversion for gm, one of 24
Nbp1_4 bm vmid bt vdd pmos_lvt l=40n nfin=19 $ vmid input, weak inversion for gm, one of 24
Nbp1_5 bm vmid bt vdd pmos_lvt l=40n nfin=19 $ vmid input, weak inversion for gm, one of 24
Nbp1_6 bm vmid bt vdd pmos_lvt l=40n nfin=19 $ vmid input, weak inversion for gm, one of 24
Nbp1_7 bm vmid bt vdd pmos_lvt l=40n nfin=19 $ vmid input, weak inversion for gm, one of 24
Nbp1_8 bm vmid bt vdd pmos_lvt l=40n nfin=19 $ vmid input, weak inversion for gm, one of 24
Nbp1_9 bm vmid bt vdd pmos_lvt l=40n nfin=19 $ vmid input, weak inversion for gm, one of 24
Nbp1_10 bm vmid bt vdd pmos_lvt l=40n nfin=19 $ vmid input, weak inversion for gm, one of 24
Nbp1_11 bm vmid bt vdd pmos_lvt l=40n nfin=19 $ vmid input, weak inversion for gm, one of 24
Nbp1_12 bm vmid bt vdd pmos_lvt l=40n nfin=19 $ vmid input, weak inversion for gm, one of 24
Nbp1_13 bm vmid bt vdd pmos_lvt l=40n nfin=19 $ vmid input, weak inversion for gm, one of 24
Nbp1_14 bm vmid bt vdd pmos_lvt l=40n nfin=19 $ vmid input, weak inversion for gm, one of 24
Nbp1_15 bm vmid bt vdd pmos_lvt l=40n nfin=19 $ vmid input, weak inversion for gm, one of 24
Nbp1_16 bm vmid bt vdd pmos_lvt l=40n nfin=19 $ vmid input, weak inversion for gm, one of 24
Nbp1_17 bm vmid bt vdd pmos_lvt l=40n nfin=19 $ vmid input, weak inversion for gm, one of 24
Nbp1_18 bm vmid bt vdd pmos_lvt l=40n nfin=19 $ vmid input, weak inversion for gm, one of 24
Nbp1_19 bm vmid bt vdd pmos_lvt l=40n nfin=19 $ vmid input, weak inversion for gm, one of 24
Nbp1_20 bm vmid bt vdd pmos_lvt l=40n nfin=19 $ vmid input, weak inversion for gm, one of 24
Nbp1_21 bm vmid bt vdd pmos_lvt l=40n nfin=19 $ vmid input, weak inversion for gm, one of 24
Nbp1_22 bm vmid bt vdd pmos_lvt l=40n nfin=19 $ vmid input, weak inversion for gm, one of 24
Nbp1_23 bm vmid bt vdd pmos_lvt l=40n nfin=19 $ vmid input, weak inversion for gm, one of 24
Nbp1_24 bm vmid bt vdd pmos_lvt l=40n nfin=19 $ vmid input, weak inversion for gm, one of 24
Nbp2_1 bo bo bt vdd pmos_lvt l=40n nfin=19 $ unity feedback input, one of 24
Nbp2_2 bo bo bt vdd pmos_lvt l=40n nfin=19 $ unity feedback input, one of 24
Nbp2_3 bo bo bt vdd pmos_lvt l=40n nfin=19 $ unity feedback input, one of 24
Nbp2_4 bo bo bt vdd pmos_lvt l=40n nfin=19 $ unity feedback input, one of 24
Nbp2_5 bo bo bt vdd pmos_lvt l=40n nfin=19 $ unity feedback input, one of 24
Nbp2_6 bo bo bt vdd pmos_lvt l=40n nfin=19 $ unity feedback input, one of 24
Nbp2_7 bo bo bt vdd pmos_lvt l=40n nfin=19 $ unity feedback input, one of 24
Nbp2_8 bo bo bt vdd pmos_lvt l=40n nfin=19 $ unity feedback input, one of 24
Nbp2_9 bo bo bt vdd pmos_lvt l=40n nfin=19 $ unity feedback input, one of 24
Nbp2_10 bo bo bt vdd pmos_lvt l=40n nfin=19 $ unity feedback input, one of 24
Nbp2_11 bo bo bt vdd pmos_lvt l=40n nfin=19 $ unity feedback input, one of 24
Nbp2_12 bo bo bt vdd pmos_lvt l=40n nfin=19 $ unity feedback input, one of 24
Nbp2_13 bo bo bt vdd pmos_lvt l=40n nfin=19 $ unity feedback input, one of 24
Nbp2_14 bo bo bt vdd pmos_lvt l=40n nfin=19 $ unity feedback input, one of 24
Nbp2_15 bo bo bt vdd pmos_lvt l=40n nfin=19 $ unity feedback input, one of 24
Nbp2_16 bo bo bt vdd pmos_lvt l=40n nfin=19 $ unity feedback input, one of 24
Nbp2_17 bo bo bt vdd pmos_lvt l=40n nfin=19 $ unity feedback input, one of 24
Nbp2_18 bo bo bt vdd pmos_lvt l=40n nfin=19 $ unity feedback input, one of 24
Nbp2_19 bo bo bt vdd pmos_lvt l=40n nfin=19 $ unity feedback input, one of 24
Nbp2_20 bo bo bt vdd pmos_lvt l=40n nfin=19 $ unity feedback input, one of 24
Nbp2_21 bo bo bt vdd pmos_lvt l=40n nfin=19 $ unity feedback input, one of 24
Nbp2_22 bo bo bt vdd pmos_lvt l=40n nfin=19 $ unity feedback input, one of 24
Nbp2_23 bo bo bt vdd pmos_lvt l=40n nfin=19 $ unity feedback input, one of 24
Nbp2_24 bo bo bt vdd pmos_lvt l=40n nfin=19 $ unity feedback input, one of 24
Nbn1_1 bm bm bs1 vss nmos_lvt l=60n nfin=60 $ mirror load diode, one of twelve
Nbn1_2 bm bm bs1 vss nmos_lvt l=60n nfin=60 $ mirror load diode, one of twelve
Nbn1_3 bm bm bs1 vss nmos_lvt l=60n nfin=60 $ mirror load diode, one of twelve
Nbn1_4 bm bm bs1 vss nmos_lvt l=60n nfin=60 $ mirror load diode, one of twelve
Nbn1_5 bm bm bs1 vss nmos_lvt l=60n nfin=60 $ mirror load diode, one of twelve
Nbn1_6 bm bm bs1 vss nmos_lvt l=60n nfin=60 $ mirror load diode, one of twelve
Nbn1_7 bm bm bs1 vss nmos_lvt l=60n nfin=60 $ mirror load diode, one of twelve
Nbn1_8 bm bm bs1 vss nmos_lvt l=60n nfin=60 $ mirror load diode, one of twelve
Nbn1_9 bm bm bs1 vss nmos_lvt l=60n nfin=60 $ mirror load diode, one of twelve
Nbn1_10 bm bm bs1 vss nmos_lvt l=60n nfin=60 $ mirror load diode, one of twelve
Nbn1_11 bm bm bs1 vss nmos_lvt l=60n nfin=60 $ mirror load diode, one of twelve
Nbn1_12 bm bm bs1 vss nmos_lvt l=60n nfin=60 $ mirror load diode, one of twelve
Nbn2_1 bo bm bs2 vss nmos_lvt l=60n nfin=60 $ mirror load output, one of twelve
Nbn2_2 bo bm bs2 vss nmos_lvt l=60n nfin=60 $ mirror load output, one of twelve
Nbn2_3 bo bm bs2 vss nmos_lvt l=60n nfin=60 $ mirror load output, one of twelve
Nbn2_4 bo bm bs2 vss nmos_lvt l=60n nfin=60 $ mirror load output, one of twelve
Nbn2_5 bo bm bs2 vss nmos_lvt l=60n nfin=60 $ mirror load output, one of twelve
Nbn2_6 bo bm bs2 vss nmos_lvt l=60n nfin=60 $ mirror load output, one of twelve
Nbn2_7 bo bm bs2 vss nmos_lvt l=60n nfin=60 $ mirror load output, one of twelve
Nbn2_8 bo bm bs2 vss nmos_lvt l=60n nfin=60 $ mirror load output, one of twelve
Nbn2_9 bo bm bs2 vss nmos_lvt l=60n nfin=60 $ mirror load output, one of twelve
Nbn2_10 bo bm bs2 vss nmos_lvt l=60n nfin=60 $ mirror load output, one of twelve
Nbn2_11 bo bm bs2 vss nmos_lvt l=60n nfin=60 $ mirror load output, one of twelve
Nbn2_12 bo bm bs2 vss nmos_lvt l=60n nfin=60 $ mirror load output, one of twelve
Rbs1 bs1 vss {330*rspread}
Rbs2 bs2 vss {330*rspread}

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
Cw_bs1 bs1 0 {cwire}
Cw_bs2 bs2 0 {cwire}
.ends lpf
