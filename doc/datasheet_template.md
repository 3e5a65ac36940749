# kamsa-ring: 6.0 to 8.0 GHz core-clock PLL

kamsa-ring makes a 6.0 to 8.0 GHz core clock from a 250 MHz reference, on ASAP7 low-threshold FinFETs at
0.7 V. A TSPC phase-frequency detector and a current-steering charge pump drive a passive second-order filter.
A replica-biased regulator feeds a three-stage pseudo-differential ring VCO with a 4-bit band bank. The VCO
drives a superharmonic injection-locked divide-by-2 with a 3-bit trim, and a TSPC divide-by-M (M = 12 to 16)
follows, so N = 2M is 24 to 32 and the output steps by 500 MHz. A CMOS buffer drives the 60 fF clock spine.

The control logic, `pll_ctrl`, runs on the reference. It starts the blocks, picks the band, the pump current
and the divider's trim, closes the loop, and then watches lock and the divide ratio. It also handles standby
and holds the register block.

```
 ref ──► pfd ──up/dn──► cp ──► lpf ──vctrl──► vreg ──vring──► vco ───────────────► outbuf ──► out, 60 fF
          │ lk           ▲ icp, preset          │ vdiv          │ therm[14:0]
          │              │                      └─────────► ilfd ÷2 ──i,q──┬────────────┐ trim, inj_en
          │              │                                  chkdiv ÷2 ◄────┘ coh[1:0]   │
          └──── fb ◄─────┼─────────── divm ÷M ◄──── sel ──── (ilfd or chkdiv) ◄─────────┘
                         │              │ cnt_clk = VCO / 8
                   pll_ctrl (ref clock): sequencer, band search, trim, ratio check, lock, standby, registers
```

This is a pre-layout design. The analog blocks are schematics on the kit's predictive models, with ideal
resistors and capacitors and an estimated load on every local net. No figure below comes from an extracted
layout.

## Pins

The IP is the analog top `pll` and the logic `pll_ctrl`. Its pins are:

| Pin | Direction | Domain | Function |
|---|---|---|---|
| ref | in | reference | 250 MHz reference clock, full-swing CMOS; also clk of `pll_ctrl` |
| out | out | output clock | 6.0 to 8.0 GHz clock into the 60 fF spine; sits high while vco_en is low |
| vdd | supply | | 0.7 V supply of every block and the logic |
| vss | ground | | |
| rst_n | in | asynchronous | reset, active low, released through a two-stage synchroniser on ref |
| standby | in | asynchronous | stops the loop and keeps band, trim and filter voltage; two-stage synchroniser on ref |
| reg_addr[3:0], reg_wdata[7:0], reg_we | in | ref | register write port, sampled on ref |
| reg_rdata[7:0] | out | ref | register read port, combinational from reg_addr |
| locked, cal_fail, ratio_fail | out | ref | status, also in the status register |

Inside the IP, `pll_ctrl` drives the analog blocks through these signals:

| Signal | From, to | Domain | Function |
|---|---|---|---|
| therm[14:0] | pll_ctrl to vco, ilfd | ref | band code as thermometer bits, therm[k] = band > k, band 0 fastest |
| trim[2:0] | pll_ctrl to ilfd | ref | divider trim |
| icp[3:0] | pll_ctrl to cp | ref | pump code, from a fixed table by band and measured gain class |
| m[2:0] | pll_ctrl to divm | ref | M = 12 + m |
| preset[1:0] | pll_ctrl to cp | ref | vctrl preset: 0 off, 1 = 0.29 vdd, 2 = mid-window, 3 = 0.71 vdd |
| bias_en, vco_en, div_en, cp_en, pfd_en, inj_en, chk_en | pll_ctrl to the blocks | ref | enables of bias; vreg, vco and outbuf; ilfd; cp; pfd; injection into ilfd; chkdiv |
| coh_clr | pll_ctrl to chkdiv | ref | clears chkdiv's change flags at the start of a coherence window |
| sel | pll_ctrl to divm | ref | 1 = divm counts chkdiv, 0 = ilfd |
| div_rst | pll_ctrl to divm | ref | holds divm in reset; released on a reference edge when the loop closes |
| lk | pfd to pll_ctrl | ref, synchronised in pll_ctrl | phase error within about 250 ps this cycle |
| coh[1:0] | chkdiv to pll_ctrl | asynchronous, synchronised in pll_ctrl | sticky flags: the divider's output changed against chkdiv's since coh_clr |
| cnt_clk | divm to pll_ctrl | cnt_clk, VCO / 8 | clock of the frequency counter, whose Gray value crosses to ref |
| fb | divm to pfd | divided clock | feedback clock; a port of `pll` for the testbenches |
| vctrl | cp, lpf, vreg | analog | control voltage, 0.15 V to vdd - 0.15 V in lock; a port of `pll` for the testbenches, where any load adds to the filter |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---:|---:|---:|---|
| Supply vdd | 0.665 | 0.70 | 0.735 | V |
| Temperature | -40 | 25 | 125 | C |
| Reference frequency, 30 ps edges | | 250 | | MHz |
| Output frequency, N = 24 to 32 in steps of 2 | 6.0 | | 8.0 | GHz |
| Output load | | 60 | | fF |

Resistors and capacitors spread by ±20% over the corners, and mismatch is a threshold offset per device. We
sign off at the three main corners with `signoff run signoff/pll.toml`. Slow-hot and fast-hot at the low
supply, where the ring's gain is lowest and the full-supply blocks are slowest, carry the tuning and model
rows in `signoff run signoff/crossings.toml`. The same rows run in `signoff run signoff/passives.toml` at two
crossings that move the passives against the transistors, slow_cold_passives_low and fast_hot_passives_high.

{{CORNERS}}

## Operation

After rst_n is released, `pll_ctrl` starts the bias, regulator, VCO, divider and pump, searches the band at
mid-window, checks that the band reaches the target at both ends of the window and reads its gain class, and
tries every trim code with injection on. It then closes the loop, checks the divide ratio over a coherence
window and a count of the divider's output, and raises locked once lk has held for 128 consecutive reference
cycles. The output frequency is set by m in the control register, which restarts calibration. A calibration that
cannot succeed raises cal_fail, and a divider that will not lock at the right ratio raises ratio_fail. In
standby the VCO, divider and pump stop with band, trim and filter voltage kept. After a finished calibration the
exit relocks from them without a new band search, and standby during calibration starts again from the
beginning.

## Register map

| Address | Name | Bits | Access | Meaning |
|---|---|---|---|---|
| 0x0 | control | [2:0] m, [3] recalibrate, [4] override | read, write | m above 4 is written as 4; recalibrate reads 0; any write restarts calibration |
| 0x1 | band | [3:0] | read, write | reads the band in use; a write sets the override band and restarts calibration |
| 0x2 | trim | [2:0] | read, write | reads the trim in use; a write sets the override trim and restarts only with override set |
| 0x3 | status | [0] locked, [1] cal_fail, [2] ratio_fail, [3] window failed, [4] standby, [5] count failed | read | [5] set when the last failed closed-loop window missed its count |
| 0x4 | state | [3:0] | read | 0 start, 1 search, 2 reach, 3 trim, 4 closing window, 5 acquire, 6 locked, 7 window in lock, 8 standby, 9 wake, 10 failed |
| 0x5 | search count | [7:0] | read | last 16-cycle count of the band search, saturating at 255 |
| 0x6 | low count | [7:0] | read | bits 7 to 0 of the last 64-cycle count at preset 1 |
| 0x7 | high count | [7:0] | read | bits 7 to 0 of the last 64-cycle count at preset 3 |
| 0x8 | trim map | [7:0] | read | bit k set when code k locked in the last trim |
| 0x9 | icp | [3:0] | read | pump code in use |
| 0xA | count top | [1:0], [5:4] | read | bits 9 and 8 of the low count in [1:0] and of the high count in [5:4] |
| 0xB | class | [2:0] | read, write | reads the gain class in use; a write sets the override class and restarts only with override set |

Other addresses read 0. Reset values are m = 4 (8.0 GHz), band 8, trim 3 and class 4, in use and as override,
with override clear. With override set, the band search, reach check and trim are skipped, and the loop
closes on the override band, trim and class. Writes in the two cycles after rst_n rises are lost.

## Results

Each row is one row of the specification as sign-off judged it. Min and max are over every corner of both
configurations, and typ is the value at tt. Where a row has several values at one corner (every band and
divide ratio, or every mismatch seed), typ gives their range. Source says whether a figure was simulated on
the schematic or comes from the model, which is the loop analysis and the real-number model fitted to
schematic runs at the same corner. The run names the bench and the sign-off run that gave the figures. The
logic's rows come from its RTL run around the model, and the flow's from the routed logic. A row that a run
did not measure says so, and the pending list gives the reason. Sign-off writes "on the schematic" beside
every status of these configurations, since no block has a layout.

{{RESULTS}}

Random jitter and phase noise are estimates. ngspice has no periodic noise analysis and its devices are
silent in transient, so the model bench takes the ring's impulse sensitivity from small charge kicks in one
transient and the device noise from .noise at the bias points of the cycle. The regulator, pump, filter
resistor and detector inputs add their own noise, and each term is shaped by the loop at 8.0 GHz and
integrated from 10 kHz to 100 MHz. No figure here is the jitter of a noiseless transient run.

## Plots

![Tuning curves at tt, every band over the control window, schematic](tuning_tt.png)
![Tuning curves at ss, schematic](tuning_ss.png)
![Tuning curves at ff, schematic](tuning_ff.png)

Tuning curves at tt, ss and ff, bands 0 to 15 over the control window (schematic; tuning bench,
`python3 -m benches.tuning --corner C`, drawn by `make plots`).

![Closed loop at 8.0 GHz at tt, schematic](lock_tt.png)

Closed loop at 8.0 GHz at tt: the settling run with behavioural VCO and dividers, and the transistor run
started in lock (schematic; loop bench, `python3 -m benches.loop`, drawn by `make plots`).

![Phase noise at 8.0 GHz by source at tt, model estimate](phase_noise_tt.png)

Phase noise at 8.0 GHz by source at tt, an estimate (model; model bench at tt, `make model`, copied by
`make model-plot`).

![Routed layout of pll_ctrl](layout.png)

Routed layout of `pll_ctrl` from the kit's stock OpenROAD flow: active area in grey under metals 2 to 6
(routed layout; flow bench, `make flow`, drawn by `make layout-plot`).
