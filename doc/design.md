# Design notes

The PLL follows the architecture plan, with the changes below where measurement or the device budget of the
transistor loop showed the plan wrong. Figures name their run; every figure here is from the schematic.

## Blocks

| Block | Devices | Design |
|---|---|---|
| pfd | 56 | two TSPC flip-flops with D high, reset through a delay; lk samples up on the reference and dn on fb, each delayed by an inverter and an RC of about 250 ps |
| cp | 78 | current-steering pump, Icp = 40 + 8 x code uA mirrored from ibias; a buffer whose input pair is 16 repeated devices a side holds the dummy node at vctrl; resistive preset DAC with its own pair and mirror |
| lpf | 0 | R 10 kohm, C1 10 pF, C2 0.17 pF, ideal, scaled by rspread and cspread |
| bias | 10 | an amplifier forces vdd/2 across 35 kohm x rspread, so Icp R does not move with the passive spread |
| vreg | 17 | one amplifier compares a diode replica with a set point that vctrl steers through two degenerated branches; pass devices of 240 fins (vring) and 12 fins (vdiv) |
| vco | 78 | three pseudo-differential stages of 40 nm devices on vring; 15 thermometer band elements a stage, each a capacitor, switch and capacitor between the stage's outputs |
| ilfd | 71 | two-stage differential ring on vdiv whose tails take op and on; the injection device is the tail while injection is on; band elements like the VCO's and a 3-bit trim |
| chkdiv | 39 | TSPC divide-by-2 from the VCO, clock-gated by chk_en; two samplers on i and q give coh |
| divm | 94 | input select, TSPC divide-by-3/4 prescaler, Johnson divide-by-4 counter; M = 12 + m; a separate divide-by-4 gives cnt_clk |
| outbuf | 12 | inverter chain of 3, 16 and 60 p fins into the 60 fF spine; an equal dummy input on inb |

The whole transistor deck holds 455 devices.

## Changes from the plan

- **Thermometer decoding in the logic.** The band code reaches the VCO and the divider as 15 thermometer bits.
  Decoders of transistors in both blocks would add about 120 devices to a deck that is already over budget.
- **One band switch a stage.** A band element is a capacitor, switch and capacitor between the two outputs of
  a stage. The switch sits at a virtual ground, so one switch does the work of two, and the VCO has 45
  switches instead of 90.
- **Separate detector enable.** The pump's en gates its reference, and the preset holds vctrl only with en
  high. The detector has its own enable (pfd_en), so calibration presets with the pump enabled and the detector
  quiet.
- **vring near 0.43 V.** The regulator's set point is two stacked weak-inversion diodes tapped a quarter of the
  way back to vdd, which cancels most of the ring's corner drift. vctrl moves vring by about a fifteenth of its
  own swing, which gives Kvco of about 3.8 GHz/V at 8 GHz at typical. That is above the plan's 2 to 3 GHz/V,
  and we kept it for the band overlap at ss.
- **Divider pass device of 12 fins.** The divider ring draws about a twentieth of the VCO's current, not a
  third, so the pass device is sized on the measured divider frequency.
- **Counting target.** A 16-cycle window of cnt_clk (VCO / 8) reads 2N, 64 at 8 GHz.

## Closed loop

The whole transistor deck has 455 devices. At about 35 us a device and time point, 400 ns at a 2.5 ps step
would take well over 30 minutes at typical, so the loop bench uses the two-run path of the plan:

1. Codes from short runs of the whole transistor deck at the corner: a binary band search on the count at
   mid-window (preset 2), then a binary trim search with injection off towards half the VCO's count. The pump
   code comes from the band through the pump table.
2. An oscillator fit from three counting runs at the preset voltages of that band.
3. A settling run with the fitted behavioural oscillator and behavioural dividers around the transistor
   detector, pump, filter and bias, from the mid-window preset with 300 ps of phase error, for 100 reference
   cycles.
4. Twelve reference cycles on the whole transistor deck, started in lock: the filter starts at the voltage
   where the transistor VCO runs at 8.0 GHz (the settled voltage refined by a secant step), the divider's reset
   is released so that fb's first edge lags the reference by 15 ps, and the loop closes just before it.

`phase_wander_ps` is printed only when each of the last ten reference cycles of the transistor run holds
exactly 32 VCO cycles and the correction has the right sign (vctrl rises when fb lags, falls when it leads).

The loop bench at typical, run outside signoff with `python3 -m benches.loop`, gave:

| Step | Result |
|---|---|
| band search (counts at preset 2) | bands 8, 4, 6, 5 counted; band 4 kept |
| trim search (injection off) | codes 4, 6, 7 counted; code 6 kept |
| pump code from the table | 2 (56 uA) |
| oscillator fit, band 4 | 8.275 GHz at 0.347 V, 3.93 GHz/V |
| settling run, 100 cycles from 255 ps | final error -5.9 ps, wander over the last ten cycles 4.5 ps, vctrl 0.278 V |
| held voltage after one secant step | 0.2947 V, 8.008 GHz |
| transistor run, 14 cycles | first error +10.4 ps, last -2.2 ps, 32 VCO cycles in each of the last ten, wander 3.1 ps |

The run took 38 minutes of wall time while six other ngspice runs shared the machine. The transistor run's first
error came out at 10.4 ps against the 25 ps aimed at, because the free-running rings of the pre-run and of the
main run drift apart by a few ps in the 11 ns before fb's first edge (the two runs take different time steps).
Only one of its cycles had an error above the 8 ps threshold of the sign check; in it the filter's capacitor
moved with the error's sign.

The settling run and the transistor run differ in where vctrl sits for 8.0 GHz: 0.278 V against 0.295 V, or
about 0.8% of frequency. The fit's runs have the divider off and measure from 2.5 to 4.5 ns; the held runs have
it locked and measure from 4 to 7 ns. We have not yet found which of the two moves the VCO. The secant step on
the transistor deck absorbs the difference, but the model's fit will need it explained.

## Whole transistor deck

`make lock-whole` runs the whole transistor deck from the mid-window preset, with 285 ps of phase error, for
100 reference cycles (409 ns at a 2.5 ps maximum step), after the same code search. At typical it took 60.8
CPU minutes of ngspice for the pre-run and the closed loop, with up to eight other runs on the machine, which is
why CI uses the two-run path. It locked:

| Figure | Value |
|---|---|
| first error | +285 ps |
| last error | -6.1 ps |
| VCO cycles in each of the last ten reference cycles | 32 |
| phase wander over the last ten cycles | 3.2 ps |
| cycles with more than 8 ps of error whose filter charge moved with the error's sign | 94 of 94 |

The last row was recomputed from the run's saved waveforms after the sign check was changed to the filter's
total charge, with a window that holds each cycle's pump pulse whichever edge leads. The first version of the
check looked at C1 alone over each reference interval and scored this run as wrong, because a dn pulse falls
before its reference edge and charge moves between C1 and C2 through R.
