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
* WINDOW
* Each run settles for 1 ns after the operating point and then counts 3 periods. The low end of the window is
* a band's slowest point, since vctrl tunes it monotonic rising, so its run is sized for the slowest frequency
* that the deck accepts, and the band's mid and high runs for the frequency measured at its low end.
let floor_hz = 2.5e9
let periods = 3
let supply = @vcore[dc]
let half = supply / 2
let controls = vector(3)
let controls[0] = 0.15
let controls[1] = half
let controls[2] = supply - 0.15

* BANDS
* A measure that fails keeps whatever its vector held, so each run first sets it to -1, prints a failure for
* the bench to catch instead of a figure, and leaves the next run's window at the floor.
let band = 0
while band < 16
  let slowest = floor_hz
  let index = 0
  foreach point low mid high
    let c = controls[index]
    let stop = 1.0e-9 + (periods + 1.2) / slowest
    alterparam control = $&c
    alterparam band = $&band
    reset
    tran 2p $&stop 0 2p
    let span = -1
    meas tran span trig v(op) val=$&half rise=1 td=1n targ v(op) val=$&half rise=4 td=1n
    if span > 0
      let frequency = periods / span / 1e9
      echo f_{$&band}_{$point}_ghz = $&frequency
      if index = 0
        let slowest = periods / span
      end
    else
      echo measure_failed_{$&band}_{$point} = 1
    end
    let index = index + 1
  end
  let band = band + 1
end
.endc
.end
