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
names its sign-off bench, run alone with `signoff sim signoff/pll.toml BENCH --corner C`.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Lowest output, slowest band at 0.15 V (GHz) | 3.772 | 3.098 | 4.704 | at most 6.0 | tuning, schematic |
| Highest output, fastest band at vdd - 0.15 V (GHz) | 11.067 | 10.542 | 11.463 | at least 8.0 | tuning, schematic |
| Worst band overlap, share of the band step (%) | 182.4 | 45.7 | 365.6 | at least 20 | tuning, schematic |
| Kvco at 8.0 GHz, window average (GHz/V) | 3.24 | 2.39 | 4.15 | | tuning, schematic |
| Band step at 8.0 GHz (%) | 6.00 | 7.61 | 4.70 | | tuning, schematic |
| Phase wander over the last ten reference cycles (ps) | 2.06 | no lock | stopped | at most 20 | loop, schematic |
| VCO cycles in each of the last ten reference cycles | 32 | 33 to 34 | | exactly 32 | loop, schematic |
| Unity-gain frequency, lowest to highest (MHz) | 8.3 to 11.3 | no figure | 11.8 to 12.8 | 6 to 14 | model |
| Worst phase margin (deg) | 65.0 | no figure | 61.3 | at least 55 | model |
| Random jitter, 10 kHz to 100 MHz at 8.0 GHz, estimate (ps) | 54.4 | no figure | 41.7 | at most 4.5 | model |
| Cold start, worst of N = 24 to 32 (us) | 1.58 | no figure | 1.45 | at most 3 | model |
| Relock after 20 us of standby (ns) | 46 | no figure | 46 | at most 300 | model |
| Power at 8.0 GHz, locked, every block (mW) | 1.265 | | | at most 15 | power, schematic |
| Logic bench: failed checks, cases, unknown outputs after reset | 0, 15, 0 | | | 0, at least 8, 0 | logic, model |

The tt loop, model, power and tuning figures are those of `signoff run` in a clean clone (`.ci/run`, 47
minutes on 8 cores, SIGNOFF OPEN). At ss the divider runs 5.5% slow at its top trim code and slips,
and at ff it stopped in the held run, so lock at those corners stays open. The model bench gives no figure at
ss, where the pump deck's operating point fails. The jitter estimate is dominated by the regulator's current
noise. The power figure is the `power` bench's average supply power over the last three reference cycles of the whole
transistor deck locked at 8.0 GHz; the spur, the divider bench and the model's agreement
with the transistors are not built yet. `doc/design.md` and `doc/failures.md` give the detail.

Rows that are not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Use

| Command | What it does |
|---|---|
| `make lock` | the transistor loop at typical (`signoff sim signoff/pll.toml loop --corner tt`) |
| `make test` | the unit tests, then `signoff run signoff/pll.toml`, then the pending list |
| `make tuning`, `make power` | one sign-off bench at typical |
| `make model`, `make logic` | the model bench at one corner (`CORNER=ss`), and the logic bench |
| `make crossings` | the tuning deck at the four crossings, outside CI |
| `make ilfd-mismatch` | ten fixed mismatch seeds on the divider, outside CI |
| `make blocks` | every block deck in `benches/` at typical (`CORNER=ss` for another corner) |
| `make lock-whole` | the whole transistor deck from the preset, outside CI, with its CPU minutes |
| `make plots` | the tuning and lock plots in `doc/` from the last runs in `build/` |

The project needs ngspice 45 with OSDI, Icarus Verilog, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 with numpy,
scipy and matplotlib, and `signoff`, the sign-off command installed on this machine. `signoff run` ends with its
verdict; only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the pending list.

## Layout

| Folder | Contents |
|---|---|
| `blocks/` | one hand-written subcircuit a block; `pll.sp` wires them and holds no devices |
| `benches/` | one plain ngspice deck a block, the behavioural stand-ins, and the sign-off bench scripts |
| `sim/` | the ngspice runner, waveform measurements, the loop's decks, calibration and closed-loop runs, the loop analysis and the noise budget |
| `rtl/` | the control logic, `pll_ctrl` |
| `model/` | one real-number model a block, in SystemVerilog |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the review table, the failure notes and plots |
| `tests/` | unit tests of the measurement code, with their inputs in `tests/cases/` |
