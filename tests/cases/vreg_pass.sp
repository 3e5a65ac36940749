* two vdiv pass devices among others, for the shifted netlist
.subckt vreg vctrl gate vring vdiv vdd vss
Nreplica replica gate vdd vdd pmos_lvt l=40n nfin=2
Npass_vco0 vring gate vdd vdd pmos_lvt l=40n nfin=32
Npass_div0 vdiv gate vdd vdd pmos_lvt l=40n nfin=1 $ sized for the test
Rsense vdd gate 36k
Npass_div1 vdiv gate vdd vdd pmos_lvt l=40n nfin=1
Cdecouple_div vdiv vss {100f*cspread}
.ends vreg
