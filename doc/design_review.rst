Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below was worked
through by hand against a concrete case; the plan was then fixed and no limit was eased. The last column
names the run that covers the finding, or says plainly that the run belongs to a part not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The first-cut filter (3 kohm, 20 pF, 0.7 pF) and 20 to 80 uA give fc of 1.1 to 5.2 MHz and 21 to 55
       degrees of margin at the corners.
     - Blocks bandwidth and margin
     - R 10 kohm, C1 10 pF, C2 0.17 pF, 16 pump steps of 40 to 160 uA from a table indexed by band.
     - ``loop`` bench at typical: the settling run from 255 ps settles to 4.5 ps of wander, and the transistor
       run holds 32 cycles with 3.1 ps. The model's margin over corners is not built yet.
   * - DR2
     - Loop bandwidth was defined as the closed-loop -3 dB point in one place and as the unity-gain frequency in
       another.
     - Blocks bandwidth
     - The loop bandwidth is the open-loop unity-gain frequency throughout.
     - The model bench, not built yet.
   * - DR3
     - A 3% one-sided locking range at 4 GHz puts the divider's Adler pole near 100 MHz, costing 5.5 degrees.
     - Likely margin miss
     - Aim at 8% one-sided locking range and keep the divider pole in the loop model.
     - ``ilfd`` deck (locking range at typical). The model's pole is not built yet.
   * - DR4
     - A binary bank linear in capacitance steps 9.3% at band 0 and 4.0% at band 14, leaving a gap at ss.
     - Blocks band overlap
     - Fifteen thermometer capacitors sized geometrically in the VCO and the divider.
     - ``tuning`` bench prints every band at both ends and the middle of the window: worst overlap 206%, 56%
       and 320% of a step at tt, ss and ff, steps of 5.5 to 6.6% at typical.
   * - DR5
     - With injection dead, the free-running divider passes a one-count ratio check and the loop locks 40 MHz
       high with locked asserted.
     - Blocks logic bench
     - chkdiv samples its output on the divider's i and q; a locked divider holds coh still for 32 cycles.
     - ``chkdiv`` deck at typical: coh still over 32 cycles in lock (0 toggles) and toggling with the divider
       free at trim 3 (60 toggles). With injection off at trim 4 coh holds still, a listed miss: injection is not
       fully removed, so the divider stays locked (failure notes). The logic's use of coh is not built yet.
   * - DR6
     - At ss with 8 GHz in band 0 the binary search never counts band 0, and a slow VCO raises no cal_fail.
     - Blocks logic bench
     - A reach check counts the chosen band at both ends; a 400-cycle lock timeout raises cal_fail.
     - The logic's bench, not built yet.
   * - DR7
     - At ss with N = 24 the band nearest at mid-window cannot reach the target.
     - Likely cold-start miss
     - The reach check steps one band when 4N lies outside either end by a count.
     - The logic's bench, not built yet.
   * - DR8
     - Injection raises the tail current about 20%, so a trim centred with injection off is several percent
       off the locking centre.
     - Likely divider miss
     - The trim's final choice is made with injection on by the coherence check.
     - The divider bench and the logic, not built yet.
   * - DR9
     - Counting windows bounded by coincident edges read 31 or 33; a loop 0.6% off passes a falling-edge test
       one time in nine.
     - Likely cold-start and relock miss
     - pfd's lk samples up on the delayed reference and dn on the delayed fb every cycle.
     - ``pfd`` deck: fb 150 ps and 350 ps away, both signs. At typical lk is set at 150 ps and clear at 350 ps
       for both signs. At ss it stays set at 350 ps, which is open and in the failure notes.
   * - DR10
     - At ss and 125 C, off-state leakage, the buffer's offset and a preset switch give about 30 nA on vctrl.
     - Likely relock miss
     - Every off device on vctrl is driven from the pump's buffer in standby; the buffer's pair is 16 instances.
     - ``cp`` deck: 0.02 nA at mid-window and 0.12 nA at the top of the window at typical. Corners with
       mismatch are not run yet.
   * - DR11
     - The cold start counted two paths one after the other and needed 3.6 us.
     - Likely cold-start miss
     - 16-cycle windows, counts reused, the reach check's last count as the trim reference.
     - The logic and the model, not built yet.
   * - DR12
     - Divider runs repeated by three benches came to about 163 minutes of CI a corner.
     - Blocks the CI time limit
     - One chirp a control point, divider fits only at the bands in use, long sweeps as make targets.
     - The whole deck holds 455 devices, so the ``loop`` bench takes the two-run path; the design notes record
       its time.
   * - DR13
     - Icp R of 0.5 to 1.4 V exceeds the control window, so large phase errors saturate the pump.
     - Risk to model agreement
     - The model clips the pump at its compliance; the agreement step is 100 ps.
     - ``loop`` bench settles from a 255 ps error at typical. The model is not built
       yet.

Second review of the plan
-------------------------

A second reading of the plan found five more cases. Each is kept here until its part is built.

.. list-table::
   :header-rows: 1
   :widths: 6 40 14 40

   * - Case
     - Failing case
     - Severity
     - Fix and state
   * - 1
     - Calibrated cold and warmed, the divider falls out of lock but its ring still follows vctrl, so the loop
       holds the average frequency with lk high while the VCO sits about 6% off.
     - Wrong frequency with locked high
     - A coherence window with the loop closed (sel = 0) before locked is asserted, after standby exit and
       periodically in lock; a failure clears locked and recalibrates. Logic not built yet.
   * - 2
     - A write of M from 12 to 16 repeats only the coherence check, and the old band cannot reach the new
       frequency; warming can do the same.
     - Lock lost for good
     - Band search, reach check and trim rerun after a write of m or a loss of lock. Logic not built yet.
   * - 3
     - Without mismatch the divider bench misses the main offset that trim must remove, about 5.6% at one sigma.
     - Likely divider miss
     - The divider bench draws the mismatch seeds, trims each by the logic's procedure and reports the worst.
       Not built yet.
   * - 4
     - A sampling edge on a transition of the check divider makes coh0 random while coh1 is steady, and logic
       that needs both bits still rejects a healthy divider.
     - Wrong trim or false ratio_fail
     - A trim code locks when at least one coh bit stays constant over the window. Logic not built yet.
   * - 5
     - Counts hide up to 4% and injection moves the centre 1.5%, so the kept middle code can leave a ratio of
       1.45.
     - Likely divider miss
     - Coherence tests find both locking edges and keep the middle code. Logic not built yet.
