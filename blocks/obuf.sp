* Output clock buffer

.subckt obuf ring oe out vdd vss

* Restore the ring swing to rail
* The devices that set the duty are split into parallel instances. Each instance carries its own
* threshold offset, as the fingers of one wide device would, so their offsets average out. The
* self-bias holds rin's mean at r1's mean rather than at r1's trip point, so part of r1's trip
* offset stays in the duty, and r1 has the most instances.
Ccouple ring rin {40f*cspread}
Rfeedback rin r1 {30k*rspread} $ rin settles with a time constant of about 0.8 ns, and the high-pass stays far below 1.6 GHz
Nr1_p0 r1 rin vdd vdd pmos_lvt l=20n nfin=1 $ sixteen single fins, so each type's offset falls to 5 mV
Nr1_p1 r1 rin vdd vdd pmos_lvt l=20n nfin=1 $ unit
Nr1_p2 r1 rin vdd vdd pmos_lvt l=20n nfin=1 $ unit
Nr1_p3 r1 rin vdd vdd pmos_lvt l=20n nfin=1 $ unit
Nr1_p4 r1 rin vdd vdd pmos_lvt l=20n nfin=1 $ unit
Nr1_p5 r1 rin vdd vdd pmos_lvt l=20n nfin=1 $ unit
Nr1_p6 r1 rin vdd vdd pmos_lvt l=20n nfin=1 $ unit
Nr1_p7 r1 rin vdd vdd pmos_lvt l=20n nfin=1 $ unit
Nr1_p8 r1 rin vdd vdd pmos_lvt l=20n nfin=1 $ unit
Nr1_p9 r1 rin vdd vdd pmos_lvt l=20n nfin=1 $ unit
Nr1_p10 r1 rin vdd vdd pmos_lvt l=20n nfin=1 $ unit
Nr1_p11 r1 rin vdd vdd pmos_lvt l=20n nfin=1 $ unit
Nr1_p12 r1 rin vdd vdd pmos_lvt l=20n nfin=1 $ unit
Nr1_p13 r1 rin vdd vdd pmos_lvt l=20n nfin=1 $ unit
Nr1_p14 r1 rin vdd vdd pmos_lvt l=20n nfin=1 $ unit
Nr1_p15 r1 rin vdd vdd pmos_lvt l=20n nfin=1 $ unit
Nr1_n0 r1 rin vss vss nmos_lvt l=20n nfin=1 $ sixteen single fins, as the PMOS
Nr1_n1 r1 rin vss vss nmos_lvt l=20n nfin=1 $ unit
Nr1_n2 r1 rin vss vss nmos_lvt l=20n nfin=1 $ unit
Nr1_n3 r1 rin vss vss nmos_lvt l=20n nfin=1 $ unit
Nr1_n4 r1 rin vss vss nmos_lvt l=20n nfin=1 $ unit
Nr1_n5 r1 rin vss vss nmos_lvt l=20n nfin=1 $ unit
Nr1_n6 r1 rin vss vss nmos_lvt l=20n nfin=1 $ unit
Nr1_n7 r1 rin vss vss nmos_lvt l=20n nfin=1 $ unit
Nr1_n8 r1 rin vss vss nmos_lvt l=20n nfin=1 $ unit
Nr1_n9 r1 rin vss vss nmos_lvt l=20n nfin=1 $ unit
Nr1_n10 r1 rin vss vss nmos_lvt l=20n nfin=1 $ unit
Nr1_n11 r1 rin vss vss nmos_lvt l=20n nfin=1 $ unit
Nr1_n12 r1 rin vss vss nmos_lvt l=20n nfin=1 $ unit
Nr1_n13 r1 rin vss vss nmos_lvt l=20n nfin=1 $ unit
Nr1_n14 r1 rin vss vss nmos_lvt l=20n nfin=1 $ unit
Nr1_n15 r1 rin vss vss nmos_lvt l=20n nfin=1 $ unit
Nr2_p0 r2 r1 vdd vdd pmos_lvt l=20n nfin=2 $ eighth, restorer's ratio so its trip matches r1's mean
Nr2_p1 r2 r1 vdd vdd pmos_lvt l=20n nfin=2 $ unit
Nr2_p2 r2 r1 vdd vdd pmos_lvt l=20n nfin=2 $ unit
Nr2_p3 r2 r1 vdd vdd pmos_lvt l=20n nfin=2 $ unit
Nr2_p4 r2 r1 vdd vdd pmos_lvt l=20n nfin=2 $ unit
Nr2_p5 r2 r1 vdd vdd pmos_lvt l=20n nfin=2 $ unit
Nr2_p6 r2 r1 vdd vdd pmos_lvt l=20n nfin=2 $ unit
Nr2_p7 r2 r1 vdd vdd pmos_lvt l=20n nfin=2 $ unit
Nr2_n0 r2 r1 vss vss nmos_lvt l=20n nfin=2 $ eighth, restorer's ratio so its trip matches r1's mean
Nr2_n1 r2 r1 vss vss nmos_lvt l=20n nfin=2 $ unit
Nr2_n2 r2 r1 vss vss nmos_lvt l=20n nfin=2 $ unit
Nr2_n3 r2 r1 vss vss nmos_lvt l=20n nfin=2 $ unit
Nr2_n4 r2 r1 vss vss nmos_lvt l=20n nfin=2 $ unit
Nr2_n5 r2 r1 vss vss nmos_lvt l=20n nfin=2 $ unit
Nr2_n6 r2 r1 vss vss nmos_lvt l=20n nfin=2 $ unit
Nr2_n7 r2 r1 vss vss nmos_lvt l=20n nfin=2 $ unit

* Taper toward the tree, gated by oe
* The taper drives the tree hard enough that clkout reaches both rails at 0.665 V, and its fast
* edges shrink the time that a threshold offset moves each edge by.
Nt3_p0 r3 r2 vdd vdd pmos_lvt l=20n nfin=10 $ eighth of a taper of 6.7, slightly strong to match the NMOS edge
Nt3_p1 r3 r2 vdd vdd pmos_lvt l=20n nfin=10 $ unit
Nt3_p2 r3 r2 vdd vdd pmos_lvt l=20n nfin=10 $ unit
Nt3_p3 r3 r2 vdd vdd pmos_lvt l=20n nfin=10 $ unit
Nt3_p4 r3 r2 vdd vdd pmos_lvt l=20n nfin=10 $ unit
Nt3_p5 r3 r2 vdd vdd pmos_lvt l=20n nfin=10 $ unit
Nt3_p6 r3 r2 vdd vdd pmos_lvt l=20n nfin=10 $ unit
Nt3_p7 r3 r2 vdd vdd pmos_lvt l=20n nfin=10 $ unit
Nt3_n0 r3 r2 vss vss nmos_lvt l=20n nfin=9 $ eighth of a taper of 6
Nt3_n1 r3 r2 vss vss nmos_lvt l=20n nfin=9 $ unit
Nt3_n2 r3 r2 vss vss nmos_lvt l=20n nfin=9 $ unit
Nt3_n3 r3 r2 vss vss nmos_lvt l=20n nfin=9 $ unit
Nt3_n4 r3 r2 vss vss nmos_lvt l=20n nfin=9 $ unit
Nt3_n5 r3 r2 vss vss nmos_lvt l=20n nfin=9 $ unit
Nt3_n6 r3 r2 vss vss nmos_lvt l=20n nfin=9 $ unit
Nt3_n7 r3 r2 vss vss nmos_lvt l=20n nfin=9 $ unit
Ng_pa0 gated r3 vdd vdd pmos_lvt l=20n nfin=42 $ eighth of a taper of about 4
Ng_pa1 gated r3 vdd vdd pmos_lvt l=20n nfin=42 $ unit
Ng_pa2 gated r3 vdd vdd pmos_lvt l=20n nfin=42 $ unit
Ng_pa3 gated r3 vdd vdd pmos_lvt l=20n nfin=42 $ unit
Ng_pa4 gated r3 vdd vdd pmos_lvt l=20n nfin=42 $ unit
Ng_pa5 gated r3 vdd vdd pmos_lvt l=20n nfin=42 $ unit
Ng_pa6 gated r3 vdd vdd pmos_lvt l=20n nfin=42 $ unit
Ng_pa7 gated r3 vdd vdd pmos_lvt l=20n nfin=42 $ unit
Ng_pb gated oe vdd vdd pmos_lvt l=20n nfin=170 $ holds gated high while oe is low, off otherwise
Ng_na0 gated r3 gn vss nmos_lvt l=20n nfin=75 $ eighth, two in series, so nearly double the pull-up
Ng_na1 gated r3 gn vss nmos_lvt l=20n nfin=75 $ unit
Ng_na2 gated r3 gn vss nmos_lvt l=20n nfin=75 $ unit
Ng_na3 gated r3 gn vss nmos_lvt l=20n nfin=75 $ unit
Ng_na4 gated r3 gn vss nmos_lvt l=20n nfin=75 $ unit
Ng_na5 gated r3 gn vss nmos_lvt l=20n nfin=75 $ unit
Ng_na6 gated r3 gn vss nmos_lvt l=20n nfin=75 $ unit
Ng_na7 gated r3 gn vss nmos_lvt l=20n nfin=75 $ unit
Ng_nb0 gn oe vss vss nmos_lvt l=20n nfin=75 $ eighth of the oe switch, which carries every falling edge
Ng_nb1 gn oe vss vss nmos_lvt l=20n nfin=75 $ unit
Ng_nb2 gn oe vss vss nmos_lvt l=20n nfin=75 $ unit
Ng_nb3 gn oe vss vss nmos_lvt l=20n nfin=75 $ unit
Ng_nb4 gn oe vss vss nmos_lvt l=20n nfin=75 $ unit
Ng_nb5 gn oe vss vss nmos_lvt l=20n nfin=75 $ unit
Ng_nb6 gn oe vss vss nmos_lvt l=20n nfin=75 $ unit
Ng_nb7 gn oe vss vss nmos_lvt l=20n nfin=75 $ unit
Nout_p0 out gated vdd vdd pmos_lvt l=20n nfin=115 $ eighth of the 1 pF tree driver, 1.4:1 ratio centres the duty at every corner
Nout_p1 out gated vdd vdd pmos_lvt l=20n nfin=115 $ unit
Nout_p2 out gated vdd vdd pmos_lvt l=20n nfin=115 $ unit
Nout_p3 out gated vdd vdd pmos_lvt l=20n nfin=115 $ unit
Nout_p4 out gated vdd vdd pmos_lvt l=20n nfin=115 $ unit
Nout_p5 out gated vdd vdd pmos_lvt l=20n nfin=115 $ unit
Nout_p6 out gated vdd vdd pmos_lvt l=20n nfin=115 $ unit
Nout_p7 out gated vdd vdd pmos_lvt l=20n nfin=115 $ unit
Nout_n0 out gated vss vss nmos_lvt l=20n nfin=83 $ eighth of the tree driver
Nout_n1 out gated vss vss nmos_lvt l=20n nfin=83 $ unit
Nout_n2 out gated vss vss nmos_lvt l=20n nfin=83 $ unit
Nout_n3 out gated vss vss nmos_lvt l=20n nfin=83 $ unit
Nout_n4 out gated vss vss nmos_lvt l=20n nfin=83 $ unit
Nout_n5 out gated vss vss nmos_lvt l=20n nfin=83 $ unit
Nout_n6 out gated vss vss nmos_lvt l=20n nfin=83 $ unit
Nout_n7 out gated vss vss nmos_lvt l=20n nfin=83 $ unit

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
