# Control logic

The logic, `pll_ctrl`, is not built yet. This note holds the rules it must keep, including those that the
second reading of the plan added, so that its bench can check each one. Until it exists, the loop benches
stand in for it with static codes and a fixed sequence.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| clk, rst_n | in | reference clock, asynchronous reset released synchronously |
| cnt_clk | in | VCO / 8, for the frequency counter only |
| lk, coh[1:0] | in | phase within about 250 ps this cycle; divider coherence samples |
| standby | in | stop the loop and keep its state |
| reg_addr[3:0], reg_wdata[7:0], reg_we, reg_rdata[7:0] | in/out | register block |
| therm[14:0] | out | band code as thermometer bits, therm_k high when band > k |
| trim[2:0], icp[3:0], m[2:0], preset[1:0] | out | codes; icp follows band through the pump table |
| bias_en, vco_en, div_en, cp_en, pfd_en, inj_en, chk_en, sel, div_rst | out | block enables and sequence controls |
| locked, cal_fail, ratio_fail | out | status, also readable as registers |

The band code is decoded to the 15 thermometer bits here rather than in the VCO and the divider. Two
decoders of transistors would add about 120 devices to the loop deck, which is already over the count that
keeps a whole transistor run under 30 minutes.

The detector has its own enable. The pump's en gates its reference, and its preset holds vctrl only while
en is high, so calibration presets with cp_en high and pfd_en low, and standby drops both.

## Counting

A 16-cycle window counts cnt_clk, so it reads 2N at the target (48 to 64), a resolution of 2% against band
steps of about 6%. The plan's "nearest 4N" is the same target counted in VCO / 4 periods; the counter here
runs on VCO / 8.

## Rules from the review

- **Ratio check with the loop closed.** Before locked is asserted, after standby exit and periodically in
  lock, the logic runs a coherence window with sel = 0. A failure clears locked and starts recalibration.
  A divider that has dropped out of injection lock still follows vctrl through vdiv, so the loop holds the
  right average at fb while the VCO sits several percent off, and only coherence shows it.
- **Recalibrate after a write of m or a loss of lock.** The band search, reach check and trim run again
  before acquisition, not only the coherence check, since the old band may not reach the new frequency.
- **Coherence rule.** A trim code locks when at least one coh bit stays constant over the window. A sampling
  edge can sit on a transition of the check divider and make one bit random while the divider is locked.
- **Trim centring.** Coherence tests with injection on find both locking edges, and the middle code is kept.
  Counts alone hide up to 4% and injection moves the locking centre.
- **Divider bench with mismatch.** The divider bench draws the fixed mismatch seeds, trims each seed by the
  logic's own procedure, and reports the worst ratio; trim range is budgeted for three sigma.

The logic's bench gets a case for each rule: a write of m from 12 to 16 in lock, warming after calibration,
one coh bit toggling at random with the other steady, and a divider whose locking centre sits off its
free-running frequency, besides a band search that cannot succeed and a divider that will not lock.
