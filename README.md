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

Every figure is from the schematic. The tuning figures come from `python3 -m benches.tuning` at each corner
(the `tuning` bench run outside signoff), the loop and power figures from `python3 -m benches.loop` at
typical (the `loop` bench), which takes the two-run path described in `doc/design.md`.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Lowest output, slowest band at 0.15 V (GHz) | 3.734 | 3.241 | 4.927 | at most 6.0 | tuning bench |
| Highest output, fastest band at vdd - 0.15 V (GHz) | 11.137 | 9.814 | 12.912 | at least 8.0 | tuning bench |
| Worst band overlap, share of the band step (%) | 205.9 | 55.9 | 319.9 | at least 20 | tuning bench |
| Phase wander over the last ten reference cycles (ps) | 3.1 | no lock | aborted | at most 20 | loop bench, transistor run |
| VCO cycles in each of the last ten reference cycles | 32 | up to 34 | aborted | exactly 32 | loop bench, transistor run |
| Settled wander of the settling run from 255 ps (ps) | 4.5 | not run | not run | | loop bench, behavioural oscillator and dividers |
| Phase wander of the whole transistor deck, 100 cycles from 285 ps (ps) | 3.2 | not run | not run | | `make lock-whole`, 60.8 CPU minutes |
| Power at 8.0 GHz, locked, every block (mW) | 1.26 | | | at most 15 | loop bench, transistor run |
| Kvco at 8.0 GHz (GHz/V) | 3.93 | | | | loop bench, oscillator fit of band 4 |
| Band step at 8.0 GHz, band 4 to 5 at mid-window (%) | 5.97 | | | | tuning bench |

The ss and ff loop figures come from the `loop` bench inside `signoff run`: at ss the transistor run did not
hold 32 cycles, and at ff the settling run stopped with a time step too small on the reference node. The rows
of the model (bandwidth, margin, jitter, cold start, relock, agreement), the divider, the spur and the logic
are not built yet. The power figure above is the average supply power over the last three reference
cycles of the loop bench's transistor run; the `power` bench measures the same on a run of its own.

Rows that are not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Use

| Command | What it does |
|---|---|
| `make lock` | the transistor loop at typical (`signoff sim signoff/pll.toml loop --corner tt`) |
| `make test` | the unit tests, then `signoff run signoff/pll.toml`, then the pending list |
| `make tuning`, `make power` | one sign-off bench at typical |
| `make blocks` | every block deck in `benches/` at typical (`CORNER=ss` for another corner) |
| `make lock-whole` | the whole transistor deck from the preset, outside CI, with its CPU minutes |
| `make plots` | the tuning and lock plots in `doc/` from the last runs in `build/` |

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 with numpy, scipy and
matplotlib, and `signoff`, the sign-off command installed on this machine. `signoff run` ends with its
verdict; only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the pending list.

## Layout

| Folder | Contents |
|---|---|
| `blocks/` | one hand-written subcircuit a block; `pll.sp` wires them and holds no devices |
| `benches/` | one plain ngspice deck a block, the behavioural stand-ins, and the sign-off bench scripts |
| `sim/` | the ngspice runner, waveform measurements and the loop's run sequence |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the review table, the failure notes and plots |
| `tests/` | unit tests of the measurement code, with their inputs in `tests/cases/` |
