# Divider bench

The `divider` bench (`benches/divider.py`, measurement code in `sim/divider.py`) gives the row
`divider_lock_ratio`: the worst, over every band and control point that 6.0 to 8.0 GHz uses and over the
mismatch seeds, of half the divider's locking range over its tracking error,
(f_hi - f_lo) / (2 |f_vco - f_c|), with the trim that the logic's procedure keeps. Every figure here is from the
schematic.

## Normal operation

The bench runs at one corner, one ngspice run after another:

1. **VCO.** The bias, regulator and VCO with the tuning bench's loads run at mid-window in bands 4 and 8, then
   in the bands either side of where a log-linear fit through the bands run so far puts each target (6.0, 6.5,
   7.0, 7.5 and 8.0 GHz), until each target lies between two adjacent bands that ran. The band nearest each
   target, in ratio as `sim/bands.py` takes it, is a band the search keeps. Those bands then run at 0.15 V and
   vdd - 0.15 V. Each run gives f_vco, the regulator's gate and vdiv, with a 6-fin diode standing in for the
   divider.
2. **Trim.** At each kept band, the divider deck runs with the injection fixed at f_vco of mid-window and the
   trim bits stepping through codes 0 to 7, 1.75 ns a code. A code locks when the divider's phase against half
   the input's moves by less than 0.1 output cycle over the last 1.0 ns of its hold. The code kept is the
   logic's (`rtl/pll_ctrl.sv`): the middle of the longest run of locking codes, the lower of two, and
   ratio_fail for no code, a run under three codes, or all eight.
3. **Edges.** At each control point of the band, with the kept code, a down chirp and an up chirp of the
   injection, each starting at f_vco (below), give f_lo and f_hi.
4. **Seeds.** mmsamples netlists with `delvtrand` drawn at vthsigma on every divider device and on the 15
   vdiv pass devices (152 devices) repeat steps 2 and 3 at mid-window of the 8 GHz band only. The ends of the
   window are not run with mismatch: the seeds' cost would treble, and the trim, which mismatch moves, is
   judged and kept at mid-window.

A trim run or edge run that ngspice stops, a trim that raises ratio_fail and a point whose edges cannot be
read are each printed with the reason, and then the bench prints no `lock_ratio`; it still runs and prints
every other band, point and seed.

### The divider deck

The divider runs on a stand-in for the bias and regulator: the regulator's own vdiv devices, the 15 pass
instances and the decoupling capacitor, copied from the netlist with any mismatch drawn on them, with their
gate held by a source at its level in the VCO run at the same band and point. The regulator sets its gate from
its replica and not from vdiv, so the stand-in keeps what vdiv sees: the same devices, the same gate level,
the same capacitor. The copy refuses a regulator whose vdiv devices do not share one internal gate, or with
anything else on vdiv. The supply sweep (below) runs the bias and regulator themselves for comparison.

The injection is tanh(3 sin) of the input's phase at the supply's swing through 1 kohm to each side, which
gives edges of about 15 ps at 8 GHz, as the VCO's 6-fin buffers drive op and on. i, q, ib and qb each drive a
3-fin inverter, the stand-in for divm's input select and chkdiv's samplers used by `benches/ilfd.sp`. The deck
has 160 devices (ilfd 137, 15 pass devices and 8 load devices), against 191 with the bias, regulator and the
pump's bias diode, and runs at a 2.5 ps maximum step; at 4 ps it stops with the time step too small at tt,
with the stand-in as with the regulator. A run that stops with the time step too small runs once more at 1 ps.

Each run starts from its operating point, with the divider's ring held at x = 0 and xb = vdd and vdiv held at
its level (below) for the operating point only. Every node has 100 pS to ground (ngspice's rshunt). Without it
the operating point failed in 6 of 88 stand-in decks at ss (band 3, mid-window, the nominal netlist and ten
seeds at each static code), on a singular matrix at the internal nodes of the trim's pmos capacitors, whose
source and drain share a node; with it all 88 ran, and at tt it moved the edges by under 0.5 MHz.

vdiv settles with a time constant of about 0.7 ns at ss and 0.3 ns at tt, and its operating point, with the
ring at rest, lies about 100 mV above its level with the ring running (0.565 V in a trim deck's operating
point at ss, band 3, against 0.45 to 0.46 V with the ring running). A run from the operating point alone would
still be settling when the sweep reaches the edges. The trim run therefore starts vdiv at its level in the VCO
run, and takes vdiv over the last 0.25 ns of each code's hold. Each edge run starts vdiv at the VCO run's
level at its point, moved by what the trim run found at the kept code against the VCO run at mid-window. That
move is the same at the three points within 0.4 mV (stand-in, band 4 code 4 at tt and band 3 code 5 at ss,
held 5 ns at each point), and the start is within about 1 mV of vdiv's settled level.

### The stand-in against the bias and regulator

The supply sweep (`python -m benches.divider --corner C --sweep supply`, outside CI) runs the trim and the six
edge runs of the 8 GHz band once on the stand-in and once on the bias, regulator and pump's bias diode, with
vring on a resistor of the ring's measured level over its current. Both decks start the same way, and the
second takes the code kept on the first. Schematic, the divider of this revision:

| Corner | Band | Codes that lock, stand-in and regulator | Code kept | Largest difference of a code's frequency (%) | Largest difference of an edge (MHz) | the same, % of the half range | CPU minutes |
|---|---|---|---|---|---|---|---|
| tt | 4 | 2 to 6; 2 to 6 | 4 | 0.013 | 0.3 | 0.07 | 3.95 |
| ss | 3 | 3 to 7; 3 to 7 | 5 | 0.004 | 0.1 | 0.04 | 3.20 |
| ff | 6 | 2 to 5; 2 to 5 | 3 | 0.004 | 0.1 | 0.02 | 4.96 |

A code's frequency is the divider's mean over the judged part of its hold, as a share of half the VCO's, over
all eight codes; the edges are printed to 0.1 MHz. The stand-in moves an edge by at most 0.3 MHz, 0.07% of the
half range, and a code's frequency by at most 0.013%.

### The chirps and their lag

Each edge takes its own run. The injection holds f_vco for 1 ns, where the kept code locks, then sweeps down
(for f_lo) or up (for f_hi) by 12% of f_vco at 2.5% of f_vco a nanosecond, 200 MHz a nanosecond at 8 GHz, and
holds 0.5 ns. A range that reaches past 12% runs once more over 18%, and the band's later points start that
side over 18%. The divider's phase against half the input's is taken at each rising edge of i. It is locked
where that phase moves by less than 0.15 output cycle a nanosecond over a 1 ns window. The edge is the input
frequency where the locked stretch ends; the stretch must last 1 ns, may start in the hold, and must end
inside the sweep, so a divider that does not lock at f_vco, or whose range reaches past the span, gives no
figure. An edge run with under a quarter of the divider's edges reads as a divider that stops. Starting each
sweep in lock at f_vco spends no time sweeping towards the range, and two sweeps of 12% cost 13 ns a point
against the 26.5 ns of one chirp from 15% below f_vco to 15% above and back.

A swept divider stays locked past its static edge: near the edge its phase creeps towards the unstable point
with Adler's time constant, which grows as the edge nears. On Adler's equation with the 4.6% half range that
we measured at tt on the first divider, the reading lags the edges by 64% of the half range at 2.5% a
nanosecond, 50% at half that rate, 35% at a quarter and still 24% at an eighth. No affordable sweep reads the
edges within a small fraction of the range, so the bench removes the lag: it runs Adler's equation with the
centre and half range read, through chirps of the same rate and shape spanning 1.6 times as far, and moves
each edge by the error found there, three times over. It prints the lag it removed as `lag_pct_*`, in percent
of the half range. On Adler's equation itself, through the bench's chirps, the correction leaves under 1.5% of
the half range at every point of `tests/test_divider.py`: half ranges of 3.5 to 5.7% with tracking errors of
-2.1 to +2.1%, 4 to 5.7% with -3.7 to +3.7%, and 3.1% with -2.1 and 0%. At a 3.1% half range and +2.1%
tracking error the lag it finds exceeds the half range, and the point gives no figure.

We checked the correction on the first divider at tt, band 4, mid-window, code 6, with the earlier up-and-down
chirp at the same rate and at a quarter of it (`chirp_run` of `benches/divider.py` outside the bench,
schematic):

| Sweep each way | f_lo read (GHz) | f_hi read (GHz) | lag removed (% of half range) | f_lo (GHz) | f_hi (GHz) |
|---|---|---|---|---|---|
| 12 ns | 7.240 | 8.415 | 64 | 7.465 | 8.186 |
| 48 ns | 7.324 | 8.282 | 36 | 7.450 | 8.156 |

The corrected edges of the two sweeps differ by 15 and 30 MHz, 4 and 8% of the 356 MHz half range, so the
bench's edges carry an error of about a tenth of the half range, and the ratio about the same share where the
range sets it. The check has not been repeated with the chirps that start in lock.

### Cost

Device evaluation sets the cost: 99% of a divider run's time points sit at the 2.5 ps maximum step (tt), so a
run costs in proportion to its devices and its length. Each run below is one ngspice run of band 4 at
mid-window at tt, with one other run beside it:

| Run | Length (ns) | Bias and regulator, 191 devices (CPU s) | Stand-in, 160 devices (CPU s) |
|---|---|---|---|
| trim | 14.6 | 23.3 | 17.3 |
| edge run over 12% | 6.3 | 11.8 | 8.2 |
| VCO, one band and point | 1.6 | 3.8 | |

A corner runs about 16 VCO transients, 15 trim runs and 50 edge runs, about 535 ns of the divider deck, and
each range past 12% costs one more edge run of 8.7 ns. The seeds take half of the divider's time. The same
deck costs nearly twice the CPU time on a loaded machine (the stand-in's trim run: 17.3 s beside one other
run, 31.1 s at a load average of 7), so `cpu_minutes` depends on what else runs.

The bench on the divider of this revision (`signoff sim signoff/pll.toml divider --corner C`, schematic), two
corners at a time beside other benches' runs, at load averages of 6 to 10:

| Figure | tt | ss | ff |
|---|---|---|---|
| CPU minutes | 17.45 | 16.32 | 17.23 |
| edge runs again over 18% | 3 | 3 | 2 |
| CPU minutes with the bias and regulator in the deck, before | 31.66 | none printed | 31.51 |

Before a band's later points started wide, the tt run cost 17.62 CPU minutes with 7 edge runs again, and the
same figures. From the per-run costs above, a corner would take about 12 CPU minutes on a quiet machine; we
have not run it on one. The plan's 10 minutes are not met.

What we left: the 2.5 ps step, since 4 ps stops with the time step too small; the sweep's rate and span,
which set the lag that the correction removes; the trim's holds, which must hold two edges of a 3 GHz output
in the judged window; every point and seed, which are what the row measures; and the 30 static band switches
of the divider, which the bench takes as it is.

### Printed figures

| Figure | Meaning |
|---|---|
| `lock_ratio` | the row's figure; not printed when any band, point or seed gave none |
| `worst_band`, `worst_point`, `worst_code`, `worst_seed` | where the worst ratio is; point 0, 1, 2 for 0.15 V, mid-window, vdd - 0.15 V; seed 0 is the nominal netlist |
| `trim_map_L`, `trim_L` | the codes that locked (bit k for code k, as the logic's register) and the code kept, L = bB or seedS |
| `ratio_L_P`, `half_range_pct_L_P`, `tracking_error_pct_L_P` | ratio, half range and f_vco - f_c as shares of f_c at point P |
| `lock_low_ghz_L_P`, `lock_high_ghz_L_P`, `lag_pct_L_P` | edges after the lag correction, and the lag removed |
| `f_vco_ghz_bB_P` | the VCO at each kept band and point |
| `cpu_minutes` | the bench's CPU time, ngspice included |

## Results

The row fails at tt and ff on the present blocks, and the bench prints no `lock_ratio`. The trim now keeps a
code at every band and at every seed but one, and the divider locks at every point, but ratios under 2.0
remain at both corners: the kept code sits at the low end of the window at band 9 (tt) and band 7 (ff), and
three seeds track by 2.5 to 3.7%. The half range is 4.3 to 5.4% everywhere, so a ratio of 2.0 allows a
tracking error of about 2.3%. At ss the bench kept bands 3 to 7 and ran every band and seeds 1 to 9, then
stopped at seed 10's trim, whose operating point failed at vctrl and 0.5 mV above it, so it printed no
figures; its trim runs show codes 4 to 7 within 0.7% of half the VCO in every band, so the runs end at code 7. Runs of `signoff sim signoff/pll.toml divider --corner C`, schematic, the three corners at
once:

| Figure | tt | ff |
|---|---|---|
| bands kept for 6.0 to 8.0 GHz | 4, 5, 6, 8, 9 | 6, 7, 9, 10, 12 |
| f_vco at mid-window, fastest and slowest kept band (GHz) | 8.055, 5.931 | 7.965, 5.993 |
| codes kept at the bands | 4, 4, 4, 3, 2 | 4, 3, 3, 3, 3 |
| half range, lowest to highest (%) | 4.27 to 5.36 | 4.39 to 5.17 |
| tracking error, lowest to highest (%) | -0.93 to +2.53 | -3.12 to +2.90 |
| worst ratio of the bands, and where | 1.69 (band 9, 0.15 V, code 2) | 1.58 (band 7, 0.15 V, code 3) |
| band points with no figure | band 9, mid-window: lag beyond the half range | none |
| seeds at mid-window of the 8 GHz band | 10 of 10 read; ratios 1.84 to 1290 | 9 of 10 read, seed 4 ratio_fail (codes 3 and 4); ratios 1.09 to 50.1 |
| worst ratio measured, and where | 1.69 (band 9, 0.15 V) | 1.09 (seed 6, band 6, mid-window, code 2) |
| `lock_ratio` | none | none |
| CPU minutes | 31.66 | 31.51 |

The bench cost 31.7 CPU minutes at tt and 31.5 at ff, against the limit of 20 and the aim of 12. Each band
costs a trim of 14.6 ns and six edge runs of 6.3 ns, and each seed a trim and two edge runs: about 570 ns of the
divider deck at about 3 s a nanosecond, plus the VCO runs. Three or four edge runs at each corner reached
past 12% and ran again over 18%, all of them down sweeps at 0.15 V or of seeds whose tracking error is
positive. The seeds are half the cost.

Each point, as f_vco (GHz), then the edges after the lag correction (GHz), half range and tracking error (%),
ratio and the lag removed (% of the half range). Codes are bit k of the trim map for code k:

| Run | Band | Locking codes, kept | 0.15 V | mid-window | vdd - 0.15 V |
|---|---|---|---|---|---|
| tt | 4 | 3 to 6, 4 | 7.352; 6.974, 7.675; 4.78, +0.38; 12.6; 64 | 8.055; 7.661, 8.475; 5.05, -0.16; 31.0; 54 | 8.831; 8.394, 9.345; 5.36, -0.44; 12.3; 45 |
| tt | 5 | 2 to 6, 4 | 6.921; 6.606, 7.259; 4.71, -0.16; 29.4; 67 | 7.595; 7.254, 8.017; 5.00, -0.54; 9.28; 57 | 8.345; 7.956, 8.846; 5.30, -0.67; 7.91; 49 |
| tt | 6 | 1, 3 to 6; 4 | 6.511; 6.248, 6.860; 4.68, -0.65; 7.19; 71 | 7.156; 6.867, 7.580; 4.93, -0.93; 5.31; 62 | 7.877; 7.532, 8.368; 5.26, -0.92; 5.74; 52 |
| tt | 8 | 0, 2 to 5; 3 | 5.733; 5.438, 5.960; 4.59, +0.59; 7.77; 83 | 6.315; 5.985, 6.584; 4.77, +0.48; 9.89; 72 | 6.962; 6.574, 7.232; 4.77, +0.85; 5.61; 66 |
| tt | 9 | 0 to 5, 2 | 5.379; 5.022, 5.471; 4.27, +2.53; 1.69; 99 | 5.931; no figure, lag beyond the half range | 6.545; 6.071, 6.743; 5.24, +2.15; 2.44; 63 |
| ff | 6 | 3 to 5, 4 | 6.929; 6.648, 7.281; 4.54, -0.51; 8.92; 70 | 7.965; 7.741, 8.529; 4.85, -2.09; 2.32; 56 | 8.996; 8.805, 9.766; 5.17, -3.12; 1.66; 44 |
| ff | 7 | 2 to 5, 3 | 6.610; 6.131, 6.717; 4.57, +2.90; 1.58; 75 | 7.611; 7.157, 7.879; 4.80, +1.24; 3.88; 62 | 8.609; 8.154, 9.039; 5.15, +0.15; 33.5; 49 |
| ff | 9 | 1 to 5, 3 | 6.001; 5.634, 6.162; 4.48, +1.75; 2.56; 83 | 6.932; 6.581, 7.228; 4.69, +0.40; 11.9; 68 | 7.865; 7.509, 8.307; 5.04, -0.55; 9.22; 55 |
| ff | 10 | 1 to 5, 3 | 5.712; 5.389, 5.889; 4.43, +1.30; 3.42; 88 | 6.609; 6.300, 6.912; 4.63, +0.04; 131; 72 | 7.509; 7.192, 7.940; 4.95, -0.76; 6.54; 58 |
| ff | 12 | 0, 2 to 5; 3 | 5.164; 4.914, 5.365; 4.39, +0.49; 9.00; 96 | 5.993; 5.761, 6.303; 4.49, -0.65; 6.91; 81 | 6.828; 6.575, 7.237; 4.79, -1.13; 4.24; 66 |

The seeds, at mid-window of the 8 GHz band (tt band 4, f_vco 8.055 GHz; ff band 6, 7.965 GHz), as locking
codes, kept code, half range and tracking error (%), and ratio:

| Seed | tt | ff |
|---|---|---|
| 1 | 2 to 5, 3; 4.99, +1.24; 4.02 | 2 to 4, 3; 4.83, -0.10; 50.1 |
| 2 | 2 to 5, 3; 4.60, +2.50; 1.84 | 2 to 4, 3; 4.48, +0.87; 5.16 |
| 3 | 3 to 6, 4; 5.05, +2.06; 2.45 | 3 to 5, 4; 4.82, -0.33; 14.5 |
| 4 | 3 to 5, 4; 4.98, -0.54; 9.19 | 3 and 4, ratio_fail |
| 5 | 3 to 6, 4; 5.03, +0.00; 1290 | 3 to 5, 4; 4.87, -2.14; 2.28 |
| 6 | 1 to 5, 3; 4.66, +0.02; 302 | 1 to 4, 2; 3.98, +3.67; 1.09 |
| 7 | 4 to 7, 5; 5.25, -0.03; 160 | 3 to 5, 4; 5.09, +0.86; 5.90 |
| 8 | 2, 4 to 6; 5; 5.27, -1.80; 2.92 | 2 to 5, 3; 4.99, +3.18; 1.57 |
| 9 | 2 to 5, 3; 5.12, +1.37; 3.74 | 2 to 4, 3; 4.93, -0.23; 21.7 |
| 10 | 4 to 7, 5; 4.64, +1.76; 2.64 | 4 to 6, 5; 4.51, -1.38; 3.27 |

## Sweeps outside CI

| Target | What it runs |
|---|---|
| `make divider-bands CORNER=C` | every band that runs at mid-window, trim and edges at the three control points |
| `make divider-amplitude CORNER=C` | the 8 GHz band at mid-window, trim and edges at 40, 55, 70, 85 and 100% of the supply's swing |
| `make divider-sideband CORNER=C` | the 8 GHz band at mid-window, trim, edges, then four tones of phase modulation (60, 170, 410 and 900 MHz, 0.02 input cycles each) on the injection; the gains give the pole of a first-order low pass, printed beside the pole that Adler's equation gives from the edges |
| `python -m benches.divider --corner C --sweep supply` | the 8 GHz band, trim and edges at the three points, on the stand-in and on the bias and regulator, and how far each edge moves between them |

In the sweeps a band whose trim raises ratio_fail still takes the middle code of its longest locking run for
its edges, and says so; the bands sweep does not.

The two sweeps below ran on the first divider, before the pmos-capacitor trim and 15 pass instances, with the
up-and-down chirp.

**Sideband transfer, tt** (`make divider-sideband`, schematic, 5.1 CPU minutes): failed. Band 4's trim
locked at codes 6 and 7 only, and at code 6 the edges at mid-window are 7.465 and 8.184 GHz, so f_vco, 8.186
GHz, sits at the upper edge (ratio 0.995). The divider slipped under the tones: gains of 1.40, 10.4, 1.40 and
0.25 at 60, 170, 410 and 900 MHz, which no low pass fits, and Adler's pole from the edges is zero there. The
fit now refuses gains above 1.1. The run at 2.5 ps stopped with the time step too small and ran at 1 ps. The
sweep needs a divider that the trim centres.

**Injection amplitude, ff** (`make divider-amplitude CORNER=ff`, schematic, band 7, mid-window, f_vco 7.839
GHz, 11.2 CPU minutes). Below 70% of the swing the range is too narrow for the chirp to read:

| Swing (% of vdd) | Codes that lock | Code kept | Half range (%) | Tracking error (%) | Ratio | Lag removed (%) |
|---|---|---|---|---|---|---|
| 40 | 4, 5 | 4, after ratio_fail | not read, lag beyond the half range | | | |
| 55 | 4 to 6 | 5 | not read, lag beyond the half range | | | |
| 70 | 3 to 7 | 5 | 4.33 | -0.48 | 8.99 | 67 |
| 85 | 3 to 7 | 5 | 4.56 | -0.28 | 16.3 | 63 |
| 100 | 3 to 7 | 5 | 4.62 | -0.16 | 29.9 | 62 |

The half range grows by a tenth from 70 to 100% of the swing, and below 70% the run of locking codes
shrinks.

**Every band**: not run. At the cost per band of the runs above it would take about 50 CPU minutes at a
corner.

## Limits

- A code whose beat is under about 100 MHz of output, 2.5% of 4 GHz, reads as locking in the 1.0 ns window,
  where the logic's 32 ns window sees beats down to about 30 MHz. The trim run can therefore take a code at
  the edge of the run as locking where the logic would not.
- The lag correction assumes the divider follows Adler's equation near its edges. The check above bounds its
  error at about a tenth of the half range at one point. The lag grows as the range narrows (81% of the half
  range at ff, band 13, on the first divider), and a correction larger than the half range fails the point, so
  half ranges under about 3% cannot be read at this sweep.
- The seeds run at mid-window only, where the trim centres them; the ends of the window with mismatch are
  not measured.
- vdiv settles with a time constant of about 0.7 ns at ss, and a trim step moves it by a few mV, so the trim
  judges each code while vdiv still moves by up to 2 mV over the judged window (ss, band 3); the logic's
  window sees it settled. The chirp moves the divider's current and so vdiv, which follows with the same time
  constant, and Adler's equation in the lag correction leaves that lag out. Neither has been measured apart.
- An edge needs the divider locked at f_vco with the kept code, so a point whose f_vco lies outside its range
  gives no figure rather than a ratio under 1. Either fails the row.
