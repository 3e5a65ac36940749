.subckt outbuf in inb en out vdd vss

* INPUT GATE
Nmp_gate_in gate in vdd vdd pmos_lvt l=20n nfin=3 $ input limited to 3 fins a side
Nmp_gate_en gate en vdd vdd pmos_lvt l=20n nfin=3
Nmn_gate_in gate in gate_stack vss nmos_lvt l=20n nfin=3
Nmn_gate_en gate_stack en vss vss nmos_lvt l=20n nfin=3
Cw_gate gate vss {cwire}
Cw_gate_stack gate_stack vss {cwire}

* DUMMY GATE ON INB
* A copy of the input gate switches on inb, so the VCO sees the same gate and Miller load on both sides.
Nmp_dummy_in dummy inb vdd vdd pmos_lvt l=20n nfin=3
Nmp_dummy_en dummy en vdd vdd pmos_lvt l=20n nfin=3
Nmn_dummy_in dummy inb dummy_stack vss nmos_lvt l=20n nfin=3
Nmn_dummy_en dummy_stack en vss vss nmos_lvt l=20n nfin=3
Cw_dummy dummy vss {cwire}
Cw_dummy_stack dummy_stack vss {cwire}

* DRIVERS
Nmp_drive drive gate vdd vdd pmos_lvt l=20n nfin=16 $ fanout near 5 a stage
Nmn_drive drive gate vss vss nmos_lvt l=20n nfin=16
Cw_drive drive vss {cwire}
Nmp_out out drive vdd vdd pmos_lvt l=20n nfin=60 $ 20 to 80 percent near 16 ps into 60 fF at tt
Nmn_out out drive vss vss nmos_lvt l=20n nfin=50

.ends outbuf
