Check divider, change flags with the divider locked, off frequency and beating at the reference rate
.include header.spice
.include ../blocks/ilfd.sp
.include ../blocks/chkdiv.sp

* The divider's oscillator runs free near 4.1 GHz in band 4 at vdiv 0.435 V at typical. In band 4 at 0.435 V
* it runs at 3.1 GHz at ss and 5.3 GHz at ff, outside its locking range, so ss takes vdiv 0.485 V and ff
* band 8. Lowering vdiv at ff instead leaves i and q too small a swing for the buffers. The passive spread,
* which every corner and crossing pairs with its process, picks the setting: the supply does not tell slow_hot
* from fast_hot_low. The oscillator's buffers swing from rail to rail.
* A setting still leaves the divider a few percent off 4 GHz, as far as the edge of its locking range at the
* fast points, so the control section measures the divider's free-running frequency first and runs the
* oscillator and the drive at twice it. The locked window then sits near the centre of the locking range
* whatever the divider's offset at a corner.
.param vdiv_level={rspread > 1.1 ? 0.485 : 0.435}
.param slow_level={rspread < 0.9 ? vdd : 0}
.param amplitude={vdd}
.param reference_rate=250meg
.param cycle={1/reference_rate}

* WINDOWS
* In nominal reference cycles: a clear of one cycle before each window, 32 cycles locked, 4 cycles with the
* divider driven 3% above the check divider's input, and 4 cycles with it driven twice the reference rate
* above, so that the two halves beat at exactly the reference rate. The divider gets two or three cycles to
* pull onto each new drive.
.param locked_cycles=32
.param short_cycles=4
.param offset=0.03
.param locked_start={4*cycle}
.param free_drive={locked_start+locked_cycles*cycle}
.param free_start={free_drive+2*cycle}
.param beat_drive={free_start+short_cycles*cycle}
.param beat_start={beat_drive+3*cycle}
.param stop={beat_start+short_cycles*cycle}
.param edge=20p

* SUPPLIES
Vdd vdd 0 {vdd}
Vcheck vdd_check 0 {vdd}
Vload vdd_load 0 {vdd}
* Stand-in for the regulator's divider output
Vdiv vdiv 0 {vdiv_level}

* CONTROLS
* chkdiv is off until 8 ns for its standby current. Injection stays on: the divider runs off frequency
* because its drive moves, which does not depend on how far inj_en low frees it.
Vhigh high 0 {vdd}
Vslow slow 0 {slow_level}
Vtrim2 trim2 0 {vdd}
Ven en 0 {vdd}
Vinj_en inj_en 0 {vdd}
Vchk_en chk_en 0 pwl(0 0 8n 0 8.03n {vdd})

* CLEAR
* The logic's output stand-in: one reference cycle high before each window, 20 ps edges, through 1 kohm
Vclear clear_source 0 pwl(0 0 {locked_start-cycle} 0 {locked_start-cycle+edge} {vdd}
+ {locked_start} {vdd} {locked_start+edge} 0
+ {free_start-cycle} 0 {free_start-cycle+edge} {vdd} {free_start} {vdd} {free_start+edge} 0
+ {beat_start-cycle} 0 {beat_start-cycle+edge} {vdd} {beat_start} {vdd} {beat_start+edge} 0)
Rclear clear_source coh_clr 1k

* REFERENCE
* Read points only; the block does not see it. The control section sets its rate, in GHz on reference_ghz,
* to the oscillator's over 2 x M, as in lock. The windows keep the nominal cycle.
Vreference_rate reference_ghz 0 {reference_rate/1e9}
Breference reference 0 v = {vdd}/2*(1 + tanh(10*sin(2*pi*v(reference_ghz)*1e9*time)))

* OSCILLATOR AND DRIVE STAND-INS
* The check divider takes the oscillator at a steady frequency, in GHz on oscillator_ghz, which the control
* section sets. The divider's drive follows the oscillator's phase until the free window, then runs 3% fast,
* then twice the reference rate fast, with its phase continuous.
Voscillator oscillator_ghz 0 8
Bphase phase 0 v = v(oscillator_ghz)*1e9*time
Bdrive_phase drive_phase 0 v = time < {free_drive} ? v(phase) :
+ time < {beat_drive} ? v(phase) + {offset}*v(oscillator_ghz)*1e9*(time-{free_drive}) :
+ v(phase) + {offset}*v(oscillator_ghz)*1e9*({beat_drive}-{free_drive}) + 2*v(reference_ghz)*1e9*(time-{beat_drive})
* tanh(3 sin) gives edges of about 15 ps at 8 GHz.
Bsource source 0 v = {amplitude}/2*(1 + tanh(3*sin(2*pi*v(phase))))
Bsource_bar source_bar 0 v = {amplitude}/2*(1 - tanh(3*sin(2*pi*v(phase))))
Bdrive drive 0 v = {amplitude}/2*(1 + tanh(3*sin(2*pi*v(drive_phase))))
Bdrive_bar drive_bar 0 v = {amplitude}/2*(1 - tanh(3*sin(2*pi*v(drive_phase))))
Rsource source op 1k
Rsource_bar source_bar on 1k
Rdrive drive inj 1k
Rdrive_bar drive_bar injb 1k

* BLOCKS
Xilfd inj injb vdiv 0 0 0 0 0 0 0 slow slow slow slow high high high high trim2 0 0 inj_en en i ib q qb vdd 0 ilfd
Xchkdiv op on i q chk_en coh_clr cp cn coh1 coh0 vdd_check 0 chkdiv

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
Cw_inj inj 0 {cwire}
Cw_injb injb 0 {cwire}
Cw_i i 0 {cwire}
Cw_ib ib 0 {cwire}
Cw_q q 0 {cwire}
Cw_qb qb 0 {cwire}
Cw_cp cp 0 {cwire}
Cw_cn cn 0 {cwire}
Cw_coh0 coh0 0 {cwire}
Cw_coh1 coh1 0 {cwire}
Cw_coh_clr coh_clr 0 {cwire}
Cw_vdiv vdiv 0 {cwire}

* Start the ring from a defined state instead of its metastable point.
.ic v(xilfd.x)=0 v(xilfd.xb)={vdd}

* Parameters read back in the control section
Vp_cycle p_cycle 0 {cycle}
Vp_locked_start p_locked_start 0 {locked_start}
Vp_free_drive p_free_drive 0 {free_drive}
Vp_free_start p_free_start 0 {free_start}
Vp_beat_drive p_beat_drive 0 {beat_drive}
Vp_beat_start p_beat_start 0 {beat_start}
Vp_stop p_stop 0 {stop}

.control
* A step above 1 ps stops at coh_clr as chk_en rises at fast_cold, and above 1.5 ps on the injected node.
* The operating point fails at ss, as the TSPC dividers' does elsewhere, so both runs start from uic.
let supply = @vdd[dc]
set supply = "$&supply"

* FREE-RUNNING FREQUENCY
* Injection off, rising crossings of i from 1.5 ns to the end of a 3.5 ns run, interpolated between points
alter vinj_en dc = 0
tran 1p 3.5n 0 1p uic
linearize v(i)
let half = $supply/2
let n = length(time)
let step = time[1] - time[0]
let before = v(i)[0,n-2]
let after = v(i)[1,n-1]
let start = time[0,n-2]
let rising = (before lt half) * (after ge half) * (start gt 1.5e-9)
let crossing = start + step*(half-before)/(after-before+1e-9)
let first = vecmin(crossing*rising + (1-rising))
let last = vecmax(crossing*rising)
let free_running_ghz = (mean(rising)*(n-1) - 1)/(last-first)/1e9
set free_running_ghz = "$&free_running_ghz"

* The reference, not the oscillator, moves onto the 2 x M grid. Off it the check divider's edges slide against
* the reference and the beat window's reads no longer repeat; moving the oscillator onto it put the beat
* drive outside the locking range at slow_hot.
let cycle = @vp_cycle[dc]
let ratio = floor(free_running_ghz*1e9*cycle + 0.5)
alter voscillator dc = 2*free_running_ghz
alter vreference_rate dc = free_running_ghz/ratio
alter vinj_en dc = $supply

* WINDOWS RUN
let stop = @vp_stop[dc]
tran 1p $&stop 0 1p uic
let supply = @vdd[dc]
let period = 1e-9/@voscillator[dc]
let locked_start = @vp_locked_start[dc]

* POWER
* Every edge of in, si and sq couples microamps into vdd_check. Both windows therefore span whole input
* periods and integrate the simulator's own points, since resampling leaves a residue larger than the
* standby current. The oscillator's frequency follows the divider, so the standby window takes the whole
* periods that end before chk_en rises, and the running window those that end within the locked window,
* where no flag moves.
let standby_start = 3e-9
let standby_stop = standby_start + floor(4.5e-9/period)*period
let running_start = locked_start + 2e-9
let running_stop = running_start + floor((@vp_free_drive[dc] - running_start)/period)*period
meas tran standby_charge integ i(vcheck) from=$&standby_start to=$&standby_stop
meas tran running_charge integ i(vcheck) from=$&running_start to=$&running_stop
let power_off_nw = -standby_charge/(standby_stop-standby_start)*supply*1e9
let power_on_uw = -running_charge/(running_stop-running_start)*supply*1e6
echo "power_on_uw = $&power_on_uw"
echo "power_off_nw = $&power_off_nw"

* Vectors of the transient plot are not seen from the linearized one, so each is read again.
linearize v(coh0) v(coh1) v(xchkdiv.sample0) v(xchkdiv.sample1) v(i) v(reference) v(coh_clr)
let supply = @vdd[dc]
let period = 1e-9/@voscillator[dc]
let cycle = @vp_cycle[dc]
let locked_start = @vp_locked_start[dc]
let free_drive = @vp_free_drive[dc]
let free_start = @vp_free_start[dc]
let beat_drive = @vp_beat_drive[dc]
let beat_start = @vp_beat_start[dc]
let stop = @vp_stop[dc]
let half = supply/2
let n = length(time)
let step = time[1] - time[0]
let start = time[0,n-2]
let locked = (start gt locked_start) * (start lt free_drive)
let free = (start gt free_start) * (start lt beat_drive)
let beat = (start gt beat_start) * (start lt stop)

* SAMPLE CHANGES
* Changes of each sample at the divider's rate
let sample0 = v(xchkdiv.sample0)
let sample1 = v(xchkdiv.sample1)
let high0 = sample0 gt half
let high1 = sample1 gt half
let changes0 = abs(high0[1,n-1] - high0[0,n-2])
let changes1 = abs(high1[1,n-1] - high1[0,n-2])
let locked_sample0_changes = mean(changes0*locked)*(n-1)
let locked_sample1_changes = mean(changes1*locked)*(n-1)
let free_sample0_changes = mean(changes0*free)*(n-1)
let free_sample1_changes = mean(changes1*free)*(n-1)
let beat_sample0_changes = mean(changes0*beat)*(n-1)
let beat_sample1_changes = mean(changes1*beat)*(n-1)
echo "locked_sample0_changes = $&locked_sample0_changes"
echo "locked_sample1_changes = $&locked_sample1_changes"
echo "free_sample0_changes = $&free_sample0_changes"
echo "free_sample1_changes = $&free_sample1_changes"
echo "beat_sample0_changes = $&beat_sample0_changes"
echo "beat_sample1_changes = $&beat_sample1_changes"

* SAMPLES READ AT THE REFERENCE
* Each rising reference edge in the beat window reads both samples, as the logic read coh before the flags.
* A sample reads the same at every edge when no read differs from the majority.
let before = v(reference)[0,n-2]
let after = v(reference)[1,n-1]
let reads = (before lt half) * (after ge half) * beat
let beat_reads = mean(reads)*(n-1)
let reads_high0 = mean(reads*high0[0,n-2])*(n-1)
let reads_high1 = mean(reads*high1[0,n-2])*(n-1)
let beat_sample0_reads_high = reads_high0
let beat_sample1_reads_high = reads_high1
let beat_sample0_reads_differing = (reads_high0 lt beat_reads/2)*reads_high0 + (reads_high0 ge beat_reads/2)*(beat_reads-reads_high0)
let beat_sample1_reads_differing = (reads_high1 lt beat_reads/2)*reads_high1 + (reads_high1 ge beat_reads/2)*(beat_reads-reads_high1)
echo "beat_reads = $&beat_reads"
echo "beat_sample0_reads_high = $&beat_sample0_reads_high"
echo "beat_sample1_reads_high = $&beat_sample1_reads_high"
echo "beat_sample0_reads_differing = $&beat_sample0_reads_differing"
echo "beat_sample1_reads_differing = $&beat_sample1_reads_differing"

* FLAGS
* The highest flag level over each window, the flag at each window's last point, and the time from the
* fall of coh_clr to the first set
let flag0 = v(coh0)
let flag1 = v(coh1)
let locked_flag0_peak_mv = vecmax(flag0[0,n-2]*locked)*1e3
let locked_flag1_peak_mv = vecmax(flag1[0,n-2]*locked)*1e3
echo "locked_flag0_peak_mv = $&locked_flag0_peak_mv"
echo "locked_flag1_peak_mv = $&locked_flag1_peak_mv"
let free_last = vecmax(free*(1+time[0,n-2])) - 1
let beat_last = vecmax(beat*(1+time[0,n-2])) - 1
meas tran free_flag0_end_v find v(coh0) at=$&free_last
meas tran free_flag1_end_v find v(coh1) at=$&free_last
meas tran beat_flag0_end_v find v(coh0) at=$&beat_last
meas tran beat_flag1_end_v find v(coh1) at=$&beat_last
let free_flag0 = free_flag0_end_v gt half
let free_flag1 = free_flag1_end_v gt half
let beat_flag0 = beat_flag0_end_v gt half
let beat_flag1 = beat_flag1_end_v gt half
echo "free_flag0 = $&free_flag0"
echo "free_flag1 = $&free_flag1"
echo "beat_flag0 = $&beat_flag0"
echo "beat_flag1 = $&beat_flag1"

let set0 = (flag0[0,n-2] lt half) * (flag0[1,n-1] ge half)
let set1 = (flag1[0,n-2] lt half) * (flag1[1,n-1] ge half)
let free_flag0_set_ns = (vecmin(start*set0*free + (1-set0*free)) - free_start)*1e9
let free_flag1_set_ns = (vecmin(start*set1*free + (1-set1*free)) - free_start)*1e9
let beat_flag0_set_ns = (vecmin(start*set0*beat + (1-set0*beat)) - beat_start)*1e9
let beat_flag1_set_ns = (vecmin(start*set1*beat + (1-set1*beat)) - beat_start)*1e9
echo "free_flag0_set_ns = $&free_flag0_set_ns"
echo "free_flag1_set_ns = $&free_flag1_set_ns"
echo "beat_flag0_set_ns = $&beat_flag0_set_ns"
echo "beat_flag1_set_ns = $&beat_flag1_set_ns"

* CLEAR
* The highest flag level over the last half cycle of each clear, when the samples of the free and beat
* windows keep changing
let clearing = ((start gt free_start - cycle/2) * (start lt free_start)) + ((start gt beat_start - cycle/2) * (start lt beat_start)) + ((start gt locked_start - cycle/2) * (start lt locked_start))
let clear_flag_peak_mv = vecmax(flag0[0,n-2]*clearing + flag1[0,n-2]*clearing)*1e3
echo "clear_flag_peak_mv = $&clear_flag_peak_mv"

* DIVIDER FREQUENCY
* Rising crossings of i at half supply, interpolated between points
let before = v(i)[0,n-2]
let after = v(i)[1,n-1]
let rising = (before lt half) * (after ge half)
let crossing = start + step*(half-before)/(after-before+1e-9)
let edges = rising*locked
let first = vecmin(crossing*edges + (1-edges))
let last = vecmax(crossing*edges)
let locked_divider_ghz = (mean(edges)*(n-1) - 1)/(last-first)/1e9
let edges = rising*free
let first = vecmin(crossing*edges + (1-edges))
let last = vecmax(crossing*edges)
let free_divider_ghz = (mean(edges)*(n-1) - 1)/(last-first)/1e9
let edges = rising*beat
let first = vecmin(crossing*edges + (1-edges))
let last = vecmax(crossing*edges)
let beat_divider_ghz = (mean(edges)*(n-1) - 1)/(last-first)/1e9
let beat_mhz = (beat_divider_ghz - 0.5/period/1e9)*1e3
let oscillator_ghz = 1e-9/period
let reference_mhz = @vreference_rate[dc]*1e3
echo "free_running_ghz = $free_running_ghz"
echo "oscillator_ghz = $&oscillator_ghz"
echo "reference_mhz = $&reference_mhz"
echo "locked_divider_ghz = $&locked_divider_ghz"
echo "free_divider_ghz = $&free_divider_ghz"
echo "beat_divider_ghz = $&beat_divider_ghz"
echo "beat_mhz = $&beat_mhz"
.endc
.end
