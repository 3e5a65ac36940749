.subckt vreg vctrl en ibias_vco vring vdiv vdd vss

* ENABLE
Nground ground en vss vss nmos_lvt l=20n nfin=384 $ carries the reference, sense and amplifier currents
Noff gate en vdd vdd pmos_lvt l=20n nfin=2

* REFERENCE
* The reference runs at the ring's own current and the pass devices copy it one to one, since the ring sees
* the reference's noise relative to its current.
* The amplifier sets the current at which a diode of the ring's own device equals that current across a
* resistor. That voltage rises where the devices are slow or cold, which cancels most of the resistor's
* spread, and a ring fed a fixed current runs at nearly the same speed at every corner. The resistor from
* vdd takes a fifth of vdd off that voltage, which sharpens the cancellation.
Nreplica replica gate vdd vdd pmos_lvt l=40n nfin=192 $ as the pass devices
Nreplica_load replica replica ground vss nmos_lvt l=40n nfin=96 $ the ring's current density
Nsense sense gate vdd vdd pmos_lvt l=40n nfin=192
Rsense sense ground {375*rspread}
Roffset vdd sense {1385*rspread}

* START
* With vctrl low and hot, the pmos control branch holds sense above a replica that carries no current, so
* the amplifier could keep every pmos off. This device lifts the replica while the gate is high. Once the loop
* runs its gate sits 30 mV or more below the replica, and it leaks under 12 nA against the replica's 1 mA.
Nstart vdd gate replica vss nmos_lvt l=40n nfin=16 $ keeps the off state's replica 74 mV above sense at ff

* AMPLIFIER
Nbias ibias_vco ibias_vco ground vss nmos_lvt l=40n nfin=1
Ntail tail ibias_vco ground vss nmos_lvt l=40n nfin=64 $ 64 times ibias_vco, for the amplifier's noise
Npair_sense mirror sense tail vss nmos_lvt l=40n nfin=128
Npair_replica gate replica tail vss nmos_lvt l=40n nfin=128
Nload_mirror mirror mirror vdd vdd pmos_lvt l=40n nfin=128
Nload_gate gate mirror vdd vdd pmos_lvt l=40n nfin=128

* CONTROL INPUT
* vctrl sinks a degenerated nmos current from the sense node and stops a pmos current into it, so the
* amplifier raises the current of every pmos on the gate as vctrl rises. The sum stays close to linear
* across the window where either branch alone would be subthreshold at one end.
Ncontrol_n sense vctrl degenerate_n vss nmos_lvt l=40n nfin=192
Rcontrol_n degenerate_n ground {2.71k*rspread}
Ncontrol_p sense vctrl degenerate_p vdd pmos_lvt l=40n nfin=192
Rcontrol_p vdd degenerate_p {2.71k*rspread}

* PASS DEVICES
* Each is built of repeated instances, since the threshold mismatch of a device does not shrink with its
* size and only repetition averages it.
Npass_vco0 vring gate vdd vdd pmos_lvt l=40n nfin=32 $ six of 32 fins, equal to the replica
Npass_vco1 vring gate vdd vdd pmos_lvt l=40n nfin=32
Npass_vco2 vring gate vdd vdd pmos_lvt l=40n nfin=32
Npass_vco3 vring gate vdd vdd pmos_lvt l=40n nfin=32
Npass_vco4 vring gate vdd vdd pmos_lvt l=40n nfin=32
Npass_vco5 vring gate vdd vdd pmos_lvt l=40n nfin=32
Npass_div0 vdiv gate vdd vdd pmos_lvt l=40n nfin=1 $ seventeen of 1 fin end the trim's locking runs below code 7 at ss
Npass_div1 vdiv gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div2 vdiv gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div3 vdiv gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div4 vdiv gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div5 vdiv gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div6 vdiv gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div7 vdiv gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div8 vdiv gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div9 vdiv gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div10 vdiv gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div11 vdiv gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div12 vdiv gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div13 vdiv gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div14 vdiv gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div15 vdiv gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div16 vdiv gate vdd vdd pmos_lvt l=40n nfin=1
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
.ends vreg
