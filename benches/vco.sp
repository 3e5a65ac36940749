VCO with regulator and bias, one band across the control window
.include header.spice
.include ../blocks/bias.sp
.include ../blocks/vreg.sp
.include ../blocks/vco.sp

.param control=0.35

* SUPPLIES AND CONTROLS
Vcore vdd_core 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vcontrol vctrl 0 {control}
Ven en 0 {vdd}
Vhigh high 0 {vdd}

* BLOCKS
* Band 4 is the band nearest 8 GHz at tt.
Xbias en ibias ibias_vco vdd_bias 0 bias
Xvreg vctrl en ibias_vco vring vdiv vdd_core 0 vreg
Xvco vring 0 0 0 0 0 0 0 0 0 0 0 high high high high en op on vdd_core 0 vco

* LOADS
* Stand-in for the charge pump's bias diode
Nbias_diode ibias ibias 0 0 nmos_lvt l=100n nfin=4
* Stand-in for the divider's ring on vdiv, a twentieth of the VCO's current
Vdivider vdiv divider_load 0
Ndivider divider_load divider_load 0 0 nmos_lvt l=40n nfin=6
* Stand-ins for the output buffer, the check divider and the divider's injection gates
Nbuffer_pn buffer_p op 0 0 nmos_lvt l=20n nfin=3
Nbuffer_pp buffer_p op vdd_logic vdd_logic pmos_lvt l=20n nfin=3
Nbuffer_nn buffer_n on 0 0 nmos_lvt l=20n nfin=3
Nbuffer_np buffer_n on vdd_logic vdd_logic pmos_lvt l=20n nfin=3
Ninject_pp inject_gate_p op vdd_logic vdd_logic pmos_lvt l=20n nfin=6
Ninject_pn inject_gate_p op 0 0 nmos_lvt l=20n nfin=3
Ninject_np inject_gate_n on vdd_logic vdd_logic pmos_lvt l=20n nfin=6
Ninject_nn inject_gate_n on 0 0 nmos_lvt l=20n nfin=3
Cw_buffer_p buffer_p 0 {cwire}
Cw_buffer_n buffer_n 0 {cwire}
Cw_inject_gate_p inject_gate_p 0 {cwire}
Cw_inject_gate_n inject_gate_n 0 {cwire}

* Start the ring away from its metastable point. Forcing the rails instead upsets gmin stepping at ss and ff.
* The second stage is held too, opposite to the first: with both its inputs below the switching point its
* cross-coupled pair sat near its own metastable point, and the operating point failed at single bands.
* The output buffers are held at the levels the ring's start gives them: b0 at 0.3 V sits near the buffer's
* threshold at ss, and the chain of buffer and loads near its threshold failed the operating point at ss and
* slow-hot at single bands. The hold sets only the transient's first point: band 4 at tt, mid-window, runs
* 8.055 GHz with it and without it.
.ic v(xvco.a0)=0.15 v(xvco.b0)=0.3 v(xvco.a1)=0.3 v(xvco.b1)=0.15
.ic v(xvco.first_p)={vdd} v(xvco.first_n)=0 v(op)=0 v(on)={vdd}

.control
let supply = @vcore[dc]
let half = supply / 2
let controls = vector(3)
let controls[0] = 0.15
let controls[1] = half
let controls[2] = supply - 0.15
let frequency = vector(3)
let current = vector(3)
let vring_level = vector(3)
let vdiv_level = vector(3)
let index = 0
while index < 3
  let c = controls[index]
  alterparam control = $&c
  reset
  tran 2p 3.4n 0 2p
  meas tran span trig v(op) val=$&half rise=1 td=1n targ v(op) val=$&half rise=9 td=1n
  meas tran core_current avg i(vcore) from=1n to=3n
  meas tran divider_current avg i(vdivider) from=1n to=3n
  meas tran vring_average avg v(vring) from=1n to=3n
  meas tran vdiv_average avg v(vdiv) from=1n to=3n
  let frequency[index] = 8 / span / 1e9
  let current[index] = divider_current - core_current
  let vring_level[index] = vring_average
  let vdiv_level[index] = vdiv_average
  let index = index + 1
end

* FIGURES
* The pass device for vdiv sits on the same supply, so the divider's own current is taken out of the power.
let freq_low = frequency[0]
let freq_mid = frequency[1]
let freq_high = frequency[2]
let kvco = (freq_high - freq_low) / (supply - 0.3)
let power = current[1] * supply * 1e6
let vring_mid = vring_level[1]
let vdiv_mid = vdiv_level[1]
echo "freq_low_ghz = $&freq_low"
echo "freq_mid_ghz = $&freq_mid"
echo "freq_high_ghz = $&freq_high"
echo "kvco_ghz_per_v = $&kvco"
echo "power_uw = $&power"
echo "vring_mid_v = $&vring_mid"
echo "vdiv_mid_v = $&vdiv_mid"
.endc
.end
