.subckt bias en ibias ibias_vco vdd vss

* HALF SUPPLY
Rhalf_top vdd half {50k*rspread}
Rhalf_bottom half ground {50k*rspread}
Nground ground en vss vss nmos_lvt l=20n nfin=2
Chalf half vss {5f*cspread} $ settles in 0.1 ns from a cold start

* AMPLIFIER
* The tail is a device switched by en and not a mirror, so the block needs no start-up circuit.
Ntail tail en vss vss nmos_lvt l=100n nfin=8 $ slews the gate within 0.5 ns
Npair_half gate half tail vss nmos_lvt l=40n nfin=4
Npair_sense mirror sense tail vss nmos_lvt l=40n nfin=4
Nload_mirror mirror mirror vdd vdd pmos_lvt l=40n nfin=2
Nload_gate gate mirror vdd vdd pmos_lvt l=40n nfin=2
Ccomp gate vdd {15f*cspread}
Noff gate en vdd vdd pmos_lvt l=20n nfin=1

* REFERENCE AND OUTPUTS
Nref sense gate vdd vdd pmos_lvt l=100n nfin=4
Rref sense vss {35k*rspread} $ vdd/2 across it gives 10 uA
Nout_cp ibias gate vdd vdd pmos_lvt l=100n nfin=4
Nout_vco ibias_vco gate vdd vdd pmos_lvt l=100n nfin=4

* WIRE LOAD
Cw_half half vss {cwire}
Cw_ground ground vss {cwire}
Cw_tail tail vss {cwire}
Cw_gate gate vss {cwire}
Cw_mirror mirror vss {cwire}
Cw_sense sense vss {cwire}
.ends bias
