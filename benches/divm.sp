divm from a 4 GHz input, M = 12 to 16
.include header.spice
.include ../blocks/divm.sp
.csparam vdd_level = {vdd}

Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}

* DIVIDER OUTPUT STAND-INS
* ina at 4.0 GHz and inb at 3.5 GHz, each from a kit inverter, so the selected path shows in fb.
Vsource_a source_a 0 pulse({vdd} 0 0 15p 15p 110p 250p)
Nmp_drive_a ina source_a vdd vdd pmos_lvt l=20n nfin=2
Nmn_drive_a ina source_a 0 0 nmos_lvt l=20n nfin=2
Vsource_b source_b 0 pulse({vdd} 0 0 15p 15p 127.86p 285.71p)
Nmp_drive_b inb source_b vdd vdd pmos_lvt l=20n nfin=2
Nmn_drive_b inb source_b 0 0 nmos_lvt l=20n nfin=2
Cw_ina ina 0 {cwire}
Cw_inb inb 0 {cwire}

* RESET AND CODES
* rst falls about 95 ps before an ina rising edge. The divider takes a release that falls 30 ps or more before it.
Vsource_rst source_rst 0 pwl(0 0 0.9n 0 0.93n {vdd})
Nmp_drive_rst rst source_rst vdd vdd pmos_lvt l=20n nfin=1
Nmn_drive_rst rst source_rst 0 0 nmos_lvt l=20n nfin=1
Cw_rst rst 0 {cwire}
Vsel sel_source 0 dc 0
Vm2 m2_source 0 dc 0
Vm1 m1_source 0 dc 0
Vm0 m0_source 0 dc 0
Rsel sel_source sel {1k*rspread}
Rm2 m2_source m2 {1k*rspread}
Rm1 m1_source m1 {1k*rspread}
Rm0 m0_source m0 {1k*rspread}

Xdut ina inb sel m2 m1 m0 rst fb cnt_clk vdd_dut 0 divm

* LOADS
* Inverters of nfin=2 stand in for the detector's fb input and the logic's cnt_clk input.
Nmp_load_fb fb_load fb vdd vdd pmos_lvt l=20n nfin=2
Nmn_load_fb fb_load fb 0 0 nmos_lvt l=20n nfin=2
Nmp_load_cnt cnt_load cnt_clk vdd vdd pmos_lvt l=20n nfin=2
Nmn_load_cnt cnt_load cnt_clk 0 0 nmos_lvt l=20n nfin=2
Cw_fb fb 0 {cwire}
Cw_cnt_clk cnt_clk 0 {cwire}
Cw_fb_load fb_load 0 {cwire}
Cw_cnt_load cnt_load 0 {cwire}

.control
let half = $&vdd_level/2
let period_in = 250e-12

* RATIO SWEEP, SEL = 0
* Every run starts with uic, since ngspice finds no operating point for the block's dynamic nodes.
* fb's first rising edge after reset is counted in input edges from the first ina edge after rst falls, and
* its delay is taken from that edge.
alter vm2 dc = 0
alter vm1 dc = 0
alter vm0 dc = 0
tran 2p 7.6n 0 2p uic
meas tran fb_period trig v(fb) val=half td=1n rise=1 targ v(fb) val=half td=1n rise=2
meas tran start trig v(ina) val=half td=0.93n rise=1 targ v(fb) val=half td=1n rise=1
let value = 1e-6/fb_period
set fb_m12 = "$&value"
let value = floor(start/period_in) + 1
set start_m12 = "$&value"
let value = (start - floor(start/period_in)*period_in)*1e12
set delay_m12 = "$&value"
destroy all

alter vm0 dc = $&vdd_level
tran 2p 8.1n 0 2p uic
meas tran fb_period trig v(fb) val=half td=1n rise=1 targ v(fb) val=half td=1n rise=2
meas tran start trig v(ina) val=half td=0.93n rise=1 targ v(fb) val=half td=1n rise=1
let value = 1e-6/fb_period
set fb_m13 = "$&value"
let value = floor(start/period_in) + 1
set start_m13 = "$&value"
let value = (start - floor(start/period_in)*period_in)*1e12
set delay_m13 = "$&value"
destroy all

alter vm1 dc = $&vdd_level
alter vm0 dc = 0
tran 2p 8.6n 0 2p uic
meas tran fb_period trig v(fb) val=half td=1n rise=1 targ v(fb) val=half td=1n rise=2
meas tran start trig v(ina) val=half td=0.93n rise=1 targ v(fb) val=half td=1n rise=1
let value = 1e-6/fb_period
set fb_m14 = "$&value"
let value = floor(start/period_in) + 1
set start_m14 = "$&value"
let value = (start - floor(start/period_in)*period_in)*1e12
set delay_m14 = "$&value"
destroy all

alter vm0 dc = $&vdd_level
tran 2p 9.1n 0 2p uic
meas tran fb_period trig v(fb) val=half td=1n rise=1 targ v(fb) val=half td=1n rise=2
meas tran start trig v(ina) val=half td=0.93n rise=1 targ v(fb) val=half td=1n rise=1
let value = 1e-6/fb_period
set fb_m15 = "$&value"
let value = floor(start/period_in) + 1
set start_m15 = "$&value"
let value = (start - floor(start/period_in)*period_in)*1e12
set delay_m15 = "$&value"
destroy all

alter vm2 dc = $&vdd_level
alter vm1 dc = 0
alter vm0 dc = 0
tran 2p 9.6n 0 2p uic
meas tran fb_period trig v(fb) val=half td=1n rise=1 targ v(fb) val=half td=1n rise=2
meas tran start trig v(ina) val=half td=0.93n rise=1 targ v(fb) val=half td=1n rise=1
meas tran cnt_period trig v(cnt_clk) val=half td=4n rise=1 targ v(cnt_clk) val=half td=4n rise=5
meas tran fb_edge_one trig at=0 targ v(fb) val=half td=1n rise=1
meas tran fb_edge_two trig at=0 targ v(fb) val=half td=1n rise=2
meas tran supply avg i(vdut) from=fb_edge_one to=fb_edge_two
let value = 1e-6/fb_period
set fb_m16 = "$&value"
let value = floor(start/period_in) + 1
set start_m16 = "$&value"
let value = (start - floor(start/period_in)*period_in)*1e12
set delay_m16 = "$&value"
let value = 4e-6/cnt_period
set cnt = "$&value"
let value = -supply*$&vdd_level*1e6
set power = "$&value"
destroy all

* INB PATH, SEL = 1, M = 16
alter vsel dc = $&vdd_level
tran 2p 10.5n 0 2p uic
meas tran fb_period trig v(fb) val=half td=1n rise=1 targ v(fb) val=half td=1n rise=2
let value = 1e-6/fb_period
set fb_sel1 = "$&value"

echo "fb_m12_mhz = $fb_m12"
echo "fb_m13_mhz = $fb_m13"
echo "fb_m14_mhz = $fb_m14"
echo "fb_m15_mhz = $fb_m15"
echo "fb_m16_mhz = $fb_m16"
echo "cnt_mhz = $cnt"
echo "power_uw = $power"
echo "start_m12_edges = $start_m12"
echo "start_m13_edges = $start_m13"
echo "start_m14_edges = $start_m14"
echo "start_m15_edges = $start_m15"
echo "start_m16_edges = $start_m16"
echo "start_m12_delay_ps = $delay_m12"
echo "start_m13_delay_ps = $delay_m13"
echo "start_m14_delay_ps = $delay_m14"
echo "start_m15_delay_ps = $delay_m15"
echo "start_m16_delay_ps = $delay_m16"
echo "fb_sel1_m16_mhz = $fb_sel1"
.endc
.end
