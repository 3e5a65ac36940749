.subckt vco vring therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 en op on vdd vss

* RING A
Nmain_a0n a0 a2 vss vss nmos_lvt l=40n nfin=128 $ sized for noise, about 1.7 mA at 8 GHz
Nmain_a0p a0 a2 vring vring pmos_lvt l=40n nfin=128
Nmain_a1n a1 a0 vss vss nmos_lvt l=40n nfin=128
Nmain_a1p a1 a0 vring vring pmos_lvt l=40n nfin=128
Nmain_a2n a2 a1 vss vss nmos_lvt l=40n nfin=128
Nmain_a2p a2 a1 vring vring pmos_lvt l=40n nfin=128

* RING B
Nmain_b0n b0 b2 vss vss nmos_lvt l=40n nfin=128
Nmain_b0p b0 b2 vring vring pmos_lvt l=40n nfin=128
Nmain_b1n b1 b0 vss vss nmos_lvt l=40n nfin=128
Nmain_b1p b1 b0 vring vring pmos_lvt l=40n nfin=128
Nmain_b2n b2 b1 vss vss nmos_lvt l=40n nfin=128
Nmain_b2p b2 b1 vring vring pmos_lvt l=40n nfin=128

* CROSS COUPLING
Ncross_a0n a0 b0 vss vss nmos_lvt l=40n nfin=64 $ half the main inverter holds antiphase
Ncross_a0p a0 b0 vring vring pmos_lvt l=40n nfin=64
Ncross_b0n b0 a0 vss vss nmos_lvt l=40n nfin=64
Ncross_b0p b0 a0 vring vring pmos_lvt l=40n nfin=64
Ncross_a1n a1 b1 vss vss nmos_lvt l=40n nfin=64
Ncross_a1p a1 b1 vring vring pmos_lvt l=40n nfin=64
Ncross_b1n b1 a1 vss vss nmos_lvt l=40n nfin=64
Ncross_b1p b1 a1 vring vring pmos_lvt l=40n nfin=64
Ncross_a2n a2 b2 vss vss nmos_lvt l=40n nfin=64
Ncross_a2p a2 b2 vring vring pmos_lvt l=40n nfin=64
Ncross_b2n b2 a2 vss vss nmos_lvt l=40n nfin=64
Ncross_b2p b2 a2 vring vring pmos_lvt l=40n nfin=64

* BAND CAPACITORS
* Each bit is a capacitor, a switch and a capacitor between the two outputs of a stage. The switch sits at
* a virtual ground, so one switch per stage and bit carries what two switches to vss would.
* Each plate is held by 100 kohm at the mean level of its own stage output, about vring/2. An off plate then
* swings down to about 0 V and never opens its switch, and an on switch still sees 0.5 V of gate drive.
* The plates start at 0 V from a cold start, where the off switches conduct and slow the ring, so the hold
* resistors are kept low enough to charge them within 1.5 ns.
Cband_a0_14 a0 band_a0_14 {5.03f*cspread}
Nband0_14 band_a0_14 therm14 band_b0_14 vss nmos_lvt l=20n nfin=4
Cband_b0_14 band_b0_14 b0 {5.03f*cspread}
Rband_a0_14 a0 band_a0_14 {100k*rspread}
Rband_b0_14 band_b0_14 b0 {100k*rspread}
Cband_a1_14 a1 band_a1_14 {5.03f*cspread}
Nband1_14 band_a1_14 therm14 band_b1_14 vss nmos_lvt l=20n nfin=4
Cband_b1_14 band_b1_14 b1 {5.03f*cspread}
Rband_a1_14 a1 band_a1_14 {100k*rspread}
Rband_b1_14 band_b1_14 b1 {100k*rspread}
Cband_a2_14 a2 band_a2_14 {5.03f*cspread}
Nband2_14 band_a2_14 therm14 band_b2_14 vss nmos_lvt l=20n nfin=4
Cband_b2_14 band_b2_14 b2 {5.03f*cspread}
Rband_a2_14 a2 band_a2_14 {100k*rspread}
Rband_b2_14 band_b2_14 b2 {100k*rspread}
Cband_a0_13 a0 band_a0_13 {4.75f*cspread}
Nband0_13 band_a0_13 therm13 band_b0_13 vss nmos_lvt l=20n nfin=4
Cband_b0_13 band_b0_13 b0 {4.75f*cspread}
Rband_a0_13 a0 band_a0_13 {100k*rspread}
Rband_b0_13 band_b0_13 b0 {100k*rspread}
Cband_a1_13 a1 band_a1_13 {4.75f*cspread}
Nband1_13 band_a1_13 therm13 band_b1_13 vss nmos_lvt l=20n nfin=4
Cband_b1_13 band_b1_13 b1 {4.75f*cspread}
Rband_a1_13 a1 band_a1_13 {100k*rspread}
Rband_b1_13 band_b1_13 b1 {100k*rspread}
Cband_a2_13 a2 band_a2_13 {4.75f*cspread}
Nband2_13 band_a2_13 therm13 band_b2_13 vss nmos_lvt l=20n nfin=4
Cband_b2_13 band_b2_13 b2 {4.75f*cspread}
Rband_a2_13 a2 band_a2_13 {100k*rspread}
Rband_b2_13 band_b2_13 b2 {100k*rspread}
Cband_a0_12 a0 band_a0_12 {4.48f*cspread}
Nband0_12 band_a0_12 therm12 band_b0_12 vss nmos_lvt l=20n nfin=4
Cband_b0_12 band_b0_12 b0 {4.48f*cspread}
Rband_a0_12 a0 band_a0_12 {100k*rspread}
Rband_b0_12 band_b0_12 b0 {100k*rspread}
Cband_a1_12 a1 band_a1_12 {4.48f*cspread}
Nband1_12 band_a1_12 therm12 band_b1_12 vss nmos_lvt l=20n nfin=4
Cband_b1_12 band_b1_12 b1 {4.48f*cspread}
Rband_a1_12 a1 band_a1_12 {100k*rspread}
Rband_b1_12 band_b1_12 b1 {100k*rspread}
Cband_a2_12 a2 band_a2_12 {4.48f*cspread}
Nband2_12 band_a2_12 therm12 band_b2_12 vss nmos_lvt l=20n nfin=4
Cband_b2_12 band_b2_12 b2 {4.48f*cspread}
Rband_a2_12 a2 band_a2_12 {100k*rspread}
Rband_b2_12 band_b2_12 b2 {100k*rspread}
Cband_a0_11 a0 band_a0_11 {4.23f*cspread}
Nband0_11 band_a0_11 therm11 band_b0_11 vss nmos_lvt l=20n nfin=3
Cband_b0_11 band_b0_11 b0 {4.23f*cspread}
Rband_a0_11 a0 band_a0_11 {100k*rspread}
Rband_b0_11 band_b0_11 b0 {100k*rspread}
Cband_a1_11 a1 band_a1_11 {4.23f*cspread}
Nband1_11 band_a1_11 therm11 band_b1_11 vss nmos_lvt l=20n nfin=3
Cband_b1_11 band_b1_11 b1 {4.23f*cspread}
Rband_a1_11 a1 band_a1_11 {100k*rspread}
Rband_b1_11 band_b1_11 b1 {100k*rspread}
Cband_a2_11 a2 band_a2_11 {4.23f*cspread}
Nband2_11 band_a2_11 therm11 band_b2_11 vss nmos_lvt l=20n nfin=3
Cband_b2_11 band_b2_11 b2 {4.23f*cspread}
Rband_a2_11 a2 band_a2_11 {100k*rspread}
Rband_b2_11 band_b2_11 b2 {100k*rspread}
Cband_a0_10 a0 band_a0_10 {3.99f*cspread}
Nband0_10 band_a0_10 therm10 band_b0_10 vss nmos_lvt l=20n nfin=3
Cband_b0_10 band_b0_10 b0 {3.99f*cspread}
Rband_a0_10 a0 band_a0_10 {100k*rspread}
Rband_b0_10 band_b0_10 b0 {100k*rspread}
Cband_a1_10 a1 band_a1_10 {3.99f*cspread}
Nband1_10 band_a1_10 therm10 band_b1_10 vss nmos_lvt l=20n nfin=3
Cband_b1_10 band_b1_10 b1 {3.99f*cspread}
Rband_a1_10 a1 band_a1_10 {100k*rspread}
Rband_b1_10 band_b1_10 b1 {100k*rspread}
Cband_a2_10 a2 band_a2_10 {3.99f*cspread}
Nband2_10 band_a2_10 therm10 band_b2_10 vss nmos_lvt l=20n nfin=3
Cband_b2_10 band_b2_10 b2 {3.99f*cspread}
Rband_a2_10 a2 band_a2_10 {100k*rspread}
Rband_b2_10 band_b2_10 b2 {100k*rspread}
Cband_a0_9 a0 band_a0_9 {3.76f*cspread}
Nband0_9 band_a0_9 therm9 band_b0_9 vss nmos_lvt l=20n nfin=3
Cband_b0_9 band_b0_9 b0 {3.76f*cspread}
Rband_a0_9 a0 band_a0_9 {100k*rspread}
Rband_b0_9 band_b0_9 b0 {100k*rspread}
Cband_a1_9 a1 band_a1_9 {3.76f*cspread}
Nband1_9 band_a1_9 therm9 band_b1_9 vss nmos_lvt l=20n nfin=3
Cband_b1_9 band_b1_9 b1 {3.76f*cspread}
Rband_a1_9 a1 band_a1_9 {100k*rspread}
Rband_b1_9 band_b1_9 b1 {100k*rspread}
Cband_a2_9 a2 band_a2_9 {3.76f*cspread}
Nband2_9 band_a2_9 therm9 band_b2_9 vss nmos_lvt l=20n nfin=3
Cband_b2_9 band_b2_9 b2 {3.76f*cspread}
Rband_a2_9 a2 band_a2_9 {100k*rspread}
Rband_b2_9 band_b2_9 b2 {100k*rspread}
Cband_a0_8 a0 band_a0_8 {3.55f*cspread}
Nband0_8 band_a0_8 therm8 band_b0_8 vss nmos_lvt l=20n nfin=3
Cband_b0_8 band_b0_8 b0 {3.55f*cspread}
Rband_a0_8 a0 band_a0_8 {100k*rspread}
Rband_b0_8 band_b0_8 b0 {100k*rspread}
Cband_a1_8 a1 band_a1_8 {3.55f*cspread}
Nband1_8 band_a1_8 therm8 band_b1_8 vss nmos_lvt l=20n nfin=3
Cband_b1_8 band_b1_8 b1 {3.55f*cspread}
Rband_a1_8 a1 band_a1_8 {100k*rspread}
Rband_b1_8 band_b1_8 b1 {100k*rspread}
Cband_a2_8 a2 band_a2_8 {3.55f*cspread}
Nband2_8 band_a2_8 therm8 band_b2_8 vss nmos_lvt l=20n nfin=3
Cband_b2_8 band_b2_8 b2 {3.55f*cspread}
Rband_a2_8 a2 band_a2_8 {100k*rspread}
Rband_b2_8 band_b2_8 b2 {100k*rspread}
Cband_a0_7 a0 band_a0_7 {3.35f*cspread}
Nband0_7 band_a0_7 therm7 band_b0_7 vss nmos_lvt l=20n nfin=3
Cband_b0_7 band_b0_7 b0 {3.35f*cspread}
Rband_a0_7 a0 band_a0_7 {100k*rspread}
Rband_b0_7 band_b0_7 b0 {100k*rspread}
Cband_a1_7 a1 band_a1_7 {3.35f*cspread}
Nband1_7 band_a1_7 therm7 band_b1_7 vss nmos_lvt l=20n nfin=3
Cband_b1_7 band_b1_7 b1 {3.35f*cspread}
Rband_a1_7 a1 band_a1_7 {100k*rspread}
Rband_b1_7 band_b1_7 b1 {100k*rspread}
Cband_a2_7 a2 band_a2_7 {3.35f*cspread}
Nband2_7 band_a2_7 therm7 band_b2_7 vss nmos_lvt l=20n nfin=3
Cband_b2_7 band_b2_7 b2 {3.35f*cspread}
Rband_a2_7 a2 band_a2_7 {100k*rspread}
Rband_b2_7 band_b2_7 b2 {100k*rspread}
Cband_a0_6 a0 band_a0_6 {3.16f*cspread}
Nband0_6 band_a0_6 therm6 band_b0_6 vss nmos_lvt l=20n nfin=3
Cband_b0_6 band_b0_6 b0 {3.16f*cspread}
Rband_a0_6 a0 band_a0_6 {100k*rspread}
Rband_b0_6 band_b0_6 b0 {100k*rspread}
Cband_a1_6 a1 band_a1_6 {3.16f*cspread}
Nband1_6 band_a1_6 therm6 band_b1_6 vss nmos_lvt l=20n nfin=3
Cband_b1_6 band_b1_6 b1 {3.16f*cspread}
Rband_a1_6 a1 band_a1_6 {100k*rspread}
Rband_b1_6 band_b1_6 b1 {100k*rspread}
Cband_a2_6 a2 band_a2_6 {3.16f*cspread}
Nband2_6 band_a2_6 therm6 band_b2_6 vss nmos_lvt l=20n nfin=3
Cband_b2_6 band_b2_6 b2 {3.16f*cspread}
Rband_a2_6 a2 band_a2_6 {100k*rspread}
Rband_b2_6 band_b2_6 b2 {100k*rspread}
Cband_a0_5 a0 band_a0_5 {2.98f*cspread}
Nband0_5 band_a0_5 therm5 band_b0_5 vss nmos_lvt l=20n nfin=2
Cband_b0_5 band_b0_5 b0 {2.98f*cspread}
Rband_a0_5 a0 band_a0_5 {100k*rspread}
Rband_b0_5 band_b0_5 b0 {100k*rspread}
Cband_a1_5 a1 band_a1_5 {2.98f*cspread}
Nband1_5 band_a1_5 therm5 band_b1_5 vss nmos_lvt l=20n nfin=2
Cband_b1_5 band_b1_5 b1 {2.98f*cspread}
Rband_a1_5 a1 band_a1_5 {100k*rspread}
Rband_b1_5 band_b1_5 b1 {100k*rspread}
Cband_a2_5 a2 band_a2_5 {2.98f*cspread}
Nband2_5 band_a2_5 therm5 band_b2_5 vss nmos_lvt l=20n nfin=2
Cband_b2_5 band_b2_5 b2 {2.98f*cspread}
Rband_a2_5 a2 band_a2_5 {100k*rspread}
Rband_b2_5 band_b2_5 b2 {100k*rspread}
Cband_a0_4 a0 band_a0_4 {2.81f*cspread}
Nband0_4 band_a0_4 therm4 band_b0_4 vss nmos_lvt l=20n nfin=2
Cband_b0_4 band_b0_4 b0 {2.81f*cspread}
Rband_a0_4 a0 band_a0_4 {100k*rspread}
Rband_b0_4 band_b0_4 b0 {100k*rspread}
Cband_a1_4 a1 band_a1_4 {2.81f*cspread}
Nband1_4 band_a1_4 therm4 band_b1_4 vss nmos_lvt l=20n nfin=2
Cband_b1_4 band_b1_4 b1 {2.81f*cspread}
Rband_a1_4 a1 band_a1_4 {100k*rspread}
Rband_b1_4 band_b1_4 b1 {100k*rspread}
Cband_a2_4 a2 band_a2_4 {2.81f*cspread}
Nband2_4 band_a2_4 therm4 band_b2_4 vss nmos_lvt l=20n nfin=2
Cband_b2_4 band_b2_4 b2 {2.81f*cspread}
Rband_a2_4 a2 band_a2_4 {100k*rspread}
Rband_b2_4 band_b2_4 b2 {100k*rspread}
Cband_a0_3 a0 band_a0_3 {2.65f*cspread}
Nband0_3 band_a0_3 therm3 band_b0_3 vss nmos_lvt l=20n nfin=2
Cband_b0_3 band_b0_3 b0 {2.65f*cspread}
Rband_a0_3 a0 band_a0_3 {100k*rspread}
Rband_b0_3 band_b0_3 b0 {100k*rspread}
Cband_a1_3 a1 band_a1_3 {2.65f*cspread}
Nband1_3 band_a1_3 therm3 band_b1_3 vss nmos_lvt l=20n nfin=2
Cband_b1_3 band_b1_3 b1 {2.65f*cspread}
Rband_a1_3 a1 band_a1_3 {100k*rspread}
Rband_b1_3 band_b1_3 b1 {100k*rspread}
Cband_a2_3 a2 band_a2_3 {2.65f*cspread}
Nband2_3 band_a2_3 therm3 band_b2_3 vss nmos_lvt l=20n nfin=2
Cband_b2_3 band_b2_3 b2 {2.65f*cspread}
Rband_a2_3 a2 band_a2_3 {100k*rspread}
Rband_b2_3 band_b2_3 b2 {100k*rspread}
Cband_a0_2 a0 band_a0_2 {2.50f*cspread}
Nband0_2 band_a0_2 therm2 band_b0_2 vss nmos_lvt l=20n nfin=2
Cband_b0_2 band_b0_2 b0 {2.50f*cspread}
Rband_a0_2 a0 band_a0_2 {100k*rspread}
Rband_b0_2 band_b0_2 b0 {100k*rspread}
Cband_a1_2 a1 band_a1_2 {2.50f*cspread}
Nband1_2 band_a1_2 therm2 band_b1_2 vss nmos_lvt l=20n nfin=2
Cband_b1_2 band_b1_2 b1 {2.50f*cspread}
Rband_a1_2 a1 band_a1_2 {100k*rspread}
Rband_b1_2 band_b1_2 b1 {100k*rspread}
Cband_a2_2 a2 band_a2_2 {2.50f*cspread}
Nband2_2 band_a2_2 therm2 band_b2_2 vss nmos_lvt l=20n nfin=2
Cband_b2_2 band_b2_2 b2 {2.50f*cspread}
Rband_a2_2 a2 band_a2_2 {100k*rspread}
Rband_b2_2 band_b2_2 b2 {100k*rspread}
Cband_a0_1 a0 band_a0_1 {2.36f*cspread}
Nband0_1 band_a0_1 therm1 band_b0_1 vss nmos_lvt l=20n nfin=2
Cband_b0_1 band_b0_1 b0 {2.36f*cspread}
Rband_a0_1 a0 band_a0_1 {100k*rspread}
Rband_b0_1 band_b0_1 b0 {100k*rspread}
Cband_a1_1 a1 band_a1_1 {2.36f*cspread}
Nband1_1 band_a1_1 therm1 band_b1_1 vss nmos_lvt l=20n nfin=2
Cband_b1_1 band_b1_1 b1 {2.36f*cspread}
Rband_a1_1 a1 band_a1_1 {100k*rspread}
Rband_b1_1 band_b1_1 b1 {100k*rspread}
Cband_a2_1 a2 band_a2_1 {2.36f*cspread}
Nband2_1 band_a2_1 therm1 band_b2_1 vss nmos_lvt l=20n nfin=2
Cband_b2_1 band_b2_1 b2 {2.36f*cspread}
Rband_a2_1 a2 band_a2_1 {100k*rspread}
Rband_b2_1 band_b2_1 b2 {100k*rspread}
Cband_a0_0 a0 band_a0_0 {2.22f*cspread}
Nband0_0 band_a0_0 therm0 band_b0_0 vss nmos_lvt l=20n nfin=2
Cband_b0_0 band_b0_0 b0 {2.22f*cspread}
Rband_a0_0 a0 band_a0_0 {100k*rspread}
Rband_b0_0 band_b0_0 b0 {100k*rspread}
Cband_a1_0 a1 band_a1_0 {2.22f*cspread}
Nband1_0 band_a1_0 therm0 band_b1_0 vss nmos_lvt l=20n nfin=2
Cband_b1_0 band_b1_0 b1 {2.22f*cspread}
Rband_a1_0 a1 band_a1_0 {100k*rspread}
Rband_b1_0 band_b1_0 b1 {100k*rspread}
Cband_a2_0 a2 band_a2_0 {2.22f*cspread}
Nband2_0 band_a2_0 therm0 band_b2_0 vss nmos_lvt l=20n nfin=2
Cband_b2_0 band_b2_0 b2 {2.22f*cspread}
Rband_a2_0 a2 band_a2_0 {100k*rspread}
Rband_b2_0 band_b2_0 b2 {100k*rspread}

* STANDBY
* vreg cuts vring when en is low, and this device drains it to about 0.2 V, where op and on stop switching.
Nstop vring en vss vdd pmos_lvt l=20n nfin=8

* OUTPUT BUFFERS
* Each first stage takes its ring output through 5 fF and holds its own input at its switching point through
* 100 kohm, so it switches at any swing of the ring. Fed directly, an inverter on vdd stopped switching where
* vring fell to about 0.31 V (fast devices, hot, passives x1.2).
* In standby a 1-fin pmos pulls each input low, so that no first stage rests at its switching point.
Ccouple_p a0 first_in_p {5f*cspread}
Rself_p first_p first_in_p {100k*rspread}
Nhold_p first_in_p en vss vdd pmos_lvt l=20n nfin=1
Nfirst_pn first_p first_in_p vss vss nmos_lvt l=20n nfin=6
Nfirst_pp first_p first_in_p vdd vdd pmos_lvt l=20n nfin=8
Ccouple_n b0 first_in_n {5f*cspread}
Rself_n first_n first_in_n {100k*rspread}
Nhold_n first_in_n en vss vdd pmos_lvt l=20n nfin=1
Nfirst_nn first_n first_in_n vss vss nmos_lvt l=20n nfin=6
Nfirst_np first_n first_in_n vdd vdd pmos_lvt l=20n nfin=8
Nout_pn op first_p vss vss nmos_lvt l=20n nfin=6
Nout_pp op first_p vdd vdd pmos_lvt l=20n nfin=6
Nout_nn on first_n vss vss nmos_lvt l=20n nfin=6
Nout_np on first_n vdd vdd pmos_lvt l=20n nfin=6

* WIRE LOAD
Cw_a0 a0 vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_b0 b0 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_first_p first_p vss {cwire}
Cw_first_in_p first_in_p vss {cwire}
Cw_first_in_n first_in_n vss {cwire}
Cw_first_n first_n vss {cwire}
Cw_band_a0_14 band_a0_14 vss {cwire}
Cw_band_b0_14 band_b0_14 vss {cwire}
Cw_band_a1_14 band_a1_14 vss {cwire}
Cw_band_b1_14 band_b1_14 vss {cwire}
Cw_band_a2_14 band_a2_14 vss {cwire}
Cw_band_b2_14 band_b2_14 vss {cwire}
Cw_band_a0_13 band_a0_13 vss {cwire}
Cw_band_b0_13 band_b0_13 vss {cwire}
Cw_band_a1_13 band_a1_13 vss {cwire}
Cw_band_b1_13 band_b1_13 vss {cwire}
Cw_band_a2_13 band_a2_13 vss {cwire}
Cw_band_b2_13 band_b2_13 vss {cwire}
Cw_band_a0_12 band_a0_12 vss {cwire}
Cw_band_b0_12 band_b0_12 vss {cwire}
Cw_band_a1_12 band_a1_12 vss {cwire}
Cw_band_b1_12 band_b1_12 vss {cwire}
Cw_band_a2_12 band_a2_12 vss {cwire}
Cw_band_b2_12 band_b2_12 vss {cwire}
Cw_band_a0_11 band_a0_11 vss {cwire}
Cw_band_b0_11 band_b0_11 vss {cwire}
Cw_band_a1_11 band_a1_11 vss {cwire}
Cw_band_b1_11 band_b1_11 vss {cwire}
Cw_band_a2_11 band_a2_11 vss {cwire}
Cw_band_b2_11 band_b2_11 vss {cwire}
Cw_band_a0_10 band_a0_10 vss {cwire}
Cw_band_b0_10 band_b0_10 vss {cwire}
Cw_band_a1_10 band_a1_10 vss {cwire}
Cw_band_b1_10 band_b1_10 vss {cwire}
Cw_band_a2_10 band_a2_10 vss {cwire}
Cw_band_b2_10 band_b2_10 vss {cwire}
Cw_band_a0_9 band_a0_9 vss {cwire}
Cw_band_b0_9 band_b0_9 vss {cwire}
Cw_band_a1_9 band_a1_9 vss {cwire}
Cw_band_b1_9 band_b1_9 vss {cwire}
Cw_band_a2_9 band_a2_9 vss {cwire}
Cw_band_b2_9 band_b2_9 vss {cwire}
Cw_band_a0_8 band_a0_8 vss {cwire}
Cw_band_b0_8 band_b0_8 vss {cwire}
Cw_band_a1_8 band_a1_8 vss {cwire}
Cw_band_b1_8 band_b1_8 vss {cwire}
Cw_band_a2_8 band_a2_8 vss {cwire}
Cw_band_b2_8 band_b2_8 vss {cwire}
Cw_band_a0_7 band_a0_7 vss {cwire}
Cw_band_b0_7 band_b0_7 vss {cwire}
Cw_band_a1_7 band_a1_7 vss {cwire}
Cw_band_b1_7 band_b1_7 vss {cwire}
Cw_band_a2_7 band_a2_7 vss {cwire}
Cw_band_b2_7 band_b2_7 vss {cwire}
Cw_band_a0_6 band_a0_6 vss {cwire}
Cw_band_b0_6 band_b0_6 vss {cwire}
Cw_band_a1_6 band_a1_6 vss {cwire}
Cw_band_b1_6 band_b1_6 vss {cwire}
Cw_band_a2_6 band_a2_6 vss {cwire}
Cw_band_b2_6 band_b2_6 vss {cwire}
Cw_band_a0_5 band_a0_5 vss {cwire}
Cw_band_b0_5 band_b0_5 vss {cwire}
Cw_band_a1_5 band_a1_5 vss {cwire}
Cw_band_b1_5 band_b1_5 vss {cwire}
Cw_band_a2_5 band_a2_5 vss {cwire}
Cw_band_b2_5 band_b2_5 vss {cwire}
Cw_band_a0_4 band_a0_4 vss {cwire}
Cw_band_b0_4 band_b0_4 vss {cwire}
Cw_band_a1_4 band_a1_4 vss {cwire}
Cw_band_b1_4 band_b1_4 vss {cwire}
Cw_band_a2_4 band_a2_4 vss {cwire}
Cw_band_b2_4 band_b2_4 vss {cwire}
Cw_band_a0_3 band_a0_3 vss {cwire}
Cw_band_b0_3 band_b0_3 vss {cwire}
Cw_band_a1_3 band_a1_3 vss {cwire}
Cw_band_b1_3 band_b1_3 vss {cwire}
Cw_band_a2_3 band_a2_3 vss {cwire}
Cw_band_b2_3 band_b2_3 vss {cwire}
Cw_band_a0_2 band_a0_2 vss {cwire}
Cw_band_b0_2 band_b0_2 vss {cwire}
Cw_band_a1_2 band_a1_2 vss {cwire}
Cw_band_b1_2 band_b1_2 vss {cwire}
Cw_band_a2_2 band_a2_2 vss {cwire}
Cw_band_b2_2 band_b2_2 vss {cwire}
Cw_band_a0_1 band_a0_1 vss {cwire}
Cw_band_b0_1 band_b0_1 vss {cwire}
Cw_band_a1_1 band_a1_1 vss {cwire}
Cw_band_b1_1 band_b1_1 vss {cwire}
Cw_band_a2_1 band_a2_1 vss {cwire}
Cw_band_b2_1 band_b2_1 vss {cwire}
Cw_band_a0_0 band_a0_0 vss {cwire}
Cw_band_b0_0 band_b0_0 vss {cwire}
Cw_band_a1_0 band_a1_0 vss {cwire}
Cw_band_b1_0 band_b1_0 vss {cwire}
Cw_band_a2_0 band_a2_0 vss {cwire}
Cw_band_b2_0 band_b2_0 vss {cwire}
.ends vco
