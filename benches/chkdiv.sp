Check divider, coherence with the injection-locked divider in lock and free-running, and its power
.include header.spice
.include ../blocks/ilfd.sp
.include ../blocks/chkdiv.sp

* Band 4 at vdiv 0.435 V is where the oscillator runs at 8.2 GHz in mid-window at typical. The oscillator's
* buffers swing from rail to rail.
.param vdiv_level=0.435
.param amplitude={vdd}
.param frequency=8.2g

* SUPPLIES
Vdd vdd 0 {vdd}
Vcheck vdd_check 0 {vdd}
Vload vdd_load 0 {vdd}
* Stand-in for the regulator's divider output
Vdiv vdiv 0 {vdiv_level}

* CONTROLS
* chkdiv is off until 6 ns for its standby current and the divider is locked until 140 ns. It then runs
* free at trim 4 until 270 ns and at trim 3 until 402 ns. Trim 3 sets the free divider about 2.5% below
* half the input, outside any pull that the input keeps on it with inj_en low.
Vhigh high 0 {vdd}
Vtrim2 trim2 0 pwl(0 {vdd} 270n {vdd} 270.03n 0)
Vtrim1 trim1 0 pwl(0 0 270n 0 270.03n {vdd})
Vtrim0 trim0 0 pwl(0 0 270n 0 270.03n {vdd})
Ven en 0 {vdd}
Vinj_en inj_en 0 pwl(0 {vdd} 140n {vdd} 140.03n 0)
Vchk_en chk_en 0 pwl(0 0 6n 0 6.03n {vdd})

* OSCILLATOR STAND-IN
* 8 GHz of the oscillator's own amplitude with 15 ps edges, through 1 kohm, into both dividers
Vsource source 0 pulse(0 {amplitude} 0 15p 15p {0.5/frequency-15e-12} {1/frequency})
Vsource_bar source_bar 0 pulse({amplitude} 0 0 15p 15p {0.5/frequency-15e-12} {1/frequency})
Rsource source op 1k
Rsource_bar source_bar on 1k

* BLOCKS
Xilfd op on vdiv 0 0 0 0 0 0 0 0 0 0 0 high high high high trim2 trim1 trim0 inj_en en i ib q qb vdd 0 ilfd
Xchkdiv op on i q chk_en cp cn coh1 coh0 vdd_check 0 chkdiv

* LOADS
* Stand-ins for the logic's inputs on coh, for divm's input select on cp, cn and i, and equal loads on ib, qb
Nload_coh0p coh0_load coh0 vdd_load vdd_load pmos_lvt l=20n nfin=2
Nload_coh0n coh0_load coh0 0 0 nmos_lvt l=20n nfin=2
Nload_coh1p coh1_load coh1 vdd_load vdd_load pmos_lvt l=20n nfin=2
Nload_coh1n coh1_load coh1 0 0 nmos_lvt l=20n nfin=2
Nload_cpp cp_load cp vdd_load vdd_load pmos_lvt l=20n nfin=2
Nload_cpn cp_load cp 0 0 nmos_lvt l=20n nfin=2
Nload_cnp cn_load cn vdd_load vdd_load pmos_lvt l=20n nfin=2
Nload_cnn cn_load cn 0 0 nmos_lvt l=20n nfin=2
Nload_ip i_load i vdd_load vdd_load pmos_lvt l=20n nfin=2
Nload_in i_load i 0 0 nmos_lvt l=20n nfin=2
Nload_ibp ib_load ib vdd_load vdd_load pmos_lvt l=20n nfin=3
Nload_ibn ib_load ib 0 0 nmos_lvt l=20n nfin=3
Nload_qbp qb_load qb vdd_load vdd_load pmos_lvt l=20n nfin=3
Nload_qbn qb_load qb 0 0 nmos_lvt l=20n nfin=3
Cw_op op 0 {cwire}
Cw_on on 0 {cwire}
Cw_i i 0 {cwire}
Cw_ib ib 0 {cwire}
Cw_q q 0 {cwire}
Cw_qb qb 0 {cwire}
Cw_cp cp 0 {cwire}
Cw_cn cn 0 {cwire}
Cw_coh0 coh0 0 {cwire}
Cw_coh1 coh1 0 {cwire}
Cw_vdiv vdiv 0 {cwire}

* Start the ring from a defined state instead of its metastable point.
.ic v(xilfd.x)=0 v(xilfd.xb)={vdd}

* Parameters read back in the control section
Vp_frequency p_frequency 0 {frequency}

.control
* 402 ns covers standby, then 128 ns locked and two windows of 128 ns free-running, 32 reference cycles
* each. The divider free-runs within about 1% of half the input, a beat of tens of ns, so a shorter free
* window can miss every toggle. A step above 1.5 ps fails on the injected node.
tran 1p 402n 0 1.5p
let supply = @vdd[dc]
let period = 1/@vp_frequency[dc]

* POWER
* Every edge of in, si and sq couples microamps into vdd_check. Both windows therefore span whole input
* periods and integrate the simulator's own points, since resampling leaves a residue larger than the
* standby current.
let standby_start = 3e-9
let standby_stop = standby_start + 24*period
let running_start = 20e-9
let running_stop = running_start + 164*period
meas tran standby_charge integ i(vcheck) from=$&standby_start to=$&standby_stop
meas tran running_charge integ i(vcheck) from=$&running_start to=$&running_stop
let power_off_nw = -standby_charge/(standby_stop-standby_start)*supply*1e9
let power_on_uw = -running_charge/(running_stop-running_start)*supply*1e6
echo "power_on_uw = $&power_on_uw"
echo "power_off_nw = $&power_off_nw"

linearize v(coh0) v(coh1) v(i)
let supply = @vdd[dc]
let half = supply/2
let n = length(time)
let step = time[1] - time[0]
let start = time[0,n-2]

* COHERENCE
let high0 = v(coh0) gt half
let high1 = v(coh1) gt half
let flips0 = abs(high0[1,n-1] - high0[0,n-2])
let flips1 = abs(high1[1,n-1] - high1[0,n-2])
let locked = (start gt 10e-9) * (start lt 138e-9)
let free = (start gt 142e-9) * (start lt 270e-9)
let moved = (start gt 274e-9) * (start lt 402e-9)
let coh_toggles_locked = mean((flips0 + flips1)*locked)*(n-1)
let coh_toggles_free = mean((flips0 + flips1)*free)*(n-1)
let coh_toggles_trim = mean((flips0 + flips1)*moved)*(n-1)
echo "coh_toggles_locked = $&coh_toggles_locked"
echo "coh_toggles_free = $&coh_toggles_free"
echo "coh_toggles_trim = $&coh_toggles_trim"

* DIVIDER FREQUENCY
* Rising crossings of i at half supply, interpolated between points
let before = v(i)[0,n-2]
let after = v(i)[1,n-1]
let rising = (before lt half) * (after ge half)
let crossing = start + step*(half-before)/(after-before+1e-9)
let edges = rising*free
let first = vecmin(crossing*edges + (1-edges))
let last = vecmax(crossing*edges)
let free_ghz = (mean(edges)*(n-1) - 1)/(last-first)/1e9
let edges = rising*moved
let first = vecmin(crossing*edges + (1-edges))
let last = vecmax(crossing*edges)
let trim_ghz = (mean(edges)*(n-1) - 1)/(last-first)/1e9
echo "free_ghz = $&free_ghz"
echo "trim_ghz = $&trim_ghz"
.endc
.end
