.subckt pll ref therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4
+ therm3 therm2 therm1 therm0 trim2 trim1 trim0 icp3 icp2 icp1 icp0 m2 m1 m0 preset1 preset0
+ bias_en vco_en div_en cp_en pfd_en inj_en chk_en coh_clr sel div_rst
+ out fb lk coh1 coh0 cnt_clk vctrl vdd vss

* DETECTOR, PUMP AND FILTER
Xpfd ref fb pfd_en up upb dn dnb lk vdd vss pfd
Xcp up upb dn dnb icp3 icp2 icp1 icp0 cp_en preset1 preset0 ibias vctrl vdd vss cp
Xlpf vctrl vdd vss lpf

* BIAS AND REGULATOR
Xbias bias_en ibias ibias_vco vdd vss bias
Xvreg vctrl vco_en ibias_vco vring vdiv vdd vss vreg

* OSCILLATOR AND OUTPUT
Xvco vring therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4
+ therm3 therm2 therm1 therm0 vco_en op on vdd vss vco
Xoutbuf op on vco_en out vdd vss outbuf

* DIVIDERS
Xilfd op on vdiv therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4
+ therm3 therm2 therm1 therm0 trim2 trim1 trim0 inj_en div_en i ib q qb vdd vss ilfd
Xchkdiv op on i q chk_en coh_clr check check_bar coh1 coh0 vdd vss chkdiv
Xdivm i check sel m2 m1 m0 div_rst fb cnt_clk vdd vss divm

* WIRE LOAD
Cw_ref ref vss {cwire}
Cw_fb fb vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_lk lk vss {cwire}
Cw_vctrl vctrl vss {cwire}
Cw_ibias ibias vss {cwire}
Cw_ibias_vco ibias_vco vss {cwire}
Cw_vring vring vss {cwire}
Cw_vdiv vdiv vss {cwire}
Cw_op op vss {cwire}
Cw_on on vss {cwire}
Cw_out out vss {cwire}
Cw_i i vss {cwire}
Cw_ib ib vss {cwire}
Cw_q q vss {cwire}
Cw_qb qb vss {cwire}
Cw_check check vss {cwire}
Cw_check_bar check_bar vss {cwire}
Cw_coh1 coh1 vss {cwire}
Cw_coh0 coh0 vss {cwire}
Cw_cnt_clk cnt_clk vss {cwire}
.ends pll
