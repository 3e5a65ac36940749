.subckt chkdiv in inb si sq chk_en cp cn coh1 coh0 vdd vss

* CLOCK GATE
* The clock rests low while chk_en is low, which leaves every node below static.
Nmp_gate_in clock_bar in vdd vdd pmos_lvt l=20n nfin=2 $ weak, since in rises only to vring
Nmp_gate_en clock_bar chk_en vdd vdd pmos_lvt l=20n nfin=1
Nmn_gate_in clock_bar in gate_stack vss nmos_lvt l=20n nfin=4
Nmn_gate_en gate_stack chk_en vss vss nmos_lvt l=20n nfin=4
Nmp_clock clock clock_bar vdd vdd pmos_lvt l=20n nfin=4
Nmn_clock clock clock_bar vss vss nmos_lvt l=20n nfin=3

* DUMMY GATE ON INB
Nmn_dummy vss inb vss vss nmos_lvt l=20n nfin=6 $ the gate area that in sees

* DIVIDE BY 2
Nmp_div1_data div1_stack divided vdd vdd pmos_lvt l=20n nfin=2
Nmp_div1_clock div1 clock div1_stack vdd pmos_lvt l=20n nfin=2
Nmn_div1_data div1 divided vss vss nmos_lvt l=20n nfin=2
Nmp_div2_clock div2 clock vdd vdd pmos_lvt l=20n nfin=2
Nmn_div2_data div2 div1 div2_stack vss nmos_lvt l=20n nfin=3
Nmn_div2_clock div2_stack clock vss vss nmos_lvt l=20n nfin=3
Nmp_div3_data divided div2 vdd vdd pmos_lvt l=20n nfin=2
Nmn_div3_clock divided clock div3_stack vss nmos_lvt l=20n nfin=3
Nmn_div3_data div3_stack div2 vss vss nmos_lvt l=20n nfin=3
Nmp_hold divided chk_en vdd vdd pmos_lvt l=20n nfin=1 $ holds the divided node high while off

* OUTPUTS
Nmp_cn cn divided vdd vdd pmos_lvt l=20n nfin=3
Nmn_cn cn divided vss vss nmos_lvt l=20n nfin=3
Nmp_cp cp cn vdd vdd pmos_lvt l=20n nfin=3
Nmn_cp cp cn vss vss nmos_lvt l=20n nfin=3

* SAMPLERS
* cp rests high while off, so neither sampler moves a node when si and sq keep running.
* The second stage is made fast and the output stage slow, so that a held-high output dips well above
* the logic's threshold while the second stage discharges.
Nmp_s01_data s01_stack cp vdd vdd pmos_lvt l=20n nfin=1
Nmp_s01_clock s01 si s01_stack vdd pmos_lvt l=20n nfin=1
Nmn_s01_data s01 cp vss vss nmos_lvt l=20n nfin=1
Nmp_s02_clock s02 si vdd vdd pmos_lvt l=20n nfin=1
Nmn_s02_data s02 s01 s02_stack vss nmos_lvt l=20n nfin=4
Nmn_s02_clock s02_stack si vss vss nmos_lvt l=20n nfin=4
Nmp_s03_data coh0 s02 vdd vdd pmos_lvt l=20n nfin=2
Nmn_s03_clock coh0 si s03_stack vss nmos_lvt l=20n nfin=1
Nmn_s03_data s03_stack s02 vss vss nmos_lvt l=20n nfin=2

Nmp_s11_data s11_stack cp vdd vdd pmos_lvt l=20n nfin=1
Nmp_s11_clock s11 sq s11_stack vdd pmos_lvt l=20n nfin=1
Nmn_s11_data s11 cp vss vss nmos_lvt l=20n nfin=1
Nmp_s12_clock s12 sq vdd vdd pmos_lvt l=20n nfin=1
Nmn_s12_data s12 s11 s12_stack vss nmos_lvt l=20n nfin=4
Nmn_s12_clock s12_stack sq vss vss nmos_lvt l=20n nfin=4
Nmp_s13_data coh1 s12 vdd vdd pmos_lvt l=20n nfin=2
Nmn_s13_clock coh1 sq s13_stack vss nmos_lvt l=20n nfin=1
Nmn_s13_data s13_stack s12 vss vss nmos_lvt l=20n nfin=2

* WIRE LOAD
Cw_clock_bar clock_bar vss {cwire}
Cw_gate_stack gate_stack vss {cwire}
Cw_clock clock vss {cwire}
Cw_div1_stack div1_stack vss {cwire}
Cw_div1 div1 vss {cwire}
Cw_div2 div2 vss {cwire}
Cw_div2_stack div2_stack vss {cwire}
Cw_divided divided vss {cwire}
Cw_div3_stack div3_stack vss {cwire}
Cw_s01_stack s01_stack vss {cwire}
Cw_s01 s01 vss {cwire}
Cw_s02 s02 vss {cwire}
Cw_s02_stack s02_stack vss {cwire}
Cw_s03_stack s03_stack vss {cwire}
Cw_s11_stack s11_stack vss {cwire}
Cw_s11 s11 vss {cwire}
Cw_s12 s12 vss {cwire}
Cw_s12_stack s12_stack vss {cwire}
Cw_s13_stack s13_stack vss {cwire}
.ends chkdiv
