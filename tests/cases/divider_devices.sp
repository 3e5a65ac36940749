.subckt vreg vctrl vring vdiv vdd vss
Nreplica replica gate vdd vdd pmos_lvt l=40n nfin=2
Npass_vco0 vring gate vdd vdd pmos_lvt l=40n nfin=32
Npass_div0 vdiv gate vdd vdd pmos_lvt l=40n nfin=1 $ one of two
Npass_div1 vdiv gate vdd vdd pmos_lvt l=40n nfin=1
Rsense sense vss 36k
.ends vreg
.subckt ilfd inj vdiv i vdd vss
+ en
Nmain x y vdiv vdiv pmos_lvt l=40n nfin=2
Ntail tail inj vss vss nmos_lvt l=20n nfin=12 $ sized for the test
Ctrim x vss 1f
.ends ilfd
.subckt vco vring op vdd vss
Nring op op vring vss nmos_lvt l=40n nfin=2
.ends vco
