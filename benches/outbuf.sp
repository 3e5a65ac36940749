outbuf into the clock spine at 8 GHz
.include header.spice
.include ../blocks/outbuf.sp

Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}
Ven en_source 0 pwl(0 {vdd} 3n {vdd} 3.02n 0)
Ren en_source en {1k*rspread}

* VCO OUTPUT STAND-IN
* Two kit inverters of nfin=3 in antiphase, like the VCO's last stage.
Vclk clk 0 pulse(0 {vdd} 0 15p 15p 47.5p 125p)
Vclkb clkb 0 pulse({vdd} 0 0 15p 15p 47.5p 125p)
Nmp_op op clk vdd vdd pmos_lvt l=20n nfin=3
Nmn_op op clk 0 0 nmos_lvt l=20n nfin=3
Nmp_on on clkb vdd vdd pmos_lvt l=20n nfin=3
Nmn_on on clkb 0 0 nmos_lvt l=20n nfin=3
Cw_op op 0 {cwire}
Cw_on on 0 {cwire}

Xdut op on en out vdd_dut 0 outbuf
Cw_en en 0 {cwire}

* CLOCK SPINE
Cspine out 0 {60f*cspread}

.control
tran 0.5p 3.6n 0 0.5p
meas tran supply_low avg v(vdd_dut) from=0 to=0.1n
let lo = 0.2*supply_low
let hi = 0.8*supply_low
meas tran rise_time trig v(out) val=lo rise=10 targ v(out) val=hi rise=10
meas tran fall_time trig v(out) val=hi fall=10 targ v(out) val=lo fall=10
meas tran supply avg i(vdut) from=1n to=2.5n
meas tran supply_voltage avg v(vdd_dut) from=1n to=2.5n
meas tran off_max max v(out) from=3.3n to=3.6n
meas tran off_min min v(out) from=3.3n to=3.6n
let rise = rise_time*1e12
let fall = fall_time*1e12
let power = -supply*supply_voltage*1e6
let off_swing = (off_max - off_min)*1e3
echo "rise_ps = $&rise"
echo "fall_ps = $&fall"
echo "power_uw = $&power"
echo "off_swing_mv = $&off_swing"
.endc
.end
