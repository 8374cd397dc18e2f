* Fitted ring and divider for the settling run

* The loop bench fits every parameter at its corner from open-loop runs of the
* transistor regulator and ring with the loop's own mismatch seed. Frequency and
* supply current are expanded about the anchor point (vc0, vl0) of the last run.
.subckt ring_divider_fit vl vc fbclk vdd vss
+ fnom=3.2e9 ndiv=32 f0=3.2e9 vc0=0.325 vl0=0.55 kvc=-2.6e9 kvc2=0 kvl=3e9
+ i0=2m gvc=0 gvl=0 cgate=0.2p sharp=20

* divided phase, as its deviation from fnom / ndiv in cycles
* The integrator is scaled to a microfarad so that the simulator's 1 Gohm node
* shunt moves the frequency by well under 1 Hz.
Bdev 0 dev I = 1e-6*(f0 + kvc*(v(vc)-vc0) + kvc2*(v(vc)-vc0)*(v(vc)-vc0) + kvl*(v(vl)-vl0) - fnom)/ndiv
Cdev dev 0 1u

* divided clock, rising as the phase passes each whole cycle
* An ideal source edge stalled the time step at the phase detector, so a soft
* edge drives a real inverter pair through 100 ohm, as the reference does.
Bfb fbsrc vss V = v(vdd,vss)/2*(1 + tanh(sharp*sin(6.283185307*(fnom/ndiv*time + v(dev)))))
Rfb fbsrc fbin 100
Cfb_in fbin vss 2f
Cfb_mid fbmid vss 1f
Nfb_p1 fbmid fbin vdd vdd pmos_lvt l=20n nfin=4
Nfb_n1 fbmid fbin vss vss nmos_lvt l=20n nfin=4
Nfb_p2 fbclk fbmid vdd vdd pmos_lvt l=20n nfin=4
Nfb_n2 fbclk fbmid vss vss nmos_lvt l=20n nfin=4

* ring supply current and the tuning gate
Bload vl vss I = i0 + gvc*(v(vc)-vc0) + gvl*(v(vl)-vl0)
Cgate vc vl {cgate}
.ends ring_divider_fit
