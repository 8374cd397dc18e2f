* Behavioural ring oscillator and divider

* The ring's phase is kept as its deviation from fnom, in cycles, on a 1 F node,
* so the integrator never holds thousands of volts and keeps its precision.
* fbclk rises each time the divided phase passes an integer; ck is the ring
* clock itself and is built only when ckout = 1, because it forces 3.2 GHz steps.
.subckt vco_divider_behavioural vl vc ck fbclk vdd vss
+ fnom=3.2e9 f0=3.2e9 kvc=-2.9e9 kvl=0 vmid=0.325 vlnom=0.55 ndiv=32
+ iring=2m sharp=40 ckout=0 phase0=0

* phase deviation from fnom
Bdev 0 dev I = f0 + kvc*(v(vc)-vmid) + kvl*(v(vl)-vlnom) - fnom
Cdev dev 0 1
.ic v(dev)={phase0}

* divided clock
Bfb fbclk vss V = v(vdd,vss)/2*(1 + tanh(sharp*sin(6.283185307*((fnom*time + v(dev))/ndiv))))
Bck ck vss V = ckout*v(vdd,vss)/2*(1 + tanh(sharp*sin(6.283185307*(fnom*time + v(dev)))))

* ring current drawn from the regulator, scaled with frequency
Bload vl vss I = iring*(f0 + kvc*(v(vc)-vmid) + kvl*(v(vl)-vlnom))/f0
.ends vco_divider_behavioural
