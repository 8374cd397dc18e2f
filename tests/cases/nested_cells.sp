* Nested cells for mismatch names
.subckt inv_cell in out vdd vss
Nmp out in vdd vdd pmos_lvt l=20n nfin=2 $ pull-up
NMN out in vss vss nmos_lvt l=20n nfin=1 ; pull-down
Cw_out out 0 {cwire}
.ends inv_cell

.SUBCKT Buffer_Cell in out vdd vss
Xfirst in mid vdd vss inv_cell
Xsecond mid out vdd vss
+ INV_CELL
Ntail mid vss vss vss nmos_lvt l=60n
+ nfin=1
R1 mid out {1k*rspread}
.ENDS

* Top level
Nfixture clk 0 0 0 nmos_lvt l=20n nfin=1
X1 a y vdd 0 buffer_cell
XB2 y z vdd 0 inv_cell
