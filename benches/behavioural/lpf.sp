* Behavioural loop filter

* The passives of the transistor filter, with the vmid buffer and hold gate
* left out: the loop runs with hold low.
.subckt lpf_behavioural vc ffx vl0 vss
R1 vc nc1 {7.5k*rspread}
C1 nc1 vss {54p*cspread}
C2 vc vss {0.4p*cspread}
Chf vc ffx {1.2p*cspread}
Rhf ffx vl0 {9.1k*rspread}
.ends lpf_behavioural
