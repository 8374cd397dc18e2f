* Phase-frequency detector

* Precharged reset flip-flop, rising-edge triggered with D tied high
* Every device has twice the fins that speed needs, so device capacitance rather than the
* wire load sets the reset pulse width.
.subckt pfd_flop clk reset q qb vdd vss

* arm node, charged while clk and reset are low
* set is dynamic while clk is low and arm is high, so it holds the output for the rest of
* the period after a short fb pulse.
Nparm_r arm_top reset vdd vdd pmos_lvt l=20n nfin=4 $ precharge path, min L for speed
Nparm_c arm clk arm_top vdd pmos_lvt l=20n nfin=4 $ blocks precharge while clk is high
Nnarm arm reset vss vss nmos_lvt l=20n nfin=4 $ disarms on reset until clk falls

* set node, pulled low on the clk edge while armed
Npset set arm vdd vdd pmos_lvt l=20n nfin=4 $ clears the output once disarmed
Nnset_c set clk set_mid vss nmos_lvt l=20n nfin=4 $ clk device next to the output node
Nnset_a set_mid arm vss vss nmos_lvt l=20n nfin=4 $ armed condition

* true output and its complement
Npq q set vdd vdd pmos_lvt l=20n nfin=6 $ drives a pump switch gate
Nnq q set vss vss nmos_lvt l=20n nfin=4 $ drives a pump switch gate

* The complement passes set through an always-on transmission gate, so qb moves within
* a few ps of q instead of one inverter later.
Nnqb set vdd qb vss nmos_lvt l=20n nfin=4 $ pass gate sized to match the inverter delay
Npqb set vss qb vdd pmos_lvt l=20n nfin=4 $ pass gate sized to match the inverter delay

Cw_arm arm 0 {cwire}
Cw_arm_top arm_top 0 {cwire}
Cw_set set 0 {cwire}
Cw_set_mid set_mid 0 {cwire}
.ends pfd_flop

.subckt pfd ref fb hold up upb dn dnb vdd vss

* flip-flops
Xup ref reset up upb vdd vss pfd_flop
Xdn fb reset dn dnb vdd vss pfd_flop

* reset when both outputs are high, or while hold is asserted
Npboth_u both_b up vdd vdd pmos_lvt l=20n nfin=2 $ NAND of up and dn
Npboth_d both_b dn vdd vdd pmos_lvt l=20n nfin=2 $ NAND of up and dn
Nnboth_u both_b up both_mid vss nmos_lvt l=20n nfin=4 $ NAND of up and dn, stacked
Nnboth_d both_mid dn vss vss nmos_lvt l=20n nfin=4 $ NAND of up and dn, stacked

* Delay the reset so that both pump switches turn fully on before release, to avoid a dead zone.
* The length of this inverter sets the reset pulse to 42 ps at ff and 77 ps at ss.
Npboth both both_b vdd vdd pmos_lvt l=145n nfin=2 $ reset delay, L trimmed for the pulse width
Nnboth both both_b vss vss nmos_lvt l=145n nfin=2 $ reset delay, L trimmed for the pulse width

Npreset_h reset_top hold vdd vdd pmos_lvt l=20n nfin=4 $ NOR of both and hold, stacked
Npreset_b reset_b both reset_top vdd pmos_lvt l=20n nfin=4 $ NOR of both and hold, stacked
Nnreset_b reset_b both vss vss nmos_lvt l=20n nfin=2 $ NOR of both and hold
Nnreset_h reset_b hold vss vss nmos_lvt l=20n nfin=2 $ NOR of both and hold
Npreset reset reset_b vdd vdd pmos_lvt l=20n nfin=4 $ drives four flip-flop gates
Nnreset reset reset_b vss vss nmos_lvt l=20n nfin=4 $ drives four flip-flop gates

Cw_ref ref 0 {cwire}
Cw_fb fb 0 {cwire}
Cw_hold hold 0 {cwire}
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}
Cw_both_b both_b 0 {cwire}
Cw_both_mid both_mid 0 {cwire}
Cw_both both 0 {cwire}
Cw_reset_top reset_top 0 {cwire}
Cw_reset_b reset_b 0 {cwire}
Cw_reset reset 0 {cwire}
.ends pfd
