# kamsa-ring

A 6.0 to 8.0 GHz core-clock PLL on ASAP7 low-threshold FinFETs at 0.7 V, from a 250 MHz reference. A TSPC
phase-frequency detector and a current-steering pump drive a passive filter. A replica-biased regulator feeds
a three-stage pseudo-differential ring VCO with a 4-bit band bank. The VCO drives a superharmonic
injection-locked divide-by-2 after Rategh and Lee, then a TSPC divide-by-M (M = 12 to 16), so the output
steps by 500 MHz. A CMOS buffer drives the 60 fF clock spine.

```
 ref ──► pfd ──up/dn──► cp ──► lpf ──vctrl──► vreg ──vring──► vco ───────────────► outbuf ──► spine, 60 fF
          │ lk           ▲ icp, preset          │ vdiv          │ therm[14:0]
          │              │                      └─────────► ilfd ÷2 ──i,q──┬────────────┐ trim, inj_en
          │              │                                  chkdiv ÷2 ◄────┘ coh[1:0]   │
          └──── fb ◄─────┼─────────── divm ÷M ◄──── sel ──── (ilfd or chkdiv) ◄─────────┘
                         │              │ cnt_clk = VCO / 8
                   logic (ref clock): sequencer, band search, trim, ratio check, lock, standby
```

## Results

Every figure is from the schematic or from the model's analysis of schematic measurements, as marked. Each
comes from `signoff run signoff/pll.toml` (tt, ss and ff) or `signoff run signoff/crossings.toml` (slow_hot and
fast_hot_low) in the clean-clone `.ci/run` on f977f7b, one bench a corner; a bench alone is
`signoff sim signoff/pll.toml BENCH --corner C`. The transistor loop, the divider and the spur run at the three
main corners only, and the power at typical.

| Figure | tt | ss | ff | slow_hot | fast_hot_low | Limit | Run |
|---|---|---|---|---|---|---|---|
| Lowest output, slowest band at 0.15 V (GHz) | 3.648 | 2.910 | 4.743 | 2.873 | 4.951 | at most 6.0 | tuning, schematic |
| Highest output, fastest band at vdd - 0.15 V (GHz) | 11.246 | 10.612 | 11.892 | 9.453 | 11.591 | at least 8.0 | tuning, schematic |
| Worst band overlap, share of the band step (%) | 261.8 | 129.0 | 436.1 | 147.7 | 305.7 | at least 20 | tuning, schematic |
| Kvco at 8.0 GHz, window average (GHz/V) | 4.48 | 3.91 | 4.92 | 3.15 | 3.84 | | tuning, schematic |
| Band, gain class and pump code at 8.0 GHz | 4, 6, 1 | 3, 4, 4 | 7, 7, 0 | 2, 3, 6 | 8, 5, 3 | | model, schematic |
| Band, trim and pump code in the transistor loop | 4, 2, 1 | 2, 3, 4 | 7, 3, 0 | | | | loop, schematic |
| Phase wander over the last ten reference cycles (ps) | 6.50 | 1.31 | 7.25 | | | at most 20 | loop, schematic |
| VCO cycles in each of the last ten reference cycles | 32 | 32 | 32 | | | exactly 32 | loop, schematic |
| Model and transistor responses to a 100 ps step, largest difference (%) | 2.07 | 14.54 | 1.16 | | | at most 20 | loop, schematic and model |
| Divider: worst half locking range over tracking error | 2.29 | 2.45 | 2.54 | | | at least 2.0 | divider, schematic |
| Unity-gain frequency, lowest to highest, nominal pump and every mismatch seed's (MHz) | 7.85 to 11.81 | 7.16 to 11.85 | 8.04 to 11.15 | 6.35 to 11.64 | 7.82 to 12.08 | 6 to 14 | model |
| Worst phase margin, nominal pump and every mismatch seed's (deg) | 65.5 | 64.8 | 63.0 | 65.0 | 62.7 | at least 55 | model |
| Random jitter, 10 kHz to 100 MHz at 8.0 GHz, estimate (ps) | 2.20 | 2.34 | 2.07 | 2.54 | 2.14 | at most 4.5 | model |
| Cold start, worst of N = 24 to 32 (us) | 1.82 | 1.92 | 1.70 | 1.86 | 1.69 | at most 3 | model |
| Relock after 20 us of standby, worst of eight restart phases of the ring (ns) | 74 | 74 | 138 | 78 | 138 | at most 300; stretch 150 at tt, ss and ff | model |
| Reference spur at 8.0 GHz, worst of ten mismatch seeds (dBc) | -70.8 | -69.4 | -64.2 | | | at most -32 | spur, schematic |
| Standby leakage on vctrl, worst of ten mismatch seeds (nA) | 0.012 | 0.013 | 0.037 | | | 3, the plan's budget | spur, schematic |
| Power at 8.0 GHz, locked, every block (mW) | 3.05 | | | | | at most 15 | power, schematic |
| Logic bench: failed checks, cases, unknown outputs after reset | 0, 23, 0 | | | | | 0, at least 8, 0 | logic, model |
| Logic layout: routing violations, worst setup and hold slack at slow and fast with a 5% derate (ns) | 0, 0.350, 0.022 | | | | | 0, at least 0, at least 0 | flow, routed layout |

The pump's code comes from the band and a gain class that the logic reads from the reach check's counts at the
low and high presets, so the loop's bandwidth holds where the ring's gain falls hot (design notes, Loop gain
calibration). The model bench judges every loop at every class its counts can read, with the nominal pump and
with each mismatch seed's pump. The pump sets Icp with resistors through one mirror ratio and matches its down
current to its up current with a servo, so over the seeds Icp holds within -6.7 to +9.0% and up against down
within 6.9% (design notes, Pump current over mismatch). The jitter is an estimate, about 1.9 ps of it the
regulator's at tt. The divider's ratio is met on the bench's ten mismatch seeds; the 30-seed runs outside CI
are not rerun on the present divider (pending list). The design notes, the crossing
notes and the failure notes in `doc/` give the detail.

The datasheet, `doc/datasheet.md`, gives the pins, conditions, register map and every row over all corners.
Items that are not met yet are listed in `signoff/pending`, which CI prints.

Two crossings move the passives against the transistors: slow_cold_passives_low (ss, 0.665 V, -40 C, passives
x0.8) and fast_hot_passives_high (ff, 0.735 V, 125 C, x1.2). `signoff run signoff/passives.toml` judges the
crossings' tuning and model rows there. The regulator sets the ring's current from the replica's voltage over
a resistor, with no term from vdd, and the bands take up the resistor's spread (design notes, Passives against
transistors).

## Release

Both release runs were made on a clean clone of ba8b539, whose blocks and benches are those of the clean-clone
CI run on 317ca22 above:

| Run | Verdict | Minutes |
|---|---|---|
| `signoff run signoff/pll.toml --release` | SIGNOFF PASS (20 of 20 rows, 5 of 5 faults) | 67.6 |
| `signoff run signoff/crossings.toml --release` | SIGNOFF PASS (8 of 8 rows) | 22.7 |

The release runs were not repeated after that. Since then the logic gained the closed-loop count and keeps the
middle code of a run of all eight trim codes, and the benches run side by side; the plain runs of both
configurations in the clean-clone `.ci/run` on be2fbf8 gave SIGNOFF PASS with every analog figure as before and
all five faults caught. The pending list still holds the divider's trim items, chkdiv at fast_hot_low, the
forced band step's figure and the pump's dummy node with dn held, none of them a row of either configuration;
CI prints the list.

## Use

From a clean clone, two commands:

```
bash .ci/run                                # installs what the project needs, then make test: unit tests, both sign-off runs, the pending list
make lock                                   # the transistor loop at typical
```

The rest of the targets:

| Command | What it does |
|---|---|
| `make lock` | the transistor loop at typical (`signoff sim signoff/pll.toml loop --corner tt`) |
| `make test` | the unit tests, then `signoff run` on `signoff/pll.toml` with `signoff/crossings.toml` and `signoff/passives.toml` beside it, then the pending list |
| `make tuning`, `make power`, `make divider` | one sign-off bench at typical (`CORNER=ss` for another corner) |
| `make model`, `make logic` | the model bench at one corner (`CORNER=ss`), and the logic bench |
| `make -j3 crossings` | the tuning bench and every block deck at the six crossings and at typical, and the model bench at the crossings, outside CI; slow_hot and fast_hot_low are also signed off in CI, and the two with the passives against the transistors are run in CI |
| `make divider-bands`, `make divider-amplitude`, `make divider-sideband`, `make divider-supply` | the divider at every band, over the injection amplitude, its sideband transfer fitted to Adler's equation, and the divider bench's supply stand-in against the bias and regulator, outside CI |
| `make subdecks` | the loop bench's counting runs on the whole deck and on its sub-decks, outside CI |
| `make ilfd-mismatch` | ten fixed mismatch seeds on the divider, outside CI |
| `make pump-hold` | the dummy node against vctrl with dn held for 60 ns at ten fixed mismatch seeds of the pump (`CORNER=ss` for another corner), outside CI |
| `make divider-pvt` | the divider's chirp at trim 4 at the 6 and 8 GHz bands over the 27 points of process, supply and temperature (`JOBS=2`), and its table in `doc/divider.md`, outside CI |
| `make divider-spread` | after `make divider-pvt`: the divider's free-running offset at each of its rows, for `ILFD=FILE`, `VREG=FILE` and `TRIM=CODE` if given, with the spread and its process, temperature and ratio terms, outside CI |
| `make wire-load` | every bench with corners and the pfd and cp decks at tt, ss and ff, at the corners' wire load and at twice it (`JOBS=2`, `LOADS="0.15 0.3"` in fF), outside CI; `python3 -m sim.wire_load` then writes `doc/wire_load.md` |
| `make blocks` | every block deck in `benches/` at typical (`CORNER=ss` for another corner) |
| `make lock-whole` | the whole transistor deck from the preset, outside CI, with its CPU minutes |
| `make plots` | the tuning and lock plots in `doc/` from the last runs in `build/` |
| `make flow`, `make layout-plot` | the kit's stock OpenROAD flow on the logic, and its layout drawn into `doc/layout.png` |
| `make datasheet` | `doc/datasheet.md` from the spec tables of the last `make signoff` or `make test` |
| `make ci-times` | each stage's minutes and the five longest benches of the last sign-off runs (`RUNS=build/signoff/NAME` for others), from the times of signoff's files |

The project needs ngspice 45 with OSDI, Icarus Verilog, the ASAP7 kit under `$PDK_ROOT`, OpenROAD, Yosys and
KLayout with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3.11 with numpy, scipy and matplotlib, and
`signoff`, the sign-off command installed on this machine. `signoff run` ends with its
verdict; only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the pending list.

## Layout

| Folder | Contents |
|---|---|
| `blocks/` | one hand-written subcircuit a block; `pll.sp` wires them and holds no devices |
| `benches/` | one plain ngspice deck a block, the behavioural stand-ins, and the sign-off bench scripts |
| `sim/` | the ngspice runner, waveform measurements, the model bench's block measurements (one module a block kind), the loop's decks, calibration and closed-loop runs, the loop analysis and the noise budget |
| `rtl/` | the control logic, `pll_ctrl` |
| `flow/` | the logic's configuration, SDC and derate for the kit's stock OpenROAD flow, the script that runs it, its slack report and the layout plot |
| `model/` | one real-number model a block, in SystemVerilog |
| `signoff/` | the two sign-off configurations, their shared cells and benches, the locked limits and the pending list |
| `doc/` | the datasheet, design notes, the review table, the failure notes, the wire-load report and plots |
| `tests/` | unit tests of the measurement code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
