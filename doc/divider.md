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
   vdd - 0.15 V. Each run gives f_vco, the mean vring and the ring's mean current.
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

The divider deck holds the bias and regulator at the point's vctrl, so vdiv comes from the regulator with the
divider on it. vring feeds a resistor of the ring's measured level over its current. The injection is
tanh(3 sin) of the input's phase at the supply's swing through 1 kohm to each side, which gives edges of
about 15 ps at 8 GHz, as the VCO's 6-fin buffers drive op and on. i, q, ib and qb each drive a 3-fin
inverter, the stand-in for divm's input select and chkdiv's samplers used by `benches/ilfd.sp`. The deck
has 191 devices (bias 10, vreg 35, ilfd 137, the pump's bias diode and 8 load devices) and runs at a 2.5 ps
maximum step. A run that stops with the time step too small runs once more at 1 ps, and an edge run whose
operating point fails at its static code runs again with the trim bits ramped from code 0 over 50 ps, the
operating point of the trim run.

### The chirps and their lag

Each edge takes its own run. The injection holds f_vco for 1 ns, where the kept code locks, then sweeps down
(for f_lo) or up (for f_hi) by 12% of f_vco at 2.5% of f_vco a nanosecond, 200 MHz a nanosecond at 8 GHz,
and holds 0.5 ns. A range that reaches past 12% runs once more over 18%. The divider's phase against half the
input's is taken at each rising edge of i. It is locked where that phase moves by less than 0.15 output cycle
a nanosecond over a 1 ns window. The edge is the input frequency where the locked stretch ends; the stretch
must last 1 ns, may start in the hold, and must end inside the sweep, so a divider that does not lock at
f_vco, or whose range reaches past the span, gives no figure. An edge run with under a quarter of the
divider's edges reads as a divider that stops. Starting each sweep in lock at f_vco spends no time sweeping
towards the range, and two sweeps of 12% cost 13 ns a point against the 26.5 ns of one chirp from 15% below
f_vco to 15% above and back.

A swept divider stays locked past its static edge: near the edge its phase creeps towards the unstable point
with Adler's time constant, which grows as the edge nears. On Adler's equation with the 4.6% half range that
we measured at tt on the first divider, the reading lags the edges by 64% of the half range at 2.5% a
nanosecond, 50% at half that rate, 35% at a quarter and still 24% at an eighth. No affordable sweep reads the
edges within a small fraction of the range, so the bench removes the lag: it runs Adler's equation with the
centre and half range read, through chirps of the same rate and shape spanning 1.6 times as far, and moves
each edge by the error found there, three times over. It prints the lag it removed as `lag_pct_*`, in percent
of the half range. On Adler's equation itself the correction leaves under 1.5% of the half range for half
ranges of 3.1 to 5% and tracking errors up to 2.1% (`tests/test_divider.py`, and `corrected_edges` on
`adler_edges` at those points).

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

The row fails at every corner on the present blocks, and the bench prints no `lock_ratio`. At tt and ss the
logic's trim raises ratio_fail at every band: the divider on its own vdiv runs slow against the VCO, the run of
locking codes is cut at code 7 or empty, and the codes that do not lock run at 0.72 to 0.98 of half the VCO. At
ff the trim keeps code 5 at every band and the mid-window and top points pass, but at 0.15 V the divider stops
at every band (failure notes, Injection-locked divider). Runs of `signoff sim signoff/pll.toml divider
--corner C`, schematic:

| Figure | tt | ss | ff |
|---|---|---|---|
| bands kept for 6.0 to 8.0 GHz | 4, 5, 7, 8, 9 | 3, 4, 5, 6, 7 | 7, 8, 9, 11, 13 |
| f_vco at mid-window, fastest and slowest kept band (GHz) | 8.186, 6.035 | 8.110, 5.998 | 7.839, 5.881 |
| codes that lock | 6 and 7 (bands 4, 9), 7 (bands 5, 7, 8) | none | 3 to 7 at every band |
| code kept | none, ratio_fail | none, ratio_fail | 5 at every band |
| divider at the codes that do not lock, against half the VCO | 0.81 to 0.98 | 0.72 to 0.96 | 0.92 to 0.97 |
| half range at mid-window and at vdd - 0.15 V | | | 4.55 to 4.67%, 4.84 to 4.97% |
| tracking error at mid-window and at vdd - 0.15 V | | | -0.16 to +2.08%, -1.20 to +1.41% |
| worst ratio of the kept bands, mid-window and top | | | 2.24 (band 13, mid-window) |
| at 0.15 V | | | divider stops, every band |
| seeds at the 8 GHz band: ratio_fail, no edges, ratio | 9 of 10 ratio_fail; seed 6 kept code 5, ratio 3.51 | 10 of 10 ratio_fail | 2 ratio_fail, 1 no lock in the chirp, 7 ratios from 1.62 to 5816 |
| `lock_ratio` | none | none | none |
| CPU minutes | 12.85 | 17.82 | 44.94 |

At ff the worst ratio measured is seed 10's, 1.62 at band 7, mid-window, code 6 (codes 5 to 7 locked): a half
range of 4.70% and a tracking error of +2.90%. Seed 8's divider did not run with the injection on, seed 7 locked
at codes 6 and 7 only, and seed 3 kept code 4 but showed no locked stretch in its chirp. Seed 4 read a half
range of 1.71% with a lag correction of 206% of it; such a reading now fails (below). The trim runs of seeds 3
and 6 at ss stopped with the time step too small at 2.5 ps and ran again at 1 ps.

At tt seed 6 locked at codes 4 to 7 and kept code 5; at mid-window of band 4 its edges are 7.691 and 8.461 GHz
against f_vco of 8.186 GHz, a half range of 4.77% and a tracking error of +1.36%, with 58% of the half range
removed as lag. The ff run preceded the check on the lag's size; under it seed 4 fails as well.

The bench cost 45 CPU minutes at ff, where 25 chirps of about 75 s ran, against the plan's 10 and the limit
of 20; at tt and ss, where the trims failed, it cost 13 to 18, most of it the 15 trim runs of about 40 s and
3 to 4 minutes of VCO runs. The chirps and the seeds' trims are the cost to cut, by a shorter span once the trim
has centred the divider, by fewer seeds, or by a faster divider deck.

## Sweeps outside CI

| Target | What it runs |
|---|---|
| `make divider-bands CORNER=C` | every band that runs at mid-window, trim and edges at the three control points |
| `make divider-amplitude CORNER=C` | the 8 GHz band at mid-window, trim and edges at 40, 55, 70, 85 and 100% of the supply's swing |
| `make divider-sideband CORNER=C` | the 8 GHz band at mid-window, trim, edges, then four tones of phase modulation (60, 170, 410 and 900 MHz, 0.02 input cycles each) on the injection; the gains give the pole of a first-order low pass, printed beside the pole that Adler's equation gives from the edges |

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
- An edge needs the divider locked at f_vco with the kept code, so a point whose f_vco lies outside its range
  gives no figure rather than a ratio under 1. Either fails the row.
