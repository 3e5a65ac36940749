Injection-locked divider, trim codes and injection off free-running, locking edges by an up-and-down chirp
.include header.spice
.include ../blocks/ilfd.sp

* Band 4 at vdiv 0.435 V is where the oscillator runs at 8.2 GHz in mid-window at typical. The oscillator's
* buffers swing from rail to rail. Trim code 4 is the middle code.
.param vdiv_level=0.435
.param amplitude={vdd}
.param center=8.2

* SUPPLIES
Vdd vdd 0 {vdd}
Vload vdd_load 0 {vdd}
* Stand-in for the regulator's divider output
Vdiv vdiv 0 {vdiv_level}

* CONTROLS
* The control section sets the trim bits and inj_en for each run.
Vhigh high 0 {vdd}
Vtrim2 trim2 0 {vdd}
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Ven en 0 {vdd}
Vinj_en inj_en 0 {vdd}

* CHIRP
* The input holds at low until settle, sweeps up to high over sweep and back down over the next sweep.
* low and high are in GHz and settle and sweep in ns, each a source that the control section alters.
* phase is the input's phase in cycles, used by the lock detector below.
Vlow low 0 {center}
Vhigh_end high_end 0 {center}
Vsettle settle 0 2
Vsweep sweep 0 30
Bphase phase 0 v = time < v(settle)*1e-9 ? v(low)*1e9*time :
+ time < (v(settle)+v(sweep))*1e-9 ? v(low)*1e9*time
+ + (v(high_end)-v(low))*1e9*(time-v(settle)*1e-9)*(time-v(settle)*1e-9)/(2*v(sweep)*1e-9) :
+ v(low)*1e9*time + (v(high_end)-v(low))*1e9*(v(sweep)*1e-9/2 + (time-(v(settle)+v(sweep))*1e-9)
+ - (time-(v(settle)+v(sweep))*1e-9)*(time-(v(settle)+v(sweep))*1e-9)/(2*v(sweep)*1e-9))
* tanh(3 sin) gives edges of about 15 ps at 8 GHz.
Bsource source 0 v = {amplitude}/2*(1 + tanh(3*sin(2*pi*v(phase))))
Bsource_bar source_bar 0 v = {amplitude}/2*(1 - tanh(3*sin(2*pi*v(phase))))
Rsource source inj 1k
Rsource_bar source_bar injb 1k

* DIVIDER
Xilfd inj injb vdiv 0 0 0 0 0 0 0 0 0 0 0 high high high high trim2 trim1 trim0 inj_en en i ib q qb vdd 0 ilfd

* LOADS
* Stand-ins for the input select of divm and the samplers of chkdiv
Nload_ip i_load i vdd_load vdd_load pmos_lvt l=20n nfin=3
Nload_in i_load i 0 0 nmos_lvt l=20n nfin=3
Nload_qp q_load q vdd_load vdd_load pmos_lvt l=20n nfin=3
Nload_qn q_load q 0 0 nmos_lvt l=20n nfin=3
Nload_ibp ib_load ib vdd_load vdd_load pmos_lvt l=20n nfin=3
Nload_ibn ib_load ib 0 0 nmos_lvt l=20n nfin=3
Nload_qbp qb_load qb vdd_load vdd_load pmos_lvt l=20n nfin=3
Nload_qbn qb_load qb 0 0 nmos_lvt l=20n nfin=3
Cw_i i 0 {cwire}
Cw_ib ib 0 {cwire}
Cw_q q 0 {cwire}
Cw_qb qb 0 {cwire}
Cw_vdiv vdiv 0 {cwire}

* LOCK DETECTOR
* The quadrature outputs, as a phasor, are turned back by half the input's phase. In lock the product stands
* still, and every slip turns it by half a turn. Each part is smoothed over 0.2 ns.
Bturn_re turn_re 0 v = (v(i)-{vdd}/2)*cos(pi*v(phase)) - (v(q)-{vdd}/2)*sin(pi*v(phase))
Bturn_im turn_im 0 v = (v(q)-{vdd}/2)*cos(pi*v(phase)) + (v(i)-{vdd}/2)*sin(pi*v(phase))
Rsmooth_re turn_re smooth_re 1k
Csmooth_re smooth_re 0 0.2p
Rsmooth_im turn_im smooth_im 1k
Csmooth_im smooth_im 0 0.2p

* Start the ring from a defined state instead of its metastable point.
.ic v(xilfd.x)=0 v(xilfd.xb)={vdd}

.control
let supply = @vdd[dc]
set supply = "$&supply"

* FREE-RUNNING FREQUENCY AT EACH TRIM CODE
* Injection off with the input held at 8.2 GHz. Rising crossings of i at half supply from 1.5 ns to the
* end of each 3.5 ns run, interpolated between points. Each run starts from uic, since the operating point
* fails at codes 5 and 6 at the fast_cold crossing; the ring settles before 1.5 ns. The runs below keep their
* operating point, since from uic the chirp's source stops at the first time point (tt).
alter vinj_en dc = 0
set previous = 0
set monotonic = 1
set step_min = 100
set step_max = 0
foreach code 0 1 2 3 4 5 6 7
  let bit2 = floor($code/4)
  let bit1 = floor($code/2) - 2*bit2
  let bit0 = $code - 2*floor($code/2)
  alter vtrim2 dc = bit2*$supply
  alter vtrim1 dc = bit1*$supply
  alter vtrim0 dc = bit0*$supply
  tran 1p 3.5n 0 1.5p uic
  linearize
  let n = length(time)
  let step = time[1] - time[0]
  let half = $supply/2
  let before = v(i)[0,n-2]
  let after = v(i)[1,n-1]
  let start = time[0,n-2]
  let rising = (before lt half) * (after ge half) * (start gt 1.5e-9)
  let crossing = start + step*(half-before)/(after-before+1e-9)
  let first = vecmin(crossing*rising + (1-rising))
  let last = vecmax(crossing*rising)
  let count = mean(rising)*(n-1)
  let free = (count-1)/(last-first)/1e9
  echo "free_ghz_trim$code = $&free"
  if $previous > 0
    let step_pct = 100*(free/$previous - 1)
    let monotonic = $monotonic * (step_pct gt 0)
    let step_min = step_pct*(step_pct lt $step_min) + $step_min*(step_pct ge $step_min)
    let step_max = step_pct*(step_pct gt $step_max) + $step_max*(step_pct le $step_max)
    set monotonic = "$&monotonic"
    set step_min = "$&step_min"
    set step_max = "$&step_max"
  end
  if $code eq 0
    set free_first = "$&free"
  end
  if $code eq 4
    set free_mid = "$&free"
  end
  set previous = "$&free"
end
echo "trim_monotonic = $monotonic"
echo "trim_step_min_pct = $step_min"
echo "trim_step_max_pct = $step_max"
let span_pct = 100*($previous/$free_first - 1)
echo "trim_span_pct = $&span_pct"
echo "free_ghz = $free_mid"

* INJECTION OFF ACROSS TWICE THE FREE-RUNNING FREQUENCY
* Trim code 4, injection off, the input ramps from 3% below to 3% above twice the free-running frequency in
* 18 ns. The divider's frequency in each 2 ns window from 2 ns must not follow it.
alter vtrim2 dc = $supply
alter vtrim1 dc = 0
alter vtrim0 dc = 0
let ramp_low = 2*$free_mid*0.97
let ramp_high = 2*$free_mid*1.03
set ramp_low = "$&ramp_low"
set ramp_high = "$&ramp_high"
alter vlow dc = ramp_low
alter vhigh_end dc = ramp_high
alter vsettle dc = 0
alter vsweep dc = 18
tran 1p 18n 0 1.5p
linearize
let n = length(time)
let step = time[1] - time[0]
let half = $supply/2
let before = v(i)[0,n-2]
let after = v(i)[1,n-1]
let start = time[0,n-2]
let crossing = start + step*(half-before)/(after-before+1e-9)
let edge = (before lt half) * (after ge half)
let window_min = 100
let window_max = 0
let k = 0
while k lt 8
  let rising = edge * (start gt (2+2*k)*1e-9) * (start lt (4+2*k)*1e-9)
  let first = vecmin(crossing*rising + (1-rising))
  let last = vecmax(crossing*rising)
  let count = mean(rising)*(n-1)
  let window = (count-1)/(last-first)/1e9
  let window_min = window*(window lt window_min) + window_min*(window ge window_min)
  let window_max = window*(window gt window_max) + window_max*(window le window_max)
  let k = k + 1
end
let off_spread_pct = 100*(window_max-window_min)/window_min
echo "off_ramp_low_ghz = $ramp_low"
echo "off_ramp_high_ghz = $ramp_high"
echo "off_window_min_ghz = $&window_min"
echo "off_window_max_ghz = $&window_max"
echo "off_spread_pct = $&off_spread_pct"

* LOCK
* Injection on, the input at low for 2 ns, then up to high over 30 ns and back down over 30 ns. The chirp
* spans 25% either side of twice the free-running frequency, so it finds both edges at every corner.
let chirp_low = 2*$free_mid*0.75
let chirp_high = 2*$free_mid*1.25
set nominal_low = "$&chirp_low"
set nominal_high = "$&chirp_high"
alter vinj_en dc = $supply
alter vlow dc = $nominal_low
alter vhigh_end dc = $nominal_high
alter vsettle dc = 2
alter vsweep dc = 30
tran 1p 62n 0 1.5p
linearize
let settle = 2e-9
let sweep = 30e-9
let low = $nominal_low*1e9
let high = $nominal_high*1e9
let n = length(time)
let step = time[1] - time[0]

* Locked while the phasor turns by less than 1 rad in any 1 ns, a frequency error of 4%. Slips turn it by
* pi within about a nanosecond. Each edge is the first unlocked window after the centre of its sweep.
let window = 1000
let angle = cph(v(smooth_re) + j(v(smooth_im)))
let turn = abs(angle[window,n-1] - angle[0,n-1-window])
let middle = time[window,n-1] - window*step/2
let unlocked = turn gt 1
let up = (middle gt settle+sweep/2) * (middle lt settle+sweep)
let down = (middle gt settle+1.5*sweep)
let up_edge = vecmin(middle*unlocked*up + (1-unlocked*up))
let down_edge = vecmin(middle*unlocked*down + (1-unlocked*down))
let lock_high_ghz = (low + (high-low)*(up_edge-settle)/sweep)/1e9
let lock_low_ghz = (high - (high-low)*(down_edge-settle-sweep)/sweep)/1e9
let lock_centre_ghz = (lock_high_ghz+lock_low_ghz)/2
let half_range_pct = 100*(lock_high_ghz-lock_low_ghz)/(lock_high_ghz+lock_low_ghz)
let free_offset_pct = 100*(2*$free_mid/lock_centre_ghz - 1)
* Edges are printed only when the divider holds lock for 2 ns past the centre of both sweeps.
let valid = (up_edge gt settle+sweep/2+2e-9) * (down_edge gt settle+1.5*sweep+2e-9)
if valid
  echo "lock_low_ghz = $&lock_low_ghz"
  echo "lock_high_ghz = $&lock_high_ghz"
  echo "lock_centre_ghz = $&lock_centre_ghz"
  echo "half_range_pct = $&half_range_pct"
  echo "free_offset_pct = $&free_offset_pct"
else
  echo "no lock at the centre of the sweep, so no locking edges"
end

* POWER
* Over 2 ns of the up sweep centred on the middle of the chirp, in lock
let centre = settle + sweep/2
let around = (time gt centre-1e-9) * (time lt centre+1e-9)
let drawn = -(i(vdd)*$supply + i(vdiv)*@vdiv[dc])*around
let power_uw = mean(drawn)/mean(around)*1e6
echo "power_uw = $&power_uw"
.endc
.end
