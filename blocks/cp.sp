.subckt cp up upb dn dnb icp3 icp2 icp1 icp0 en preset1 preset0 ibias vctrl vdd vss
* BIAS AND CURRENT DAC
* The mirrors are 1-fin repeated instances, since in weak inversion one device's 20 mV of threshold
* would move its leg by about half; the mean of n instances moves it by a root n share of that.
Nbias1 ibias ibias vss vss nmos_lvt l=80n nfin=1 $ 5 fins, 2 uA a fin from the 10 uA reference
Nbias2 ibias ibias vss vss nmos_lvt l=80n nfin=1
Nbias3 ibias ibias vss vss nmos_lvt l=80n nfin=1
Nbias4 ibias ibias vss vss nmos_lvt l=80n nfin=1
Nbias5 ibias ibias vss vss nmos_lvt l=80n nfin=1
Nleg_base1 sum ibias vss vss nmos_lvt l=80n nfin=1 $ 8 fins, 16 uA, the 32 uA floor
Nleg_base2 sum ibias vss vss nmos_lvt l=80n nfin=1
Nleg_base3 sum ibias vss vss nmos_lvt l=80n nfin=1
Nleg_base4 sum ibias vss vss nmos_lvt l=80n nfin=1
Nleg_base5 sum ibias vss vss nmos_lvt l=80n nfin=1
Nleg_base6 sum ibias vss vss nmos_lvt l=80n nfin=1
Nleg_base7 sum ibias vss vss nmos_lvt l=80n nfin=1
Nleg_base8 sum ibias vss vss nmos_lvt l=80n nfin=1
Nleg0 leg0 ibias vss vss nmos_lvt l=80n nfin=1
Nleg1_1 leg1 ibias vss vss nmos_lvt l=80n nfin=1
Nleg1_2 leg1 ibias vss vss nmos_lvt l=80n nfin=1
Nleg2_1 leg2 ibias vss vss nmos_lvt l=80n nfin=1
Nleg2_2 leg2 ibias vss vss nmos_lvt l=80n nfin=1
Nleg2_3 leg2 ibias vss vss nmos_lvt l=80n nfin=1
Nleg2_4 leg2 ibias vss vss nmos_lvt l=80n nfin=1
Nleg3_1 leg3 ibias vss vss nmos_lvt l=80n nfin=1
Nleg3_2 leg3 ibias vss vss nmos_lvt l=80n nfin=1
Nleg3_3 leg3 ibias vss vss nmos_lvt l=80n nfin=1
Nleg3_4 leg3 ibias vss vss nmos_lvt l=80n nfin=1
Nleg3_5 leg3 ibias vss vss nmos_lvt l=80n nfin=1
Nleg3_6 leg3 ibias vss vss nmos_lvt l=80n nfin=1
Nleg3_7 leg3 ibias vss vss nmos_lvt l=80n nfin=1
Nleg3_8 leg3 ibias vss vss nmos_lvt l=80n nfin=1
Ncode0 sum icp0 leg0 vss nmos_lvt l=20n nfin=2
Ncode1 sum icp1 leg1 vss nmos_lvt l=20n nfin=2
Ncode2 sum icp2 leg2 vss nmos_lvt l=20n nfin=4
Ncode3 sum icp3 leg3 vss nmos_lvt l=20n nfin=8
Nenable bias_p en sum vss nmos_lvt l=20n nfin=8

* REFERENCE MIRROR
Nref_p1 bias_p bias_p vdd vdd pmos_lvt l=80n nfin=10 $ 120 fins, Icp/2, 16 to 46 uA, so a 2 uA leg steps Icp by 4 uA
Nref_p2 bias_p bias_p vdd vdd pmos_lvt l=80n nfin=10
Nref_p3 bias_p bias_p vdd vdd pmos_lvt l=80n nfin=10
Nref_p4 bias_p bias_p vdd vdd pmos_lvt l=80n nfin=10
Nref_p5 bias_p bias_p vdd vdd pmos_lvt l=80n nfin=10
Nref_p6 bias_p bias_p vdd vdd pmos_lvt l=80n nfin=10
Nref_p7 bias_p bias_p vdd vdd pmos_lvt l=80n nfin=10
Nref_p8 bias_p bias_p vdd vdd pmos_lvt l=80n nfin=10
Nref_p9 bias_p bias_p vdd vdd pmos_lvt l=80n nfin=10
Nref_p10 bias_p bias_p vdd vdd pmos_lvt l=80n nfin=10
Nref_p11 bias_p bias_p vdd vdd pmos_lvt l=80n nfin=10
Nref_p12 bias_p bias_p vdd vdd pmos_lvt l=80n nfin=10

* DOWN CURRENT REPLICA
* A quarter-size replica of both sources sits at the dummy voltage, and the amplifier sets the
* down bias so that the replica's currents agree; the pump's currents then match across the window.
* Each source and its replica are repeated instances, 12 up and 8 down, so that their threshold offsets
* average: these devices run in weak inversion, where one device's 20 mV would move its current by half.
Nreplica_p1 replica bias_p vdd vdd pmos_lvt l=80n nfin=5 $ 60 fins, a quarter of the up source
Nreplica_p2 replica bias_p vdd vdd pmos_lvt l=80n nfin=5
Nreplica_p3 replica bias_p vdd vdd pmos_lvt l=80n nfin=5
Nreplica_p4 replica bias_p vdd vdd pmos_lvt l=80n nfin=5
Nreplica_p5 replica bias_p vdd vdd pmos_lvt l=80n nfin=5
Nreplica_p6 replica bias_p vdd vdd pmos_lvt l=80n nfin=5
Nreplica_p7 replica bias_p vdd vdd pmos_lvt l=80n nfin=5
Nreplica_p8 replica bias_p vdd vdd pmos_lvt l=80n nfin=5
Nreplica_p9 replica bias_p vdd vdd pmos_lvt l=80n nfin=5
Nreplica_p10 replica bias_p vdd vdd pmos_lvt l=80n nfin=5
Nreplica_p11 replica bias_p vdd vdd pmos_lvt l=80n nfin=5
Nreplica_p12 replica bias_p vdd vdd pmos_lvt l=80n nfin=5
Nreplica_n1 replica bias_n vss vss nmos_lvt l=80n nfin=5 $ 40 fins, a quarter of the down source
Nreplica_n2 replica bias_n vss vss nmos_lvt l=80n nfin=5
Nreplica_n3 replica bias_n vss vss nmos_lvt l=80n nfin=5
Nreplica_n4 replica bias_n vss vss nmos_lvt l=80n nfin=5
Nreplica_n5 replica bias_n vss vss nmos_lvt l=80n nfin=5
Nreplica_n6 replica bias_n vss vss nmos_lvt l=80n nfin=5
Nreplica_n7 replica bias_n vss vss nmos_lvt l=80n nfin=5
Nreplica_n8 replica bias_n vss vss nmos_lvt l=80n nfin=5
Nmatch_tail match_tail ibias vss vss nmos_lvt l=80n nfin=8 $ 16 uA
Nmatch_replica match_mirror replica match_tail vss nmos_lvt l=80n nfin=2 $ 2 fins hold the loop's crossover below 200 MHz
Nmatch_dummy bias_n dummy match_tail vss nmos_lvt l=80n nfin=2
Nmatch_load_diode match_mirror match_mirror vdd vdd pmos_lvt l=80n nfin=4
Nmatch_load_out bias_n match_mirror vdd vdd pmos_lvt l=80n nfin=4
* Compensate across the replica's down device and not to ground: the slew rate is then the tail
* over 50 fF, and bias_n settles within a few ns after en rises instead of tens of ns.
Cmatch_miller bias_n replica {50f*cspread}
Cmatch bias_n vss {50f*cspread}
* The amplifier starves when the pump is off or vctrl sits near ground; these leaks then take
* the down bias and the replica low, so the down current stays off instead of floating.
Rmatch_leak bias_n vss {100meg*rspread}
Rreplica_leak replica vss {100meg*rspread}

* PUMP SOURCES
Nsource_up1 source_up bias_p vdd vdd pmos_lvt l=80n nfin=20 $ 240 fins, four times the reference
Nsource_up2 source_up bias_p vdd vdd pmos_lvt l=80n nfin=20
Nsource_up3 source_up bias_p vdd vdd pmos_lvt l=80n nfin=20
Nsource_up4 source_up bias_p vdd vdd pmos_lvt l=80n nfin=20
Nsource_up5 source_up bias_p vdd vdd pmos_lvt l=80n nfin=20
Nsource_up6 source_up bias_p vdd vdd pmos_lvt l=80n nfin=20
Nsource_up7 source_up bias_p vdd vdd pmos_lvt l=80n nfin=20
Nsource_up8 source_up bias_p vdd vdd pmos_lvt l=80n nfin=20
Nsource_up9 source_up bias_p vdd vdd pmos_lvt l=80n nfin=20
Nsource_up10 source_up bias_p vdd vdd pmos_lvt l=80n nfin=20
Nsource_up11 source_up bias_p vdd vdd pmos_lvt l=80n nfin=20
Nsource_up12 source_up bias_p vdd vdd pmos_lvt l=80n nfin=20
Nsource_dn1 source_dn bias_n vss vss nmos_lvt l=80n nfin=20 $ 160 fins, 1 uA a fin stays saturated down to 0.13 V
Nsource_dn2 source_dn bias_n vss vss nmos_lvt l=80n nfin=20
Nsource_dn3 source_dn bias_n vss vss nmos_lvt l=80n nfin=20
Nsource_dn4 source_dn bias_n vss vss nmos_lvt l=80n nfin=20
Nsource_dn5 source_dn bias_n vss vss nmos_lvt l=80n nfin=20
Nsource_dn6 source_dn bias_n vss vss nmos_lvt l=80n nfin=20
Nsource_dn7 source_dn bias_n vss vss nmos_lvt l=80n nfin=20
Nsource_dn8 source_dn bias_n vss vss nmos_lvt l=80n nfin=20

* STEERING SWITCHES
* In standby the detector holds up and dn low, which parks both currents on the dummy node.
Nsteer_up_ctrl vctrl upb source_up vdd pmos_lvt l=20n nfin=40
Nsteer_up_dummy dummy up source_up vdd pmos_lvt l=20n nfin=40
Nsteer_dn_ctrl vctrl dn source_dn vss nmos_lvt l=20n nfin=40 $ 22 mV at 160 uA and vctrl 0.15 V
Nsteer_dn_dummy dummy dnb source_dn vss nmos_lvt l=20n nfin=40

* BUFFER INPUT PAIR
Ntail tail ibias vss vss nmos_lvt l=80n nfin=1 $ 2 uA, weak inversion down to vctrl 0.15 V
Npair_ctrl1 first_stage vctrl tail vss nmos_lvt l=80n nfin=2
Npair_ctrl2 first_stage vctrl tail vss nmos_lvt l=80n nfin=2
Npair_ctrl3 first_stage vctrl tail vss nmos_lvt l=80n nfin=2
Npair_ctrl4 first_stage vctrl tail vss nmos_lvt l=80n nfin=2
Npair_ctrl5 first_stage vctrl tail vss nmos_lvt l=80n nfin=2
Npair_ctrl6 first_stage vctrl tail vss nmos_lvt l=80n nfin=2
Npair_ctrl7 first_stage vctrl tail vss nmos_lvt l=80n nfin=2
Npair_ctrl8 first_stage vctrl tail vss nmos_lvt l=80n nfin=2
Npair_ctrl9 first_stage vctrl tail vss nmos_lvt l=80n nfin=2
Npair_ctrl10 first_stage vctrl tail vss nmos_lvt l=80n nfin=2
Npair_ctrl11 first_stage vctrl tail vss nmos_lvt l=80n nfin=2
Npair_ctrl12 first_stage vctrl tail vss nmos_lvt l=80n nfin=2
Npair_ctrl13 first_stage vctrl tail vss nmos_lvt l=80n nfin=2
Npair_ctrl14 first_stage vctrl tail vss nmos_lvt l=80n nfin=2
Npair_ctrl15 first_stage vctrl tail vss nmos_lvt l=80n nfin=2
Npair_ctrl16 first_stage vctrl tail vss nmos_lvt l=80n nfin=2
Npair_dummy1 mirror dummy tail vss nmos_lvt l=80n nfin=2
Npair_dummy2 mirror dummy tail vss nmos_lvt l=80n nfin=2
Npair_dummy3 mirror dummy tail vss nmos_lvt l=80n nfin=2
Npair_dummy4 mirror dummy tail vss nmos_lvt l=80n nfin=2
Npair_dummy5 mirror dummy tail vss nmos_lvt l=80n nfin=2
Npair_dummy6 mirror dummy tail vss nmos_lvt l=80n nfin=2
Npair_dummy7 mirror dummy tail vss nmos_lvt l=80n nfin=2
Npair_dummy8 mirror dummy tail vss nmos_lvt l=80n nfin=2
Npair_dummy9 mirror dummy tail vss nmos_lvt l=80n nfin=2
Npair_dummy10 mirror dummy tail vss nmos_lvt l=80n nfin=2
Npair_dummy11 mirror dummy tail vss nmos_lvt l=80n nfin=2
Npair_dummy12 mirror dummy tail vss nmos_lvt l=80n nfin=2
Npair_dummy13 mirror dummy tail vss nmos_lvt l=80n nfin=2
Npair_dummy14 mirror dummy tail vss nmos_lvt l=80n nfin=2
Npair_dummy15 mirror dummy tail vss nmos_lvt l=80n nfin=2
Npair_dummy16 mirror dummy tail vss nmos_lvt l=80n nfin=2
Nload_diode mirror mirror vdd vdd pmos_lvt l=80n nfin=8 $ matches the driver's gate voltage in standby
Nload_out first_stage mirror vdd vdd pmos_lvt l=80n nfin=8

* BUFFER OUTPUT STAGE
Ndrive dummy first_stage vdd vdd pmos_lvt l=20n nfin=128
Nsink_idle dummy ibias vss vss nmos_lvt l=80n nfin=15 $ keeps the buffer alive in standby
Nsink_pump1 dummy bias_n vss vss nmos_lvt l=80n nfin=20 $ 160 fins, sinks Icp, so a parked up current holds the dummy node; 8 instances hold it under mismatch
Nsink_pump2 dummy bias_n vss vss nmos_lvt l=80n nfin=20
Nsink_pump3 dummy bias_n vss vss nmos_lvt l=80n nfin=20
Nsink_pump4 dummy bias_n vss vss nmos_lvt l=80n nfin=20
Nsink_pump5 dummy bias_n vss vss nmos_lvt l=80n nfin=20
Nsink_pump6 dummy bias_n vss vss nmos_lvt l=80n nfin=20
Nsink_pump7 dummy bias_n vss vss nmos_lvt l=80n nfin=20
Nsink_pump8 dummy bias_n vss vss nmos_lvt l=80n nfin=20
Rzero first_stage comp {2k*rspread}
Ccomp comp dummy {100f*cspread}
Cdummy dummy vss {0.5p*cspread}

* PRESET REFERENCE
* A resistive DAC from the preset bits themselves gives 0.29, 0.5 and 0.71 of vdd for codes 1, 2 and 3.
* Its 0.5 Mohm lets the pair's gate settle in about 0.5 ns.
Rpreset1 preset1 level {1.167meg*rspread}
Rpreset0 preset0 level {2.333meg*rspread}
Rpreset_up vdd level {7meg*rspread}
Rpreset_down level vss {1.75meg*rspread}

* PRESET BIAS
* The preset takes its bias from vdd through a resistor and not from ibias, which takes about 30 ns
* to come up from a cold start; the preset must hold vctrl within a few ns. The bits only switch it,
* since a load on them would pull the level through the logic's drivers.
Ninvert0_p preset0_b preset0 vdd vdd pmos_lvt l=20n nfin=1
Ninvert0_n preset0_b preset0 vss vss nmos_lvt l=20n nfin=1
Npreset_on1 preset_supply preset1_b vdd vdd pmos_lvt l=20n nfin=2
Npreset_on0 preset_supply preset0_b vdd vdd pmos_lvt l=20n nfin=2
Rpreset_bias preset_supply preset_bias {40k*rspread}
Npreset_bias preset_bias preset_bias vss vss nmos_lvt l=80n nfin=10 $ 10 uA, 1 uA a fin

* PRESET PAIR
* In preset this pair takes the buffer to the level and the switches below tie vctrl to the buffer.
* Keep this pair on a mirror of its own: on the buffer's mirror, its current lets the input pair,
* in triode with vctrl and the dummy node near vdd, hold the driver on, a second stable state.
Npreset_level first_stage level preset_tail vss nmos_lvt l=40n nfin=32 $ weak inversion, works down to code 1
Npreset_dummy preset_mirror dummy preset_tail vss nmos_lvt l=40n nfin=32
Npreset_tail preset_tail preset_bias vss vss nmos_lvt l=80n nfin=16 $ 16 uA, slews Ccomp at 0.16 V/ns
Npreset_load_diode preset_mirror preset_mirror vdd vdd pmos_lvt l=80n nfin=16
Npreset_load_out first_stage preset_mirror vdd vdd pmos_lvt l=80n nfin=16
Npreset_sink dummy preset_bias vss vss nmos_lvt l=80n nfin=120 $ 120 uA, pulls the dummy node down after a cold start

* PRESET SWITCHES
Ninvert_p preset1_b preset1 vdd vdd pmos_lvt l=20n nfin=1
Ninvert_n preset1_b preset1 vss vss nmos_lvt l=20n nfin=1
Npreset_n vctrl preset0 dummy vss nmos_lvt l=20n nfin=8 $ codes 1 and 3
Npreset_p vctrl preset1_b dummy vdd pmos_lvt l=20n nfin=8 $ codes 2 and 3

* WIRE LOADS
Cw_sum sum vss {cwire}
Cw_leg0 leg0 vss {cwire}
Cw_leg1 leg1 vss {cwire}
Cw_leg2 leg2 vss {cwire}
Cw_leg3 leg3 vss {cwire}
Cw_bias_p bias_p vss {cwire}
Cw_bias_n bias_n vss {cwire}
Cw_replica replica vss {cwire}
Cw_match_tail match_tail vss {cwire}
Cw_match_mirror match_mirror vss {cwire}
Cw_src_up source_up vss {cwire}
Cw_src_dn source_dn vss {cwire}
Cw_tail tail vss {cwire}
Cw_out1 first_stage vss {cwire}
Cw_mirror mirror vss {cwire}
Cw_dummy dummy vss {cwire}
Cw_comp comp vss {cwire}
Cw_level level vss {cwire}
Cw_preset_tail preset_tail vss {cwire}
Cw_preset_mirror preset_mirror vss {cwire}
Cw_preset0_b preset0_b vss {cwire}
Cw_preset_supply preset_supply vss {cwire}
Cw_preset_bias preset_bias vss {cwire}
Cw_preset1_b preset1_b vss {cwire}
.ends cp
