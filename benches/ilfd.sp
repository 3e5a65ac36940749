Injection-locked divider, free-running frequency and locking edges by an up-and-down chirp
.include header.spice
.include ../blocks/ilfd.sp

* Band 4 at vdiv 0.435 V is where the oscillator runs at 8.2 GHz in mid-window at typical. The oscillator's
* buffers swing from rail to rail.
.param vdiv_level=0.435
.param amplitude={vdd}
.param center=8.2g
.param span=0.25
.param settle=6n
.param sweep=40n
.param low={center*(1-span)}
.param high={center*(1+span)}

* SUPPLIES
Vdd vdd 0 {vdd}
Vload vdd_load 0 {vdd}
* Stand-in for the regulator's divider output
Vdiv vdiv 0 {vdiv_level}

* CONTROLS
Vhigh high 0 {vdd}
Vtrim2 trim2 0 {vdd}
Ven en 0 {vdd}
Vinj_en inj_en 0 pwl(0 0 5n 0 5.03n {vdd})

* CHIRP
* Injection is off until 5 ns for the free-running count, then the input sweeps from low to high and back.
* phase is the input's phase in cycles, used by the lock detector below.
Bphase phase 0 v = time < {settle} ? {low}*time :
+ time < {settle+sweep} ? {low}*time + ({high}-{low})*(time-{settle})*(time-{settle})/(2*{sweep}) :
+ {low}*time + ({high}-{low})*({sweep}/2 + (time-{settle}-{sweep})
+ - (time-{settle}-{sweep})*(time-{settle}-{sweep})/(2*{sweep}))
* tanh(3 sin) gives edges of about 15 ps at 8 GHz.
Bsource source 0 v = {amplitude}/2*(1 + tanh(3*sin(2*pi*v(phase))))
Bsource_bar source_bar 0 v = {amplitude}/2*(1 - tanh(3*sin(2*pi*v(phase))))
Rsource source inj 1k
Rsource_bar source_bar injb 1k

* DIVIDER
Xilfd inj injb vdiv 0 0 0 0 0 0 0 0 0 0 0 high high high high trim2 0 0 inj_en en i ib q qb vdd 0 ilfd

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

* Parameters read back in the control section
Vp_settle p_settle 0 {settle}
Vp_sweep p_sweep 0 {sweep}
Vp_low p_low 0 {low}
Vp_high p_high 0 {high}
Vp_vdiv p_vdiv 0 {vdiv_level}

.control
* 86 ns is the settling time and both sweeps.
tran 1p 86n 0 1.5p
linearize
let settle = @vp_settle[dc]
let sweep = @vp_sweep[dc]
let low = @vp_low[dc]
let high = @vp_high[dc]
let level = @vp_vdiv[dc]
let supply = @vdd[dc]
let n = length(time)
let step = time[1] - time[0]

* FREE-RUNNING FREQUENCY
* Rising crossings of i at half supply from 2 ns to 5 ns, interpolated between points.
let half = supply/2
let before = v(i)[0,n-2]
let after = v(i)[1,n-1]
let start = time[0,n-2]
let rising = (before lt half) * (after ge half) * (start gt 2e-9) * (start lt 5e-9)
let crossing = start + step*(half-before)/(after-before+1e-9)
let first = vecmin(crossing*rising + (1-rising))
let last = vecmax(crossing*rising)
let count = mean(rising)*(n-1)
let free_ghz = (count-1)/(last-first)/1e9
echo "free_ghz = $&free_ghz"

* LOCK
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
let half_range_pct = 100*(lock_high_ghz-lock_low_ghz)/(lock_high_ghz+lock_low_ghz)
* Edges are printed only when the divider holds lock for 2 ns past the centre of both sweeps.
let valid = (up_edge gt settle+sweep/2+2e-9) * (down_edge gt settle+1.5*sweep+2e-9)
if valid
  echo "lock_low_ghz = $&lock_low_ghz"
  echo "lock_high_ghz = $&lock_high_ghz"
  echo "half_range_pct = $&half_range_pct"
else
  echo "no lock at the centre of the sweep, so no locking edges"
end

* POWER
* Over 2 ns of the up sweep centred on 8 GHz input, in lock
let centre = settle + sweep/2
let around = (time gt centre-1e-9) * (time lt centre+1e-9)
let drawn = -(i(vdd)*supply + i(vdiv)*level)*around
let power_uw = mean(drawn)/mean(around)*1e6
echo "power_uw = $&power_uw"
.endc
.end
