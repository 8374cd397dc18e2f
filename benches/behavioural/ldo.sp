* Behavioural regulator

* vl follows its input with one pole at fldo; the input is ffx with ff_en high
* and vl0 with ff_en low, as in the transistor regulator. vl0 is held at 0.55 V.
.subckt ldo_behavioural ffx vl0 ff_en vl vss fldo=700e6 rout=0.01
Vl0 vl0 vss 0.55
Bin in vss V = v(ff_en,vss) > 0.35 ? v(ffx,vss) : v(vl0,vss)
Rpole in vl {rout}
Cpole vl vss {1/(6.283185307*fldo*rout)}
.ends ldo_behavioural
