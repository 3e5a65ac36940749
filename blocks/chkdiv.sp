.subckt chkdiv in inb si sq chk_en coh_clr cp cn coh1 coh0 vdd vss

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
* The second stage is made fast and the output stage slow, so that a held-high sample dips as little as
* possible while the second stage discharges.
Nmp_s01_data s01_stack cp vdd vdd pmos_lvt l=20n nfin=1
Nmp_s01_clock s01 si s01_stack vdd pmos_lvt l=20n nfin=1
Nmn_s01_data s01 cp vss vss nmos_lvt l=20n nfin=1
Nmp_s02_clock s02 si vdd vdd pmos_lvt l=20n nfin=1
Nmn_s02_data s02 s01 s02_stack vss nmos_lvt l=20n nfin=4
Nmn_s02_clock s02_stack si vss vss nmos_lvt l=20n nfin=4
Nmp_s03_data sample0 s02 vdd vdd pmos_lvt l=20n nfin=2
Nmn_s03_clock sample0 si s03_stack vss nmos_lvt l=20n nfin=1
Nmn_s03_data s03_stack s02 vss vss nmos_lvt l=20n nfin=2

Nmp_s11_data s11_stack cp vdd vdd pmos_lvt l=20n nfin=1
Nmp_s11_clock s11 sq s11_stack vdd pmos_lvt l=20n nfin=1
Nmn_s11_data s11 cp vss vss nmos_lvt l=20n nfin=1
Nmp_s12_clock s12 sq vdd vdd pmos_lvt l=20n nfin=1
Nmn_s12_data s12 s11 s12_stack vss nmos_lvt l=20n nfin=4
Nmn_s12_clock s12_stack sq vss vss nmos_lvt l=20n nfin=4
Nmp_s13_data sample1 s12 vdd vdd pmos_lvt l=20n nfin=2
Nmn_s13_clock sample1 sq s13_stack vss nmos_lvt l=20n nfin=1
Nmn_s13_data s13_stack s12 vss vss nmos_lvt l=20n nfin=2

* CHANGE FLAGS
* Each flag is set once its sample has been seen both high and low since coh_clr fell. coh_clr clears both
* latches of a bit and holds every set path off; chk_en low holds the high latch clear.
* A high sample is taken from the second stage, which falls only for a high sample. A low sample is taken
* from the sample node only while the clock is low, after the node has settled: a held-high sample dips while
* the second stage discharges, and a set path open at that time would take the dip for a change.
Nset_supply set_supply coh_clr vdd vdd pmos_lvt l=20n nfin=4 $ feeds all four set paths

Nset_high0 seen_high0 s02 set_supply vdd pmos_lvt l=20n nfin=2
Nset_low0_data set_low0 sample0 set_supply vdd pmos_lvt l=20n nfin=2
Nset_low0_clock seen_low0 si set_low0 vdd pmos_lvt l=20n nfin=2 $ three in series still beat the keeper
Nclear_high0 seen_high0 coh_clr vss vss nmos_lvt l=20n nfin=1
Nclear_low0 seen_low0 coh_clr vss vss nmos_lvt l=20n nfin=1
Nstandby0 seen_high0_bar chk_en vdd vdd pmos_lvt l=20n nfin=2 $ the flag reads clear while off
Nmp_high0 seen_high0_bar seen_high0 vdd vdd pmos_lvt l=20n nfin=1
Nmn_high0 seen_high0_bar seen_high0 vss vss nmos_lvt l=20n nfin=1
Nmp_high0_keep seen_high0 seen_high0_bar vdd vdd pmos_lvt l=60n nfin=1 $ weak, so that sets and clears win
Nmn_high0_keep seen_high0 seen_high0_bar vss vss nmos_lvt l=60n nfin=1
Nmp_low0 seen_low0_bar seen_low0 vdd vdd pmos_lvt l=20n nfin=1
Nmn_low0 seen_low0_bar seen_low0 vss vss nmos_lvt l=20n nfin=1
Nmp_low0_keep seen_low0 seen_low0_bar vdd vdd pmos_lvt l=60n nfin=1
Nmn_low0_keep seen_low0 seen_low0_bar vss vss nmos_lvt l=60n nfin=1
Nmp_flag0_high flag0_stack seen_high0_bar vdd vdd pmos_lvt l=20n nfin=2
Nmp_flag0_low coh0 seen_low0_bar flag0_stack vdd pmos_lvt l=20n nfin=2
Nmn_flag0_high coh0 seen_high0_bar vss vss nmos_lvt l=20n nfin=1
Nmn_flag0_low coh0 seen_low0_bar vss vss nmos_lvt l=20n nfin=1

Nset_high1 seen_high1 s12 set_supply vdd pmos_lvt l=20n nfin=2
Nset_low1_data set_low1 sample1 set_supply vdd pmos_lvt l=20n nfin=2
Nset_low1_clock seen_low1 sq set_low1 vdd pmos_lvt l=20n nfin=2
Nclear_high1 seen_high1 coh_clr vss vss nmos_lvt l=20n nfin=1
Nclear_low1 seen_low1 coh_clr vss vss nmos_lvt l=20n nfin=1
Nstandby1 seen_high1_bar chk_en vdd vdd pmos_lvt l=20n nfin=2
Nmp_high1 seen_high1_bar seen_high1 vdd vdd pmos_lvt l=20n nfin=1
Nmn_high1 seen_high1_bar seen_high1 vss vss nmos_lvt l=20n nfin=1
Nmp_high1_keep seen_high1 seen_high1_bar vdd vdd pmos_lvt l=60n nfin=1
Nmn_high1_keep seen_high1 seen_high1_bar vss vss nmos_lvt l=60n nfin=1
Nmp_low1 seen_low1_bar seen_low1 vdd vdd pmos_lvt l=20n nfin=1
Nmn_low1 seen_low1_bar seen_low1 vss vss nmos_lvt l=20n nfin=1
Nmp_low1_keep seen_low1 seen_low1_bar vdd vdd pmos_lvt l=60n nfin=1
Nmn_low1_keep seen_low1 seen_low1_bar vss vss nmos_lvt l=60n nfin=1
Nmp_flag1_high flag1_stack seen_high1_bar vdd vdd pmos_lvt l=20n nfin=2
Nmp_flag1_low coh1 seen_low1_bar flag1_stack vdd pmos_lvt l=20n nfin=2
Nmn_flag1_high coh1 seen_high1_bar vss vss nmos_lvt l=20n nfin=1
Nmn_flag1_low coh1 seen_low1_bar vss vss nmos_lvt l=20n nfin=1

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
Cw_sample0 sample0 vss {cwire}
Cw_sample1 sample1 vss {cwire}
Cw_set_supply set_supply vss {cwire}
Cw_set_low0 set_low0 vss {cwire}
Cw_set_low1 set_low1 vss {cwire}
Cw_seen_high0 seen_high0 vss {cwire}
Cw_seen_high0_bar seen_high0_bar vss {cwire}
Cw_seen_low0 seen_low0 vss {cwire}
Cw_seen_low0_bar seen_low0_bar vss {cwire}
Cw_seen_high1 seen_high1 vss {cwire}
Cw_seen_high1_bar seen_high1_bar vss {cwire}
Cw_seen_low1 seen_low1 vss {cwire}
Cw_seen_low1_bar seen_low1_bar vss {cwire}
Cw_flag0_stack flag0_stack vss {cwire}
Cw_flag1_stack flag1_stack vss {cwire}
.ends chkdiv
