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
* OPERATING POINTS
* The standby point fails at ss and -40 C in every stepping method. Each point is the last of a sweep of
* temperature from 25 C, each step starting from the one before; each reading takes the sweep's last value.
let corner_temp = $temp
let sweep_step = 5
if corner_temp < 25
  let sweep_step = -5
end

if corner_temp = 25
  op
else
  dc temp 25 $&corner_temp $&sweep_step
end
let supply = @vbias[dc]
let ibias = i(vsense_cp)
if length(ibias) > 1
  let ibias = ibias[length(ibias) - 1]
end
let ibias_vco = i(vsense_vco)
if length(ibias_vco) > 1
  let ibias_vco = ibias_vco[length(ibias_vco) - 1]
end
let supply_current = i(vbias)
if length(supply_current) > 1
  let supply_current = supply_current[length(supply_current) - 1]
end
let ibias = ibias * 1e6
let ibias_vco = ibias_vco * 1e6
let power = -supply_current * supply * 1e6
echo "ibias_ua = $&ibias"
echo "ibias_vco_ua = $&ibias_vco"
echo "power_uw = $&power"

alterparam enable = 0
reset
if corner_temp = 25
  op
else
  dc temp 25 $&corner_temp $&sweep_step
end
let supply_current = i(vbias)
if length(supply_current) > 1
  let supply_current = supply_current[length(supply_current) - 1]
end
let ibias_off = i(vsense_cp)
if length(ibias_off) > 1
  let ibias_off = ibias_off[length(ibias_off) - 1]
end
let standby = -supply_current * 1e9
let ibias_off = ibias_off * 1e9
echo "standby_na = $&standby"
echo "ibias_off_na = $&ibias_off"
.endc
.end
