* a regulator whose vdiv comes from three pass devices and a capacitor
.subckt vreg vctrl en ibias_vco vring vdiv vdd vss
Nreplica replica gate vdd vdd pmos_lvt l=40n nfin=2
Npass_vco0 vring gate vdd vdd pmos_lvt l=40n nfin=32
Npass_div0 vdiv gate vdd vdd pmos_lvt l=40n nfin=1 $ sized for the test
Rsense sense vss 36k
Npass_div1 vdiv gate vdd vdd pmos_lvt l=40n
+ nfin=1
Npass_div2 vdiv gate vdd vdd pmos_lvt l=40n nfin=1 delvtrand=0.012
Cdecouple_div vdiv vss {100f*cspread}
Cw_gate gate vss {cwire}
.ends vreg
.subckt ilfd inj vdiv i vdd vss
Nmain x y vdiv vdiv pmos_lvt l=40n nfin=2
.ends ilfd
