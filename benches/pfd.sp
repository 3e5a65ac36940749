Phase-frequency detector with the pump as its load
.include header.spice
.include ../blocks/pfd.sp
.include ../blocks/cp.sp
.csparam vddc={vdd}
* Dynamic nodes of the detector float at the operating point, so shunts give them a DC path and
* the flip-flops start cleared; the first edges then set every node.
.option rshunt=1e10
.ic v(xpfd.up_y)={vdd} v(xpfd.dn_y)={vdd} v(xpfd.up_x)={vdd} v(xpfd.dn_x)={vdd}

* SUPPLIES AND BIAS
Vdetector vdd_pfd 0 {vdd}
Vsupply vdd 0 {vdd}
* Stand-in for the bias block, which sources a fraction of vdd over an ideal resistor
Ibias vdd ibias {10u*vdd/0.7/rspread}

* CLOCKS
* 250 MHz with 30 ps edges through 1 kohm; the fb delay is altered for each case
Vref ref_s 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n)
Vfb fb_s 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n)
Rref ref_s ref 1k
Rfb fb_s fb 1k

* CONTROLS
Ven en_s 0 {vdd}
Ren en_s en 1k
Vcode_high code_high 0 {vdd}
Vcode_low code_low 0 0

* DETECTOR AND PUMP
Xpfd ref fb en up upb dn dnb lk vdd_pfd 0 pfd
Xcp up upb dn dnb code_high code_low code_low code_low en code_low code_low ibias vctrl vdd 0 cp
* vctrl held at mid-window through 100 ohm, which keeps the source branch well conditioned at ff
Vctrl hold 0 {vdd/2}
Rctrl hold vctrl 100

.control
let supply = vddc
let half = supply / 2
let phases = vector(6)
let phases[0] = 0
let phases[1] = 50p
let phases[2] = 150p
let phases[3] = 350p
let phases[4] = -150p
let phases[5] = -350p
set casename = ( zero lag50 lag150 lag350 lead150 lead350 )

foreach k 1 2 3 4 5 6
  let start = 1n + phases[$k - 1]
  alter @Vfb[pulse] = [ 0 $&supply $&start 30p 30p 1.97n 4n ]
  tran 2p 12.5n 0 4p

  * lk as the logic reads it, just before the fourth reference edge
  let lock_end = v(lk)[length(v(lk)) - 1]
  set lock_text = 0
  if lock_end gt half
    set lock_text = 1
  end

  meas tran up_width trig v(up) val=$&half rise=3 targ v(up) val=$&half fall=3
  meas tran dn_width trig v(dn) val=$&half rise=3 targ v(dn) val=$&half fall=3
  if $k = 1
    let up_ps = up_width * 1e12
    let dn_ps = dn_width * 1e12
    echo "up_min_ps = $&up_ps"
    echo "dn_min_ps = $&dn_ps"
    meas tran charge integ i(Vdetector) from=8.5n to=12.5n
    let power = -charge / 4n * supply * 1e6
    echo "pfd_power_uw = $&power"
    echo "lk_zero = $lock_text"
  end
  if $k = 2
    let net_ps = (up_width - dn_width) * 1e12
    echo "net_lag50_ps = $&net_ps"
  end
  if $k > 2
    echo "lk_{$casename[$k]} = $lock_text"
  end
  destroy all
end
.endc
.end
