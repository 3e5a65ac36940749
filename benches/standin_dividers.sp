* BEHAVIOURAL DIVIDERS FOR SWAP RUNS
* Defined ahead of the transistor blocks, these take the place of ilfd and divm, since ngspice keeps the first
* definition of a subcircuit. Each samples its clock with an adc_bridge, divides with d_fdiv and drives its
* output through 200 ohm with 15 ps edges. q and qb copy i and ib; only the loop's path is modelled.
.subckt ilfd inj injb vdiv therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4
+ therm3 therm2 therm1 therm0 trim2 trim1 trim0 inj_en en i ib q qb vdd vss
Asample [inj] [clock] sampler
Adivide clock half halve
Ainvert half half_bar invert
Adrive [half half_bar] [i_drive ib_drive] driver
Ri i_drive i 200
Rib ib_drive ib 200
Rq i_drive q 200
Rqb ib_drive qb 200
.model sampler adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model halve d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model invert d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model driver dac_bridge(out_low=0 out_high={vdd} t_rise=15e-12 t_fall=15e-12)
.ends ilfd

.subckt divm ina inb sel m2 m1 m0 rst fb cnt_clk vdd vss
Asample [ina] [clock] sampler
Adivide clock divided ratio
Aquarter clock quarter quarter
Adrive [divided quarter] [fb_drive cnt_drive] driver
Rfb fb_drive fb 200
Rcnt cnt_drive cnt_clk 200
.model sampler adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model ratio d_fdiv(div_factor={divider_ratio} high_cycles={divider_ratio/2} i_count=0 rise_delay=1e-12
+ fall_delay=1e-12)
.model quarter d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model driver dac_bridge(out_low=0 out_high={vdd} t_rise=15e-12 t_fall=15e-12)
.ends divm
