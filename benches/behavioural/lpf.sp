* Behavioural loop filter

* The passives of the transistor filter, with the vmid buffer and hold gate
* left out: the loop runs with hold low.
.subckt lpf_behavioural vc ffx vl0 vss
R1 vc nc1 {7.5k*rspread}
C1 nc1 vss {60p*cspread}
C2 vc vss {0.4p*cspread}
Chf vc ffx {0.8p*cspread}
Rhf ffx vl0 {10.4k*rspread}
.ends lpf_behavioural
