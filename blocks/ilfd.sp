.subckt ilfd inj injb vdiv therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5
+ therm4 therm3 therm2 therm1 therm0 trim2 trim1 trim0 inj_en en i ib q qb vdd vss

* RING
* Two inverting stages, the second wired across, each held in antiphase by a latch as strong as itself.
* The nmos sources of a stage meet at its own tail, and the two tails take inj and injb.
* Each main device is six 2-fin instances and each latch device two 4-fin instances. A 20 mV offset of one
* main device moves the frequency by about 2%, and the mean offset of n instances falls as 1/sqrt(n).
* The latch's strength against the mains sets much of the divider's drift against the VCO with temperature,
* and 4-fin latch devices drift less than 6-fin ones.
Nmain1_pp_1 y x vdiv vdiv pmos_lvt l=40n nfin=2
Nmain1_pp_2 y x vdiv vdiv pmos_lvt l=40n nfin=2
Nmain1_pp_3 y x vdiv vdiv pmos_lvt l=40n nfin=2
Nmain1_pp_4 y x vdiv vdiv pmos_lvt l=40n nfin=2
Nmain1_pp_5 y x vdiv vdiv pmos_lvt l=40n nfin=2
Nmain1_pp_6 y x vdiv vdiv pmos_lvt l=40n nfin=2
Nmain1_pn_1 y x tail1 vss nmos_lvt l=40n nfin=2
Nmain1_pn_2 y x tail1 vss nmos_lvt l=40n nfin=2
Nmain1_pn_3 y x tail1 vss nmos_lvt l=40n nfin=2
Nmain1_pn_4 y x tail1 vss nmos_lvt l=40n nfin=2
Nmain1_pn_5 y x tail1 vss nmos_lvt l=40n nfin=2
Nmain1_pn_6 y x tail1 vss nmos_lvt l=40n nfin=2
Nmain1_mp_1 yb xb vdiv vdiv pmos_lvt l=40n nfin=2
Nmain1_mp_2 yb xb vdiv vdiv pmos_lvt l=40n nfin=2
Nmain1_mp_3 yb xb vdiv vdiv pmos_lvt l=40n nfin=2
Nmain1_mp_4 yb xb vdiv vdiv pmos_lvt l=40n nfin=2
Nmain1_mp_5 yb xb vdiv vdiv pmos_lvt l=40n nfin=2
Nmain1_mp_6 yb xb vdiv vdiv pmos_lvt l=40n nfin=2
Nmain1_mn_1 yb xb tail1 vss nmos_lvt l=40n nfin=2
Nmain1_mn_2 yb xb tail1 vss nmos_lvt l=40n nfin=2
Nmain1_mn_3 yb xb tail1 vss nmos_lvt l=40n nfin=2
Nmain1_mn_4 yb xb tail1 vss nmos_lvt l=40n nfin=2
Nmain1_mn_5 yb xb tail1 vss nmos_lvt l=40n nfin=2
Nmain1_mn_6 yb xb tail1 vss nmos_lvt l=40n nfin=2
Nlatch1_pp_1 y yb vdiv vdiv pmos_lvt l=40n nfin=4
Nlatch1_pp_2 y yb vdiv vdiv pmos_lvt l=40n nfin=4
Nlatch1_pn_1 y yb tail1 vss nmos_lvt l=40n nfin=4
Nlatch1_pn_2 y yb tail1 vss nmos_lvt l=40n nfin=4
Nlatch1_mp_1 yb y vdiv vdiv pmos_lvt l=40n nfin=4
Nlatch1_mp_2 yb y vdiv vdiv pmos_lvt l=40n nfin=4
Nlatch1_mn_1 yb y tail1 vss nmos_lvt l=40n nfin=4
Nlatch1_mn_2 yb y tail1 vss nmos_lvt l=40n nfin=4

Nmain2_pp_1 xb y vdiv vdiv pmos_lvt l=40n nfin=2
Nmain2_pp_2 xb y vdiv vdiv pmos_lvt l=40n nfin=2
Nmain2_pp_3 xb y vdiv vdiv pmos_lvt l=40n nfin=2
Nmain2_pp_4 xb y vdiv vdiv pmos_lvt l=40n nfin=2
Nmain2_pp_5 xb y vdiv vdiv pmos_lvt l=40n nfin=2
Nmain2_pp_6 xb y vdiv vdiv pmos_lvt l=40n nfin=2
Nmain2_pn_1 xb y tail2 vss nmos_lvt l=40n nfin=2
Nmain2_pn_2 xb y tail2 vss nmos_lvt l=40n nfin=2
Nmain2_pn_3 xb y tail2 vss nmos_lvt l=40n nfin=2
Nmain2_pn_4 xb y tail2 vss nmos_lvt l=40n nfin=2
Nmain2_pn_5 xb y tail2 vss nmos_lvt l=40n nfin=2
Nmain2_pn_6 xb y tail2 vss nmos_lvt l=40n nfin=2
Nmain2_mp_1 x yb vdiv vdiv pmos_lvt l=40n nfin=2
Nmain2_mp_2 x yb vdiv vdiv pmos_lvt l=40n nfin=2
Nmain2_mp_3 x yb vdiv vdiv pmos_lvt l=40n nfin=2
Nmain2_mp_4 x yb vdiv vdiv pmos_lvt l=40n nfin=2
Nmain2_mp_5 x yb vdiv vdiv pmos_lvt l=40n nfin=2
Nmain2_mp_6 x yb vdiv vdiv pmos_lvt l=40n nfin=2
Nmain2_mn_1 x yb tail2 vss nmos_lvt l=40n nfin=2
Nmain2_mn_2 x yb tail2 vss nmos_lvt l=40n nfin=2
Nmain2_mn_3 x yb tail2 vss nmos_lvt l=40n nfin=2
Nmain2_mn_4 x yb tail2 vss nmos_lvt l=40n nfin=2
Nmain2_mn_5 x yb tail2 vss nmos_lvt l=40n nfin=2
Nmain2_mn_6 x yb tail2 vss nmos_lvt l=40n nfin=2
Nlatch2_pp_1 xb x vdiv vdiv pmos_lvt l=40n nfin=4
Nlatch2_pp_2 xb x vdiv vdiv pmos_lvt l=40n nfin=4
Nlatch2_pn_1 xb x tail2 vss nmos_lvt l=40n nfin=4
Nlatch2_pn_2 xb x tail2 vss nmos_lvt l=40n nfin=4
Nlatch2_mp_1 x xb vdiv vdiv pmos_lvt l=40n nfin=4
Nlatch2_mp_2 x xb vdiv vdiv pmos_lvt l=40n nfin=4
Nlatch2_mn_1 x xb tail2 vss nmos_lvt l=40n nfin=4
Nlatch2_mn_2 x xb tail2 vss nmos_lvt l=40n nfin=4

* INJECTION ENTRY
* Each injection gate is a NOR of the opposite VCO output and inj_off, so with inj_en low the gate sits at
* vss and no VCO edge reaches the tails. Each VCO output drives 9 fins of gate, less than a 12-fin
* injection device would load it with.
Ngate1_off_p gate1_stack inj_off vdd vdd pmos_lvt l=20n nfin=6
Ngate1_p gate1 injb gate1_stack vdd pmos_lvt l=20n nfin=6 $ stacked pair, twice the nmos
Ngate1_n gate1 injb vss vss nmos_lvt l=20n nfin=3
Ngate1_off_n gate1 inj_off vss vss nmos_lvt l=20n nfin=1

Ngate2_off_p gate2_stack inj_off vdd vdd pmos_lvt l=20n nfin=6
Ngate2_p gate2 inj gate2_stack vdd pmos_lvt l=20n nfin=6
Ngate2_n gate2 inj vss vss nmos_lvt l=20n nfin=3
Ngate2_off_n gate2 inj_off vss vss nmos_lvt l=20n nfin=1

Ninj_off_p inj_off inj_en vdd vdd pmos_lvt l=20n nfin=1
Ninj_off_n inj_off inj_en vss vss nmos_lvt l=20n nfin=1

* TAILS
* With injection on, each tail conducts mainly through its injection device, so the stage delay follows
* the injected signal. With injection off, a device gated by inj_off takes its place, so the free-running
* frequency stays near the centre of the locking range. A steady device carries part of the tail current
* in both cases and sets the locking range.
* The steady device is gated by vdiv, not en. The injection devices see the full supply on their gates,
* so a steady device gated by en kept its share against them at every corner, and the locking range came
* out widest at ss, where the trim step is smallest. vdiv sits highest at ss and lowest at ff, which evens
* the range over the corners.
* The steady device is 3 fins, for a half range of about 11 to 18% at tt, ss and ff, so that three or more
* codes lock wherever the centre falls.
Ninject1 tail1 gate1 foot vss nmos_lvt l=20n nfin=12
Nreplace1 tail1 inj_off foot vss nmos_lvt l=20n nfin=3 $ takes the injection device's place with injection off
Nsteady1 tail1 vdiv foot vss nmos_lvt l=20n nfin=3

Ninject2 tail2 gate2 foot vss nmos_lvt l=20n nfin=12
Nreplace2 tail2 inj_off foot vss nmos_lvt l=20n nfin=3
Nsteady2 tail2 vdiv foot vss nmos_lvt l=20n nfin=3

Nenable foot en vss vss nmos_lvt l=20n nfin=32 $ cuts every tail path in standby

* TRIM
* Binary pmos capacitors on the four ring nodes, gated by the node, with source and drain on the complement
* of their bit. With the bit low the channel is inverted over most of the swing; with it high the channel is
* off. The trim is device capacitance, so it moves with the ring's own load over the corners, where ideal
* capacitors scaled by cspread made the divider 9% slow at ss and 9% fast at ff against the VCO.
* Steps of 4 to 6.5% put about 35% between codes 0 and 7: the offset's spread over process, supply and
* temperature with three sigma of mismatch each side. The step is largest at ff in the low bands.
Ntrim_bar2_p trim_bar2 trim2 vdd vdd pmos_lvt l=20n nfin=1
Ntrim_bar2_n trim_bar2 trim2 vss vss nmos_lvt l=20n nfin=1
Ntrim_bar1_p trim_bar1 trim1 vdd vdd pmos_lvt l=20n nfin=1
Ntrim_bar1_n trim_bar1 trim1 vss vss nmos_lvt l=20n nfin=1
Ntrim_bar0_p trim_bar0 trim0 vdd vdd pmos_lvt l=20n nfin=1
Ntrim_bar0_n trim_bar0 trim0 vss vss nmos_lvt l=20n nfin=1
Ntrim1_2p trim_bar2 y trim_bar2 vdd pmos_lvt l=40n nfin=40 $ 10, 20 and 40 fins
Ntrim1_2m trim_bar2 yb trim_bar2 vdd pmos_lvt l=40n nfin=40
Ntrim2_2p trim_bar2 x trim_bar2 vdd pmos_lvt l=40n nfin=40
Ntrim2_2m trim_bar2 xb trim_bar2 vdd pmos_lvt l=40n nfin=40
Ntrim1_1p trim_bar1 y trim_bar1 vdd pmos_lvt l=40n nfin=20
Ntrim1_1m trim_bar1 yb trim_bar1 vdd pmos_lvt l=40n nfin=20
Ntrim2_1p trim_bar1 x trim_bar1 vdd pmos_lvt l=40n nfin=20
Ntrim2_1m trim_bar1 xb trim_bar1 vdd pmos_lvt l=40n nfin=20
Ntrim1_0p trim_bar0 y trim_bar0 vdd pmos_lvt l=40n nfin=10
Ntrim1_0m trim_bar0 yb trim_bar0 vdd pmos_lvt l=40n nfin=10
Ntrim2_0p trim_bar0 x trim_bar0 vdd pmos_lvt l=40n nfin=10
Ntrim2_0m trim_bar0 xb trim_bar0 vdd pmos_lvt l=40n nfin=10

* BAND CAPACITORS
* Each bit is a capacitor, a switch and a capacitor across the two outputs of a stage. With the device share
* below, a bit is 1.28 times what a 6% step needs, since the trim's capacitors load the ring as well.
* Both plates are held at vdiv/2 through 1 Mohm, so an off switch never opens on a swing below ground and
* an on switch keeps about 0.45 V of gate drive.
Rmid_top vdiv mid {200k*rspread}
Rmid_bottom mid vss {200k*rspread}
Cband1_14p y band1_14p {1.103f*cspread}
Nband1_14 band1_14p therm14 band1_14m vss nmos_lvt l=20n nfin=1
Cband1_14m band1_14m yb {1.103f*cspread}
Rband1_14p band1_14p mid {1meg*rspread}
Rband1_14m band1_14m mid {1meg*rspread}
Cband2_14p x band2_14p {1.103f*cspread}
Nband2_14 band2_14p therm14 band2_14m vss nmos_lvt l=20n nfin=1
Cband2_14m band2_14m xb {1.103f*cspread}
Rband2_14p band2_14p mid {1meg*rspread}
Rband2_14m band2_14m mid {1meg*rspread}
Cband1_13p y band1_13p {1.041f*cspread}
Nband1_13 band1_13p therm13 band1_13m vss nmos_lvt l=20n nfin=1
Cband1_13m band1_13m yb {1.041f*cspread}
Rband1_13p band1_13p mid {1meg*rspread}
Rband1_13m band1_13m mid {1meg*rspread}
Cband2_13p x band2_13p {1.041f*cspread}
Nband2_13 band2_13p therm13 band2_13m vss nmos_lvt l=20n nfin=1
Cband2_13m band2_13m xb {1.041f*cspread}
Rband2_13p band2_13p mid {1meg*rspread}
Rband2_13m band2_13m mid {1meg*rspread}
Cband1_12p y band1_12p {0.982f*cspread}
Nband1_12 band1_12p therm12 band1_12m vss nmos_lvt l=20n nfin=1
Cband1_12m band1_12m yb {0.982f*cspread}
Rband1_12p band1_12p mid {1meg*rspread}
Rband1_12m band1_12m mid {1meg*rspread}
Cband2_12p x band2_12p {0.982f*cspread}
Nband2_12 band2_12p therm12 band2_12m vss nmos_lvt l=20n nfin=1
Cband2_12m band2_12m xb {0.982f*cspread}
Rband2_12p band2_12p mid {1meg*rspread}
Rband2_12m band2_12m mid {1meg*rspread}
Cband1_11p y band1_11p {0.926f*cspread}
Nband1_11 band1_11p therm11 band1_11m vss nmos_lvt l=20n nfin=1
Cband1_11m band1_11m yb {0.926f*cspread}
Rband1_11p band1_11p mid {1meg*rspread}
Rband1_11m band1_11m mid {1meg*rspread}
Cband2_11p x band2_11p {0.926f*cspread}
Nband2_11 band2_11p therm11 band2_11m vss nmos_lvt l=20n nfin=1
Cband2_11m band2_11m xb {0.926f*cspread}
Rband2_11p band2_11p mid {1meg*rspread}
Rband2_11m band2_11m mid {1meg*rspread}
Cband1_10p y band1_10p {0.874f*cspread}
Nband1_10 band1_10p therm10 band1_10m vss nmos_lvt l=20n nfin=1
Cband1_10m band1_10m yb {0.874f*cspread}
Rband1_10p band1_10p mid {1meg*rspread}
Rband1_10m band1_10m mid {1meg*rspread}
Cband2_10p x band2_10p {0.874f*cspread}
Nband2_10 band2_10p therm10 band2_10m vss nmos_lvt l=20n nfin=1
Cband2_10m band2_10m xb {0.874f*cspread}
Rband2_10p band2_10p mid {1meg*rspread}
Rband2_10m band2_10m mid {1meg*rspread}
Cband1_9p y band1_9p {0.825f*cspread}
Nband1_9 band1_9p therm9 band1_9m vss nmos_lvt l=20n nfin=1
Cband1_9m band1_9m yb {0.825f*cspread}
Rband1_9p band1_9p mid {1meg*rspread}
Rband1_9m band1_9m mid {1meg*rspread}
Cband2_9p x band2_9p {0.825f*cspread}
Nband2_9 band2_9p therm9 band2_9m vss nmos_lvt l=20n nfin=1
Cband2_9m band2_9m xb {0.825f*cspread}
Rband2_9p band2_9p mid {1meg*rspread}
Rband2_9m band2_9m mid {1meg*rspread}
Cband1_8p y band1_8p {0.778f*cspread}
Nband1_8 band1_8p therm8 band1_8m vss nmos_lvt l=20n nfin=1
Cband1_8m band1_8m yb {0.778f*cspread}
Rband1_8p band1_8p mid {1meg*rspread}
Rband1_8m band1_8m mid {1meg*rspread}
Cband2_8p x band2_8p {0.778f*cspread}
Nband2_8 band2_8p therm8 band2_8m vss nmos_lvt l=20n nfin=1
Cband2_8m band2_8m xb {0.778f*cspread}
Rband2_8p band2_8p mid {1meg*rspread}
Rband2_8m band2_8m mid {1meg*rspread}
Cband1_7p y band1_7p {0.733f*cspread}
Nband1_7 band1_7p therm7 band1_7m vss nmos_lvt l=20n nfin=1
Cband1_7m band1_7m yb {0.733f*cspread}
Rband1_7p band1_7p mid {1meg*rspread}
Rband1_7m band1_7m mid {1meg*rspread}
Cband2_7p x band2_7p {0.733f*cspread}
Nband2_7 band2_7p therm7 band2_7m vss nmos_lvt l=20n nfin=1
Cband2_7m band2_7m xb {0.733f*cspread}
Rband2_7p band2_7p mid {1meg*rspread}
Rband2_7m band2_7m mid {1meg*rspread}
Cband1_6p y band1_6p {0.691f*cspread}
Nband1_6 band1_6p therm6 band1_6m vss nmos_lvt l=20n nfin=1
Cband1_6m band1_6m yb {0.691f*cspread}
Rband1_6p band1_6p mid {1meg*rspread}
Rband1_6m band1_6m mid {1meg*rspread}
Cband2_6p x band2_6p {0.691f*cspread}
Nband2_6 band2_6p therm6 band2_6m vss nmos_lvt l=20n nfin=1
Cband2_6m band2_6m xb {0.691f*cspread}
Rband2_6p band2_6p mid {1meg*rspread}
Rband2_6m band2_6m mid {1meg*rspread}
Cband1_5p y band1_5p {0.653f*cspread}
Nband1_5 band1_5p therm5 band1_5m vss nmos_lvt l=20n nfin=1
Cband1_5m band1_5m yb {0.653f*cspread}
Rband1_5p band1_5p mid {1meg*rspread}
Rband1_5m band1_5m mid {1meg*rspread}
Cband2_5p x band2_5p {0.653f*cspread}
Nband2_5 band2_5p therm5 band2_5m vss nmos_lvt l=20n nfin=1
Cband2_5m band2_5m xb {0.653f*cspread}
Rband2_5p band2_5p mid {1meg*rspread}
Rband2_5m band2_5m mid {1meg*rspread}
Cband1_4p y band1_4p {0.615f*cspread}
Nband1_4 band1_4p therm4 band1_4m vss nmos_lvt l=20n nfin=1
Cband1_4m band1_4m yb {0.615f*cspread}
Rband1_4p band1_4p mid {1meg*rspread}
Rband1_4m band1_4m mid {1meg*rspread}
Cband2_4p x band2_4p {0.615f*cspread}
Nband2_4 band2_4p therm4 band2_4m vss nmos_lvt l=20n nfin=1
Cband2_4m band2_4m xb {0.615f*cspread}
Rband2_4p band2_4p mid {1meg*rspread}
Rband2_4m band2_4m mid {1meg*rspread}
Cband1_3p y band1_3p {0.581f*cspread}
Nband1_3 band1_3p therm3 band1_3m vss nmos_lvt l=20n nfin=1
Cband1_3m band1_3m yb {0.581f*cspread}
Rband1_3p band1_3p mid {1meg*rspread}
Rband1_3m band1_3m mid {1meg*rspread}
Cband2_3p x band2_3p {0.581f*cspread}
Nband2_3 band2_3p therm3 band2_3m vss nmos_lvt l=20n nfin=1
Cband2_3m band2_3m xb {0.581f*cspread}
Rband2_3p band2_3p mid {1meg*rspread}
Rband2_3m band2_3m mid {1meg*rspread}
Cband1_2p y band1_2p {0.548f*cspread}
Nband1_2 band1_2p therm2 band1_2m vss nmos_lvt l=20n nfin=1
Cband1_2m band1_2m yb {0.548f*cspread}
Rband1_2p band1_2p mid {1meg*rspread}
Rband1_2m band1_2m mid {1meg*rspread}
Cband2_2p x band2_2p {0.548f*cspread}
Nband2_2 band2_2p therm2 band2_2m vss nmos_lvt l=20n nfin=1
Cband2_2m band2_2m xb {0.548f*cspread}
Rband2_2p band2_2p mid {1meg*rspread}
Rband2_2m band2_2m mid {1meg*rspread}
Cband1_1p y band1_1p {0.516f*cspread}
Nband1_1 band1_1p therm1 band1_1m vss nmos_lvt l=20n nfin=1
Cband1_1m band1_1m yb {0.516f*cspread}
Rband1_1p band1_1p mid {1meg*rspread}
Rband1_1m band1_1m mid {1meg*rspread}
Cband2_1p x band2_1p {0.516f*cspread}
Nband2_1 band2_1p therm1 band2_1m vss nmos_lvt l=20n nfin=1
Cband2_1m band2_1m xb {0.516f*cspread}
Rband2_1p band2_1p mid {1meg*rspread}
Rband2_1m band2_1m mid {1meg*rspread}
Cband1_0p y band1_0p {0.488f*cspread}
Nband1_0 band1_0p therm0 band1_0m vss nmos_lvt l=20n nfin=1
Cband1_0m band1_0m yb {0.488f*cspread}
Rband1_0p band1_0p mid {1meg*rspread}
Rband1_0m band1_0m mid {1meg*rspread}
Cband2_0p x band2_0p {0.488f*cspread}
Nband2_0 band2_0p therm0 band2_0m vss nmos_lvt l=20n nfin=1
Cband2_0m band2_0m xb {0.488f*cspread}
Rband2_0p band2_0p mid {1meg*rspread}
Rband2_0m band2_0m mid {1meg*rspread}

* BAND CAPACITORS, DEVICE SHARE
* A quarter of each bit is a pmos capacitor on each ring node, gated by the node, with source and drain on
* the bit itself. The kit's passive spread moves the ideal capacitors against the devices' own, and the
* divider's small bits lose more of their value to their inner nodes than the VCO's, so with ideal bits
* alone the divider ran 9.4 points faster at ff than at ss against the VCO, and with this share 0.4 slower.
Nband_device0_y therm0 y therm0 vdd pmos_lvt l=40n nfin=2
Nband_device0_yb therm0 yb therm0 vdd pmos_lvt l=40n nfin=2
Nband_device0_x therm0 x therm0 vdd pmos_lvt l=40n nfin=2
Nband_device0_xb therm0 xb therm0 vdd pmos_lvt l=40n nfin=2
Nband_device1_y therm1 y therm1 vdd pmos_lvt l=40n nfin=2
Nband_device1_yb therm1 yb therm1 vdd pmos_lvt l=40n nfin=2
Nband_device1_x therm1 x therm1 vdd pmos_lvt l=40n nfin=2
Nband_device1_xb therm1 xb therm1 vdd pmos_lvt l=40n nfin=2
Nband_device2_y therm2 y therm2 vdd pmos_lvt l=40n nfin=2
Nband_device2_yb therm2 yb therm2 vdd pmos_lvt l=40n nfin=2
Nband_device2_x therm2 x therm2 vdd pmos_lvt l=40n nfin=2
Nband_device2_xb therm2 xb therm2 vdd pmos_lvt l=40n nfin=2
Nband_device3_y therm3 y therm3 vdd pmos_lvt l=40n nfin=2
Nband_device3_yb therm3 yb therm3 vdd pmos_lvt l=40n nfin=2
Nband_device3_x therm3 x therm3 vdd pmos_lvt l=40n nfin=2
Nband_device3_xb therm3 xb therm3 vdd pmos_lvt l=40n nfin=2
Nband_device4_y therm4 y therm4 vdd pmos_lvt l=40n nfin=3
Nband_device4_yb therm4 yb therm4 vdd pmos_lvt l=40n nfin=3
Nband_device4_x therm4 x therm4 vdd pmos_lvt l=40n nfin=3
Nband_device4_xb therm4 xb therm4 vdd pmos_lvt l=40n nfin=3
Nband_device5_y therm5 y therm5 vdd pmos_lvt l=40n nfin=3
Nband_device5_yb therm5 yb therm5 vdd pmos_lvt l=40n nfin=3
Nband_device5_x therm5 x therm5 vdd pmos_lvt l=40n nfin=3
Nband_device5_xb therm5 xb therm5 vdd pmos_lvt l=40n nfin=3
Nband_device6_y therm6 y therm6 vdd pmos_lvt l=40n nfin=3
Nband_device6_yb therm6 yb therm6 vdd pmos_lvt l=40n nfin=3
Nband_device6_x therm6 x therm6 vdd pmos_lvt l=40n nfin=3
Nband_device6_xb therm6 xb therm6 vdd pmos_lvt l=40n nfin=3
Nband_device7_y therm7 y therm7 vdd pmos_lvt l=40n nfin=3
Nband_device7_yb therm7 yb therm7 vdd pmos_lvt l=40n nfin=3
Nband_device7_x therm7 x therm7 vdd pmos_lvt l=40n nfin=3
Nband_device7_xb therm7 xb therm7 vdd pmos_lvt l=40n nfin=3
Nband_device8_y therm8 y therm8 vdd pmos_lvt l=40n nfin=3
Nband_device8_yb therm8 yb therm8 vdd pmos_lvt l=40n nfin=3
Nband_device8_x therm8 x therm8 vdd pmos_lvt l=40n nfin=3
Nband_device8_xb therm8 xb therm8 vdd pmos_lvt l=40n nfin=3
Nband_device9_y therm9 y therm9 vdd pmos_lvt l=40n nfin=3
Nband_device9_yb therm9 yb therm9 vdd pmos_lvt l=40n nfin=3
Nband_device9_x therm9 x therm9 vdd pmos_lvt l=40n nfin=3
Nband_device9_xb therm9 xb therm9 vdd pmos_lvt l=40n nfin=3
Nband_device10_y therm10 y therm10 vdd pmos_lvt l=40n nfin=3
Nband_device10_yb therm10 yb therm10 vdd pmos_lvt l=40n nfin=3
Nband_device10_x therm10 x therm10 vdd pmos_lvt l=40n nfin=3
Nband_device10_xb therm10 xb therm10 vdd pmos_lvt l=40n nfin=3
Nband_device11_y therm11 y therm11 vdd pmos_lvt l=40n nfin=4
Nband_device11_yb therm11 yb therm11 vdd pmos_lvt l=40n nfin=4
Nband_device11_x therm11 x therm11 vdd pmos_lvt l=40n nfin=4
Nband_device11_xb therm11 xb therm11 vdd pmos_lvt l=40n nfin=4
Nband_device12_y therm12 y therm12 vdd pmos_lvt l=40n nfin=4
Nband_device12_yb therm12 yb therm12 vdd pmos_lvt l=40n nfin=4
Nband_device12_x therm12 x therm12 vdd pmos_lvt l=40n nfin=4
Nband_device12_xb therm12 xb therm12 vdd pmos_lvt l=40n nfin=4
Nband_device13_y therm13 y therm13 vdd pmos_lvt l=40n nfin=4
Nband_device13_yb therm13 yb therm13 vdd pmos_lvt l=40n nfin=4
Nband_device13_x therm13 x therm13 vdd pmos_lvt l=40n nfin=4
Nband_device13_xb therm13 xb therm13 vdd pmos_lvt l=40n nfin=4
Nband_device14_y therm14 y therm14 vdd pmos_lvt l=40n nfin=4
Nband_device14_yb therm14 yb therm14 vdd pmos_lvt l=40n nfin=4
Nband_device14_x therm14 x therm14 vdd pmos_lvt l=40n nfin=4
Nband_device14_xb therm14 xb therm14 vdd pmos_lvt l=40n nfin=4

* OUTPUT BUFFERS
* The ring swings from vss to vdiv, which sits near vdd/2 at ff, so each buffer's nmos is five times its pmos
* to put the threshold well below vdiv. An even buffer left i above mid-supply at ff with injection on.
Nbuffer_ip i xb vdd vdd pmos_lvt l=20n nfin=1
Nbuffer_in i xb vss vss nmos_lvt l=20n nfin=5
Nbuffer_ibp ib x vdd vdd pmos_lvt l=20n nfin=1
Nbuffer_ibn ib x vss vss nmos_lvt l=20n nfin=5
Nbuffer_qp q yb vdd vdd pmos_lvt l=20n nfin=1
Nbuffer_qn q yb vss vss nmos_lvt l=20n nfin=5
Nbuffer_qbp qb y vdd vdd pmos_lvt l=20n nfin=1
Nbuffer_qbn qb y vss vss nmos_lvt l=20n nfin=5

* WIRE LOAD
Cw_x x vss {cwire}
Cw_xb xb vss {cwire}
Cw_y y vss {cwire}
Cw_yb yb vss {cwire}
Cw_tail1 tail1 vss {cwire}
Cw_tail2 tail2 vss {cwire}
Cw_gate1 gate1 vss {cwire}
Cw_gate2 gate2 vss {cwire}
Cw_gate1_stack gate1_stack vss {cwire}
Cw_gate2_stack gate2_stack vss {cwire}
Cw_inj_off inj_off vss {cwire}
Cw_foot foot vss {cwire}
Cw_trim_bar2 trim_bar2 vss {cwire}
Cw_trim_bar1 trim_bar1 vss {cwire}
Cw_trim_bar0 trim_bar0 vss {cwire}
Cw_mid mid vss {cwire}
Cw_band1_14p band1_14p vss {cwire}
Cw_band1_14m band1_14m vss {cwire}
Cw_band2_14p band2_14p vss {cwire}
Cw_band2_14m band2_14m vss {cwire}
Cw_band1_13p band1_13p vss {cwire}
Cw_band1_13m band1_13m vss {cwire}
Cw_band2_13p band2_13p vss {cwire}
Cw_band2_13m band2_13m vss {cwire}
Cw_band1_12p band1_12p vss {cwire}
Cw_band1_12m band1_12m vss {cwire}
Cw_band2_12p band2_12p vss {cwire}
Cw_band2_12m band2_12m vss {cwire}
Cw_band1_11p band1_11p vss {cwire}
Cw_band1_11m band1_11m vss {cwire}
Cw_band2_11p band2_11p vss {cwire}
Cw_band2_11m band2_11m vss {cwire}
Cw_band1_10p band1_10p vss {cwire}
Cw_band1_10m band1_10m vss {cwire}
Cw_band2_10p band2_10p vss {cwire}
Cw_band2_10m band2_10m vss {cwire}
Cw_band1_9p band1_9p vss {cwire}
Cw_band1_9m band1_9m vss {cwire}
Cw_band2_9p band2_9p vss {cwire}
Cw_band2_9m band2_9m vss {cwire}
Cw_band1_8p band1_8p vss {cwire}
Cw_band1_8m band1_8m vss {cwire}
Cw_band2_8p band2_8p vss {cwire}
Cw_band2_8m band2_8m vss {cwire}
Cw_band1_7p band1_7p vss {cwire}
Cw_band1_7m band1_7m vss {cwire}
Cw_band2_7p band2_7p vss {cwire}
Cw_band2_7m band2_7m vss {cwire}
Cw_band1_6p band1_6p vss {cwire}
Cw_band1_6m band1_6m vss {cwire}
Cw_band2_6p band2_6p vss {cwire}
Cw_band2_6m band2_6m vss {cwire}
Cw_band1_5p band1_5p vss {cwire}
Cw_band1_5m band1_5m vss {cwire}
Cw_band2_5p band2_5p vss {cwire}
Cw_band2_5m band2_5m vss {cwire}
Cw_band1_4p band1_4p vss {cwire}
Cw_band1_4m band1_4m vss {cwire}
Cw_band2_4p band2_4p vss {cwire}
Cw_band2_4m band2_4m vss {cwire}
Cw_band1_3p band1_3p vss {cwire}
Cw_band1_3m band1_3m vss {cwire}
Cw_band2_3p band2_3p vss {cwire}
Cw_band2_3m band2_3m vss {cwire}
Cw_band1_2p band1_2p vss {cwire}
Cw_band1_2m band1_2m vss {cwire}
Cw_band2_2p band2_2p vss {cwire}
Cw_band2_2m band2_2m vss {cwire}
Cw_band1_1p band1_1p vss {cwire}
Cw_band1_1m band1_1m vss {cwire}
Cw_band2_1p band2_1p vss {cwire}
Cw_band2_1m band2_1m vss {cwire}
Cw_band1_0p band1_0p vss {cwire}
Cw_band1_0m band1_0m vss {cwire}
Cw_band2_0p band2_0p vss {cwire}
Cw_band2_0m band2_0m vss {cwire}
.ends ilfd
