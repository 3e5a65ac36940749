VCO tuning, every band at the ends and middle of the control window
.include header.spice
.include ../blocks/bias.sp
.include ../blocks/vreg.sp
.include ../blocks/vco.sp

.param control=0.35 band=0
.func bit(k) {band > k ? vdd : 0}

* SUPPLIES AND CONTROLS
Vcore vdd_core 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vcontrol vctrl 0 {control}
Ven en 0 {vdd}
Vtherm14 therm14 0 {bit(14)}
Vtherm13 therm13 0 {bit(13)}
Vtherm12 therm12 0 {bit(12)}
Vtherm11 therm11 0 {bit(11)}
Vtherm10 therm10 0 {bit(10)}
Vtherm9 therm9 0 {bit(9)}
Vtherm8 therm8 0 {bit(8)}
Vtherm7 therm7 0 {bit(7)}
Vtherm6 therm6 0 {bit(6)}
Vtherm5 therm5 0 {bit(5)}
Vtherm4 therm4 0 {bit(4)}
Vtherm3 therm3 0 {bit(3)}
Vtherm2 therm2 0 {bit(2)}
Vtherm1 therm1 0 {bit(1)}
Vtherm0 therm0 0 {bit(0)}

* BLOCKS
Xbias en ibias ibias_vco vdd_bias 0 bias
Xvreg vctrl en ibias_vco vring vdiv vdd_core 0 vreg
Xvco vring therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2
+ therm1 therm0 en op on vdd_core 0 vco

* LOADS
* Stand-in for the charge pump's bias diode
Nbias_diode ibias ibias 0 0 nmos_lvt l=100n nfin=4
* Stand-in for the divider's ring on vdiv, a twentieth of the VCO's current
Ndivider vdiv vdiv 0 0 nmos_lvt l=40n nfin=6
* Stand-ins for the output buffer, the check divider and the divider's injection gate
Nbuffer_pn buffer_p op 0 0 nmos_lvt l=20n nfin=3
Nbuffer_pp buffer_p op vdd_logic vdd_logic pmos_lvt l=20n nfin=3
Nbuffer_nn buffer_n on 0 0 nmos_lvt l=20n nfin=3
Nbuffer_np buffer_n on vdd_logic vdd_logic pmos_lvt l=20n nfin=3
Ninject_p divider_tail op 0 0 nmos_lvt l=20n nfin=12
Ninject_n divider_tail on 0 0 nmos_lvt l=20n nfin=12
Rdivider_tail vdd_logic divider_tail 2k
Cw_buffer_p buffer_p 0 {cwire}
Cw_buffer_n buffer_n 0 {cwire}
Cw_divider_tail divider_tail 0 {cwire}

* Start the ring away from its metastable point. Forcing the rails instead upsets gmin stepping at ss and ff.
.ic v(xvco.a0)=0.15 v(xvco.b0)=0.3

.control
* The regulator settles within 1 ns of the operating point, and 6 periods after that resolve 0.1%. Each
* run stops 7.5 periods after the settling time, guessed from the band before, since the rings cost most.
let supply = @vcore[dc]
let half = supply / 2
let controls = vector(3)
let controls[0] = 0.15
let controls[1] = half
let controls[2] = supply - 0.15
let guess = vector(3)
let guess[0] = 9e9
let guess[1] = 9e9
let guess[2] = 9e9
let band = 0
while band < 16
  let index = 0
  foreach point low mid high
    let c = controls[index]
    let stop = 1.0e-9 + 7.5 / guess[index]
    alterparam control = $&c
    alterparam band = $&band
    reset
    tran 2p $&stop 0 2p
    meas tran span trig v(op) val=$&half rise=1 td=1n targ v(op) val=$&half rise=7 td=1n
    let frequency = 6 / span / 1e9
    echo f_{$&band}_{$point}_ghz = $&frequency
    let guess[index] = 6 / span / 1.08
    let index = index + 1
  end
  let band = band + 1
end
.endc
.end
