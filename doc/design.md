# Design notes

The PLL follows the architecture plan, with the changes below where measurement or the device budget of the
transistor loop showed the plan wrong. Figures name their run; every figure here is from the schematic.

## Blocks

| Block | Devices | Design |
|---|---|---|
| pfd | 58 | two TSPC flip-flops with D high, reset through a delay; lk samples up on the reference and dn on fb, each delayed by a long-channel inverter into a 128-fin nmos gate and an inverter, about 250 ps; the delay has no resistor, so it does not spread with the passives |
| cp | 297 | current-steering pump; an amplifier whose pair is 16 one-fin instances a side forces 0.6 en across the code's resistors through 40 one-fin reference instances, and the up source is 40 more on the same gate, so Icp = 32 + 4 x code uA at tt, one mirror ratio from the resistors; the down source is set by a diode that a copy of the reference and a trim feed, and a servo sets the trim so that the parked down current equals the parked up current through a 50 kohm sense resistor; a buffer whose input pair is 16 repeated instances a side holds drive at vctrl; resistive preset DAC with its own pair and mirror |
| lpf | 0 | R 10 kohm, C1 10 pF, C2 0.17 pF, ideal, scaled by rspread and cspread |
| bias | 10 | an amplifier forces vdd/2 across 35 kohm x rspread, so Icp R does not move with the passive spread |
| vreg | 167 | current-fed: one amplifier sets the current at which a diode of the ring's device at the ring's current density equals that current across a resistor; the reference, replica and control branches run at the ring's own current, so the pass devices of 9 x 32 fins (vring) copy the replica one to one and 72 legs of two devices in series (vdiv) follow; vctrl's pmos branch feeds the middle of the sense resistor; an nmos gated by the pass gate lifts the replica out of the off state |
| vco | 80 | three pseudo-differential stages of 40 nm devices on vring; 15 thermometer band elements a stage, each a capacitor, switch and capacitor between the stage's outputs; each output's first stage is fed through 5 fF and held at its switching point by 100 kohm, so it switches at any swing of the ring |
| ilfd | 197 | two-stage differential ring on vdiv, each main device six 2-fin instances and each latch device two 4-fin instances; each tail takes a NOR of the VCO's output and inj_off, so injection stops at its entry, beside a 3-fin steady device gated by vdiv; band elements like the VCO's, a quarter of each in pmos capacitors on the ring nodes; a binary trim of pmos capacitors (10, 20 and 40 fins a ring node); output buffers skewed to a 5-fin nmos and a 1-fin pmos |
| chkdiv | 76 | TSPC divide-by-2 from the VCO, clock-gated by chk_en; two samplers on i and q, each followed by a sticky flag that sets once its sample has been seen high and low since coh_clr fell |
| divm | 102 | input select, TSPC divide-by-3/4 prescaler, Johnson divide-by-4 counter; M = 12 + m; reset holds the prescaler in the state after the counter's clock edge, so fb's first count after the release is M; two long-channel inverters put fb about 145 ps after its input edge; a separate divide-by-4 gives cnt_clk |
| outbuf | 12 | inverter chain of 3, 16 and 60 p fins into the 60 fF spine; an equal dummy input on inb |

The whole transistor deck holds 860 devices.

## Changes from the plan

- **Thermometer decoding in the logic.** The band code reaches the VCO and the divider as 15 thermometer bits.
  Decoders of transistors in both blocks would add about 120 devices to a deck that is already over budget.
- **One band switch a stage.** A band element is a capacitor, switch and capacitor between the two outputs of
  a stage. The switch sits at a virtual ground, so one switch does the work of two, and the VCO has 45
  switches instead of 90.
- **Separate detector enable.** The pump's en gates its reference, and the preset holds vctrl only with en
  high. The detector has its own enable (pfd_en), so calibration presets with the pump enabled and the detector
  quiet.
- **A current-fed ring.** The plan's regulator holds a voltage. At 0.7 V these devices show temperature
  inversion, and a ring on a fixed voltage near its threshold ran 2.7 to 1 apart between slow-cold and
  fast-hot. A ring fed a fixed current settles at whatever supply its devices need, so the regulator now
  sets a current, and the replica is a diode of the ring's own device at the ring's current density. The
  current is the diode's voltage over a resistor, with no term from vdd, since a fixed current already holds
  the ring within -7 to +9% of typical everywhere (Passives against transistors). Band 4 at mid-window runs
  7.38, 8.21 and 9.24 GHz at ss, tt and ff, and 6.08 to 10.79 GHz over all seven points (tuning bench,
  schematic).
- **Regulator branches at the ring's current.** The ring's frequency follows its current, so the relative
  noise of the reference, replica and control branches reaches it unchanged. A regulator whose branches ran
  near 10 uA and were copied 96 times gave 54 ps of random jitter at tt on the model bench. The branches now
  run at the ring's own current (fins times 96, resistors over 96, amplifier times 32 on a tail of 64 times
  ibias_vco), so the pass devices copy the replica one to one; densities and voltages, and with them the set
  point and Kvco, stay where they were. vco and vreg take 2.72 mW at tt (vco deck, schematic).
- **Start device in the regulator.** At ff with vctrl low the regulator's loop had a second, stable state with
  no current (found by breaking the loop at the pass gate and sweeping it). An nmos from vdd to the replica,
  gated by the pass gate, lifts the replica while the gate is high; the loop then crosses once at every corner
  and crossing, and the start device leaks at most 12 nA at the operating point.
- **Pass devices of repeated instances.** The spec's mismatch is 20 mV of threshold per device whatever its
  size, so the pass devices for vring (9 x 32 fins) and vdiv (72 legs) and the divider's ring devices are
  built of repeated instances, whose mean offset falls as the square root of their number.
- **Divider pass device of 72 stacked legs.** The divider ring draws about a twentieth of the VCO's current,
  not a third, so the pass device is sized on the measured divider frequency. Its mismatch was the largest
  share of the divider's offset (a sigma of 2.6% on 17 single devices), so each leg is two 1-fin devices in
  series, which halves a leg's current and its devices' weight; 48 legs gave a sigma of about 1.1% beside six
  ring pass devices (divider notes, The trim centred on the spread). 72 legs follow the nine ring pass devices,
  and 17 of them have a 2-fin upper device, which adds about 5% to the divider's current and centres the codes
  that the trim keeps (divider notes, With the ring set by its resistor).
- **Trim of device capacitors.** The divider's trim is three binary pmos capacitors on each ring node. The
  plan's tail devices stepped unevenly and not monotonically, and a trim of ideal capacitors moved with the
  passive spread while the VCO's load mostly did not: the divider's spread-scaled capacitance was about 37% of
  its load against 15% of the VCO's, and trim 4 ran at 0.823 of half the VCO at ss and 0.985 at ff. With the
  device trim and 15 vdiv pass instances it ran at 0.971, 1.003 and 1.028 at ss, tt and ff (divider on the
  regulator's vdiv at the loop's held vctrl, injection off, schematic).
- **Skewed divider output buffers.** The divider's ring swings from vss to vdiv, which sits within a few mV
  of vdd/2 at ff, so buffers of equal pmos and nmos left i above mid-supply on the whole deck at ff. Each
  buffer is a 5-fin nmos and a 1-fin pmos, which restores a full swing at every corner.
- **Injection gated at its entry.** Each injection gate is a NOR of the VCO's output and inj_off, so with
  inj_en low nothing of the VCO reaches the tails, and the trim search counts the divider's own frequency.
- **Half locking range of 11 to 18%, not 8%.** The trim must hold the divider's offset over process,
  supply, temperature and three sigma of mismatch, about 30 points, with three codes locking wherever the
  centre falls, so the half range must be one and a half trim steps or more and the eight codes must span
  about 35%. A 3-fin steady device and trim capacitors 2.5 times the former size give half ranges of 11 to
  18% at tt, ss and ff (divider bench) and steps of 3.5 to 6.5% (the largest at ff in the low bands), and a
  quarter of each band bit in pmos capacitors with 4-fin latch devices keeps the divider's process term near
  zero. Each tail's steady device is gated by vdiv, not en, which evens the range over the corners. A 4-fin
  steady device gave 9 to 14%, where a slipping code at the slow end of a run, which the divider bench's
  short judge takes as locking, moved the kept code a step low. The plan's 8% with a 3% step held about
  ±4 points (divider notes, The trim's reach against its locking range).
- **Pump floor of 32 uA, step of 4 uA.** The base resistor sets 32 uA from the reference level and the code's
  four switched resistors add 4, 8, 16 and 32 uA, so code k gives 32 + 4k uA at tt, up to 92 uA; Icp scales
  with vdd / rspread, as the bias block's current did. On a 40 uA floor eight of ff's ten loops crossed above
  14 MHz with every band at code 0 (model bench at ff). With an 8 uA step, bands 5 to 7, which ss and ff
  share, had no code that kept both inside 6 to 14 MHz (failure notes, Model bench).
- **Resistor-set reference and a down servo.** The plan's pump mirrored ibias through weak-inversion DACs and
  matched the down current to a quarter-size replica. Over the mismatch seeds its Icp spread by -29 to +127%
  and its up and down currents by up to 54%, since one instance's 20 mV moves a weak-inversion current by
  about half and a replica's own offset bounds the match. The reference is now set by resistors through one
  mirror ratio, and the down current by a servo on the pump's own sources (Pump current over mismatch).
- **divm's start out of reset.** The plan's divide-by-M restarts from reset. Ours holds the prescaler in the
  state just after the counter's clock edge, so fb's first edge after the release comes on the M-th input
  edge, as every later edge does, and fb runs about 145 ps after its input edge, so that out of standby its
  first error lies within about half an input cycle of the reference edge wherever the ring restarts (Relock
  out of standby).
- **Counting target.** A 16-cycle window of cnt_clk (VCO / 8) reads 2N, 64 at 8 GHz, and the reach check's
  64-cycle window reads 8N.
- **Pump code by band and gain class.** A table by band alone cannot hold the bandwidth over temperature, since
  the ring's gain falls hot while the band serves different ratios at each point. The logic measures the band's
  gain in the reach check and picks the code from the band and that class (Loop gain calibration, below).

## Passives against transistors

The locked corners and crossings pair slow devices with high resistors and capacitors and fast devices with
low ones. Two more crossings pair them the other way: slow_cold_passives_low (ss, 0.665 V, -40 C, passives
x0.8) and fast_hot_passives_high (ff, 0.735 V, 125 C, x1.2). They run the tuning and model benches against the
crossings' rows in a configuration of their own, `signoff run signoff/passives.toml`, beside the other two in
`make test`, since signoff judges a row over all of a configuration's corners as one item.

### The ring's set point

A ring fed a fixed current holds its frequency far better than a set point holds its current, since it settles
at whatever supply its devices need. The deck `benches/ring_current.sp` feeds band 4 from an ideal source
(`python3 -m sim.deck benches/ring_current.sp --corner C`, schematic):

| Point | 0.7 mA (GHz) | 1.1 mA (GHz) | 1.6 mA (GHz) | vring at 1.1 mA (V) |
|---|---:|---:|---:|---:|
| tt | 6.340 | 8.517 | 10.774 | 0.431 |
| ss | 6.178 | 8.590 | 11.323 | 0.460 |
| ff | 6.576 | 8.538 | 10.487 | 0.387 |
| slow_hot | 5.949 | 7.934 | 10.101 | 0.449 |
| fast_hot_low | 6.590 | 8.562 | 10.528 | 0.387 |
| slow_cold_passives_low | 6.805 | 9.287 | 11.900 | 0.462 |
| fast_hot_passives_high | 6.051 | 7.921 | 9.818 | 0.386 |

At a fixed current the spread is -7 to +9% of typical, mostly the band capacitors' cspread. The regulator
therefore sets the current at which the replica diode's voltage equals it across the sense resistor, with no
term from vdd. A set point that took a fifth of vdd off the diode's voltage cancelled the resistor's spread
where slow devices come with high resistors and doubled it where they come with low ones. Any current of a
resistor's form still moves 1.5 to 1 between passives x0.8 and x1.2, so band 4 at mid-window runs from 6.08 GHz
at fast_hot_passives_high to 10.79 GHz at slow_cold_passives_low (tuning bench), and the sixteen bands take
that up.

Three parts hold the ring at the two ends:

- **Pass devices of 9 x 32 fins.** The current is highest at slow_cold_passives_low, at 0.665 V, where vring
  sits at 0.48 to 0.49 V (vco deck, band 4). Nine devices, with the replica and sense device alike, are sized
  for that headroom; six pinned vring at 0.475 V there on the former set point, and were not run on this one.
  The divider's legs grow from 48 to 72 with them.
- **vctrl's pmos branch into the sense resistor's middle.** Fed at sense, near 0.5 V there, the branch left
  saturation below about 0.21 V of vctrl and flattened the bottom of every band. The resistor is two halves, and
  the branch's degeneration is halved with it.
- **First stages of op and on fed through 5 fF.** Each is held at its own switching point by 100 kohm, so it
  switches at any swing. At fast_hot_passives_high vring sits at 0.32 to 0.36 V in band 4, where an inverter on
  vdd fed directly did not switch.

The control resistors are 2.05 and 1.025 kohm, for a Kvco at slow_cold_passives_low whose lowest loop (N = 24,
band 15, on the pump's largest code) crosses above 6 MHz.

The lock detector's delays had the same fault: resistors into nmos gates, which offset each other only where
slow devices come with high resistors, so lk read 1 at 350 ps of lag at fast_hot_passives_high. Each delay is
now a long-channel inverter into a 128-fin nmos gate, with no resistor, so the two passives crossings read as
ss and ff do. The pfd deck's fb delay stepped by 25 ps from 150 to 400 ps either way puts the edge between 225
and 250 ps at tt, ss, ff, fast_hot_low and both passives crossings, and between 250 and 275 ps at slow_hot
(schematic), and the deck's 150 and 350 ps cases read 1 and 0 at all seven.

### Results

Tuning bench (schematic) and model bench (model) in the clean-clone `.ci/run` on f977f7b, whose three
configurations gave SIGNOFF PASS:

| Point | Lowest, highest (GHz) | Worst overlap (%) | Band for 8 GHz, Kvco (GHz/V) | Unity-gain frequency (MHz) | Margin (deg) | Jitter (ps) | Cold start (us) |
|---|---|---|---|---|---|---|---|
| tt | 3.65, 11.25 | 261.8 | 4, 4.48 | 7.85 to 11.81 | 65.5 | 2.20 | 1.822 |
| ss | 2.91, 10.61 | 129.0 | 3, 3.91 | 7.16 to 11.85 | 64.8 | 2.34 | 1.918 |
| ff | 4.74, 11.89 | 436.1 | 7, 4.92 | 8.04 to 11.15 | 63.0 | 2.07 | 1.698 |
| slow_hot | 2.87, 9.45 | 147.7 | 2, 3.15 | 6.35 to 11.64 | 65.0 | 2.54 | 1.862 |
| fast_hot_low | 4.95, 11.59 | 305.7 | 8, 3.84 | 7.82 to 12.08 | 62.7 | 2.14 | 1.686 |
| slow_cold_passives_low | 5.61, 13.16 | 36.6 | 10, 1.68 | 6.31 to 8.96 | 60.9 | 1.67 | 1.694 |
| fast_hot_passives_high | 2.44, 8.82 | 340.1 | 0, 4.48 | 8.16 to 11.78 | 64.4 | 2.47 | 2.078 |

Every row holds at all seven points. The band for 8 GHz is the tuning bench's nearest at mid-window; the
model's calibration keeps band 1 for N = 32 at fast_hot_passives_high. The divider bench at tt, ss and ff is in
the divider notes (With the ring set by its resistor). At (tt, 0.70 V, -40 C), between the signed-off points,
the tuning bench reads 3.64 and 11.60 GHz with 227.7% overlap, and the model bench 7.49 to 12.47 MHz, 65.1 deg,
2.05 ps and 1.786 us (`signoff sim signoff/pll.toml BENCH --corner tt --at vdd=0.70 --at temp=-40`).

The block decks other than vco and pfd are not rerun at the two passives crossings on these blocks.

## Loop gain calibration

The reach check counts the chosen band at the low and high presets (0.29 and 0.71 of vdd) for 64 reference
cycles each. Its target is 8N, and the difference of the two counts is the band's mean gain over the presets'
span. Over 12 + m it is the loop's Kvco / N, which is what the pump code must follow, so the class is the
number of thresholds that 16 x difference meets against threshold x (12 + m):

| | Value |
|---|---|
| reach window | 64 reference cycles a preset, counts of 10 bits |
| thresholds, sixteenths of a count per unit of 12 + m | 23, 26, 30, 34, 39, 44, 50 |
| pump code by class, 0 (lowest gain) to 7, every band | 13, 10, 8, 6, 4, 3, 1, 0 |
| difference of zero or less | cal_fail, no code |

The numbers live in `sim/calibration.py`, which the loop and model benches use, and in `pll_ctrl`; a unit test
holds the two equal. `python3 -m sim.bands --classes LOGS` writes them from model bench logs. The thresholds
are geometric, 1.14 apart, and each class's code is the nominal current nearest a constant over the class's
centre, with the range and the constant chosen for the widest margin over every loop at every class its counts
can read. The band index stays, as the specification asks, but the measured loops show no dependence on the
band that the class does not carry already, so every row is the same.

### Error budget

The terms below are spreads of Icp Kvco / N that the class cannot remove, as ratios of highest to lowest. Each
comes from the model bench at tt, ss, ff, slow_hot, fast_hot_low, typical_cold and fast_cold (`python3 -m
benches.model --corner C`, model analysis of schematic measurements) before the table was fitted. The window
of 6 to 14 MHz allows 2.33.

| Term | Ratio | Where it binds |
|---|---|---|
| quantisation: each count read within one, so the difference within two | 1.31 | slow_hot, N = 24, a difference of 14.9 |
| class width | 1.14 | every class |
| the pump's 4 uA step, half a step either way | 1.13 | code 0 |
| mean Kvco over the presets' span against the local Kvco at the lock point | 1.64 | 0.74 at slow_hot (N = 24, band 5, 0.221 V), 1.21 at ss |
| the pump current's own drift with temperature and supply, Icp R at code 0 | 1.26 | 31.1 uA x 10 kohm at ss, 39.1 at ff |
| worst-case product | 3.49 | |
| root sum of squares of the logarithms | 1.89 | |

The worst case does not close and the root sum of squares does. The loops close in fact, because the local
gain's spread is mostly systematic by corner and the drift partly cancels it. We therefore judge the scheme by
its loops, not by the stack: the model bench takes every loop that the reach check can accept, at every class
that its counts can read, and its bandwidth and margin rows are the worst of these. A pump current that follows
the ring's gain in the circuit is the mend if an extracted ring widens the local gain's spread.

The pump's DAC stays at 32 to 92 uA. The fast corner's loops would need about 24 uA for 9.2 MHz, below the
floor, but code 0 keeps their highest at 12.13 MHz, inside 14 MHz; slow_hot's lowest-gain class takes code 13,
two codes short of the top.

The window sets the quantisation and the cold start together. One reach pass takes 2 x (7 + W + 1) cycles, and
a band step reruns it:

| Window W (cycles) | Quantisation ratio at slow_hot | Cold start with a band step at slow_hot (us) |
|---|---|---|
| 32 | 1.73 | 2.08 |
| 64 | 1.31 | 2.59 |
| 96 | 1.20 | 3.10 |
| 128 | 1.14 | 3.61 |

The cold starts are the model's 1.758 us at slow_hot on the 32-cycle window plus the longer passes and one
more pass, by hand. 64 cycles is the longest window that keeps a band step inside 3 us; the counts then reach
397 at 12.4 GHz, so they are 10 bits.

## Closed loop

The whole transistor deck has 566 devices. At about 35 us a device and time point, 400 ns at a 2.5 ps step
would take well over 30 minutes at typical, so the loop bench uses the two-run path of the plan:

1. Codes from short counting runs on sub-decks: a binary band search on the count at mid-window, then a
   binary trim search with injection off towards half the VCO's count. The logic's reach check counts the
   band at the low and high presets over 64 cycles, steps one band where the target lies outside them, and
   the pump code comes from the band and the gain class of the two counts.
2. An oscillator fit from three counting runs at the preset voltages of that band.
3. A settling run with the fitted behavioural oscillator and behavioural dividers around the transistor
   detector, pump, filter and bias, from the mid-window preset with 300 ps of phase error, for 100 reference
   cycles.
4. The held voltage: one secant step on vctrl, held with the pump off and injection on, towards the voltage
   where the VCO runs at 8.0 GHz.
5. The loop's model: a short pump run gives the mean of the up and down currents of the code in use at the
   held voltage, the fit gives Kvco there, and R, C1 and C2 come from the netlist with the corner's spread.
6. Runs A and B on the whole transistor deck, started in lock, from the same start and with the same time
   steps; B's reference edges move 100 ps late from the second compared edge on. The filter starts at the
   held voltage, the divider's reset is released so that fb's first edge lags the reference by about 25 ps, and
   the loop closes just before it. A and B are the bench's last and longest step, and they run at once as two
   ngspice processes, one thread each; under CI the other benches have ended by then.

**Sub-decks.** A counting run needs the oscillator and, for the trim, the divider. Each sub-deck wires the
blocks it keeps as `blocks/pll.sp` does and puts stand-ins for the left-out blocks on the nets it drives: the
pump's bias diode on ibias, the injection gates and the divider ring's current (VCO sub-deck only), the check
divider's input gates on op and on, and gate loads on i and q. The sub-decks have no pump, so vctrl sits on the
filter at the preset's level from the start.

| Sub-deck | Blocks | Devices | Runs |
|---|---|---|---|
| vco | lpf, bias, vreg, vco, outbuf and 9 stand-ins | 142 | band search, oscillator fit |
| divider | lpf, bias, vreg, vco, outbuf, ilfd and 6 stand-ins | 270 | trim search, held voltage |

They agree with the whole deck at typical (`python3 -m benches.loop --subdecks 4 7 0.295`, schematic,
band 4, trim 7):

| Run | Whole deck | Sub-deck | Minutes, whole and sub-deck |
|---|---|---|---|
| band count at preset 2 (VCO sub-deck) | 8.1836 GHz, count 65 | 8.1855 GHz, count 65 | 2.02, 0.41 |
| trim run, injection off (divider sub-deck) | VCO 8.1918, divider 4.0428 GHz | VCO 8.1905, divider 4.0383 GHz | 3.16, 1.36 |
| held at 0.295 V, injection on (divider sub-deck) | VCO 7.9446, divider 3.9701 GHz | VCO 7.9440, divider 3.9696 GHz | 2.57, 1.36 |

The held run on the sub-deck is 0.008% from the whole deck's, well inside the 0.14% that would leave 20 ps of
start transient. The whole deck's preset sat 0.2 to 0.4 mV above the sub-deck's level.

**Lock figure.** `phase_wander_ps` comes from run A alone, over its last ten reference cycles, and is measured
against the ideal count grid: at each reference edge, fb's error is taken where fb would fall if every
reference cycle held exactly 32 VCO cycles. The grid starts at the fb edge nearest the first reference edge of
the ten, and each VCO cycle counted over or under 32 moves it by one VCO period, the reference period over 32.
In lock the divider puts fb on the grid, so the wander is fb's own. A divider held at N + 2 by a slip a cycle
keeps fb on the reference while the grid falls 250 ps behind each cycle, 2.5 ns over the ten, where the
wander of fb alone would pass. The VCO's cycles are counted by its phase, interpolated between its edges, and
a cycle holds 32 when it lies within a quarter cycle of it, since a whole-edge count reads 31 and 33 when a VCO
edge sits on a reference edge; `cycles_min`, `cycles_max` and `counts_held` stand beside the wander. The power
bench judges its cycles with the same check.

The wander is printed always. A run that does not hold the count prints its wander and count as measured, with
its reason on stderr. Where the behavioural settling run does not hold it, its wander against the same grid and
its count are the bench's figures and runs A and B are not made, since a loop that does not settle there will
not hold the count on transistors either; `step_error_pct` is then not printed. Where runs A and B leave no
step response, the lock figures are printed without it. The correction's sign (vctrl rises when fb lags,
falls when it leads) is printed as `correction_ok` beside them, and a wrong sign goes to stderr.

With the grid the loop bench at typical (`signoff sim signoff/pll.toml loop --corner tt`, schematic, 22.1 CPU
minutes) kept band 4, trim 1 and pump code 3 and gave 6.34 ps of wander, 32 VCO cycles in each of the last ten
reference cycles and a step error of 4.18%, against 6.41 ps, 32 and 4.18% before. fb's own errors on the same
run give 6.41 ps: the grid is counted on the VCO's edges, so it leaves out the divider's delay, which moves by
up to 0.21 ps from one fb edge to the next. The VCO ran 32.004 to 32.006 cycles in each reference cycle.

**Model agreement.** The transistor response is fb's phase error in B less that in A at each reference edge
from the step on, so the start transient cancels while the pump stays linear. The bench checks that both runs
hold the same edges before the step, with fb within 1 ps, that B's reference edges lie 100 ps late from the step
on, and that each run holds every edge. The model's response is a discrete-time run of the loop of
`sim/loop_analysis.py` with the measured pump current, Kvco and filter: at each reference edge the pump puts
Icp times the error into the filter as one charge, and the filter, VCO and divider pole run freely until the
next edge. The sampling is exact there, so the continuous model's half-period delay is left out; the bench
prints the continuous model's crossover and margin beside it. The divider's pole takes a fixed 8% half locking
range (the model bench's chirp gave 8.4% at tt and 6.8% at ff), near 300 MHz, since the chirp would cost more
than the pole moves the response. The response runs from the step to one edge past the peak of fb's move in
the model, between 12 and 18 edges; at 9.9 MHz that is 18 edges, so A and B run 18 reference cycles.
`step_error_pct` is the largest difference as a share of 100 ps.

The loop bench at typical (`signoff sim signoff/pll.toml loop --corner tt`, schematic, with the sub-decks and
runs A and B):

| Step | Figures | Wall minutes |
|---|---|---|
| band search, VCO sub-deck | bands 8, 4, 6, 5; band 4 kept | 1.4 |
| trim search, divider sub-deck | codes 4, 6, 7; code 7 kept; pump code 1 | 3.8 |
| oscillator fit, VCO sub-deck | 3.94 GHz/V at 0.350 V | 0.7 |
| settling run, 100 cycles | from 269 ps to -3.3 ps, wander 3.1 ps, vctrl 0.3032 V | 4.9 |
| held voltage, divider sub-deck | 0.3082 V, 8.003 GHz | 2.5 |
| pump run and loop model | Icp 51.4 uA, Kvco 3.91 GHz/V at 0.3082 V; 9.90 MHz, 66.0 deg | 0.0 |
| first feedback edge, whole deck | | 2.7 |
| runs A and B at once, whole deck, 18 cycles | A: first error +10.5 ps, last +4.7 ps, 32 VCO cycles in each of the last ten, wander 0.95 ps | 17.3 |
| | step response: peak of fb's move 109.9 ps against the model's 110.9 ps, 18 edges, largest difference 3.36% | |
| whole bench | | 33.2 |

The same bench before the sub-decks and the step, with every counting run on the whole deck and one run of 14
cycles, took 57 minutes, with 7.8 minutes in the band search, 8.2 in the trim search and 7.7 in the held runs.
Other simulations shared the machine in both runs (a load average near 6 during this one).

In the transistor run fb moves 3.4 ps less than the model's in the first cycle, up to 2 ps more from the fifth
to the eighth edge, and peaks 1 ps lower; the largest difference is the first cycle's:

| Edge after the step | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 10 | 12 | 14 | 17 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| transistor (ps) | -100.1 | -81.4 | -59.6 | -40.4 | -26.4 | -15.3 | -7.5 | -1.7 | 2.4 | 7.1 | 9.4 | 9.9 | 9.3 |
| model (ps) | -100.0 | -78.0 | -57.0 | -40.2 | -27.1 | -17.1 | -9.5 | -3.7 | 0.7 | 6.4 | 9.3 | 10.6 | 10.9 |

The tables above are from the earlier divider. On the present blocks (the divider's vdiv-gated steady tails
and 17 vdiv pass instances, the pump's 4 uA step and its code by band and gain class), the loop bench outside
signoff (`SIGNOFF_CORNER=C python3 -m benches.loop`; schematic and, for the step, the model) gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| band, trim, pump code | 4, 1, 3 | 3, 2, 8 | 6, 2, 0 |
| held voltage (V) and its frequency (GHz) | 0.3361, 8.002 | 0.3135, 7.979 | 0.3717, 8.000 |
| run A: first and last error (ps) | +10.2, +12.7 | +10.5, +45.5 | +10.2, +12.4 |
| VCO cycles in each of the last ten, correction's sign | 32, right | 32, right | 32, right |
| phase wander (ps) | 6.41 | 13.06 | 6.44 |
| fb's move after the step, transistor and model peak (ps) | 110.5, 111.1 | 108.2, 109.0 | 114.8, 114.8 |
| model's Icp (uA) and unity-gain frequency (MHz) at the held point | 46.6, 9.71 | 50.6, 8.56 | 48.8, 10.16 |
| step_error_pct | 4.18 | 10.57 | 1.17 |
| wall minutes | 24.4 | 23.2 | 22.2 |

The gain class moved ss from code 5 to code 8 and ff from code 1 to code 0; tt keeps code 3. With the pump
code by band alone the same bench gave wander of 6.41, 11.15 and 6.13 ps and step errors of 4.18, 10.34 and
1.01% (clean-clone `.ci/run` before the gain class).

The trim search with injection off now ends two or three codes lower than before the 17 vdiv pass instances
(trims 4, 5 and 3 at tt, ss and ff on 15). The runs with 15 instances and the 4 uA step
(`signoff sim signoff/pll.toml loop --corner C`) gave 6.47, 11.03 and 5.89 ps of wander and 4.24, 10.35 and
1.16% of step error.

At ss the error rises from +10 ps to about +61 ps over the run: the held voltage, 0.313 V, leaves vctrl 27 mV
below where the settling run ends, and the loop pulls in slowly at ss's bandwidth (failure notes, Loop).

The settling run and the held runs now put vctrl for 8.0 GHz 5 mV apart (0.3032 V against 0.3082 V, about
0.25% of frequency). With every counting run on the whole deck they were 17 mV apart (0.278 V against
0.295 V), when the fit's runs held vctrl with the pump's preset and ran the divider, and the fit gave 3.74
GHz/V against 3.94 GHz/V now. We have not traced which of these differences closed most of the gap.

## Relock out of standby

Standby stops the ring, and on the way out it starts again from rest, so at the release its phase against the
reference is not the one it stopped at. The logic releases div_rst and raises pfd_en on one reference edge.
divm then gives fb's first rising edge on the M-th input edge after the release, as every later edge comes M
input cycles after the one before, and each fb edge comes a delay d after its input edge. The first phase
error, fb's edge less the reference's, therefore lies in (d - T, d], where T is divm's input cycle: 250 ps at
8.0 GHz and 333 ps at 6.0 GHz.

- **divm's reset.** rst holds the prescaler at ab = 10, the state just after a rises, and the counter at
  cd = 00, so the counter's first clock edge comes a whole prescaler cycle after the release and every counter
  state lasts as long as it does in lock. While a rests high through reset, rst pulls each counter stage's
  first node low and its second node high, so the output stage holds c and d low without a fight.
- **fb's delay.** Two long-channel inverters put fb 145 ps after its input edge at typical (111 ps at
  fast_cold to 198 ps at slow_hot; divm deck, crossing notes), so the first error runs from about 105 ps early
  to 145 ps late at 8.0 GHz and 190 ps early to 145 ps late at 6.0 GHz. Without them d is about 43 ps, and the
  error runs up to a whole input cycle early. In lock the loop takes the delay out.
- **The model.** The model bench runs the divm deck on its own cells and hands the model fb's first count at
  each M and d, the mean over M. The model's ring restarts at eight phases, a quarter of a VCO cycle apart,
  which puts the first error at eight points across its span; relock_ns is the worst of the forty runs.
- **The logic's own delay.** The model releases div_rst on the reference edge itself. On the chip the logic's
  clock-to-output delay moves every first error late by as much; the transistor run below releases 50 ps after
  the edge.

Model bench in the clean-clone `.ci/run` on f977f7b (model, from schematic measurements), and at one point
between the signed-off ones:

| Point | d (ps) | Relock, worst of eight restart phases (ns) | Worst at |
|---|---|---|---|
| tt | 145 | 74.0 | N = 32, the ring restarting 1 VCO cycle on |
| ss | 152 | 74.0 | N = 28, 1 cycle on |
| ff | 146 | 138.0 | N = 24, 1 cycle on |
| slow_hot | 198 | 78.0 | N = 26, 0.75 cycle on |
| fast_hot_low | 160 | 138.0 | N = 32, 0.75 cycle on |
| slow_cold_passives_low | 152 | 166.0 | N = 24, 1 cycle on |
| fast_hot_passives_high | 146 | 78.0 | N = 32, 1 cycle on |
| (tt, 0.70 V, -40 C), `signoff sim signoff/pll.toml model --corner tt --at vdd=0.70 --at temp=-40` | 127 | 142.0 | N = 24, 1 cycle on |

The relock holds 300 ns at every point and the 150 ns stretch at tt, ss and ff.

On transistors, the whole deck out of standby at tt (`python3 -m benches.loop --wake 40 --corner tt`, band 4,
N = 32, 18.4 CPU minutes, schematic) gave a first error of +71.9 ps; the error stayed within 20 ps from the 14th
reference edge after the release to the run's 40th, where it read 6.8 ps. That run samples the span once, at
the phase at which its ring happens to start; the model bench covers the span.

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

## Model bench

`benches/model.py` (the `model` bench, `make model CORNER=tt`) measures the blocks at the corner, analyses the
loop, budgets the noise and runs the real-number model with the measured parameters. Every figure comes from
runs made in the same call. The bench holds the steps of the model's build, in this order, and the
measurements live in one module a block kind:

1. The oscillator (`sim/oscillator.py`): every band at mid-window, the gain of the bands that bracket each
   output frequency, the reach check's counts and the loops the logic can choose, and the VCO model's fit.
2. The pump (`sim/pump.py`): the nominal pump at every code in use, then each mismatch seed's pump.
3. The detector (`sim/detector.py`) and the divider's chirp (`sim/divider.py`).
4. The loop analysis, with the nominal pump and each seed's.
5. The noise budget, from the oscillator's kick and noise runs and the blocks above.
6. The model's settings and its runs.

Netlist reading, deck building and the reading of echoed values and solutions are shared by these modules and
by the spur, loop and divider benches (`sim/block_decks.py`).

The runs go side by side where one does not need another, each deck in files of its own:

- The VCO runs are split into five decks by turns, and the seeds' pump decks and the model runs go five at a
  time.
- The divider's chirp and the ring's noise runs go on a thread of their own from the pump run's start, and the
  detector beside the seeds once the pump run has written its parked solution.
- One worker at a time runs at the machine's priority; the others, and the thread beside the pump, run ngspice
  at a niceness of 15, so that they take only the cores that the other benches leave idle.

Every transient and operating point starts from its own deck's state, so the split moves no figure: at tt the bench
printed the same 197 figures before and after, CPU minutes aside, and its wall time fell from 9.5 to 4.3 minutes
with three workers and one other bench on the machine (`signoff sim signoff/pll.toml model --corner tt`, schematic
and model). The spur bench runs its seeds the same way, and gave the same 194 figures in 3.3 minutes against 5.8 at
tt (`signoff sim signoff/pll.toml spur --corner tt`, schematic).

Between the signed-off points, at (tt, 0.70 V, -40 C), the split benches gave 7.95 to 12.92 MHz and 63.1 deg
with every seed's pump, 2.76 ps, a cold start of 1.834 us and a relock of 46 ns (`signoff sim
signoff/pll.toml model --corner tt --at vdd=0.70 --at temp=-40`, model, 15.9 CPU minutes), and -71.58 dBc with
up against down within 1.6% and 0.010 nA of leakage at worst (`... spur ...`, the same point, schematic).

| Run | Blocks | What it measures |
|---|---|---|
| vco_bands | bias, vreg, vco | every band at mid-window, 2.3 ns each |
| vco_gain | bias, vreg, vco | the two bands either side of each output frequency (N = 24 to 32) at 0.15 V, 0.25 V and vdd - 0.15 V, and at 0.05 V and vdd - 0.05 V, past the window, for the check of the VCO model's fit alone |
| pump | bias, cp | up and down currents by operating points, each the last of a DC sweep of temperature from 25 C, at 0.15 V, mid-window, vdd - 0.15 V and the 8 GHz point, for codes 0, 15 and those of the bands used; standby leakage on vctrl; .noise with both sources on |
| pump_seed1 to pump_seed10 | bias, cp, each with a mismatch seed | one deck a seed: up and down currents at every code the loops use at 0.15 V, mid-window and vdd - 0.15 V, and up and down currents and standby leakage at the 8 GHz point, from the nominal pump's parked solution; where the sweep of temperature stops, a plain op at the corner |
| detector | bias, pfd, cp | the reset pulse with coincident edges; charge and slope of the input edges |
| divider_free, divider | bias, vreg, ilfd | the divider's own frequency with injection off, then one chirp from 0.7 to 1.3 times twice that over 30 ns, at the 8 GHz band, trim 4, on the regulator's vdiv at the 8 GHz point, each from rest with uic since the operating point of bias and regulator fails at ss |
| isf | vco | 32 charge kicks into node a1, each 0.2% of the charge the core supply gives in a cycle, with vring held |
| device_noise | one device a run | .noise of each device on a1 alone, drain held, at 16 bias points of the cycle |
| regulator_noise | bias, vreg | .noise of vring at the 8 GHz point, the ring replaced by its small-signal resistance, dvring / dIring from the vco_gain runs |
| divm | divm | the block deck `benches/divm.sp` on the bench's own cells: fb's first count after the release at M = 12 to 16 and its delay after its input edge, which the model's divm takes |
| model_m0 to model_m4 | model, RTL | cold start, then 20 us of standby and the relock, at N = 24 to 32; the relock also after a cold start that did not lock |
| model_m0_restart1 to model_m4_restart7 | model, RTL | the same with the ring restarting out of standby 0.25 to 1.75 VCO cycles from the phase it stopped at |
| model_m0_step to model_m4_step | model, RTL | cold start with one band step forced in the reach check, a budget figure with no row |

**Loop analysis.** The open loop is Icp / 2 pi x Z(s) x 2 pi Kvco / s x exp(-s T/2) x 1 / N x 1 / (1 + s / wL),
with Z the filter (R, C1 and C2 from the netlist, scaled by rspread and cspread), Icp the mean of the up and
down currents of the band's code at its lock voltage, Kvco the slope of the band's fitted curve there, T the
reference period and wL the divider's Adler pole at 2 pi times its one-sided locking range in output
frequency. A loop the logic can choose is a band either side of the output frequency at mid-window whose
reach counts, each read within one, can pass the reach check; each such loop is analysed at every gain class
that its count difference can read, with that class's pump code. The bench prints the lowest and highest
unity-gain frequency and the worst margin over all of them.

**Seeds in the loop rows.** Every such loop is judged with the nominal pump and again with each mismatch seed's
pump (mmsamples seeds, delvtrand from a normal draw of sigma vthsigma on every device of pfd, cp and bias). A
seed's current at a code and control voltage is fitted as the nominal's, a quadratic through the mean of up and
down at 0.15 V, mid-window and vdd - 0.15 V. The class a seed's logic picks comes from the VCO's counts, and
these seeds leave the VCO, regulator and dividers as they are, so a seed's readable classes are the nominal's.
bandwidth_mhz and phase_margin_deg are the worst over the nominal pump and all the seeds, and stderr names the
pump (nominal or seed), N, band and class of each worst. Per pump the bench also prints its own lowest and
highest unity-gain frequency and worst margin (nominal_ and seedN_). seed_up_down_worst_pct, which no row
judges, is the worst 2 (up - down) / (|up| + |down|) over the seeds, the loops' codes and the three control
voltages, sign kept, and stderr names its seed, code and voltage; the magnitudes keep a reversed current from
bringing the sum to zero.

**Failing figures.** A loop that cannot lock, or a pump of the wrong sign, gives each row a figure that fails,
with its reason on stderr, and never stops the bench:

- The loop analysis takes the open loop's phase as a lag of more than 0 and up to 360 degrees where it starts.
  A negative mean pump current turns the two integrators' -180 degrees into 0, so the phase starts at -360 and
  the margin comes out 180 degrees below that of the same current with the right sign, a negative margin.
  Only a pump current of zero, which is no loop at all, is an error.
- A loop without margin does not lock, and the ring runs free, so the jitter is then the free-running ring's,
  its own and the regulator's noise unshaped by the loop over 10 kHz to 100 MHz.
- The ring starts from rest at each enable, so out of standby its phase against the reference is not the one
  it stopped at, and fb's first edge after the release falls anywhere within an input cycle of divm.
  relock_ns is the worst over the five ratios at eight restart phases, a quarter of a VCO cycle (an eighth of
  divm's input cycle) apart, so the worst phase may lie up to that step from the one judged; cold_start_us
  comes from the runs at the phase the ring stopped at.
- Each model run prints how long its cold start and its relock ran (`cold_start_watch_us`,
  `relock_watch_ns`), and the relock follows even a cold start that did not lock. A ratio whose run failed a
  check, or did not settle, gets for each time the time that phase ran plus the bench's lock wait of 2000
  reference cycles (8 us), past the 3 us and 300 ns limits whatever the run did. The 400-cycle lock timeout
  of the logic ends near 2.6 us, so a time taken at the run's end would pass the cold-start row.
- A model run that prints neither a settled time nor its watch, or no result line, is an error.
- A runaway loop trips the VCO model's range assertion at every step; stderr gets the first of them with the
  run's failed checks, whose last line gives the count.

**Noise budget.** All of it is an estimate: ngspice's devices are silent in transient, and the ring has no
periodic noise analysis. The edge shift per unit charge at each kick's phase, fitted by six harmonics, is the
ring's impulse sensitivity. The kicks step by a golden share of the nominal cycle, and a run whose phases
leave a gap over a twelfth of a cycle, as a ring 0.8% slower than the nominal makes, kicks again on the ring's
measured period. For the device noise at the bias points of the cycle, ngspice can do no more than
.noise of each device alone at the voltages that the kick run shows at 16 phases; a fit to white + K / f
gives both parts. White noise enters as the mean of sensitivity squared times density, flicker as the square
of the mean of sensitivity times the root of K, and the six ring nodes add. The regulator's vring noise enters
through the ring's gain per volt of vring, the pump's noise with both sources on through the share of the
cycle that the reset pulse takes, the resistor as 4kTR, and each detector input as kT/C over its slope
squared, per reference edge. Each term is shaped by the loop at 8.0 GHz and integrated from 10 kHz to
100 MHz. Left out: the band plates' hold resistors, the buffer on a0 and b0, the detector's devices, and the
divider's and divide-by-M's own devices.

**Model.** The VCO model's fastest band, band step, gain and curvature are fitted to the measured curves of
the bands used; the pump's base and step are a line through the mid-window currents of the measured codes;
reset pulse, filter and the divider's locking share and centre come from the runs above, and the leakage is
the worst of the nominal pump and the seeds, sign kept. The divider's trim step is the mean step about code 4 from free runs of the transistors at codes 0, 4 and 7
at the 8 GHz point, and its injection shift stays at the model's nominal value.

The VCO model's fit stays the window's, where the reach check's presets and the lock points lie. Its range
check, 0.1 V past the points it holds at, reaches the points past the window, 0.05 V and vdd - 0.05 V, where
its error there is under one band step, so that the model's bands keep their order; the range then covers the
rails. A fit spread over the points past the window moved the model's counts at the presets by up to a count
and changed the band that slow_hot keeps at N = 24 (failure notes, Model bench). The bench prints the fit's
worst error in the window (`vco_fit_error_pct`) and past it (`vco_fit_past_error_pct`).

### Results

Model bench at tt, ss and ff in the clean-clone `.ci/run` on 317ca22 (loop figures from the model's analysis of
schematic measurements, times from the real-number model, jitter an estimate), with the pump code by band and
gain class:

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| unity-gain frequency, lowest and highest, nominal pump (MHz) | 8.62, 11.48 | 10.34, 11.75 | 9.69, 10.88 | vco_gain, pump, divider |
| worst phase margin, nominal pump (deg) | 64.0 | 63.6 | 62.3 | vco_gain, pump, divider |
| unity-gain frequency, lowest and highest, nominal pump and every seed's (MHz) | 8.06, 12.47 | 9.65, 12.73 | 9.15, 11.78 | vco_gain, pump, pump_seed1 to 10, divider |
| worst phase margin, nominal pump and every seed's (deg) | 63.0 | 62.3 | 62.0 | the same |
| up against down, worst over the seeds, the loops' codes and the window (%) | +4.8 | +5.1 | -3.7 | pump_seed1 to 10 |
| Kvco at 8.0 GHz (GHz/V) | 5.00 (band 4, 0.339 V) | 3.73 (band 3, 0.323 V) | 5.80 (band 6, 0.374 V) | vco_gain |
| gain class, pump code and Icp at 8.0 GHz (uA) | 5, 3, 44.8 | 2, 8, 51.3 | 7, 0, 43.1 | vco_gain, pump |
| standby leakage at the 8 GHz point (nA) | 0.017 | 0.009 | 0.045 | pump |
| reset pulse (ps) | 45.1 | 50.9 | 41.7 | detector |
| divider lock at trim 4, input (GHz), and half range | 8.08 to 9.36, 7.3% | 7.55 to 9.04, 9.0% | 8.15 to 9.46, 7.4% | divider |
| random jitter, 10 kHz to 100 MHz at 8.0 GHz, estimate (ps) | 2.91 | 2.86 | 3.01 | all noise runs |
| of which the regulator, the ring's devices, the pump, the resistor (ps) | 2.69, 0.91, 0.34, 0.53 | 2.69, 0.86, 0.31, 0.38 | 2.74, 1.00, 0.36, 0.67 | |
| cold start, worst of N = 24 to 32 (us) | 1.822 | 1.846 | 1.682 | model_m0 to model_m4 |
| cold start with one forced band step, worst (us) | 2.438 | 2.422 | 2.306 | model_m0_step to model_m4_step |
| CPU minutes | 12.1 | 17.0 | 12.5 | |

With the nominal pump the lowest unity-gain frequency is tt's, 1.44 times the 6 MHz limit; with the seeds it
is 8.06 MHz at tt and the highest 12.73 MHz at ss. Icp at the 8 GHz point now follows vdd / rspread, so it
moved from 46.6, 50.5 and 48.7 uA on the weak-inversion pump to 44.8, 51.3 and 43.1 uA, and the loops at ff sit
lower in the band. The seed decks and the parked points for the servo took the bench from about 7 to 12 to 17
CPU minutes. The crossings' figures are in the crossing notes.

![Phase noise at 8.0 GHz by source, typical, model estimate](phase_noise_tt.png)

The regulator still sets the jitter, at about 2.6 ps of the 2.9 at tt, now that its branches run at the ring's
own current and the pass devices copy them one to one. The rest of the budget comes to about 1.2 ps. The plot
is the model bench's at tt above.

## Reference spur and mismatch

`benches/spur.py` (the `spur` bench) takes the 8 GHz band, its control voltage, Kvco and pump code as the model
bench does, from its own VCO runs. For each of the corner's mmsamples seeds it draws delvtrand with sigma
vthsigma on every device of the detector, pump and bias, and then:

- **Pump points.** Up and down currents and the standby leakage on vctrl at the 8 GHz point, by operating points
  reached by a sweep of temperature from 25 C as in the model bench, or by a plain op at the corner where the
  sweep stops.
- **Detector into the pump.** ref and fb at 250 MHz through 200 ohm, vctrl held at the 8 GHz point through
  100 ohm, from the pump's parked solution with uic; 3 reference periods at a 2 ps step, or 1 ps where ngspice
  stops on a rounding remainder at a breakpoint. The current into vctrl over the last period gives the
  harmonics 1 to 5 and the net charge; the period before it gives `settle_db`.
- **Lock.** The loop moves fb until the net charge is zero: fb earlier by Q / Idown where charge flows into the
  filter, which adds the down current alone before the edge, or later by -Q / Iup, which adds the up current
  alone after it and delays the rest. An offset over 50 ps takes a second run with fb moved by it. Where the
  second run still misses by more than 50 ps, the measured currents are not the pump's own in its pulses, so
  the two runs' charges give the charge per picosecond of fb's move, and the harmonics are taken along the same
  line to where the charge crosses zero. Two runs at most.
- **A loop that cannot lock.** A pump current that is not positive, an offset beyond a quarter of the period,
  or a second run that does not move the charge towards zero, leaves a loop that cannot lock. That seed's figure
  is the spur of the ripple that no offset cancels: each harmonic as measured in the run with the least net
  charge, plus 2 |Q| / T, the most that a pulse carrying the net charge adds to any harmonic, through |Z| and
  Kvco as below. Such a loop has no clean carrier, so the figure is held at 0 dBc at least
  (`UNLOCKED_FLOOR_DBC` in `sim/spur.py`, the one place that sets it). The reason goes to stderr, the seed
  prints `locked = 0` and no offset, and the bench goes on to the next seed.
- **Sidebands.** The filter's impedance at each harmonic comes from an AC run of the filter alone; the ripple
  on vctrl is the harmonic times it. A ripple A at f deviates the output by Kvco A, so each sideband is
  20 log10(Kvco A / 2f) against the carrier. `spur_dbc` is the worst over harmonics and seeds.

`sim/spur.py` holds the conversion, with tests: a rectangular pulse and a sinusoid against their harmonics by
hand, both directions of lock against cycles locked by hand, and the sideband against the spectrum of a
modulated carrier within 0.1 dB. The seed's runs are tested on hand-made pumps in place of ngspice: a pump with
its down pair swapped (a current record, +6.44 dBc by hand), a steady sink that moving fb does not touch (held
at 0 dBc), an offset past a quarter period, one run near coincidence, and two runs on a pump 10 and 25% over
and 15% under its measured currents. The first stays within the pulse model's reach; the others take the two
runs' line to the zero within 0.5 ps, and each lands within 0.1 dB of one run made at the zero. A missing or
garbled record fails.

Figures from the spur bench in the clean-clone `.ci/run` on 317ca22, at the corners' own wire load (schematic,
ten seeds at 20 mV):

| Figure | tt | ss | ff |
|---|---|---|---|
| band, vctrl (V), Kvco (GHz/V), pump code | 4, 0.339, 5.00, 3 | 3, 0.323, 3.73, 8 | 6, 0.374, 5.80, 0 |
| reference spur, worst (dBc) and seed | -72.2, 6 | -68.6, 6 | -65.2, 9 |
| up/down mismatch at the DC points, worst (%) and seed, mean | 1.54, 2, 0.27 | 1.11, 2, 0.23 | -1.45, 9, -0.20 |
| static offset, worst (ps) and seed | -3.0, 9 | 4.6, 6 | -10.5, 10 |
| standby leakage, worst (nA) and seed, mean | 0.018, 4, 0.017 | 0.010, 1, 0.009 | 0.051, 10, 0.042 |
| CPU minutes | 6.2 | 6.9 | 6.9 |

Every seed locked in one run. On the weak-inversion pump the worst spurs were -55.4, -54.0 and -55.9 dBc, with
up and down up to 54% apart.

- **Spur.** The first harmonic sets it, from what is left of the up/down mismatch during the reset pulse. It
  meets -32 dBc by 33 dB at the worst corner. A steady current on vctrl is far worse: the loop then cancels it
  with one pulse a period, and the DAC-leg fault's 2 uA on the weak-inversion pump gave -9.2, -14.4 and -5.3
  dBc at tt, ss and ff (`python3 -m benches.spur --corner C` on a copy with the patch).
- **Leakage.** At most 0.051 nA, against the plan's 3 nA, at ff and seed 10, or 0.1 mV of droop on C1 in
  20 us. The model bench runs the same seeds' pump points at every corner, the crossings too, and its relock
  model takes the worst of the nominal pump and the seeds (Model bench).
- **Pump current.** The seeds' Icp and the loops they give are in Pump current over mismatch.
- **Dummy node.** With dn held the down current stays within 3% at every seed, but the dummy node strays
  further from vctrl than it did (Pump current over mismatch, What is left).

On the weak-inversion pump, four periods a run and up to four runs gave the corner figures then. With three
periods and two runs at most the bench at typical (`signoff sim signoff/pll.toml spur --corner tt`, schematic,
each fault on a patched copy) gave:

| Blocks at typical | Worst spur (dBc), before / after | Runs a seed | CPU minutes, before / after |
|---|---|---|---|
| as they stand | -55.41 / -55.47 (seed 8) | 1 | 4.44 / 3.07 |
| DAC-leg fault | -9.25 / -9.25 (seed 2) | 2 | 7.98 / 5.28 |
| down pair swapped | no figure / +17.87 (seed 2) | 1 | stopped / 3.24 |

Every seed above -70 dBc moved by 0.25 dB or less; those below it, where the first harmonic is a small
remainder of cancelling pulses, moved by up to 6.7 dB. The last period is settled to 0.1 dB against the one
before it at seed 8 and 0.4 dB at seed 1. Under the DAC-leg fault every seed needs its second run, and the VCO
runs and the nominal pump run take 1.1 of the 5.3 minutes.

At ss and ff (the same command, on a machine with every core busy) the blocks as they stand give -54.06 and
-55.80 dBc in 3.2 and 3.3 CPU minutes, and the DAC-leg fault -14.37 and -5.26 dBc in 5.5 and 5.9, against
-54.0, -55.9, -14.4 and -5.3 dBc before. At ff the fault's seed 10 still missed by 68 ps after its second run
and took the line through both runs, where the bench before would take a third run.

## Pump current over mismatch

The pump in `blocks/cp.sp` sets Icp with resistors through one mirror ratio and matches the down current to the
up current with a servo on its own sources. Every seed's loop now stays inside the loop rows at every corner where
the model runs, and up against down stays within 7% over the window.

### Reference

- `ref_level` is 0.6 of en, from a 200 and 300 kohm divider, so the pump is off in standby and Icp follows vdd as
  the bias block's current did.
- An amplifier forces `ref_level` across the base resistor and the code's four switched resistors (32, 4, 8, 16
  and 32 uA at 0.42 V, each less its switch's on-resistance at tt) through 40 one-fin reference instances on
  bias_p. The up source is 40 more instances on the same gate, so Icp is the level over the resistors, one
  mirror ratio from them, and Icp R holds over rspread.
- The amplifier's pair is 16 one-fin instances a side and its loads four a side, on a 16 uA tail; 0.5 pF on
  bias_p is the dominant pole, below the resistor node's at about 600 MHz at code 0.
- In standby both sides of the pair are off, so a pmos holds bias_p at vdd and an nmos holds bias_n at ground.

### Down current and servo

- The down source is 10 four-fin instances on bias_n. Its diode is fed by a copy of 0.2 of the reference and by
  a trim of up to 0.9 of it, whose gate is `hold`, so the down current can run from 0.4 to 2.2 Icp.
- While up and dn are both low and en is high, the buffer's output `drive` feeds the dummy node through a
  50 kohm sense resistor, which then carries the parked down current less the parked up current. The servo, a
  pair of 16 one-fin instances a side on 2 uA, integrates that voltage on `hold` (5 pF). Its offset of a
  few mV is about 0.1 uA through the resistor.
- Otherwise two pass gates open: `hold` keeps its level through every pulse and through standby, and a bypass
  shorts the sense resistor, so the buffer holds the dummy node while one source is steered.
- The buffer senses `drive`, ahead of the resistor, so the resistor is outside its loop, and the preset ties
  vctrl to `drive`; the servo therefore keeps running through the preset.
- The steering switches are four instances each, since at the window's ends a source's headroom hangs on its
  switch's threshold, and the servo matches the currents only through the parked switches.

The block has 297 devices, against 154 for the weak-inversion pump, and the whole deck then 799.

### Benches

- **DC points.** A DC point has no memory of the servo. Every pair of steered points in `sim/pump.py` and the
  pump's block deck follows a parked point, and holds `hold` at its parked value through a source and a
  resistor that the parked point leaves open. Standby keeps the level of the point before it.
- **Transistor runs.** The settling run, the loop bench's step pair and the power bench start from uic a few
  ns before the loop closes, where the product's pump has been parked through the calibration's microseconds.
  Each starts the pump's nodes from its parked solution at its code and control voltage (`pump_start`).
- **Seed decks.** They try plain ops at the corner from the nominal pump's parked solution first, and fall back
  as a whole to the sweep of temperature from 25 C; the ten decks run two at a time (failure notes, Model
  bench).

### Figures

Before is the weak-inversion pump, as its runs are recorded in the failure notes and the reference spur notes;
after is the pump above, from the model bench in the clean-clone `.ci/run` on 317ca22 (schematic measurements,
model analysis). Icp is at the 8 GHz point's code, the loop over every ratio, band and class with the nominal
pump and each seed's, and up against down the worst over the seeds, the loops' codes and the window's three
points, sign kept.

- Both loop rows are met with every seed at all five corners; the lowest is 6.76 MHz at slow_hot and the worst
  margin 62.0 deg at ff.
- Icp holds within -6.7 to +9.0% of the nominal over the seeds, and up against down within 6.9%, at the top of
  the window. At the 8 GHz point the spur bench's DC points hold it within 1.6% (below).
- The servo nulls the parked currents, so what remains differs between the parked and the steered points. The
  worst points sit at the window's top, 0.515 to 0.585 V, where the up source has the least headroom.

| Corner | Icp over the seeds, before | after | Up against down, before | after | Loop with the seeds, before | after | Model bench CPU minutes |
|---|---|---|---|---|---|---|---|
| tt | -29 to +127% at code 3 (driver) | 41.8 to 48.8 uA against 44.8, -6.6 to +9.0% | -49.7% (spur bench, 8 GHz point) | +4.8% (seed 2, code 3, vctrl 0.550 V) | 8.24 to 25.06 MHz at the 8 GHz loops, 43.9 deg over tt, ss and ff | 8.06 to 12.47 MHz, 63.0 deg | 12.1 |
| ss | seed 2 at 2.5 times the nominal | 47.8 to 55.7 uA against 51.3, -6.7 to +8.7% | -61.2% | +5.1% (seed 2, code 8, vctrl 0.515 V) | 6.50 to 26.91 MHz, 40.4 deg | 9.65 to 12.73 MHz, 62.3 deg | 17.0 |
| ff | not recorded | 40.6 to 46.9 uA against 43.1, -5.8 to +8.7% | -128.2% | -3.7% (seed 10, code 0, vctrl 0.585 V) | 8.88 to 23.31 MHz, 52.3 deg | 9.15 to 11.78 MHz, 62.0 deg | 12.5 |
| slow_hot | not recorded | 63.9 to 70.7 uA against 67.6, -5.5 to +4.6% | not recorded | +6.9% (seed 2, code 13, vctrl 0.515 V) | 5.98 to 15.65 MHz, 58.3 deg | 6.76 to 9.40 MHz, 66.6 deg | 12.4 |
| fast_hot_low | not recorded | 71.7 to 80.5 uA against 75.5, -5.0 to +6.7% | not recorded | +5.6% (seed 4, code 10, vctrl 0.515 V) | 7.09 to 21.62 MHz, 55.3 deg | 7.73 to 11.70 MHz, 62.3 deg | 21.9 |

### Attempts

1. Series strings of four 1-fin devices as the reference. Newton met a singular matrix at the inner nodes and
   some seeds' operating points failed. A string buys no more averaging a device than a single instance.
2. Densest instances with a replica (24 reference instances, pairs of 8 a side, replicas of 16): Icp sigma 7.4
   to 10% at tt, and up against down 69% at the worst seed, since a sink below Icp let the dummy node rise.
3. The same with 40 reference instances: Icp sigma 6.1 to 7.8% at tt. The sources' own offset, 5 to 7% a side,
   bounds up against down through any replica, so a replica cannot reach 10%.
4. A servo that held the buffer's driver at a quiescent current: up and down up to 26% apart at tt, since its
   20 to 30 mV of offset moves a weak-inversion driver's current exponentially. The servo now nulls the
   current through the sense resistor.
5. The servo connected at all times, its Miller capacitor on the dummy node, a pmos-only bypass, heavy
   degeneration and an enable in its tail each failed (failure notes, Detector, pump and filter).
6. The servo driving bias_n directly, held on 5 pF. It met the loop rows with the seeds at tt, ss and ff in the
   model bench (7.53 to 13.27 MHz, 61.5 deg at worst), but its loop bench stopped at ss, its seed decks took
   80 to 90 s each, and its preset sat 9 mV off at 9 ns while the servo settled.
7. The pump above. The servo now trims a diode that a copy of the reference already feeds, so the down current
   follows bias_p from the start; the transistor runs start from the parked pump; and the settling run's stall
   was two gate nodes without wire load (failure notes). Its first form, with an nmos trim, a 20 kohm sense
   resistor and pairs of 8 a side, railed the trim at ss and left up and down 4 to 7% apart at some seeds at tt;
   with one steering device a switch, seed 9 at ff was 14.6% apart at 0.15 V (failure notes).

### What is left

- **Dummy node with a source held.** The dummy node strays up to 92.9, 129.8 and 68.4 mV from vctrl at tt, ss
  and ff with dn held, against 30 mV on the weak-inversion pump (below).
- **The en exit.** bias_p slews from vdd at the reference amplifier's tail over its 0.5 pF, so after standby both
  currents are still off 9 ns after en rises, and from a cold start they run 2.9 to 9.4 times their level at 3 and
  9 ns; the weak-inversion pump was within 3.5% at 9 ns. The logic's wake keeps the detector off for 32 ns after
  en (architecture plan, Standby), and the pump's block deck now reads each current there too (`*_32ns_pct`). 32 ns after en both
  currents are within 0.001% of their settled value at tt, after standby and from a cold start
  (`python3 -m sim.deck benches/cp.sp --corner tt`, schematic), and within 0.0005% at (tt, 0.70 V, -40 C), where
  the same deck's high preset run stopped on a vanished step (failure notes, Crossings), against the plan's 10%,
  so the relock's loop starts on a settled pump. The deck at ss was not finished when these notes were written.
- **The bottom of the window at ss.** The nmos pairs of the buffer and the servo starve near 0.15 V at ss, as
  the buffer's did before (failure notes, Pump amplifiers starve at the bottom of the window at ss).
- **The cost.** The model bench took 12.1 to 21.9 CPU minutes a corner and the spur bench 6.2 to 6.9 in that
  run, against about 7 and 3.5 with the weak-inversion pump.

#### Dummy node with a source held

The pump hold bench (`make pump-hold`, CORNER=tt by default; `python3 -m benches.pump_hold --corner C`, which
also takes `--at`) runs outside CI. For each of the ten mismatch seeds it takes the seed's parked solution at
the corner's 8 GHz code and control voltage, found as the spur bench finds them, runs the pump and its bias from
that operating point with vctrl on 1 nF, holds dn on from 1 ns for 60 ns, and prints the largest
|v(dummy) - v(vctrl)| over the hold and after its first 5 ns, and the down current's change from the hold's
first ns to its last. Three seeds run at once, each in a folder of its own; a corner takes 6.8 to 9.1 CPU
minutes. The run starts from its own operating point with the parked solution as a nodeset: from uic and an .ic
of that solution the devices' internal nodes start at 0 V and move the dummy node by about 15 mV, which 50 kohm
and 0.2 pF hold for tens of ns.

With dn held, the parked up current crosses the bypass to the buffer's sink, the driver's current falls from
about Icp to near zero through the buffer's first stage, 2 uA over 100 fF, and the buffer's offset less the
servo's leaves the node up to 28 mV off while parked. The block as it stands, schematic (`make pump-hold
CORNER=C`):

| Point | 8 GHz point | Largest stray (seed) | After 5 ns (seed) | Down current's change |
|---|---|---|---|---|
| tt | code 3, 0.3391 V | 92.9 mV (6) | 85.5 mV (6) | within 0.23% |
| ss | code 8, 0.3234 V | 129.8 mV (2) | 129.4 mV (2) | within 0.23% |
| ff | code 0, 0.3736 V | 68.4 mV (6) | 50.5 mV (6) | within 0.23% |
| tt at 0.70 V and -40 C | code 1, 0.3044 V | 82.8 mV (6) | 78.0 mV (6) | within 0.23% |

Attempts, each on a copy of the block, largest stray over the hold at the worst seed (same bench, schematic;
(a) and (b) on the bench's first form, from uic):

| Attempt | Devices added | tt | ss | ff |
|---|---|---|---|---|
| (a) the buffer senses the dummy node while the bypass is on, through two pass gates on `connect` and `connect_b` | 4 | 80.7 mV | 120.2 mV | |
| (b) (a) with 48-fin bypass instances and 0.5 pF on the dummy node | 4 | 55.8 mV | | |
| (c1) (a) with a copy of the buffer's sink, 2 x 20 fins on bias_n, switched in its source by dn | 7 | 41.4 mV | 50.2 mV | 28.4 mV |
| (c2) (c1) with 0.5 pF | 7 | 39.9 mV | | |
| (c3) (c2) with the copy at 2 x 22 fins and a 64-fin switch | 7 | 35.7 mV | | |
| (c4) (c3) with the buffer's loads at eight instances a side | 15 | 32.8 mV | | |
| (c5) (c3) at 0.2 pF with the buffer's tail at 4 uA | 7 | 34.5 mV | | |
| (c6) (c4) at 0.2 pF with the buffer's tail at 4 uA | 15 | 31.9 mV | | |
| (c7) (c6) with the copy as 10 four-fin instances, as the down source is, and the servo's loads at eight a side | 31 | 24.6 mV | 28.1 mV | 20.7 mV |

In (c1) to (c6) seed 6 kept the buffer's 18 to 20 mV of offset and a step of 10 to 20% of the down current that
the copy's two instances left on the node. (c7) meets 30 mV at every seed at tt, ss and ff, and 26.0 mV at 0.70 V
and -40 C, with the down current within 1.4%, the standby leakage as before and the parked up against down
at the 8 GHz point within 2.1%. It is not in the block yet:

- Its spur bench at tt gave -67.65 dBc (seed 8) against -72.24 dBc (seed 6), and a static offset of 11.7 ps
  against 3.0 ps (`signoff sim signoff/pll.toml spur --corner tt`, schematic). A second switch on upb, which
  keeps the copy off through the reset pulse, gave -63.10 dBc, so the copy's current in the pulse is not the
  cause; the buffer's input, switched at every pulse, is the next suspect.
- Its 4 uA tail was not run at ss's window ends, where the buffer has the least headroom, nor in the model,
  loop and power benches.
- It takes the pump from 297 to 328 devices and the whole deck to 830.

## Faults

Each fault is a patch in `tests/faults/`, whose first lines say that it is a deliberate test bug; `signoff run`
applies it to a copy and the row named must then go from pass to fail.

| Fault | Slip | Row |
|---|---|---|
| `coherence_both_flags` | the logic takes a code as locked only when both coherence flags stayed clear | logic_bench |
| `pump_reference_doubled` | the reference instances at 2 fins instead of 1, so the up source mirrors the reference at half the ratio and the servo takes the down current with it | loop_bandwidth |
| `pump_leg_on_vctrl` | one reference instance with its drain on vctrl instead of the resistor node, 1.1 to 1.3 uA sourced into the filter | reference_spur |
| `pump_down_steering_swapped` | the down steering instances' gates swapped, so the down current flows whenever dn is low | reference_spur |
| `count_clock_period` | the count clock constrained at 100 ps instead of 1000 ps in the logic's SDC | flow_setup_slack |

The faults check of the clean-clone `.ci/run` on 317ca22 caught all five on the resistor-set pump:

| Fault | tt | ss | ff |
|---|---|---|---|
| `pump_reference_doubled`, lowest loop with the seeds (MHz) | 4.18 | 4.90 | 4.95 |
| `pump_leg_on_vctrl`, spur_dbc (dBc) | -18.0 | -20.6 | -16.1 |
| `pump_down_steering_swapped`, spur_dbc (dBc) | +19.1 | +16.0 | +21.4 |

With the down pair swapped the down current flows whenever dn is low and the loop cannot lock. On the
weak-inversion pump, before the resistor-set pump, the spur bench printed the spur of the ripple that no
offset cancels (Reference spur and mismatch) and the row failed at every corner where it ran (`signoff sim
signoff/pll.toml spur --corner C` on a patched copy, schematic):

| Corner | spur_dbc (dBc) and seed | Seeds with a pump current that is not positive, and past a quarter period | CPU minutes |
|---|---|---|---|
| tt | +17.87, 2 | 7, 3 | 3.2 |
| ss | +15.52, 2 | 7, 3 | 3.2 |
| ff | +19.45, 2 | 7, 3 | 3.3 |

The up point then reads -36 to +25 uA, since the swapped down pair sinks while up sources, and the down point
10 to 60 pA. Where both are positive (seeds 4, 6 and 8), the first run's net charge, -130 to -190 fC a
period at ss and ff, puts fb 6 to 74 ns late. The loop bench was not run on this fault since. Before, it
stopped on it at tt, since the settling run did not settle to the right count.

The model bench gives each of its rows a failing figure there (`signoff sim signoff/pll.toml model --corner tt` on
a patched copy, model):

| Row | Figure | Why it fails |
|---|---|---|
| loop_bandwidth | 0.0511 to 4.7313 MHz | mean pump current -0.06 uA at the 8 GHz point, -14.8 to +10.6 uA over the seeds |
| phase_margin | -178.242 deg | the pump's wrong sign costs 180 degrees |
| random_jitter and its stretch row | 271.97 ps | no margin, so the free-running ring's |
| cold_start | 17.526 us | no ratio locked: 9.526 us watched plus the 8 us lock wait |
| relock and its stretch row | 9198 ns | no relock: 1198 ns watched plus the 8 us lock wait |

With the count clock at 100 ps the flow still routes cleanly, and its worst setup slack is -0.522 ns at the
slow corner (`flow/run.sh` on a copy with the patch, 4.8 minutes).

## Junction areas

The kit's model cards leave their junction section empty, so every junction parameter keeps its BSIM-CMG
default (CJS = CJD = 5e-4 F/m^2, CJSWS = CJSWD = 5e-10 F/m, gate-edge sidewall 0, no temperature terms), and
the model scales them by the instance's ASEJ, ADEJ, PSEJ and PDEJ alone. These default to zero, and no switch
of the cards computes them from the fins. The kit's own cell netlists give no areas, and the kit has no rule
for them. Our devices follow the kit and give none, so they carry no junction capacitance.

`benches/junction.sp` shows it: an off nmos_lvt and pmos_lvt (l = 20 nm, nfin 1 and 8), drain capacitance by an
AC run at 1 GHz, at 0, vdd/2 and vdd of reverse bias, without areas and with areas sized as the active
rectangle between two gates (ASEJ = ADEJ = nfin x 27 nm x 34 nm, PSEJ = PDEJ = 2 x (nfin x 27 nm + 34 nm)).
Figures in fF from `python -m sim.deck benches/junction.sp --corner C` (schematic); pmos equals nmos within
0.001 fF:

| Corner | Drain, no areas, 1 / 8 fins | Added, 1 fin, 0 / vdd | Added, 8 fins, 0 / vdd | Added per fin, 0 / vdd |
|---|---|---|---|---|
| tt | 0.0113 / 0.0902 | 0.0615 / 0.0516 | 0.254 / 0.213 | 0.0275 / 0.0230 |
| ss | 0.0106 / 0.0845 | 0.0615 / 0.0519 | 0.254 / 0.214 | 0.0275 / 0.0232 |
| ff | 0.0120 / 0.0962 | 0.0615 / 0.0512 | 0.254 / 0.211 | 0.0275 / 0.0229 |

- Without areas the drain capacitance is the overlap alone and does not move with bias.
- With areas nearly all of the added capacitance is sidewall at the code's default, so it rests on the edges
  counted; the junction current is below the solver's resolution.

The defaults would matter. The tuning bench (`python -m benches.tuning --corner C`, schematic) on a copy of the
blocks with these areas on every device, made for these runs outside the product, gives without / with areas:

| Corner | low_ghz | high_ghz | overlap_pct | band_8g |
|---|---|---|---|---|
| tt | 3.668 / 3.268 | 10.961 / 8.221 | 206.0 / 276.3 | 4 / 0 |
| ss | 3.060 / 2.756 | 10.471 / 7.576 | 51.6 / 97.0 | 3 / 0 |
| ff | 4.415 / 3.889 | 11.307 / 8.840 | 450.1 / 556.0 | 6 / 0 |
| slow_hot | 2.916 / 2.611 | 8.896 / 6.554 | 27.3 / 59.1 | 1 / 0 |

The fastest band would slow by 22 to 28% and output_high miss at ss and slow_hot. The rule gives every device
its own diffusion with its whole perimeter, so these are the upper end. A kit that carried junction capacitance
of this size would need a band bank with less fixed load.

## Merged netlists

The blocks are drawn as many small devices so that their mismatch averages: the pump's legs, the regulator's
72 vdiv pass legs, the divider's mains and latches. The benches simulate `blocks_merged.spice`, which
`sim/decks.py` writes beside `blocks.spice`: in each subcircuit, parallel devices of one model, length and set
of nodes become one device of their summed fins, and parallel stacks alike in every device become one stack
(`sim/merge.py`). A merged device carries no mismatch, and the merge refuses one that has it drawn.

| Cell | Devices drawn | Devices simulated |
|---|---|---|
| cp | 297 | 67 |
| vreg | 167 | 19 |
| ilfd | 197 | 149 |
| pfd, bias, vco, chkdiv, divm, outbuf | 338 | 338 |

- **The same circuit.** On the divider's trim run and one edge run at tt the merge moved the divider's edges by
  under 2.2 ps and each code's share of half the VCO by under 0.0003, at half the CPU time (the decks of the
  clean-clone run on 40e4c13 run again on the merged netlist). The tuning bench's 54 figures at tt moved by
  under 1e-4 of each, and the model bench's figures at tt not at all, but for the pump's standby leakage of a
  few pA, which moves by up to 9% with any change of the held voltages (`signoff sim`, schematic).
- **Seeds as drawn.** Each mismatch seed runs on its own netlist, unmerged. With merged seeds, each merged
  device at the fin-weighted mean of its members' offsets, the divider bench at tt read eight of CI's ten seeds
  0.11 to 0.76 higher for the same draws, and kept other codes at seeds 8 and 9 (`signoff sim`, schematic): the
  summed current of devices with drawn offsets is not the current at their mean offset, so a merge drops a real
  term. The nominal pump also runs unmerged, since the seeds start from its solution and need
  every node of it.

## CI time

`.ci/run` installs what the project needs, runs the unit tests and then `make signoff`, which starts
`signoff run signoff/crossings.toml` and `signoff run signoff/passives.toml` beside `signoff run
signoff/pll.toml -j 18` (Makefile).

- **Every bench at once.** With 18 cores to hand out, signoff starts all 18 bench runs of the main run at once,
  and the crossings run's four go beside them. The loop bench, whose runs must go one after another, no longer
  waits behind the others for one of eight slots; it is the stage's longest chain.
- **Faults side by side.** Each of the five faults gets 18 / 5 = 3 cores, so the model and spur benches that
  the pump faults rerun go at their three corners at once.
- **Split benches give way.** The model and spur benches run several decks at a time (Model bench) and, under
  signoff, at a niceness of 10 (`sim/decks.py`), so the loop and divider benches keep their cores while those
  benches take the rest; in the faults stage they have the machine nearly to themselves. The model and spur
  benches may take 60 minutes, against 30 before, since they wait for cores while the other benches run.

The clean-clone `.ci/run` on be2fbf8 took 51.1 minutes and the one on 07af2f9 42.4 minutes (exit 0, both runs
SIGNOFF PASS, all five faults caught; `make ci-times` on their run folders), against 68.9 minutes on 317ca22.
The run on be2fbf8 shared its first 9 minutes with the faults of an earlier run, stopped by hand but still
running; the run on 07af2f9 had one block deck beside it at a niceness of 19.

| Stage | 317ca22 | be2fbf8 | 07af2f9 |
|---|---|---|---|
| installation and unit tests | about 1 | about 1 | about 1 |
| `signoff run signoff/pll.toml`, benches | 37.2 | 36.4 | 28.4 |
| the same, the five faults | 30.7 | 13.5 | 13.2 |
| `signoff run signoff/crossings.toml`, beside the main run | 20.7 | 42.4 | 35.1 |
| whole `.ci/run` | 68.9 | 51.1 | 42.4 |

- On be2fbf8 the longest benches were the model benches at tt, ss and ff (34.2 to 36.4 minutes, at a niceness
  of 10) and the loop benches (30.7 to 32.1 minutes); the divider benches ended at 23 to 24 minutes, against 32
  when they queued for slots beside split benches at the common priority. On 07af2f9 the same benches took 26.3
  to 28.4 and up to 24.3 minutes.
- The crossings run ends 6 to 7 minutes into the faults stage. Its model bench at fast_hot_low is the longest
  of all (42.4 and 35.1 minutes), as it waits at a niceness of 10 with the nominal pump's temperature sweep of
  21 steps a point from 25 C to 125 C, each starting by gmin stepping. The overlap costs the faults stage little, and the faults'
  copies of the project take only a running folder's marker and report.
- The model, spur, loop, divider, tuning and power benches printed every figure as in the clean-clone run on
  4134b86, CPU and wall minutes aside (each bench's printout compared at every corner of both runs). The logic
  bench now runs 23 cases and the flow's slack is 0.350 and 0.022 ns, with the logic's closed-loop count.

Tried on the way (failure notes, Sign-off runs and CI time):

- The model and spur benches split five ways with signoff's eight slots (4134b86): the loop benches queued
  until 16 to 21 minutes in and took 25 to 30 minutes, and the benches' stage took 48 minutes.
- Every bench at once with the split benches' extra workers at a niceness of 15 (9a07232): a model bench waits
  for all its workers, so none had passed its oscillator step at 32 minutes.
- A nodeset for the nominal pump's temperature sweeps at fast_hot_low, from its own 25 C solution: its run took
  longer, still stepped gmin at most points, and moved the standby leakage, so the sweeps start as before.

The clean-clone `.ci/run` on 40e4c13, the centred divider, took 71 minutes (exit 0, both runs SIGNOFF PASS,
all five faults caught): the main run's benches 50.8 minutes, its faults 18.4 and the crossings run 58.7
beside it (`make ci-times`). The divider deck grew from 162 to 301 devices, so the divider benches at tt and ss
took 45 and 51 minutes, and the model benches, which run the divider too and wait for cores, 50 to 59.

The clean-clone `.ci/run` on 73ed343, the first on the merged netlist (Merged netlists), took 55.0 minutes: the
main run's benches 31.0, its faults 24.0 and the crossings run 38.4 beside it. It exited 2: the divider bench at
ss gave no `lock_ratio` after one edge run's operating point failed on the merged netlist, which the bench now
runs again on the netlist as drawn (failure notes, Divider bench). The crossings run gave SIGNOFF PASS and the
faults check caught all five faults. Its model bench at fast_hot_low took 38.4 minutes and 21.8 CPU minutes,
against 58.6 and 26.9 on 40e4c13; the divider benches 19.5 to 23.4 CPU minutes and the model benches at tt, ss
and ff 12.3 to 17.2, against 28.2 to 34.4 and 15.9 to 20.8.

Before that divider, the loop and model benches bounded the stage. The loop bench's chain of runs (band and trim search, settling
run, held voltage, first edge, then runs A and B at once) takes 24 to 32 minutes with every other bench beside
it, and the model benches end last at their lower priority, so a shorter CI needs fewer or shorter runs in the
loop bench, or a model bench that costs less at the hot corners.

The clean-clone `.ci/run` on a23f955, with `signoff run signoff/passives.toml` as a third run beside the
others, took 60 minutes (exit 0; pll and crossings SIGNOFF PASS with all five faults caught, passives SIGNOFF
OPEN with its eight rows pending): the main run's benches 42.3 minutes and its faults 17.1, the crossings run
45.1 and the passives run 39.2 beside it (`make ci-times`). The crossings' model bench at fast_hot_low, the
longest bench, took 45.1 of its 60 minutes, against 40.7 on cd7ba2c; the passives' model bench at
slow_cold_passives_low took 39.2, and at fast_hot_passives_high it stops after 3.9.

The clean-clone `.ci/run` on bf9ed2d, on the resistor-set ring, took 70 minutes (exit 0; all three runs
SIGNOFF PASS, all five faults caught): the main run's benches 47.2 minutes and its faults 20.9, the crossings
run 44.6 and the passives run 37.5 beside it (`make ci-times`). The divider bench at ss, the longest, took 47.2
of its 60 minutes (37.96 CPU minutes); the crossings' model bench at slow_hot took 44.6.

The clean-clone `.ci/run` on f977f7b, with the relock at eight restart phases, took 71 minutes (exit 0; all
three runs SIGNOFF PASS, all five faults caught, 714 unit tests): the main run's benches 50.7 minutes and its
faults 17.2, the crossings run 49.9 and the passives run 42.7 beside it (`make ci-times`). The forty relock runs
and the divm deck raised the model bench from 17.2 to 21.6 CPU minutes at tt and from 27.8 to 32.2 at slow_hot.
The divider bench at ss took 50.7 of its 60 minutes and the crossings' model bench at slow_hot 49.9, the
closest margins.
