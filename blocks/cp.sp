.subckt cp up upb dn dnb icp3 icp2 icp1 icp0 en preset1 preset0 ibias vctrl vdd vss
* BIAS
Nbias1 ibias ibias vss vss nmos_lvt l=80n nfin=1 $ 5 fins, 2 uA a fin from the 10 uA reference
Nbias2 ibias ibias vss vss nmos_lvt l=80n nfin=1
Nbias3 ibias ibias vss vss nmos_lvt l=80n nfin=1
Nbias4 ibias ibias vss vss nmos_lvt l=80n nfin=1
Nbias5 ibias ibias vss vss nmos_lvt l=80n nfin=1

* REFERENCE LEVEL
* The level is 0.6 of en, so the pump is off in standby and Icp follows vdd as the bias block's current does.
* The divider draws 1.4 uA from the logic's driver and settles in 2.4 ns.
Rlevel_top en ref_level {200k*rspread}
Rlevel_bottom ref_level vss {300k*rspread}
Clevel ref_level vss {20f*cspread}

* REFERENCE AMPLIFIER
* It forces the level across the code's resistors through the reference instances, so Icp is the level over
* the resistors and one mirror ratio; Icp R then holds over rspread. Its pair and loads are repeated instances,
* since each instance's 20 mV of threshold would otherwise be a 5% step in Icp.
Nref_tail ref_tail ibias vss vss nmos_lvt l=80n nfin=8 $ 16 uA, slews bias_p at 30 V/us
Nref_sense1 ref_mirror ref_top ref_tail vss nmos_lvt l=80n nfin=1
Nref_sense2 ref_mirror ref_top ref_tail vss nmos_lvt l=80n nfin=1
Nref_sense3 ref_mirror ref_top ref_tail vss nmos_lvt l=80n nfin=1
Nref_sense4 ref_mirror ref_top ref_tail vss nmos_lvt l=80n nfin=1
Nref_sense5 ref_mirror ref_top ref_tail vss nmos_lvt l=80n nfin=1
Nref_sense6 ref_mirror ref_top ref_tail vss nmos_lvt l=80n nfin=1
Nref_sense7 ref_mirror ref_top ref_tail vss nmos_lvt l=80n nfin=1
Nref_sense8 ref_mirror ref_top ref_tail vss nmos_lvt l=80n nfin=1
Nref_sense9 ref_mirror ref_top ref_tail vss nmos_lvt l=80n nfin=1
Nref_sense10 ref_mirror ref_top ref_tail vss nmos_lvt l=80n nfin=1
Nref_sense11 ref_mirror ref_top ref_tail vss nmos_lvt l=80n nfin=1
Nref_sense12 ref_mirror ref_top ref_tail vss nmos_lvt l=80n nfin=1
Nref_sense13 ref_mirror ref_top ref_tail vss nmos_lvt l=80n nfin=1
Nref_sense14 ref_mirror ref_top ref_tail vss nmos_lvt l=80n nfin=1
Nref_sense15 ref_mirror ref_top ref_tail vss nmos_lvt l=80n nfin=1
Nref_sense16 ref_mirror ref_top ref_tail vss nmos_lvt l=80n nfin=1
Nref_level1 bias_p ref_level ref_tail vss nmos_lvt l=80n nfin=1
Nref_level2 bias_p ref_level ref_tail vss nmos_lvt l=80n nfin=1
Nref_level3 bias_p ref_level ref_tail vss nmos_lvt l=80n nfin=1
Nref_level4 bias_p ref_level ref_tail vss nmos_lvt l=80n nfin=1
Nref_level5 bias_p ref_level ref_tail vss nmos_lvt l=80n nfin=1
Nref_level6 bias_p ref_level ref_tail vss nmos_lvt l=80n nfin=1
Nref_level7 bias_p ref_level ref_tail vss nmos_lvt l=80n nfin=1
Nref_level8 bias_p ref_level ref_tail vss nmos_lvt l=80n nfin=1
Nref_level9 bias_p ref_level ref_tail vss nmos_lvt l=80n nfin=1
Nref_level10 bias_p ref_level ref_tail vss nmos_lvt l=80n nfin=1
Nref_level11 bias_p ref_level ref_tail vss nmos_lvt l=80n nfin=1
Nref_level12 bias_p ref_level ref_tail vss nmos_lvt l=80n nfin=1
Nref_level13 bias_p ref_level ref_tail vss nmos_lvt l=80n nfin=1
Nref_level14 bias_p ref_level ref_tail vss nmos_lvt l=80n nfin=1
Nref_level15 bias_p ref_level ref_tail vss nmos_lvt l=80n nfin=1
Nref_level16 bias_p ref_level ref_tail vss nmos_lvt l=80n nfin=1
Nref_load_diode1 ref_mirror ref_mirror vdd vdd pmos_lvt l=80n nfin=1
Nref_load_diode2 ref_mirror ref_mirror vdd vdd pmos_lvt l=80n nfin=1
Nref_load_diode3 ref_mirror ref_mirror vdd vdd pmos_lvt l=80n nfin=1
Nref_load_diode4 ref_mirror ref_mirror vdd vdd pmos_lvt l=80n nfin=1
Nref_load_out1 bias_p ref_mirror vdd vdd pmos_lvt l=80n nfin=1
Nref_load_out2 bias_p ref_mirror vdd vdd pmos_lvt l=80n nfin=1
Nref_load_out3 bias_p ref_mirror vdd vdd pmos_lvt l=80n nfin=1
Nref_load_out4 bias_p ref_mirror vdd vdd pmos_lvt l=80n nfin=1
Cbias_p bias_p vss {0.5p*cspread} $ dominant pole, below the resistor node's at about 600 MHz
* In standby both sides of the pair are off and only leakage would set bias_p and bias_n, so these hold the
* sources firmly off.
Nref_off bias_p en vdd vdd pmos_lvt l=20n nfin=1
Nen_invert_p en_b en vdd vdd pmos_lvt l=20n nfin=1
Nen_invert_n en_b en vss vss nmos_lvt l=20n nfin=1
Ndown_off bias_n en_b vss vss nmos_lvt l=20n nfin=1

* REFERENCE AND CODE RESISTORS
* Each resistor is its current's 0.42 V less its switch's on-resistance at tt, 5.3 kohm a fin.
Nref1 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref2 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref3 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref4 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref5 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref6 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref7 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref8 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref9 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref10 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref11 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref12 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref13 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref14 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref15 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref16 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref17 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref18 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref19 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref20 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref21 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref22 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref23 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref24 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref25 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref26 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref27 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref28 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref29 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref30 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref31 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref32 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref33 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref34 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref35 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref36 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref37 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref38 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref39 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Nref40 ref_top bias_p vdd vdd pmos_lvt l=80n nfin=1
Rbase ref_top vss {13.125k*rspread} $ 32 uA
Rcode3 ref_top code3 {12.795k*rspread} $ 32 uA
Rcode2 ref_top code2 {25.59k*rspread} $ 16 uA
Rcode1 ref_top code1 {51.18k*rspread} $ 8 uA
Rcode0 ref_top code0 {102.36k*rspread} $ 4 uA
Ncode3 code3 icp3 vss vss nmos_lvt l=20n nfin=16
Ncode2 code2 icp2 vss vss nmos_lvt l=20n nfin=8
Ncode1 code1 icp1 vss vss nmos_lvt l=20n nfin=4
Ncode0 code0 icp0 vss vss nmos_lvt l=20n nfin=2

* PUMP SOURCES
* The up source is the reference's twin, 40 one-fin instances. The down source is set by bias_n, which the
* servo below trims.
Nsource_up1 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up2 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up3 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up4 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up5 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up6 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up7 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up8 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up9 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up10 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up11 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up12 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up13 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up14 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up15 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up16 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up17 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up18 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up19 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up20 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up21 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up22 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up23 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up24 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up25 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up26 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up27 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up28 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up29 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up30 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up31 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up32 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up33 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up34 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up35 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up36 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up37 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up38 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up39 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_up40 source_up bias_p vdd vdd pmos_lvt l=80n nfin=1
Nsource_dn1 source_dn bias_n vss vss nmos_lvt l=80n nfin=4 $ 40 fins, Icp; the servo takes out their mismatch
Nsource_dn2 source_dn bias_n vss vss nmos_lvt l=80n nfin=4
Nsource_dn3 source_dn bias_n vss vss nmos_lvt l=80n nfin=4
Nsource_dn4 source_dn bias_n vss vss nmos_lvt l=80n nfin=4
Nsource_dn5 source_dn bias_n vss vss nmos_lvt l=80n nfin=4
Nsource_dn6 source_dn bias_n vss vss nmos_lvt l=80n nfin=4
Nsource_dn7 source_dn bias_n vss vss nmos_lvt l=80n nfin=4
Nsource_dn8 source_dn bias_n vss vss nmos_lvt l=80n nfin=4
Nsource_dn9 source_dn bias_n vss vss nmos_lvt l=80n nfin=4
Nsource_dn10 source_dn bias_n vss vss nmos_lvt l=80n nfin=4

* DOWN BIAS
* A copy of 0.2 of the reference and a trim of up to 0.9 feed the diode, so the down current runs from 0.4 to
* 2.2 Icp as the trim's gate hold falls. The copy, the diode and the source are few instances, since the servo
* takes out their mismatch; the trim's reach covers three sigma of it.
Ncopy1 bias_n bias_p vdd vdd pmos_lvt l=80n nfin=1 $ 8 fins, 0.2 Icp
Ncopy2 bias_n bias_p vdd vdd pmos_lvt l=80n nfin=1
Ncopy3 bias_n bias_p vdd vdd pmos_lvt l=80n nfin=1
Ncopy4 bias_n bias_p vdd vdd pmos_lvt l=80n nfin=1
Ncopy5 bias_n bias_p vdd vdd pmos_lvt l=80n nfin=1
Ncopy6 bias_n bias_p vdd vdd pmos_lvt l=80n nfin=1
Ncopy7 bias_n bias_p vdd vdd pmos_lvt l=80n nfin=1
Ncopy8 bias_n bias_p vdd vdd pmos_lvt l=80n nfin=1
Ntrim_tail1 trim_source bias_p vdd vdd pmos_lvt l=80n nfin=12 $ 36 fins, up to 0.9 Icp
Ntrim_tail2 trim_source bias_p vdd vdd pmos_lvt l=80n nfin=12
Ntrim_tail3 trim_source bias_p vdd vdd pmos_lvt l=80n nfin=12
Ntrim bias_n hold trim_source vdd pmos_lvt l=20n nfin=24 $ hold 0.3 to 0.56 V over corners and the window
Ndiode1 bias_n bias_n vss vss nmos_lvt l=80n nfin=2 $ 20 fins, half the source
Ndiode2 bias_n bias_n vss vss nmos_lvt l=80n nfin=2
Ndiode3 bias_n bias_n vss vss nmos_lvt l=80n nfin=2
Ndiode4 bias_n bias_n vss vss nmos_lvt l=80n nfin=2
Ndiode5 bias_n bias_n vss vss nmos_lvt l=80n nfin=2
Ndiode6 bias_n bias_n vss vss nmos_lvt l=80n nfin=2
Ndiode7 bias_n bias_n vss vss nmos_lvt l=80n nfin=2
Ndiode8 bias_n bias_n vss vss nmos_lvt l=80n nfin=2
Ndiode9 bias_n bias_n vss vss nmos_lvt l=80n nfin=2
Ndiode10 bias_n bias_n vss vss nmos_lvt l=80n nfin=2

* STEERING SWITCHES
* In standby the detector holds up and dn low, which parks both currents on the dummy node. Each switch is four
* instances, since near the window's ends a source's headroom hangs on its switch's threshold, and the servo
* matches the currents only through the parked switches.
Nsteer_up_ctrl1 vctrl upb source_up vdd pmos_lvt l=20n nfin=10
Nsteer_up_ctrl2 vctrl upb source_up vdd pmos_lvt l=20n nfin=10
Nsteer_up_ctrl3 vctrl upb source_up vdd pmos_lvt l=20n nfin=10
Nsteer_up_ctrl4 vctrl upb source_up vdd pmos_lvt l=20n nfin=10
Nsteer_up_dummy1 dummy up source_up vdd pmos_lvt l=20n nfin=10
Nsteer_up_dummy2 dummy up source_up vdd pmos_lvt l=20n nfin=10
Nsteer_up_dummy3 dummy up source_up vdd pmos_lvt l=20n nfin=10
Nsteer_up_dummy4 dummy up source_up vdd pmos_lvt l=20n nfin=10
Nsteer_dn_ctrl1 vctrl dn source_dn vss nmos_lvt l=20n nfin=10 $ 40 fins, 15 mV at 95 uA and vctrl 0.15 V
Nsteer_dn_ctrl2 vctrl dn source_dn vss nmos_lvt l=20n nfin=10
Nsteer_dn_ctrl3 vctrl dn source_dn vss nmos_lvt l=20n nfin=10
Nsteer_dn_ctrl4 vctrl dn source_dn vss nmos_lvt l=20n nfin=10
Nsteer_dn_dummy1 dummy dnb source_dn vss nmos_lvt l=20n nfin=10
Nsteer_dn_dummy2 dummy dnb source_dn vss nmos_lvt l=20n nfin=10
Nsteer_dn_dummy3 dummy dnb source_dn vss nmos_lvt l=20n nfin=10
Nsteer_dn_dummy4 dummy dnb source_dn vss nmos_lvt l=20n nfin=10

* BUFFER
* The buffer holds drive at vctrl. While both currents are parked, drive feeds the dummy node through the
* sense resistor, which then carries the down current less the up current; otherwise the bypass shorts it.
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
Npair_drive1 mirror drive tail vss nmos_lvt l=80n nfin=2
Npair_drive2 mirror drive tail vss nmos_lvt l=80n nfin=2
Npair_drive3 mirror drive tail vss nmos_lvt l=80n nfin=2
Npair_drive4 mirror drive tail vss nmos_lvt l=80n nfin=2
Npair_drive5 mirror drive tail vss nmos_lvt l=80n nfin=2
Npair_drive6 mirror drive tail vss nmos_lvt l=80n nfin=2
Npair_drive7 mirror drive tail vss nmos_lvt l=80n nfin=2
Npair_drive8 mirror drive tail vss nmos_lvt l=80n nfin=2
Npair_drive9 mirror drive tail vss nmos_lvt l=80n nfin=2
Npair_drive10 mirror drive tail vss nmos_lvt l=80n nfin=2
Npair_drive11 mirror drive tail vss nmos_lvt l=80n nfin=2
Npair_drive12 mirror drive tail vss nmos_lvt l=80n nfin=2
Npair_drive13 mirror drive tail vss nmos_lvt l=80n nfin=2
Npair_drive14 mirror drive tail vss nmos_lvt l=80n nfin=2
Npair_drive15 mirror drive tail vss nmos_lvt l=80n nfin=2
Npair_drive16 mirror drive tail vss nmos_lvt l=80n nfin=2
Nload_diode1 mirror mirror vdd vdd pmos_lvt l=80n nfin=2 $ matches the driver's gate voltage in standby
Nload_diode2 mirror mirror vdd vdd pmos_lvt l=80n nfin=2
Nload_diode3 mirror mirror vdd vdd pmos_lvt l=80n nfin=2
Nload_diode4 mirror mirror vdd vdd pmos_lvt l=80n nfin=2
Nload_out1 first_stage mirror vdd vdd pmos_lvt l=80n nfin=2
Nload_out2 first_stage mirror vdd vdd pmos_lvt l=80n nfin=2
Nload_out3 first_stage mirror vdd vdd pmos_lvt l=80n nfin=2
Nload_out4 first_stage mirror vdd vdd pmos_lvt l=80n nfin=2
Ndrive drive first_stage vdd vdd pmos_lvt l=20n nfin=128
Nsink_idle drive ibias vss vss nmos_lvt l=80n nfin=15 $ keeps the buffer alive in standby
Nsink_pump1 drive bias_n vss vss nmos_lvt l=80n nfin=20 $ 40 fins sink Icp, so a parked up current holds the node
Nsink_pump2 drive bias_n vss vss nmos_lvt l=80n nfin=20
Rzero first_stage comp {2k*rspread}
Ccomp comp drive {100f*cspread}
Rsense drive dummy {50k*rspread} $ 50 mV a uA, against the servo's few mV of offset
Nbypass_n drive connect_b dummy vss nmos_lvt l=20n nfin=16
Nbypass_p drive connect dummy vdd pmos_lvt l=20n nfin=16
Cdummy dummy vss {0.2p*cspread}

* SERVO
* While both currents are parked and the pump is on, the servo integrates the sense resistor's voltage on hold,
* so the parked down current comes to equal the parked up current at vctrl. Otherwise the switches open and
* hold keeps its level through every pulse and through standby. A DC point has no such memory: a bench that
* steers one source must hold hold at its parked value.
Nservo_tail servo_tail ibias vss vss nmos_lvt l=80n nfin=1 $ 2 uA, slews hold at 0.4 V/us
Nservo_drive1 servo_mirror drive servo_tail vss nmos_lvt l=80n nfin=1
Nservo_drive2 servo_mirror drive servo_tail vss nmos_lvt l=80n nfin=1
Nservo_drive3 servo_mirror drive servo_tail vss nmos_lvt l=80n nfin=1
Nservo_drive4 servo_mirror drive servo_tail vss nmos_lvt l=80n nfin=1
Nservo_drive5 servo_mirror drive servo_tail vss nmos_lvt l=80n nfin=1
Nservo_drive6 servo_mirror drive servo_tail vss nmos_lvt l=80n nfin=1
Nservo_drive7 servo_mirror drive servo_tail vss nmos_lvt l=80n nfin=1
Nservo_drive8 servo_mirror drive servo_tail vss nmos_lvt l=80n nfin=1
Nservo_drive9 servo_mirror drive servo_tail vss nmos_lvt l=80n nfin=1
Nservo_drive10 servo_mirror drive servo_tail vss nmos_lvt l=80n nfin=1
Nservo_drive11 servo_mirror drive servo_tail vss nmos_lvt l=80n nfin=1
Nservo_drive12 servo_mirror drive servo_tail vss nmos_lvt l=80n nfin=1
Nservo_drive13 servo_mirror drive servo_tail vss nmos_lvt l=80n nfin=1
Nservo_drive14 servo_mirror drive servo_tail vss nmos_lvt l=80n nfin=1
Nservo_drive15 servo_mirror drive servo_tail vss nmos_lvt l=80n nfin=1
Nservo_drive16 servo_mirror drive servo_tail vss nmos_lvt l=80n nfin=1
Nservo_dummy1 servo_out dummy servo_tail vss nmos_lvt l=80n nfin=1
Nservo_dummy2 servo_out dummy servo_tail vss nmos_lvt l=80n nfin=1
Nservo_dummy3 servo_out dummy servo_tail vss nmos_lvt l=80n nfin=1
Nservo_dummy4 servo_out dummy servo_tail vss nmos_lvt l=80n nfin=1
Nservo_dummy5 servo_out dummy servo_tail vss nmos_lvt l=80n nfin=1
Nservo_dummy6 servo_out dummy servo_tail vss nmos_lvt l=80n nfin=1
Nservo_dummy7 servo_out dummy servo_tail vss nmos_lvt l=80n nfin=1
Nservo_dummy8 servo_out dummy servo_tail vss nmos_lvt l=80n nfin=1
Nservo_dummy9 servo_out dummy servo_tail vss nmos_lvt l=80n nfin=1
Nservo_dummy10 servo_out dummy servo_tail vss nmos_lvt l=80n nfin=1
Nservo_dummy11 servo_out dummy servo_tail vss nmos_lvt l=80n nfin=1
Nservo_dummy12 servo_out dummy servo_tail vss nmos_lvt l=80n nfin=1
Nservo_dummy13 servo_out dummy servo_tail vss nmos_lvt l=80n nfin=1
Nservo_dummy14 servo_out dummy servo_tail vss nmos_lvt l=80n nfin=1
Nservo_dummy15 servo_out dummy servo_tail vss nmos_lvt l=80n nfin=1
Nservo_dummy16 servo_out dummy servo_tail vss nmos_lvt l=80n nfin=1
Nservo_load_diode1 servo_mirror servo_mirror vdd vdd pmos_lvt l=80n nfin=1
Nservo_load_diode2 servo_mirror servo_mirror vdd vdd pmos_lvt l=80n nfin=1
Nservo_load_diode3 servo_mirror servo_mirror vdd vdd pmos_lvt l=80n nfin=1
Nservo_load_diode4 servo_mirror servo_mirror vdd vdd pmos_lvt l=80n nfin=1
Nservo_load_out1 servo_out servo_mirror vdd vdd pmos_lvt l=80n nfin=1
Nservo_load_out2 servo_out servo_mirror vdd vdd pmos_lvt l=80n nfin=1
Nservo_load_out3 servo_out servo_mirror vdd vdd pmos_lvt l=80n nfin=1
Nservo_load_out4 servo_out servo_mirror vdd vdd pmos_lvt l=80n nfin=1
Nhold_n servo_out connect hold vss nmos_lvt l=20n nfin=1
Nhold_p servo_out connect_b hold vdd pmos_lvt l=20n nfin=1
Chold hold vss {5p*cspread} $ to ground: a run from uic starts a capacitor to vdd with vdd at 0

* SERVO CONNECT
* The servo runs through the preset too, since the preset ties vctrl to drive and not to the dummy node.
Nidle_p1 idle_stack up vdd vdd pmos_lvt l=20n nfin=2
Nidle_p2 idle dn idle_stack vdd pmos_lvt l=20n nfin=2
Nidle_n1 idle up vss vss nmos_lvt l=20n nfin=1
Nidle_n2 idle dn vss vss nmos_lvt l=20n nfin=1
Nconnect_p1 connect_b idle vdd vdd pmos_lvt l=20n nfin=1
Nconnect_p2 connect_b en vdd vdd pmos_lvt l=20n nfin=1
Nconnect_n1 connect_b idle connect_stack vss nmos_lvt l=20n nfin=2
Nconnect_n2 connect_stack en vss vss nmos_lvt l=20n nfin=2
Nconnect_inv_p connect connect_b vdd vdd pmos_lvt l=20n nfin=1
Nconnect_inv_n connect connect_b vss vss nmos_lvt l=20n nfin=1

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
Npreset_dummy preset_mirror drive preset_tail vss nmos_lvt l=40n nfin=32
Npreset_tail preset_tail preset_bias vss vss nmos_lvt l=80n nfin=16 $ 16 uA, slews Ccomp at 0.16 V/ns
Npreset_load_diode preset_mirror preset_mirror vdd vdd pmos_lvt l=80n nfin=16
Npreset_load_out first_stage preset_mirror vdd vdd pmos_lvt l=80n nfin=16
Npreset_sink drive preset_bias vss vss nmos_lvt l=80n nfin=120 $ 120 uA, pulls the dummy node down after a cold start

* PRESET SWITCHES
Ninvert_p preset1_b preset1 vdd vdd pmos_lvt l=20n nfin=1
Ninvert_n preset1_b preset1 vss vss nmos_lvt l=20n nfin=1
Npreset_n vctrl preset0 drive vss nmos_lvt l=20n nfin=8 $ codes 1 and 3
Npreset_p vctrl preset1_b drive vdd pmos_lvt l=20n nfin=8 $ codes 2 and 3

* WIRE LOADS
Cw_ref_level ref_level vss {cwire}
Cw_ref_tail ref_tail vss {cwire}
Cw_ref_mirror ref_mirror vss {cwire}
Cw_bias_p bias_p vss {cwire}
Cw_ref_top ref_top vss {cwire}
Cw_code3 code3 vss {cwire}
Cw_code2 code2 vss {cwire}
Cw_code1 code1 vss {cwire}
Cw_code0 code0 vss {cwire}
Cw_bias_n bias_n vss {cwire}
Cw_en_b en_b vss {cwire}
Cw_trim_source trim_source vss {cwire}
Cw_source_up source_up vss {cwire}
Cw_source_dn source_dn vss {cwire}
Cw_tail tail vss {cwire}
Cw_first_stage first_stage vss {cwire}
Cw_mirror mirror vss {cwire}
Cw_drive drive vss {cwire}
Cw_dummy dummy vss {cwire}
Cw_comp comp vss {cwire}
Cw_servo_tail servo_tail vss {cwire}
Cw_servo_mirror servo_mirror vss {cwire}
Cw_servo_out servo_out vss {cwire}
Cw_hold hold vss {cwire}
Cw_idle idle vss {cwire}
Cw_idle_stack idle_stack vss {cwire}
Cw_connect_stack connect_stack vss {cwire}
Cw_connect_b connect_b vss {cwire}
Cw_connect connect vss {cwire}
Cw_level level vss {cwire}
Cw_preset_tail preset_tail vss {cwire}
Cw_preset_mirror preset_mirror vss {cwire}
Cw_preset0_b preset0_b vss {cwire}
Cw_preset_supply preset_supply vss {cwire}
Cw_preset_bias preset_bias vss {cwire}
Cw_preset1_b preset1_b vss {cwire}
.ends cp
