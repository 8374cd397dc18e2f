* Output clock buffer

.subckt obuf ring oe out vdd vss

* Restore the ring swing to rail
* The devices that set the duty are split into parallel instances. Each instance carries its own
* threshold offset, as the fingers of one wide device would, so their offsets average out.
Ccouple ring rin {40f*cspread}
Rfeedback rin r1 {100k*rspread}
Nr1_pa r1 rin vdd vdd pmos_lvt l=20n nfin=2 $ quarter of the restorer, self-biased at its trip point
Nr1_na r1 rin vss vss nmos_lvt l=20n nfin=2 $ quarter of the restorer, self-biased at its trip point
Nr1_pb r1 rin vdd vdd pmos_lvt l=20n nfin=2 $ quarter of the restorer, self-biased at its trip point
Nr1_nb r1 rin vss vss nmos_lvt l=20n nfin=2 $ quarter of the restorer, self-biased at its trip point
Nr1_pc r1 rin vdd vdd pmos_lvt l=20n nfin=2 $ quarter of the restorer, self-biased at its trip point
Nr1_nc r1 rin vss vss nmos_lvt l=20n nfin=2 $ quarter of the restorer, self-biased at its trip point
Nr1_pd r1 rin vdd vdd pmos_lvt l=20n nfin=2 $ quarter of the restorer, self-biased at its trip point
Nr1_nd r1 rin vss vss nmos_lvt l=20n nfin=2 $ quarter of the restorer, self-biased at its trip point
Nr2_pa r2 r1 vdd vdd pmos_lvt l=20n nfin=6 $ half, restorer's ratio so its trip matches the bias
Nr2_na r2 r1 vss vss nmos_lvt l=20n nfin=6 $ half, restorer's ratio so its trip matches the bias
Nr2_pb r2 r1 vdd vdd pmos_lvt l=20n nfin=6 $ half, restorer's ratio so its trip matches the bias
Nr2_nb r2 r1 vss vss nmos_lvt l=20n nfin=6 $ half, restorer's ratio so its trip matches the bias

* Taper toward the tree, gated by oe
Nt3_p r3 r2 vdd vdd pmos_lvt l=20n nfin=44 $ taper of 3.7, slightly strong to match the NMOS edge
Nt3_n r3 r2 vss vss nmos_lvt l=20n nfin=40 $ taper of 3.3
Ng_pa gated r3 vdd vdd pmos_lvt l=20n nfin=170 $ taper of about 4
Ng_pb gated oe vdd vdd pmos_lvt l=20n nfin=170 $ holds gated high while oe is low
Ng_na gated r3 gn vss nmos_lvt l=20n nfin=300 $ two in series, so nearly double the pull-up
Ng_nb gn oe vss vss nmos_lvt l=20n nfin=300 $ two in series, so nearly double the pull-up
Nout_pa out gated vdd vdd pmos_lvt l=20n nfin=100 $ quarter of the 1 pF tree driver, 40 ps edges at 3.2 GHz
Nout_na out gated vss vss nmos_lvt l=20n nfin=83 $ quarter of the tree driver, 1.2:1 ratio centres the duty at ss
Nout_pb out gated vdd vdd pmos_lvt l=20n nfin=100 $ quarter of the 1 pF tree driver, 40 ps edges at 3.2 GHz
Nout_nb out gated vss vss nmos_lvt l=20n nfin=83 $ quarter of the tree driver, 1.2:1 ratio centres the duty at ss
Nout_pc out gated vdd vdd pmos_lvt l=20n nfin=100 $ quarter of the 1 pF tree driver, 40 ps edges at 3.2 GHz
Nout_nc out gated vss vss nmos_lvt l=20n nfin=83 $ quarter of the tree driver, 1.2:1 ratio centres the duty at ss
Nout_pd out gated vdd vdd pmos_lvt l=20n nfin=100 $ quarter of the 1 pF tree driver, 40 ps edges at 3.2 GHz
Nout_nd out gated vss vss nmos_lvt l=20n nfin=83 $ quarter of the tree driver, 1.2:1 ratio centres the duty at ss

Cw_ring ring 0 {cwire}
Cw_oe oe 0 {cwire}
Cw_out out 0 {cwire}
Cw_rin rin 0 {cwire}
Cw_r1 r1 0 {cwire}
Cw_r2 r2 0 {cwire}
Cw_r3 r3 0 {cwire}
Cw_gated gated 0 {cwire}
Cw_gn gn 0 {cwire}
.ends obuf
