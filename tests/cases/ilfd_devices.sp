* three devices inside ilfd, one outside, for the mismatch netlist
.subckt ilfd a b vdd vss
Nfirst a b vss vss nmos_lvt l=20n nfin=2
Rhold a b 1meg
Nsecond b a vdd vdd pmos_lvt l=40n nfin=4 $ sized for the test
Cw_a a vss {cwire}
Nthird a vdd vss vss nmos_lvt l=20n nfin=1
.ends ilfd

.subckt other a vss
Noutside a a vss vss nmos_lvt l=20n nfin=1
.ends other
