# Wire load

The blocks are schematics, and their wires are an estimate: every local net carries a capacitor of `cwire` to
vss, which each corner of the locked limits sets. This report gives every figure of the specification at the
corners' own wire load and at twice it, with its margin at both, so that we see which rows rest on the estimate
and by how much.

## Where cwire sits

- Each corner of the locked limits sets `cwire` as a parameter, beside the passive spread and the mismatch
  settings. It is the same at every corner.
- Each block puts `Cw_NAME NET vss {cwire}` on its local nets, and the wiring in `blocks/pll.sp` does the same on
  the nets between blocks.
- signoff writes the corner's parameters into the header that every bench and deck includes, and `sim/spice.py`
  writes the same header for the block decks outside signoff. `--at cwire=VALUE` sets the load for one run in
  both `signoff sim` and `python3 -m sim.deck`; the header's `.param cwire` then carries the new value, and its
  first line names it.
- The logic's bench is a digital simulation that no corner bears on, and has no wire. The OpenROAD flow takes
  its wires from its own placement and routing. Their rows are listed outside the sweep.

## How it is made

`make wire-load` runs, outside CI, every bench of the configuration that has corners (loop, divider, power,
model, spur and tuning) and the pfd and cp block decks, at tt, ss and ff, each at both loads:

```
signoff sim signoff/pll.toml BENCH --out build/wire_load/runs/BENCH.C.LOAD --corner C --at cwire=LOADe-15
python3 -m sim.deck benches/DECK.sp --corner C --at cwire=LOADe-15
```

- Each run prints into `build/wire_load/BENCH.C.LOAD.txt`: the command, what it printed and, for a signoff
  run, the bench's own printout, then its exit code and wall time. `make wire-load-run-BENCH.C.LOAD` makes one.
- `JOBS=N` runs N at once (2 when unset), longest first; the loop bench runs two simulations of its own.
  `LOADS` gives the loads in fF (`0.15 0.3`), and `WIRE_CORNERS`, `WIRE_BENCHES` and `WIRE_DECKS` narrow the
  sweep.
- Each signoff run has a folder of its own. Without one, two runs of a bench share
  `build/signoff/pll.sim.BENCH`: the second stops at once ("another run is using"), and each run empties the
  folder first.
- `signoff sim` exits 1 when a row misses its limit, which is a result here. A signoff run has failed when it
  prints no row line or a row that was not measured, and a deck run when it exits non-zero. A failed run does
  not stop the others; the target fails at its end and lists them.

`python3 -m sim.wire_load` reads those printouts and the locked limits, and writes the tables below between the
two markers; the rest of this note is written by hand.

- **Rows.** Each row at each of its corners: the figure at both loads, the limit, the margin at both (the
  distance to the limit in the row's unit, positive when met) and the two runs. A row that names its corners
  appears at those alone; the power row holds at tt alone, so the power bench runs there alone. A figure
  printed several times is judged at its worst, the value with the least margin against either bound, as
  signoff judges it.
- **Margins without a row.** The detector's lk from the pfd deck, which must be set at 150 ps of phase error
  and clear at 350 ps, lagging and leading; the pump's up and down mismatch, 200 (up - down) / (up + down) %,
  at codes 0, 8 and 15 at the low, middle and high points of the cp deck; and the least half locking range and
  the largest tracking error of the divider bench over its bands, points and seeds, the two terms of its ratio.
- **Runs.** Each run's command line, result and wall time.

The generator fails, and leaves this note unchanged, when a run is missing or cut short or prints a garbled
figure; `--partial` writes the tables anyway, for trying. It also fails, after writing them, when a row other
than a stretch row misses at the doubled load, an lk case reads otherwise there, or a row or figure has no
figure since its run failed, and no bullet under the next heading starts with its name.

## What was run

The whole sweep ran once on the blocks as they stand, except in two places:

- The loop runs were made before the detector's lock-sampling delays became nmos capacitors. The loop's figures
  do not use lk, and the change leaves the detector's pulse widths and its 50 ps net pulse within 0.02 ps
  (pfd deck at tt, ss and ff).
- The model, spur and cp runs were made again after the pump's mismatch work settled; their devices and seeds
  are those of the blocks as they stand.

## Rows that fail at the doubled load

Every row holds at the doubled load except the divider's ratio, at all three corners. The divider's ring has
far less capacitance of its own than the VCO's band-loaded stages, so 0.15 fF more on each of its nets slows
it against half the VCO, and the trim code the logic keeps moves up by one to three codes (tt 2 to 4, ss 2 to
5, ff 1 to 3 at the bands; divider bench's `trim_*` figures). The kept code then sits near the top of the
locking run and the ratio of half range to tracking error falls.

- `divider_lock_ratio` misses at 0.3 fF at tt (1.51, band 3, mid-window, seed 7) and ff (1.61, band 7,
  0.15 V) and has no figure at ss, where band 7 locks at every code, seed 7's longest run of locking codes is
  two, and seeds 8 and 9 do not lock at mid-window during the chirp. The trim's centre (code 4) should sit
  where the divider runs at half the VCO at the nominal load, so that either direction of the wire estimate
  has four codes of reach; today's kept codes of 1 and 2 leave the slow direction without margin. Centring the
  trim over corners, mismatch and wire load is the divider's next design step, with the trim's steps kept near
  3%.
- `divider_half_range_least` has no figure at ss at 0.3 fF: that run printed no lock_ratio, for the failures
  above, so it counts as failed and the report takes none of its figures.
- `divider_tracking_error_largest` has none there, for the same reason.

## Tables

<!-- BEGIN TABLES: written by python3 -m sim.wire_load -->

Generated by `python3 -m sim.wire_load` from the runs in `build/wire_load/` and the locked limits; the tables change only by running it again.

### Rows

| Row | Corner | Limit | 0.15 fF | 0.3 fF | Margin at 0.15 fF | Margin at 0.3 fF | Status | Runs |
|---|---|---|---:|---:|---:|---:|---|---|
| `output_low` | tt | at most 6 GHz | 3.668 | 3.668 | +2.332 | +2.332 | met | `tuning.tt.0.15`, `tuning.tt.0.3` |
| `output_low` | ss | at most 6 GHz | 3.06 | 3.062 | +2.94 | +2.938 | met | `tuning.ss.0.15`, `tuning.ss.0.3` |
| `output_low` | ff | at most 6 GHz | 4.415 | 4.409 | +1.585 | +1.591 | met | `tuning.ff.0.15`, `tuning.ff.0.3` |
| `output_high` | tt | at least 8 GHz | 10.96 | 10.33 | +2.961 | +2.328 | met | `tuning.tt.0.15`, `tuning.tt.0.3` |
| `output_high` | ss | at least 8 GHz | 10.47 | 9.771 | +2.47 | +1.771 | met | `tuning.ss.0.15`, `tuning.ss.0.3` |
| `output_high` | ff | at least 8 GHz | 11.31 | 10.77 | +3.307 | +2.773 | met | `tuning.ff.0.15`, `tuning.ff.0.3` |
| `band_overlap` | tt | at least 20 % | 206 | 229.3 | +186 | +209.3 | met | `tuning.tt.0.15`, `tuning.tt.0.3` |
| `band_overlap` | ss | at least 20 % | 51.57 | 68.9 | +31.57 | +48.9 | met | `tuning.ss.0.15`, `tuning.ss.0.3` |
| `band_overlap` | ff | at least 20 % | 450.1 | 472.3 | +430.1 | +452.3 | met | `tuning.ff.0.15`, `tuning.ff.0.3` |
| `divider_lock_ratio` | tt | at least 2 | 2.312 | 1.512 | +0.3123 | -0.4882 | **missed at 0.3 fF** | `divider.tt.0.15`, `divider.tt.0.3` |
| `divider_lock_ratio` | ss | at least 2 | 2.242 | **run failed** | +0.2418 |  | **no figure at 0.3 fF: run failed** | `divider.ss.0.15`, `divider.ss.0.3` |
| `divider_lock_ratio` | ff | at least 2 | 2.03 | 1.614 | +0.0297 | -0.3864 | **missed at 0.3 fF** | `divider.ff.0.15`, `divider.ff.0.3` |
| `loop_bandwidth` | tt | at least 6, at most 14 MHz | 11.97 (2 values, 9.002 to 11.97) | 11.97 (2 values, 8.721 to 11.97) | +2.035 | +2.029 | met | `model.tt.0.15`, `model.tt.0.3` |
| `loop_bandwidth` | ss | at least 6, at most 14 MHz | 11.62 (2 values, 10.25 to 11.62) | 7.378 (2 values, 7.378 to 10.72) | +2.382 | +1.378 | met | `model.ss.0.15`, `model.ss.0.3` |
| `loop_bandwidth` | ff | at least 6, at most 14 MHz | 12.13 (2 values, 10.95 to 12.13) | 12.22 (2 values, 10.78 to 12.22) | +1.866 | +1.779 | met | `model.ff.0.15`, `model.ff.0.3` |
| `phase_margin` | tt | at least 55 deg | 63.52 | 64.15 | +8.525 | +9.148 | met | `model.tt.0.15`, `model.tt.0.3` |
| `phase_margin` | ss | at least 55 deg | 63.78 | 64.88 | +8.777 | +9.877 | met | `model.ss.0.15`, `model.ss.0.3` |
| `phase_margin` | ff | at least 55 deg | 61.9 | 62.39 | +6.904 | +7.386 | met | `model.ff.0.15`, `model.ff.0.3` |
| `random_jitter` | tt | at most 4.5 ps | 2.882 | 2.912 | +1.618 | +1.588 | met | `model.tt.0.15`, `model.tt.0.3` |
| `random_jitter` | ss | at most 4.5 ps | 2.899 | 2.969 | +1.601 | +1.531 | met | `model.ss.0.15`, `model.ss.0.3` |
| `random_jitter` | ff | at most 4.5 ps | 2.888 | 2.938 | +1.612 | +1.562 | met | `model.ff.0.15`, `model.ff.0.3` |
| `random_jitter_stretch` | tt | at most 3.5 ps | 2.882 | 2.912 | +0.6182 | +0.588 | met (stretch) | `model.tt.0.15`, `model.tt.0.3` |
| `cold_start` | tt | at most 3 us | 1.818 | 1.834 | +1.182 | +1.166 | met | `model.tt.0.15`, `model.tt.0.3` |
| `cold_start` | ss | at most 3 us | 1.85 | 1.994 | +1.15 | +1.006 | met | `model.ss.0.15`, `model.ss.0.3` |
| `cold_start` | ff | at most 3 us | 1.674 | 1.678 | +1.326 | +1.322 | met | `model.ff.0.15`, `model.ff.0.3` |
| `relock` | tt | at most 300 ns | 46 | 46 | +254 | +254 | met | `model.tt.0.15`, `model.tt.0.3` |
| `relock` | ss | at most 300 ns | 46 | 46 | +254 | +254 | met | `model.ss.0.15`, `model.ss.0.3` |
| `relock` | ff | at most 300 ns | 46 | 46 | +254 | +254 | met | `model.ff.0.15`, `model.ff.0.3` |
| `relock_stretch` | tt | at most 150 ns | 46 | 46 | +104 | +104 | met (stretch) | `model.tt.0.15`, `model.tt.0.3` |
| `relock_stretch` | ss | at most 150 ns | 46 | 46 | +104 | +104 | met (stretch) | `model.ss.0.15`, `model.ss.0.3` |
| `relock_stretch` | ff | at most 150 ns | 46 | 46 | +104 | +104 | met (stretch) | `model.ff.0.15`, `model.ff.0.3` |
| `reference_spur` | tt | at most -32 dBc | -57 | -52.76 | +25 | +20.76 | met | `spur.tt.0.15`, `spur.tt.0.3` |
| `reference_spur` | ss | at most -32 dBc | -56.94 | -54.11 | +24.94 | +22.11 | met | `spur.ss.0.15`, `spur.ss.0.3` |
| `reference_spur` | ff | at most -32 dBc | -55.88 | -52.11 | +23.88 | +20.11 | met | `spur.ff.0.15`, `spur.ff.0.3` |
| `power` | tt | at most 15 mW | 3.057 | 3.026 | +11.94 | +11.97 | met | `power.tt.0.15`, `power.tt.0.3` |
| `lock_typical` | tt | at most 20 ps | 6.408 | 5.688 | +13.59 | +14.31 | met | `loop.tt.0.15`, `loop.tt.0.3` |
| `lock` | tt | at most 20 ps | 6.408 | 5.688 | +13.59 | +14.31 | met | `loop.tt.0.15`, `loop.tt.0.3` |
| `lock` | ss | at most 20 ps | 13.06 | 8.576 | +6.942 | +11.42 | met | `loop.ss.0.15`, `loop.ss.0.3` |
| `lock` | ff | at most 20 ps | 6.439 | 5.916 | +13.56 | +14.08 | met | `loop.ff.0.15`, `loop.ff.0.3` |
| `model_agreement` | tt | at most 20 % | 4.183 | 3.825 | +15.82 | +16.17 | met | `loop.tt.0.15`, `loop.tt.0.3` |
| `model_agreement` | ss | at most 20 % | 10.57 | 8.181 | +9.431 | +11.82 | met | `loop.ss.0.15`, `loop.ss.0.3` |
| `model_agreement` | ff | at most 20 % | 1.171 | 0.9959 | +18.83 | +19 | met | `loop.ff.0.15`, `loop.ff.0.3` |

### Rows outside the sweep

| Row | Bench | Why |
|---|---|---|
| `logic_bench` | logic | a digital simulation that no corner bears on, with no wire |
| `logic_cases` | logic | a digital simulation that no corner bears on, with no wire |
| `logic_reset` | logic | a digital simulation that no corner bears on, with no wire |
| `flow_violations` | flow | the stock OpenROAD flow, which takes its wires from its own placement and routing |
| `flow_setup_slack` | flow | the stock OpenROAD flow, which takes its wires from its own placement and routing |
| `flow_hold_slack` | flow | the stock OpenROAD flow, which takes its wires from its own placement and routing |

### Margins without a row

| Figure | Corner | Expected | 0.15 fF | 0.3 fF | Move | Unit | Where | Status | Runs |
|---|---|---:|---:|---:|---:|---|---|---|---|
| `lk_lag150` | tt | 1 | 1 | 1 | +0 |  |  | met | `pfd.tt.0.15`, `pfd.tt.0.3` |
| `lk_lag150` | ss | 1 | 1 | 1 | +0 |  |  | met | `pfd.ss.0.15`, `pfd.ss.0.3` |
| `lk_lag150` | ff | 1 | 1 | 1 | +0 |  |  | met | `pfd.ff.0.15`, `pfd.ff.0.3` |
| `lk_lead150` | tt | 1 | 1 | 1 | +0 |  |  | met | `pfd.tt.0.15`, `pfd.tt.0.3` |
| `lk_lead150` | ss | 1 | 1 | 1 | +0 |  |  | met | `pfd.ss.0.15`, `pfd.ss.0.3` |
| `lk_lead150` | ff | 1 | 1 | 1 | +0 |  |  | met | `pfd.ff.0.15`, `pfd.ff.0.3` |
| `lk_lag350` | tt | 0 | 0 | 0 | +0 |  |  | met | `pfd.tt.0.15`, `pfd.tt.0.3` |
| `lk_lag350` | ss | 0 | 0 | 0 | +0 |  |  | met | `pfd.ss.0.15`, `pfd.ss.0.3` |
| `lk_lag350` | ff | 0 | 0 | 0 | +0 |  |  | met | `pfd.ff.0.15`, `pfd.ff.0.3` |
| `lk_lead350` | tt | 0 | 0 | 0 | +0 |  |  | met | `pfd.tt.0.15`, `pfd.tt.0.3` |
| `lk_lead350` | ss | 0 | 0 | 0 | +0 |  |  | met | `pfd.ss.0.15`, `pfd.ss.0.3` |
| `lk_lead350` | ff | 0 | 0 | 0 | +0 |  |  | met | `pfd.ff.0.15`, `pfd.ff.0.3` |
| `mismatch_code0_low` | tt |  | -1.59 | -1.59 | +0 | % |  | measured | `cp.tt.0.15`, `cp.tt.0.3` |
| `mismatch_code0_low` | ss |  | -0.6883 | -0.6883 | +0 | % |  | measured | `cp.ss.0.15`, `cp.ss.0.3` |
| `mismatch_code0_low` | ff |  | -2.038 | -2.038 | +0 | % |  | measured | `cp.ff.0.15`, `cp.ff.0.3` |
| `mismatch_code0_mid` | tt |  | -0.1959 | -0.1959 | +0 | % |  | measured | `cp.tt.0.15`, `cp.tt.0.3` |
| `mismatch_code0_mid` | ss |  | -0.08015 | -0.08015 | +0 | % |  | measured | `cp.ss.0.15`, `cp.ss.0.3` |
| `mismatch_code0_mid` | ff |  | -0.6834 | -0.6834 | +0 | % |  | measured | `cp.ff.0.15`, `cp.ff.0.3` |
| `mismatch_code0_high` | tt |  | 0.05696 | 0.05696 | +0 | % |  | measured | `cp.tt.0.15`, `cp.tt.0.3` |
| `mismatch_code0_high` | ss |  | 2.712 | 2.712 | +0 | % |  | measured | `cp.ss.0.15`, `cp.ss.0.3` |
| `mismatch_code0_high` | ff |  | -5.838 | -5.838 | +0 | % |  | measured | `cp.ff.0.15`, `cp.ff.0.3` |
| `mismatch_code8_low` | tt |  | -1.305 | -1.305 | +0 | % |  | measured | `cp.tt.0.15`, `cp.tt.0.3` |
| `mismatch_code8_low` | ss |  | -0.2868 | -0.2868 | +0 | % |  | measured | `cp.ss.0.15`, `cp.ss.0.3` |
| `mismatch_code8_low` | ff |  | -1.669 | -1.669 | +0 | % |  | measured | `cp.ff.0.15`, `cp.ff.0.3` |
| `mismatch_code8_mid` | tt |  | -0.1795 | -0.1795 | +0 | % |  | measured | `cp.tt.0.15`, `cp.tt.0.3` |
| `mismatch_code8_mid` | ss |  | -0.04321 | -0.04321 | +0 | % |  | measured | `cp.ss.0.15`, `cp.ss.0.3` |
| `mismatch_code8_mid` | ff |  | -0.614 | -0.614 | +0 | % |  | measured | `cp.ff.0.15`, `cp.ff.0.3` |
| `mismatch_code8_high` | tt |  | 0.4014 | 0.4014 | +0 | % |  | measured | `cp.tt.0.15`, `cp.tt.0.3` |
| `mismatch_code8_high` | ss |  | 2.92 | 2.92 | +0 | % |  | measured | `cp.ss.0.15`, `cp.ss.0.3` |
| `mismatch_code8_high` | ff |  | -6.031 | -6.031 | +0 | % |  | measured | `cp.ff.0.15`, `cp.ff.0.3` |
| `mismatch_code15_low` | tt |  | -1.014 | -1.014 | +0 | % |  | measured | `cp.tt.0.15`, `cp.tt.0.3` |
| `mismatch_code15_low` | ss |  | -0.00211 | -0.00211 | +0 | % |  | measured | `cp.ss.0.15`, `cp.ss.0.3` |
| `mismatch_code15_low` | ff |  | -1.199 | -1.199 | +0 | % |  | measured | `cp.ff.0.15`, `cp.ff.0.3` |
| `mismatch_code15_mid` | tt |  | -0.1915 | -0.1915 | +0 | % |  | measured | `cp.tt.0.15`, `cp.tt.0.3` |
| `mismatch_code15_mid` | ss |  | -0.02708 | -0.02708 | +0 | % |  | measured | `cp.ss.0.15`, `cp.ss.0.3` |
| `mismatch_code15_mid` | ff |  | -0.6377 | -0.6377 | +0 | % |  | measured | `cp.ff.0.15`, `cp.ff.0.3` |
| `mismatch_code15_high` | tt |  | 0.2388 | 0.2388 | +0 | % |  | measured | `cp.tt.0.15`, `cp.tt.0.3` |
| `mismatch_code15_high` | ss |  | 2.849 | 2.849 | +0 | % |  | measured | `cp.ss.0.15`, `cp.ss.0.3` |
| `mismatch_code15_high` | ff |  | -6.842 | -6.842 | +0 | % |  | measured | `cp.ff.0.15`, `cp.ff.0.3` |
| `divider_half_range_least` | tt |  | 6.162 | 6.059 | -0.103 | % | seed8_mid | measured | `divider.tt.0.15`, `divider.tt.0.3` |
| `divider_half_range_least` | ss |  | 6.319 |  |  | % | seed8_mid | **no figure at 0.3 fF: run failed** | `divider.ss.0.15`, `divider.ss.0.3` |
| `divider_half_range_least` | ff |  | 6.279 | 6.313 | +0.034 | % | b12_high | measured | `divider.ff.0.15`, `divider.ff.0.3` |
| `divider_tracking_error_largest` | tt |  | -2.748 | 4.266 | +7.014 | % | b9_low / seed7_mid | measured | `divider.tt.0.15`, `divider.tt.0.3` |
| `divider_tracking_error_largest` | ss |  | -2.973 |  |  | % | b7_low | **no figure at 0.3 fF: run failed** | `divider.ss.0.15`, `divider.ss.0.3` |
| `divider_tracking_error_largest` | ff |  | 3.402 | 4.315 | +0.913 | % | b7_low | measured | `divider.ff.0.15`, `divider.ff.0.3` |

### Runs

| Run | Command | Result | Wall time (s) |
|---|---|---|---:|
| `tuning.tt.0.15` | `signoff sim signoff/pll.toml tuning --out build/wire_load/runs/tuning.tt.0.15 --corner tt --at cwire=0.15e-15` | done | 150 |
| `tuning.tt.0.3` | `signoff sim signoff/pll.toml tuning --out build/wire_load/runs/tuning.tt.0.3 --corner tt --at cwire=0.3e-15` | done | 161 |
| `tuning.ss.0.15` | `signoff sim signoff/pll.toml tuning --out build/wire_load/runs/tuning.ss.0.15 --corner ss --at cwire=0.15e-15` | done | 163 |
| `tuning.ss.0.3` | `signoff sim signoff/pll.toml tuning --out build/wire_load/runs/tuning.ss.0.3 --corner ss --at cwire=0.3e-15` | done | 176 |
| `tuning.ff.0.15` | `signoff sim signoff/pll.toml tuning --out build/wire_load/runs/tuning.ff.0.15 --corner ff --at cwire=0.15e-15` | done | 153 |
| `tuning.ff.0.3` | `signoff sim signoff/pll.toml tuning --out build/wire_load/runs/tuning.ff.0.3 --corner ff --at cwire=0.3e-15` | done | 150 |
| `divider.tt.0.15` | `signoff sim signoff/pll.toml divider --out build/wire_load/runs/divider.tt.0.15 --corner tt --at cwire=0.15e-15` | done | 1361 |
| `divider.tt.0.3` | `signoff sim signoff/pll.toml divider --out build/wire_load/runs/divider.tt.0.3 --corner tt --at cwire=0.3e-15` | exit 1: a row missed its limit | 1432 |
| `divider.ss.0.15` | `signoff sim signoff/pll.toml divider --out build/wire_load/runs/divider.ss.0.15 --corner ss --at cwire=0.15e-15` | done | 1429 |
| `divider.ss.0.3` | `signoff sim signoff/pll.toml divider --out build/wire_load/runs/divider.ss.0.3 --corner ss --at cwire=0.3e-15` | **failed** | 1382 |
| `divider.ff.0.15` | `signoff sim signoff/pll.toml divider --out build/wire_load/runs/divider.ff.0.15 --corner ff --at cwire=0.15e-15` | done | 1337 |
| `divider.ff.0.3` | `signoff sim signoff/pll.toml divider --out build/wire_load/runs/divider.ff.0.3 --corner ff --at cwire=0.3e-15` | exit 1: a row missed its limit | 1368 |
| `model.tt.0.15` | `signoff sim signoff/pll.toml model --out build/wire_load/runs/model.tt.0.15 --corner tt --at cwire=0.15e-15` | done | 455 |
| `model.tt.0.3` | `signoff sim signoff/pll.toml model --out build/wire_load/runs/model.tt.0.3 --corner tt --at cwire=0.3e-15` | done | 445 |
| `model.ss.0.15` | `signoff sim signoff/pll.toml model --out build/wire_load/runs/model.ss.0.15 --corner ss --at cwire=0.15e-15` | done | 447 |
| `model.ss.0.3` | `signoff sim signoff/pll.toml model --out build/wire_load/runs/model.ss.0.3 --corner ss --at cwire=0.3e-15` | done | 455 |
| `model.ff.0.15` | `signoff sim signoff/pll.toml model --out build/wire_load/runs/model.ff.0.15 --corner ff --at cwire=0.15e-15` | done | 456 |
| `model.ff.0.3` | `signoff sim signoff/pll.toml model --out build/wire_load/runs/model.ff.0.3 --corner ff --at cwire=0.3e-15` | done | 477 |
| `spur.tt.0.15` | `signoff sim signoff/pll.toml spur --out build/wire_load/runs/spur.tt.0.15 --corner tt --at cwire=0.15e-15` | done | 365 |
| `spur.tt.0.3` | `signoff sim signoff/pll.toml spur --out build/wire_load/runs/spur.tt.0.3 --corner tt --at cwire=0.3e-15` | done | 364 |
| `spur.ss.0.15` | `signoff sim signoff/pll.toml spur --out build/wire_load/runs/spur.ss.0.15 --corner ss --at cwire=0.15e-15` | done | 381 |
| `spur.ss.0.3` | `signoff sim signoff/pll.toml spur --out build/wire_load/runs/spur.ss.0.3 --corner ss --at cwire=0.3e-15` | done | 386 |
| `spur.ff.0.15` | `signoff sim signoff/pll.toml spur --out build/wire_load/runs/spur.ff.0.15 --corner ff --at cwire=0.15e-15` | done | 383 |
| `spur.ff.0.3` | `signoff sim signoff/pll.toml spur --out build/wire_load/runs/spur.ff.0.3 --corner ff --at cwire=0.3e-15` | done | 374 |
| `power.tt.0.15` | `signoff sim signoff/pll.toml power --out build/wire_load/runs/power.tt.0.15 --corner tt --at cwire=0.15e-15` | done | 738 |
| `power.tt.0.3` | `signoff sim signoff/pll.toml power --out build/wire_load/runs/power.tt.0.3 --corner tt --at cwire=0.3e-15` | done | 669 |
| `loop.tt.0.15` | `signoff sim signoff/pll.toml loop --out build/wire_load/runs/loop.tt.0.15 --corner tt --at cwire=0.15e-15` | done | 1851 |
| `loop.tt.0.3` | `signoff sim signoff/pll.toml loop --out build/wire_load/runs/loop.tt.0.3 --corner tt --at cwire=0.3e-15` | done | 1784 |
| `loop.ss.0.15` | `signoff sim signoff/pll.toml loop --out build/wire_load/runs/loop.ss.0.15 --corner ss --at cwire=0.15e-15` | done | 1795 |
| `loop.ss.0.3` | `signoff sim signoff/pll.toml loop --out build/wire_load/runs/loop.ss.0.3 --corner ss --at cwire=0.3e-15` | done | 1776 |
| `loop.ff.0.15` | `signoff sim signoff/pll.toml loop --out build/wire_load/runs/loop.ff.0.15 --corner ff --at cwire=0.15e-15` | done | 1701 |
| `loop.ff.0.3` | `signoff sim signoff/pll.toml loop --out build/wire_load/runs/loop.ff.0.3 --corner ff --at cwire=0.3e-15` | done | 1553 |
| `pfd.tt.0.15` | `python3 -m sim.deck benches/pfd.sp --corner tt --at cwire=0.15e-15` | done | 92 |
| `pfd.tt.0.3` | `python3 -m sim.deck benches/pfd.sp --corner tt --at cwire=0.3e-15` | done | 95 |
| `pfd.ss.0.15` | `python3 -m sim.deck benches/pfd.sp --corner ss --at cwire=0.15e-15` | done | 88 |
| `pfd.ss.0.3` | `python3 -m sim.deck benches/pfd.sp --corner ss --at cwire=0.3e-15` | done | 95 |
| `pfd.ff.0.15` | `python3 -m sim.deck benches/pfd.sp --corner ff --at cwire=0.15e-15` | done | 219 |
| `pfd.ff.0.3` | `python3 -m sim.deck benches/pfd.sp --corner ff --at cwire=0.3e-15` | done | 162 |
| `cp.tt.0.15` | `python3 -m sim.deck benches/cp.sp --corner tt --at cwire=0.15e-15` | done | 465 |
| `cp.tt.0.3` | `python3 -m sim.deck benches/cp.sp --corner tt --at cwire=0.3e-15` | done | 490 |
| `cp.ss.0.15` | `python3 -m sim.deck benches/cp.sp --corner ss --at cwire=0.15e-15` | done | 497 |
| `cp.ss.0.3` | `python3 -m sim.deck benches/cp.sp --corner ss --at cwire=0.3e-15` | done | 509 |
| `cp.ff.0.15` | `python3 -m sim.deck benches/cp.sp --corner ff --at cwire=0.15e-15` | done | 491 |
| `cp.ff.0.3` | `python3 -m sim.deck benches/cp.sp --corner ff --at cwire=0.3e-15` | done | 489 |
<!-- END TABLES -->
