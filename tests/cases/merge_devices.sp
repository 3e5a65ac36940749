* parallel devices, parallel stacks and devices that stay apart
.subckt ilfd inj vdiv i vdd vss
Nmain_1 y x vdiv vdiv pmos_lvt l=40n nfin=1 $ first of the mains
Nmain_2 y x vdiv vdiv pmos_lvt l=40n nfin=3
Nlong y x vdiv vdiv pmos_lvt l=80n nfin=2
Nswapped x y vdiv vdiv pmos_lvt l=40n nfin=2
Ntail_1 tail inj vss vss nmos_lvt l=20n nfin=2
Ntail_2 tail inj vss vss nmos_lvt
+ l=20n nfin=2
Cy y vss 1f
.ends ilfd
.subckt vreg vdiv vdd vss
Npass_div0_top pass_leg0 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div0_bottom vdiv gate pass_leg0 vdd pmos_lvt l=40n nfin=1
Npass_div1_top pass_leg1 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div1_bottom vdiv gate pass_leg1 vdd pmos_lvt l=40n nfin=1
Npass_div2_top pass_leg2 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div2_bottom vdiv gate pass_leg2 vdd pmos_lvt l=40n nfin=1
Cleg pass_leg2 vss 1f
Npass_div3_top pass_leg3 gate vdd vdd pmos_lvt l=40n nfin=2
Npass_div3_bottom vdiv gate pass_leg3 vdd pmos_lvt l=40n nfin=1
Ngate gate gate vss vss nmos_lvt l=40n nfin=2
.ends vreg
Nloose a b c d nmos_lvt l=20n nfin=1
Nloose_2 a b c d nmos_lvt l=20n nfin=1
