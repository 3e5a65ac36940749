.subckt vreg vctrl en ibias_vco vring vdiv vdd vss

* ENABLE
Nground ground en vss vss nmos_lvt l=20n nfin=384 $ carries the reference, sense and amplifier currents
Noff gate en vdd vdd pmos_lvt l=20n nfin=2

* REFERENCE
* The reference runs at the ring's own current and the pass devices copy it one to one, since the ring sees
* the reference's noise relative to its current.
* The amplifier sets the current at which a diode of the ring's own device equals that current across the
* sense resistor. A ring fed a fixed current runs within -7 to +9% of typical at every corner and crossing,
* so the set point takes no term from vdd: one that sharpened the diode's cancellation of the resistor's
* spread also doubled that spread where slow devices come with low resistors and fast ones with high.
Nreplica replica gate vdd vdd pmos_lvt l=40n nfin=288 $ as the pass devices
Nreplica_load replica replica ground vss nmos_lvt l=40n nfin=96 $ the ring's current density
Nsense sense gate vdd vdd pmos_lvt l=40n nfin=288
Rsense_top sense tap {217*rspread}
Rsense_bottom tap ground {217*rspread}

* START
* With vctrl low and hot, the control branches can hold sense above a replica that carries no current, so
* the amplifier could keep every pmos off. This device lifts the replica while the gate is high: with the
* gate held at vdd and vctrl at 0.15 V the replica sits 210 mV or more above sense at tt, ff and the hot
* crossings.
Nstart vdd gate replica vss nmos_lvt l=40n nfin=16

* AMPLIFIER
Nbias ibias_vco ibias_vco ground vss nmos_lvt l=40n nfin=1
Ntail tail ibias_vco ground vss nmos_lvt l=40n nfin=64 $ 64 times ibias_vco, for the amplifier's noise
Npair_sense mirror sense tail vss nmos_lvt l=40n nfin=128
Npair_replica gate replica tail vss nmos_lvt l=40n nfin=128
Nload_mirror mirror mirror vdd vdd pmos_lvt l=40n nfin=128
Nload_gate gate mirror vdd vdd pmos_lvt l=40n nfin=128

* CONTROL INPUT
* vctrl sinks a degenerated nmos current from the sense node and stops a pmos current into the sense
* resistor's middle, so the amplifier raises the current of every pmos on the gate as vctrl rises. The sum
* stays close to linear across the window where either branch alone would be subthreshold at one end.
* The pmos branch feeds the middle, half the voltage of sense, since fed at sense it left saturation below
* about 0.21 V of vctrl at slow_cold_passives_low and flattened the bottom of every band there.
Ncontrol_n sense vctrl degenerate_n vss nmos_lvt l=40n nfin=192
Rcontrol_n degenerate_n ground {2.05k*rspread}
Ncontrol_p tap vctrl degenerate_p vdd pmos_lvt l=40n nfin=192
Rcontrol_p vdd degenerate_p {1.025k*rspread}

* PASS DEVICES
* Each is built of repeated instances, since the threshold mismatch of a device does not shrink with its
* size and only repetition averages it.
Npass_vco0 vring gate vdd vdd pmos_lvt l=40n nfin=32 $ nine of 32 fins, equal to the replica, for headroom at 0.665 V with low resistors
Npass_vco1 vring gate vdd vdd pmos_lvt l=40n nfin=32
Npass_vco2 vring gate vdd vdd pmos_lvt l=40n nfin=32
Npass_vco3 vring gate vdd vdd pmos_lvt l=40n nfin=32
Npass_vco4 vring gate vdd vdd pmos_lvt l=40n nfin=32
Npass_vco5 vring gate vdd vdd pmos_lvt l=40n nfin=32
Npass_vco6 vring gate vdd vdd pmos_lvt l=40n nfin=32
Npass_vco7 vring gate vdd vdd pmos_lvt l=40n nfin=32
Npass_vco8 vring gate vdd vdd pmos_lvt l=40n nfin=32
* The divider's pass devices are legs of two 1-fin devices in series. A leg carries about half a single
* device's current, so twice the devices give the same current, and each device's offset counts for less in
* its leg. 72 legs follow the nine ring pass devices as 48 followed six.
* Legs 1 to 17 have a 2-fin upper device, which adds about 5% to the divider's current and centres the
* codes that the trim keeps with the 3-fin steady devices.
Npass_div0_top pass_leg0 gate vdd vdd pmos_lvt l=40n nfin=1 $ 72 legs of two in series
Npass_div0_bottom vdiv gate pass_leg0 vdd pmos_lvt l=40n nfin=1
Npass_div1_top pass_leg1 gate vdd vdd pmos_lvt l=40n nfin=2
Npass_div1_bottom vdiv gate pass_leg1 vdd pmos_lvt l=40n nfin=1
Npass_div2_top pass_leg2 gate vdd vdd pmos_lvt l=40n nfin=2
Npass_div2_bottom vdiv gate pass_leg2 vdd pmos_lvt l=40n nfin=1
Npass_div3_top pass_leg3 gate vdd vdd pmos_lvt l=40n nfin=2
Npass_div3_bottom vdiv gate pass_leg3 vdd pmos_lvt l=40n nfin=1
Npass_div4_top pass_leg4 gate vdd vdd pmos_lvt l=40n nfin=2
Npass_div4_bottom vdiv gate pass_leg4 vdd pmos_lvt l=40n nfin=1
Npass_div5_top pass_leg5 gate vdd vdd pmos_lvt l=40n nfin=2
Npass_div5_bottom vdiv gate pass_leg5 vdd pmos_lvt l=40n nfin=1
Npass_div6_top pass_leg6 gate vdd vdd pmos_lvt l=40n nfin=2
Npass_div6_bottom vdiv gate pass_leg6 vdd pmos_lvt l=40n nfin=1
Npass_div7_top pass_leg7 gate vdd vdd pmos_lvt l=40n nfin=2
Npass_div7_bottom vdiv gate pass_leg7 vdd pmos_lvt l=40n nfin=1
Npass_div8_top pass_leg8 gate vdd vdd pmos_lvt l=40n nfin=2
Npass_div8_bottom vdiv gate pass_leg8 vdd pmos_lvt l=40n nfin=1
Npass_div9_top pass_leg9 gate vdd vdd pmos_lvt l=40n nfin=2
Npass_div9_bottom vdiv gate pass_leg9 vdd pmos_lvt l=40n nfin=1
Npass_div10_top pass_leg10 gate vdd vdd pmos_lvt l=40n nfin=2
Npass_div10_bottom vdiv gate pass_leg10 vdd pmos_lvt l=40n nfin=1
Npass_div11_top pass_leg11 gate vdd vdd pmos_lvt l=40n nfin=2
Npass_div11_bottom vdiv gate pass_leg11 vdd pmos_lvt l=40n nfin=1
Npass_div12_top pass_leg12 gate vdd vdd pmos_lvt l=40n nfin=2
Npass_div12_bottom vdiv gate pass_leg12 vdd pmos_lvt l=40n nfin=1
Npass_div13_top pass_leg13 gate vdd vdd pmos_lvt l=40n nfin=2
Npass_div13_bottom vdiv gate pass_leg13 vdd pmos_lvt l=40n nfin=1
Npass_div14_top pass_leg14 gate vdd vdd pmos_lvt l=40n nfin=2
Npass_div14_bottom vdiv gate pass_leg14 vdd pmos_lvt l=40n nfin=1
Npass_div15_top pass_leg15 gate vdd vdd pmos_lvt l=40n nfin=2
Npass_div15_bottom vdiv gate pass_leg15 vdd pmos_lvt l=40n nfin=1
Npass_div16_top pass_leg16 gate vdd vdd pmos_lvt l=40n nfin=2
Npass_div16_bottom vdiv gate pass_leg16 vdd pmos_lvt l=40n nfin=1
Npass_div17_top pass_leg17 gate vdd vdd pmos_lvt l=40n nfin=2
Npass_div17_bottom vdiv gate pass_leg17 vdd pmos_lvt l=40n nfin=1
Npass_div18_top pass_leg18 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div18_bottom vdiv gate pass_leg18 vdd pmos_lvt l=40n nfin=1
Npass_div19_top pass_leg19 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div19_bottom vdiv gate pass_leg19 vdd pmos_lvt l=40n nfin=1
Npass_div20_top pass_leg20 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div20_bottom vdiv gate pass_leg20 vdd pmos_lvt l=40n nfin=1
Npass_div21_top pass_leg21 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div21_bottom vdiv gate pass_leg21 vdd pmos_lvt l=40n nfin=1
Npass_div22_top pass_leg22 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div22_bottom vdiv gate pass_leg22 vdd pmos_lvt l=40n nfin=1
Npass_div23_top pass_leg23 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div23_bottom vdiv gate pass_leg23 vdd pmos_lvt l=40n nfin=1
Npass_div24_top pass_leg24 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div24_bottom vdiv gate pass_leg24 vdd pmos_lvt l=40n nfin=1
Npass_div25_top pass_leg25 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div25_bottom vdiv gate pass_leg25 vdd pmos_lvt l=40n nfin=1
Npass_div26_top pass_leg26 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div26_bottom vdiv gate pass_leg26 vdd pmos_lvt l=40n nfin=1
Npass_div27_top pass_leg27 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div27_bottom vdiv gate pass_leg27 vdd pmos_lvt l=40n nfin=1
Npass_div28_top pass_leg28 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div28_bottom vdiv gate pass_leg28 vdd pmos_lvt l=40n nfin=1
Npass_div29_top pass_leg29 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div29_bottom vdiv gate pass_leg29 vdd pmos_lvt l=40n nfin=1
Npass_div30_top pass_leg30 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div30_bottom vdiv gate pass_leg30 vdd pmos_lvt l=40n nfin=1
Npass_div31_top pass_leg31 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div31_bottom vdiv gate pass_leg31 vdd pmos_lvt l=40n nfin=1
Npass_div32_top pass_leg32 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div32_bottom vdiv gate pass_leg32 vdd pmos_lvt l=40n nfin=1
Npass_div33_top pass_leg33 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div33_bottom vdiv gate pass_leg33 vdd pmos_lvt l=40n nfin=1
Npass_div34_top pass_leg34 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div34_bottom vdiv gate pass_leg34 vdd pmos_lvt l=40n nfin=1
Npass_div35_top pass_leg35 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div35_bottom vdiv gate pass_leg35 vdd pmos_lvt l=40n nfin=1
Npass_div36_top pass_leg36 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div36_bottom vdiv gate pass_leg36 vdd pmos_lvt l=40n nfin=1
Npass_div37_top pass_leg37 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div37_bottom vdiv gate pass_leg37 vdd pmos_lvt l=40n nfin=1
Npass_div38_top pass_leg38 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div38_bottom vdiv gate pass_leg38 vdd pmos_lvt l=40n nfin=1
Npass_div39_top pass_leg39 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div39_bottom vdiv gate pass_leg39 vdd pmos_lvt l=40n nfin=1
Npass_div40_top pass_leg40 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div40_bottom vdiv gate pass_leg40 vdd pmos_lvt l=40n nfin=1
Npass_div41_top pass_leg41 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div41_bottom vdiv gate pass_leg41 vdd pmos_lvt l=40n nfin=1
Npass_div42_top pass_leg42 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div42_bottom vdiv gate pass_leg42 vdd pmos_lvt l=40n nfin=1
Npass_div43_top pass_leg43 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div43_bottom vdiv gate pass_leg43 vdd pmos_lvt l=40n nfin=1
Npass_div44_top pass_leg44 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div44_bottom vdiv gate pass_leg44 vdd pmos_lvt l=40n nfin=1
Npass_div45_top pass_leg45 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div45_bottom vdiv gate pass_leg45 vdd pmos_lvt l=40n nfin=1
Npass_div46_top pass_leg46 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div46_bottom vdiv gate pass_leg46 vdd pmos_lvt l=40n nfin=1
Npass_div47_top pass_leg47 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div47_bottom vdiv gate pass_leg47 vdd pmos_lvt l=40n nfin=1
Npass_div48_top pass_leg48 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div48_bottom vdiv gate pass_leg48 vdd pmos_lvt l=40n nfin=1
Npass_div49_top pass_leg49 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div49_bottom vdiv gate pass_leg49 vdd pmos_lvt l=40n nfin=1
Npass_div50_top pass_leg50 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div50_bottom vdiv gate pass_leg50 vdd pmos_lvt l=40n nfin=1
Npass_div51_top pass_leg51 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div51_bottom vdiv gate pass_leg51 vdd pmos_lvt l=40n nfin=1
Npass_div52_top pass_leg52 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div52_bottom vdiv gate pass_leg52 vdd pmos_lvt l=40n nfin=1
Npass_div53_top pass_leg53 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div53_bottom vdiv gate pass_leg53 vdd pmos_lvt l=40n nfin=1
Npass_div54_top pass_leg54 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div54_bottom vdiv gate pass_leg54 vdd pmos_lvt l=40n nfin=1
Npass_div55_top pass_leg55 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div55_bottom vdiv gate pass_leg55 vdd pmos_lvt l=40n nfin=1
Npass_div56_top pass_leg56 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div56_bottom vdiv gate pass_leg56 vdd pmos_lvt l=40n nfin=1
Npass_div57_top pass_leg57 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div57_bottom vdiv gate pass_leg57 vdd pmos_lvt l=40n nfin=1
Npass_div58_top pass_leg58 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div58_bottom vdiv gate pass_leg58 vdd pmos_lvt l=40n nfin=1
Npass_div59_top pass_leg59 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div59_bottom vdiv gate pass_leg59 vdd pmos_lvt l=40n nfin=1
Npass_div60_top pass_leg60 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div60_bottom vdiv gate pass_leg60 vdd pmos_lvt l=40n nfin=1
Npass_div61_top pass_leg61 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div61_bottom vdiv gate pass_leg61 vdd pmos_lvt l=40n nfin=1
Npass_div62_top pass_leg62 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div62_bottom vdiv gate pass_leg62 vdd pmos_lvt l=40n nfin=1
Npass_div63_top pass_leg63 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div63_bottom vdiv gate pass_leg63 vdd pmos_lvt l=40n nfin=1
Npass_div64_top pass_leg64 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div64_bottom vdiv gate pass_leg64 vdd pmos_lvt l=40n nfin=1
Npass_div65_top pass_leg65 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div65_bottom vdiv gate pass_leg65 vdd pmos_lvt l=40n nfin=1
Npass_div66_top pass_leg66 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div66_bottom vdiv gate pass_leg66 vdd pmos_lvt l=40n nfin=1
Npass_div67_top pass_leg67 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div67_bottom vdiv gate pass_leg67 vdd pmos_lvt l=40n nfin=1
Npass_div68_top pass_leg68 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div68_bottom vdiv gate pass_leg68 vdd pmos_lvt l=40n nfin=1
Npass_div69_top pass_leg69 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div69_bottom vdiv gate pass_leg69 vdd pmos_lvt l=40n nfin=1
Npass_div70_top pass_leg70 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div70_bottom vdiv gate pass_leg70 vdd pmos_lvt l=40n nfin=1
Npass_div71_top pass_leg71 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div71_bottom vdiv gate pass_leg71 vdd pmos_lvt l=40n nfin=1
Cdecouple_vco vring vss {2p*cspread}
Cdecouple_div vdiv vss {100f*cspread}

* WIRE LOAD
Cw_ground ground vss {cwire}
Cw_gate gate vss {cwire}
Cw_tail tail vss {cwire}
Cw_mirror mirror vss {cwire}
Cw_replica replica vss {cwire}
Cw_sense sense vss {cwire}
Cw_degenerate_n degenerate_n vss {cwire}
Cw_degenerate_p degenerate_p vss {cwire}
Cw_tap tap vss {cwire}
.ends vreg
