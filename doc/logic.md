# Control logic

`pll_ctrl` (`rtl/pll_ctrl.sv`) starts the loop, calibrates the band and the divider's trim, closes the loop,
watches lock and coherence, handles standby and holds the register block. It runs on the 250 MHz reference;
a second clock, cnt_clk (VCO / 8 while the divider divides by 2), runs only the frequency counter. Every output
but reg_rdata is a register, and the block controls are decoded from the next state, so the analog blocks see no
glitches.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| clk, rst_n | in | reference clock; asynchronous reset, released through a two-stage synchroniser |
| cnt_clk | in | divm's input over 4: the check divider's VCO / 8 with sel = 1, the divider's output over 4 with sel = 0 |
| lk | in | phase error within about 250 ps this cycle |
| coh[1:0] | in | chkdiv's sticky change flags: 1 when the bit changed since the last coh_clr |
| standby | in | stop the loop and keep its state |
| reg_addr[3:0], reg_wdata[7:0], reg_we | in | register write port, sampled on clk |
| reg_rdata[7:0] | out | register read port, combinational from reg_addr |
| therm[14:0] | out | band code as thermometer bits, therm[k] = band > k, band 0 fastest |
| trim[2:0] | out | divider trim |
| icp[3:0] | out | pump code from the band and the gain class through `PUMP_TABLE` |
| m[2:0] | out | M = 12 + m, N = 2M |
| preset[1:0] | out | 0 off, 1 = 0.29 vdd, 2 = mid-window, 3 = 0.71 vdd |
| bias_en, vco_en, div_en, cp_en, pfd_en, inj_en, chk_en | out | block enables |
| coh_clr | out | clears chkdiv's flags, high for one cycle at the start of each coherence window |
| sel | out | 1 = divm counts chkdiv, 0 = the injection-locked divider |
| div_rst | out | holds divm in reset; released on a reference edge when the loop closes |
| locked, cal_fail, ratio_fail | out | status, also in the status register |

The band code leaves as 15 thermometer bits. Decoders of transistors in the VCO and the divider would add
about 120 devices to the loop deck. The pump's en gates its reference and its preset holds vctrl only while
en is high, so calibration presets with cp_en high and pfd_en low.

## Clocks and crossings

- The counter is a 10-bit binary count on cnt_clk with a registered Gray copy. The Gray value crosses to clk
  through two flip-flops. A window reads the difference of two synchronised values, so the crossing's latency
  of two to three cycles cancels.
- lk, coh[1:0] and standby pass through two-stage synchronisers on clk.
- Each clock domain has its own reset synchroniser. The cnt_clk one needs cnt_clk edges to release, which
  the VCO gives once it starts.
- cnt_clk reaches about 1.4 GHz, not 1.0 GHz: the reach check counts band 0 at the high preset, near 11.2 GHz in
  the model. The flow must time the counter at that rate and treat clk and cnt_clk as asynchronous, with
  the Gray bus held to one cnt_clk period.
- A window's count is the difference of two counter values, so the counter's wrap cancels and a count reads
  whole up to 1023: a VCO up to about 32 GHz over the reach check's 64 cycles. The nominal model gives at most
  12.3 GHz (band 0 at the top of its fitted range), about 393 counts in 64 cycles and 98 in the search's 16.
- Only the search count's register keeps 8 bits and saturates at 255. A 16-cycle count is a quarter of a
  64-cycle count of the same VCO, so it saturates only where the reach counts run out, and the search decides
  on the 10-bit count in any case.

## Cold start

The counts below are fixed by the RTL's timing constants. Targets are 2N (16-cycle windows) and 8N (64-cycle
windows) periods of cnt_clk.

| Step | Cycles | What happens |
|---|---|---|
| reset synchroniser | 3 | outputs at their reset values: everything off, div_rst high, sel = 1 |
| start-up | 25 | bias, VCO, divider and pump on, preset 2, chk_en high, sel = 1 |
| band search | 96 | 4 binary steps of 4 settling, 16 counting and 4 synchronising cycles, at preset 2 |
| reach check | 144 | the kept band at preset 1, then preset 3: 4 settling, 64 counting and 4 synchronising cycles each |
| one band step, when needed | 144 | the reach check again at the stepped band |
| trim | 112 | codes 0 to 7 with inj_en high at preset 2: 4 settling (coh_clr in the last), 8 window and 2 flag synchronising cycles each |
| closed-loop window | 19 | preset off, sel = 0, pfd_en high and div_rst released on one edge; coh_clr, 16 window cycles, 2 synchronising; the count over the last 16 |
| acquisition | at least 128 from the loop's closing | locked after lk has been set for 128 consecutive cycles |

Against the plan's table, the reach check takes 144 cycles rather than 64 and the trim 112 rather than 96.
Each preset counts over 64 cycles, so that the difference of the two counts reads the band's gain closely
enough for the gain class, and each count keeps its settling and synchronising cycles; each trim code waits
two cycles for its flags to cross.

The model's cold start, nominal parameters, from `python3 -m benches.logic` (cases `cold_n32` and `cold_n24`,
with `+trace` for the closing cycle), in reference cycles after reset release:

| Event | N = 32 | N = 24 |
|---|---|---|
| loop closed, calibration done | 380 | 382 |
| phase error within 20 ps from then on | 450 (1.800 us) | 455 (1.820 us) |
| locked | 532 (2.128 us) | 537 (2.148 us) |
| band, class, trim kept | 5, 3, 3 | 10, 3, 3 |

The cold start ends at the 20 ps point: 450 cycles, 1.800 us at N = 32, against 3 us. The plan budgets 175
cycles of acquisition to that point; the model took 70.

A cold start with one band step in the reach check takes 144 cycles more to calibrate; `benches/model_tb.sv`
forces one with `+band_step=1` (Bench, below).

## Calibration

**Band search.** A successive approximation from band 8: a count above the target keeps the bit, since a higher
band is slower. The band kept is the counted band whose count is nearest the target; a tie keeps the earlier.
The fourth step's own decision is never counted, so the band next to the last one counted (band 0 among
them) is reached only by the reach check.

**Reach check.** The kept band is counted at preset 1 and preset 3, 64 cycles each, into 10-bit counts that
never saturate; the target is 8N, 16 x (12 + m). After the high count we decide in this order:

- The signed difference, high count less low count, is below two: a dead band, which reads within one count of
  zero, or a ring that did not start. cal_fail is raised at once and no class is picked.
- The target is below the low count: the band steps slower (band + 1). It is above the high count: the band
  steps faster (band - 1). The stepped band is checked again. cal_fail is raised when the stepped band fails
  too, or when the step would leave bands 0 to 15.
- Otherwise the band reaches the target, and the difference sets the gain class.

**Gain class and pump code.** The difference is the band's gain over the presets' span in counts, and over
12 + m it is the loop's Kvco / N. The class is the number of thresholds T in `GAIN_THRESHOLDS`, in sixteenths,
for which 16 x difference >= T x (12 + m), so class 0 is the lowest gain. icp is `PUMP_TABLE[band][class]`,
decoded from the next band and class, so a band step and a new class reach the pump together. The thresholds
(23, 26, 30, 34, 39, 44, 50) and the table (16 bands of 8 codes, every row 13, 10, 8, 6, 4, 3, 1, 0 today) are
those of `sim/calibration.py`, and `tests/test_logic_tables.py` holds the two equal along with the windows. A
count reads within one, so the difference reads within two; the nominal model's 8 GHz band reads a difference of
33 at band 5 (class 3) and 36 at band 4 (class 4). The class keeps its value until the next reach check passes
or an override applies.

**Trim.** Every code is tried with injection on at mid-window. A code locks when at least one coh flag stayed
clear over its window, since one sampler can sit on its data's transition while the divider is locked. The
longest run of locking codes is kept, and its middle code is used (the lower of two). A run of all eight codes
keeps code 3 the same way: at slow_hot the divider's locking range spans the whole trim. ratio_fail is raised
when no code locks or when the run is shorter than `MIN_TRIM_RUN` (a parameter, 3: half of the five-code run
that the nominal model gives). A dead divider also reads as eight locking codes, since its samplers get no edge
to set a flag; the closed-loop count below catches it.

## Closed loop and lock

- The closed-loop window runs before acquisition, after standby exit, and every 256 cycles in lock. locked
  stays high through a window in lock.
- The lock timeout counts from the loop's closing. After 400 cycles without lock it raises cal_fail and the
  logic stops; calibration does not restart.
- In lock, 4 consecutive cycles without lk clear locked and rerun the band search, reach check and trim.
- A window fails when both flags were set or when its count misses the target (below). A failed window clears
  locked, sets the window-failed status bit, sets the count-failed bit if the count missed, and reruns the band
  search, reach check and trim. A second failure at a band whose window has failed before raises ratio_fail.

The last rule keeps every band that failed since the last register write, not only the last one. With the
divider's tracking worse than the VCO's (`window_fails_twice`), the search kept band 5 and then band 4, whose
counts at mid-window sit either side of the target, and ratio_fail came on the third pass. A rule on the last
band alone would have retried for as long as the search alternated. m changes only by a write, which clears
the record.

**Closed-loop count.** With sel = 0, cnt_clk comes through the injection-locked divider and divm's first stages,
so the counter that the search and the reach check use counts the divider's output over 4. Every closed-loop
window counts it over its last 16 cycles, opened two cycles in, when the count that has crossed into the reference
domain was made after sel switched, and compares the count with 2N = 4 (12 + m), the search's target. A count that
misses 2N by more than an eighth of it (6 at N = 24, 8 at N = 32) fails the window. The tolerance holds even if
the loop, still pulling in from mid-window after calibration, corrected nothing: the kept band runs there within
half a band step and two search counts of the target, or one band step after a reach step, under 8% at a 6.9%
step, and the window's count reads within one (2% at N = 24). A dead divider counts 0, and one dividing by 4 or 3
counts a half or two thirds of 2N. A ratio within the tolerance, such as the 16/17 of `beat_250mhz`, is left to
the flags. The count adds no cycle to the window.

The count sees a wrong ratio only while the VCO cannot follow it. Once the loop has pulled in, it holds the
divider's output at M times the reference whatever the divider's ratio, and every window counts 2N within a count,
the first after calibration included (Bench, below). The window right
after calibration is where the check works: the VCO still runs near its calibrated frequency, and the band, chosen
through the check divider, reaches about 10% either side of it, far short of the factor of two that a divide by 4
would need. In lock the count catches only a divider that stopped.

A missed count takes the same path as a failed coherence window, a rerun and then ratio_fail, rather than
ratio_fail at once, so that the plan's rule stays one rule: a second failure of the closed-loop window at the same
band and m raises ratio_fail. A dead divider therefore costs one more calibration, about 370 cycles, before
ratio_fail.

## Standby

standby, synchronised, enters standby from any state but the failed state. vco_en, div_en, inj_en, pfd_en,
cp_en and chk_en go low and bias_en stays high for the pump's buffer; band, trim and the filter voltage are
kept, and locked clears. On exit the logic runs 8 cycles with the VCO, divider and pump on and div_rst high,
then releases div_rst and raises pfd_en on one reference edge, runs the closed-loop window and acquires.
Standby during calibration leaves the calibration undone, and its exit starts again from start-up.

divm's first count after the release is M and fb runs about 145 ps after its input edge, so fb's first edge
lies within about half an input cycle of the reference edge; where in that span depends on the phase at which
the ring restarts (design notes, Relock out of standby). In the logic bench's model (`standby_exit`, 500
cycles of standby, 0.5 nA of leakage, the ring restarting at the phase it stopped at) the phase error was
within 20 ps 11 cycles after standby fell, and the band search did not run again. The model bench's relock,
the worst of eight restart phases, is 74 ns at tt and ss, 138 ns at ff and fast_hot_low, 78 ns at slow_hot and
fast_hot_passives_high and 166 ns at slow_cold_passives_low, against 300 ns, and the 150 ns stretch holds at tt,
ss and ff (clean-clone `.ci/run` on f977f7b, model).

## Failed state

With cal_fail or ratio_fail the logic holds every enable low, div_rst high and sel = 1. It leaves only by reset
or by a register write that restarts: any write to the control register, a write to the band register, or a
write to the trim or class register with override set.

## Register map

| Address | Name | Bits | Access | Meaning |
|---|---|---|---|---|
| 0x0 | control | [2:0] m, [3] recalibrate, [4] override | read, write | m above 4 is written as 4; recalibrate reads 0; any write restarts calibration |
| 0x1 | band | [3:0] | read, write | reads the band in use; a write sets the override band and restarts calibration |
| 0x2 | trim | [2:0] | read, write | reads the trim in use; a write sets the override trim and restarts only with override set |
| 0x3 | status | [0] locked, [1] cal_fail, [2] ratio_fail, [3] window failed, [4] standby, [5] count failed | read | [5] set when the last failed closed-loop window missed its count |
| 0x4 | state | [3:0] | read | 0 start, 1 search, 2 reach, 3 trim, 4 closing window, 5 acquire, 6 locked, 7 window in lock, 8 standby, 9 wake, 10 failed |
| 0x5 | search count | [7:0] | read | last 16-cycle count of the band search |
| 0x6 | low count | [7:0] | read | bits 7 to 0 of the last 64-cycle count at preset 1 |
| 0x7 | high count | [7:0] | read | bits 7 to 0 of the last 64-cycle count at preset 3 |
| 0x8 | trim map | [7:0] | read | bit k set when code k locked in the last trim |
| 0x9 | icp | [3:0] | read | pump code in use |
| 0xA | count top | [1:0], [5:4] | read | bits 9 and 8 of the low count in [1:0] and of the high count in [5:4] |
| 0xB | class | [2:0] | read, write | reads the gain class in use; a write sets the override class and restarts only with override set |

The search count saturates at 255; the reach counts are whole 10-bit values. Other addresses read 0. Writes in
the two cycles after rst_n rises are lost while the reset synchroniser still holds the logic. With override set,
the search, reach check and trim are skipped: after 4 cycles at preset 2 the loop closes with the override band,
trim and class, and the closed-loop window and acquisition run as usual. Reset values: m = 4, band 8, trim 3, class 4 in use and as override (the
nominal model's band 4 reads class 4 at 8 GHz), override clear.

## Real-number model

`model/` holds one model a block and the top `pll_model`, which wires them to `pll_ctrl` and makes the
reference. Each model asserts its inputs (known codes and enables, a thermometer band code, vctrl inside the
fitted range, an injection amplitude of 0 to 2) and counts its failures, which the bench adds to its own.

Phases are reals. The pump, filter, VCO, divider, check divider and divm advance once a 250 ps step, in signal order,
each reading the previous stage's value of the same step. divm places fb and cnt_clk edges inside the step by
interpolating its input's phase, and the detector works on those edges. Every parameter below reads a plusarg
of its name at time 0 (`+vco_gain_per_v=0.5`), so a later bench can feed values fitted at each corner. The
nominal VCO sits near the tuning bench's typical figures (band 4 at 8.24 GHz at mid-window, a 6% step,
0.45 per volt); the rest are the plan's values or round stand-ins until the model bench fits them.

| Model | Equation | Parameters and nominal values |
|---|---|---|
| vco | f = f0 (1 + drift) / (1 + step)^band x (1 + g x + c x^2), x = vctrl - vdd/2; the phase moves by the restart at each enable | vco_fastest_ghz 10.4, vco_band_step 0.06, vco_gain_per_v 0.45, vco_curvature_per_v2 0.5, vco_drift 0, vco_fit_margin_v 0.1 past the window of window_low_v 0.15 to vdd - window_high_margin_v 0.15, vco_restart_cycles 0 |
| cp | Icp = base + step x code; up (1 + mis/2), down (1 - mis/2); each falls to zero from the knee to the floor, from its own rail; leakage in standby | cp_base_ua 32, cp_step_ua 4, cp_mismatch 0.02, cp_knee_v 0.15, cp_floor_v 0.08, cp_leakage_na 0.5, preset_low_v 0.2, preset_high_margin_v 0.2 |
| lpf | R in series with C1, C2 across; exact over each step at constant pump current; a preset drives vctrl through its output resistance | lpf_r_kohm 10, lpf_c1_pf 10, lpf_c2_pf 0.17, rspread 1, cspread 1, preset_ohm 200 |
| pfd | up on the reference, dn on fb, both reset a delay after the later; lk low when up is high a window after the reference or dn a window after fb | pfd_reset_delay_ps 40, pfd_window_ps 250 |
| ilfd | Adler: dpsi/dt = (fvco/2 - ffree) - fL sin(2 pi psi); ffree = curve/2 (1 + mismatch + trim_step (trim - 3.5) + shift x injection + tracking x); fL = ffree (share x injection, with inj_en high, + pull) | ilfd_lock_share 0.08, ilfd_injection 1, ilfd_injection_shift 0.02, ilfd_trim_step 0.03, ilfd_mismatch 0, ilfd_pull_share 0, ilfd_tracking_per_v 0, ilfd_substeps 4 |
| chkdiv | VCO / 2 sampled on the divider's i and q a quarter cycle apart; a flag sets when its sample changes, or while the sample sits inside its aperture | chkdiv_offset 0.13, chkdiv_aperture_i 0.01, chkdiv_aperture_q 0.01 |
| divm | fb rises on the first_count-th input edge after div_rst's release, counting the first edge after it as one, then every M input cycles, each edge a delay after its input edge; cnt_clk is the input over 4 | divm_first_m0 to divm_first_m4 12 to 16 (M), divm_delay_ps 145 |
| pll_model | reference and step | reference_period_ps 4000, step_ps 250 |

The flags are evaluated once a step, which is one divider cycle at 8 GHz. A beat of exactly 250 MHz moves
the check divider a whole cycle against the divider in each reference period, so it sets the flags while
coh sampled at the reference rate would read steady.

## Bench

`python3 -m benches.logic` compiles `benches/logic_tb.sv` with the model and the RTL in Icarus (`-g2012`),
runs each case as its own `vvp` run with `+case=NAME`, and runs the reset test `benches/logic_reset_tb.sv`,
which sweeps every output and every read address in reset and after release. It works in `build/logic/`, or
`$SIGNOFF_DIR` under signoff, and exits non-zero when a compile or a run fails or a result is missing. It prints
`failures`, `cases` and `reset_unknowns`, and the cold start of `cold_n32`. Each case also fails on any output bit
that is unknown after reset, on any model assertion, and on any cycle in which icp is not the table's code at the
band and class in use. After every high count the bench also checks the logic's decision against the reach check's
rules, computed from the logic's own two counts, and after every closed-loop window its decision against the
window's rule, computed from the logic's own count and flags. `CASE_SETTINGS` in `benches/logic.py` passes a case
its model parameters as plusargs; the other cases set them in the bench.

Results from `signoff sim signoff/pll.toml logic --out build/logic_run` (model, nominal parameters except as
listed), 21 s of wall time on the whole bench:

| Case | Condition | Checks | Failed |
|---|---|---|---|
| cold_n32 | m = 4 | lock; VCO within 0.1% of 8.0 GHz; vctrl inside the window; the band reaches the target; icp from the table at the band and the class in use; a class that the model's counts can read (below); both counts within one of the model's; trim map and middle code as the divider's equations give; registers; one search; the next periodic window passes | 0 |
| cold_n24 | m = 0 written after reset | the same at 6.0 GHz | 0 |
| band_unreachable | vco_fastest_ghz 5 | cal_fail, loop never closed, band 0 reached by the reach check, its 10-bit high count under 8N | 0 |
| divider_no_lock | ilfd_mismatch 0.4 | ratio_fail, empty trim map, loop never closed | 0 |
| divider_pulled | injection 0, pull 1.5%, mismatch 1.5% | at code 3 the pulled divider's count agrees with the VCO's; ratio_fail; at most two codes lock | 0 |
| m_write_in_lock | lock at m = 0, then m = 4 | locked drops and the band search starts at once; relock at 8.0 GHz; two searches | 0 |
| coh_random_bit | chkdiv_aperture_i 0.5 | lock; trim within one code of the healthy middle; the i flag is set in the window in lock and lock holds | 0 |
| trim_edges | ilfd_mismatch -0.035 | trim map 01111100 (codes 2 to 6), trim 4 | 0 |
| beat_250mhz | in lock: injection 0 and the divider drifted to 16/17 of VCO / 2 over 150 cycles | lock held to the window; VCO at 8.5 GHz within 0.1%; coh sampled at the reference rate steady over the window; the window fails; ratio_fail after the rerun | 0 |
| lock_loss_recovery | in lock: vco_drift -0.2 | lock lost, recalibrated to a faster band, relock at 8.0 GHz | 0 |
| standby_exit | 500 cycles of standby | enables, kept band, trim and filter; div_rst released on a reference edge; fb's first edge on divm's first count after the release; no new search; relock | 0 |
| reset_mid_calibration | rst_n low for 3 cycles during the trim | reset values of every output; lock afterwards | 0 |
| lock_timeout | lk held low | cal_fail 400 cycles after the loop closed; no recalibration in 600 more cycles | 0 |
| window_fails_twice | ilfd_tracking_per_v 1.5 | ratio_fail at a band that had failed before; no restart | 0 |
| register_override | in lock: band 6, trim 2, class 2, then control 0x14; later control 0x04 | the class write alone does not restart; lock at 8.0 GHz on the override codes and icp 8 without a reach check or trim; clearing the override calibrates and locks again | 0 |
| gain_lowest | the model bench's fit at slow_hot: vdd 0.665 V, vco_gain_per_v 0.244, its pump and passives | lock as in cold_n32 at band 1, counts 251 and 267; class 0, icp 13 | 0 |
| gain_highest | the model bench's fit at ff: vdd 0.735 V, vco_gain_per_v 0.622, its pump and passives | lock as in cold_n32 at band 6, counts 228 and 281; class 7, icp 0 | 0 |
| count_top | vco_fastest_ghz 70.5 | band 15 counts 889 and 1015 against 256: cal_fail there after one pass, no step, no class; both counts within one of the model's through the read port; the search count reads band 15's 235; the logic's class agrees with the rule at every difference from 1 to 1023 and every m | 0 |
| dead_band | vco_gain_per_v 0 | band 4 counts 266 and 266: cal_fail after the first pass, no class, loop never closed in 600 more cycles | 0 |
| ring_not_started | vco_fastest_ghz 0 | band 8 counts 0 and 0: the same | 0 |
| trim_all_codes | ilfd_lock_share 0.2 | every code locks: trim map 11111111, trim 3; one search, window count 64; lock as in cold_n32 | 0 |
| divider_dead | divider output held at 0 Hz, flags held clear | trim map 11111111, trim 3; every window counts 0 and fails on its count; ratio_fail from the closed-loop window after two or three calibrations (here bands 5, 4, 5), at a band that had failed before; status count failed; no lock, no restart | 0 |
| divider_wrong_ratio | ilfd_injection 0, ilfd_mismatch -0.485 (the divider free at a quarter of the VCO's curve at code 3), flags held clear | the same, with each count within an eighth of 2N of half of 2N (here 35, 37, 37 against 64 at bands 5, 4, 4) | 0 |

A class the model's counts can read is one that the rule gives for a difference of the model's two counts (its
curve at the pump's preset levels, 0.29 and 0.71 of vdd, over 64 cycles of 4 ns at VCO / 8) with each count
read within one. gain_lowest and gain_highest take the lowest and highest VCO gain among the model bench's fits
at the corners and crossings: 0.244 per volt at slow_hot and 0.622 at ff, against 0.344 to 0.606 elsewhere.

In count_top every band runs about 4.4 times too fast, so the search ends at band 15, whose counts lie near the
counter's top. The logic must read both counts whole and decide that the target lies below the slowest band's
low count: cal_fail at band 15 with a positive difference, no step and no class. With 8-bit counts it would
have read 255 twice and failed on the difference instead.

The bench reports failures = 0, cases = 23 and reset_unknowns = 0, and cold_n32's cold start is unchanged by the
count (450 cycles, 1.800 us). `+trace` prints each state change of a case with its band, trim and class, each
reach pass's counts, and each closed-loop window's count and flags.

The fault `tests/faults/coherence_both_flags.patch` makes a code lock only when both flags stayed clear. On a
patched copy in a temporary folder, `signoff sim signoff/pll.toml logic` reported logic_bench 19, missed, among
them no lock in `coh_random_bit` and a trim map short of its edge codes in the cold starts.

The dead and wrong-ratio dividers hold the flags clear by force: a divider with no output gives its samplers no
edge, and one at VCO / 4 samples VCO / 2 on every second cycle, at one phase, but the model's samplers assume a
divide by 2 and would set the flags. Every case run by hand with `+trace` on the same build: with the divider
at 2, every window counted 64 or 65 at N = 32 and 48 at N = 24, whether its flags passed or not.

`benches/model_tb.sv`, the model bench's top, takes `+band_step=1` to force one band step. Just after the search
hands over, it moves the band register to the nearest band whose span over the presets misses the target by more
than a count, next to a band that reaches it; the logic must step once, to that band. The kept band's own
neighbours often reach the target too, or miss it by less than a count, so the moved band may lie two bands away.
The run prints `cold_start_band_step_us` in place of `cold_start_us` and fails unless exactly one step happened.
The top waits `+lock_wait_cycles` reference cycles, a count the model bench gives, for the loop to close and
again for it to lock. Without a band step it prints `cold_start_watch_us` and `relock_watch_ns`, the time each
phase ran, and it runs the standby and relock after a cold start that did not lock too, so that the bench has a
failing figure for both rows (design notes, Model bench).
Compiled by hand with the sources `benches/model.py` uses:

| Parameters | N | Kept, moved, stepped to | cold_start_band_step_us | cold_start_us without the step |
|---|---|---|---|---|
| nominal | 32 | 5, 6, 5 | 2.378 | 1.802 |
| nominal | 24 | 10, 11, 10 | 2.394 | 1.818 |
| the model bench's fit at tt | 32 | 4, 6, 5 | 2.438 | 1.722 |
| the model bench's fit at tt | 24 | 9, 7, 8 | 2.434 | 1.710 |

## Synthesis

Yosys 0.69 reads the RTL with read_slang with no warnings; a generic `synth -top pll_ctrl` gives 231 flip-flops
and 1876 cells. The same run on the RTL before the closed-loop count gave 230 flip-flops and 1839 cells, and
before the gain class 219 flip-flops and 1526 cells.

## Layout

The kit's stock OpenROAD flow places and routes `pll_ctrl`: `flow/run.sh` calls the flow's own Makefile with
`flow/config.mk` and `flow/constraint.sdc`, then `flow/slack.tcl` on the routed design. The `flow` bench runs it
once (`make flow`) and reads three rows from the flow's reports, each of which must be present:

- `violations`: the last count of detailed routing, from its log.
- `setup_slack_ns` and `hold_slack_ns`: the worst over the path groups at the slow and fast corners, on the
  extracted parasitics with propagated clocks and a 5% derate (`flow/derate.tcl`).

**Constraints.** The SDC is in ps and fF. ref is the 250 MHz `reference` clock and cnt_clk the 1.0 GHz `count`
clock, VCO / 8 at 8 GHz. The Gray count crosses into the reference domain within one count period, so that
crossing is held to 1000 ps with no hold check; nothing crosses the other way. rst_n, lk, coh and standby go
through synchronisers and are not timed. The register port and the controls take 800 ps, a fifth of the
period, either side.

**Corners.** Synthesis maps at the slow corner (CORNER = WC). Placement, the clock tree and routing repair the
slow and fast corners together (CORNERS = slow fast) with 20 ps of setup and hold margin. The flow's write_sdc
drops the derate, so every step that repairs timing sources `flow/derate.tcl` before it starts.

Figures from `signoff sim signoff/pll.toml flow --out build/flow_run` (routed layout, two threads):

| Figure | Value |
|---|---|
| placed cells (170 taps and 233 ties among them), flip-flops | 2291, 231 |
| cell area (um^2), core utilisation | 263.5, 50% |
| routing violations | 0 |
| worst setup slack, slow / fast (ns) | 0.350 / 0.701 |
| worst hold slack, slow / fast (ns) | 0.051 / 0.022 |
| power with ref at 250 MHz and cnt_clk at 1.0 GHz, slow / fast (mW) | 0.27 / 0.44 |
| flow time (minutes) | 6.1 |

The worst setup path is the count's 10-bit increment at 1.0 GHz; the reference domain has 1.61 ns to spare at the
slow corner. The power is the flow's estimate at its default switching activity. The table before the closed-loop
count, from a run on an earlier RTL, gave 0.18 / 0.29 mW; the flow has not run on the RTL just before the count,
so the count's share of the rise is not known. The flow's `make lvs` fails as installed, so the layout has no LVS;
the flow's GDS, DEF and ODB stay in `build/`, and `make layout-plot` draws `doc/layout.png` from the GDS with
`flow/plot.py`.
