* One nmos_lvt inside a subcircuit
.subckt probe_cell d g s
Nprobe d g s s nmos_lvt l=20n nfin=2 $ two fins, as in the kit check
.ends probe_cell

Vdrain d 0 0.7
Vgate g 0 0.35
Xdut d g 0 probe_cell
