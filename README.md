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

RESULTS_TABLE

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
