Bias currents, enabled and in standby
.include header.spice
.include ../blocks/bias.sp
.include ../blocks/vreg.sp

.param enable=1

* SUPPLIES AND CONTROLS
Vbias vdd_bias 0 {vdd}
Vcore vdd_core 0 {vdd}
Ven en 0 {enable*vdd}
Vcontrol vctrl 0 {vdd/2}

* BLOCKS
Xbias en ibias_out ibias_vco_out vdd_bias 0 bias
Vsense_cp ibias_out ibias 0
Vsense_vco ibias_vco_out ibias_vco 0
Xvreg vctrl en ibias_vco vring vdiv vdd_core 0 vreg

* LOADS
* Stand-in for the charge pump's bias diode
Nbias_diode ibias ibias 0 0 nmos_lvt l=100n nfin=4
* Stand-ins for the VCO and the divider on the regulated supplies
Nring vring vring 0 0 nmos_lvt l=40n nfin=115
Ndivider vdiv vdiv 0 0 nmos_lvt l=40n nfin=6

.control
op
let supply = @vbias[dc]
let ibias = i(vsense_cp) * 1e6
let ibias_vco = i(vsense_vco) * 1e6
let power = -i(vbias) * supply * 1e6
echo "ibias_ua = $&ibias"
echo "ibias_vco_ua = $&ibias_vco"
echo "power_uw = $&power"

alterparam enable = 0
reset
op
let standby = -i(vbias) * 1e9
let ibias_off = i(vsense_cp) * 1e9
echo "standby_na = $&standby"
echo "ibias_off_na = $&ibias_off"
.endc
.end
