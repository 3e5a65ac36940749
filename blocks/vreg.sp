.subckt vreg vctrl en ibias_vco vring vdiv vdd vss

* ENABLE
Nground ground en vss vss nmos_lvt l=20n nfin=8
Noff gate en vdd vdd pmos_lvt l=20n nfin=2

* SET POINT
* Two stacked nmos diodes in weak inversion put a reference below vdd that rises at ss and falls at ff,
* and a quarter of the way back up to vdd the set point moves against the ring's own corner drift.
Nstack_upper vdd vdd stack vss nmos_lvt l=40n nfin=48
Nstack_lower stack stack reference vss nmos_lvt l=40n nfin=48
Nreference_sink reference ibias_vco ground vss nmos_lvt l=200n nfin=1
Rsetpoint_top vdd setpoint {740k*rspread}
Rsetpoint_bottom setpoint reference {260k*rspread}

* AMPLIFIER
Ndiode ibias_vco ibias_vco ground vss nmos_lvt l=40n nfin=1
Ntail tail ibias_vco ground vss nmos_lvt l=40n nfin=2 $ twice ibias_vco
Npair_replica mirror replica tail vss nmos_lvt l=40n nfin=4
Npair_setpoint gate setpoint tail vss nmos_lvt l=40n nfin=4
Nload_mirror mirror mirror vdd vdd pmos_lvt l=40n nfin=4
Nload_gate gate mirror vdd vdd pmos_lvt l=40n nfin=4

* CONTROL INPUT
* vctrl steers two degenerated currents into the amplifier's output, an nmos one that grows towards the
* top of the window and a pmos one that grows towards the bottom, so their sum stays close to linear.
* vring then moves by about a fifteenth of vctrl.
Ncontrol_n gate vctrl degenerate_n vss nmos_lvt l=40n nfin=2
Rcontrol_n degenerate_n ground {110k*rspread}
Ncontrol_p gate vctrl degenerate_p vdd pmos_lvt l=40n nfin=2
Rcontrol_p vdd degenerate_p {110k*rspread}

* REPLICA
* A diode-connected nmos draws current against voltage in the same shape as the running ring, about a
* 120th of it, where an idle inverter in weak inversion would not.
Nreplica replica gate vdd vdd pmos_lvt l=40n nfin=2
Nreplica_load replica replica vss vss nmos_lvt l=40n nfin=1

* PASS DEVICES
Npass_vco vring gate vdd vdd pmos_lvt l=40n nfin=240 $ 120 times the replica, as the ring to its load
Npass_div vdiv gate vdd vdd pmos_lvt l=40n nfin=12 $ the divider ring draws about a twentieth of the VCO
Cdecouple_vco vring vss {2p*cspread}
Cdecouple_div vdiv vss {100f*cspread}

* WIRE LOAD
Cw_ground ground vss {cwire}
Cw_gate gate vss {cwire}
Cw_setpoint setpoint vss {cwire}
Cw_stack stack vss {cwire}
Cw_reference reference vss {cwire}
Cw_tail tail vss {cwire}
Cw_mirror mirror vss {cwire}
Cw_replica replica vss {cwire}
Cw_degenerate_n degenerate_n vss {cwire}
Cw_degenerate_p degenerate_p vss {cwire}
.ends vreg
