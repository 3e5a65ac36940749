# Crossings

The locked corners pair slow with cold and fast with hot, which is where the ring on its regulated supply is
slowest and fastest. The blocks on the full supply (pfd, divm, chkdiv, outbuf) run the other way and are
slowest hot, so we also run every block at four crossings that `sim/spice.py` defines. They take the typical
corner's wire load and mismatch settings.

| Crossing | Process | vdd (V) | Temperature (C) | Passives |
|---|---|---:|---:|---:|
| typical_cold | tt | 0.700 | -40 | x1.0 |
| slow_hot | ss | 0.665 | 125 | x1.2 |
| fast_cold | ff | 0.735 | -40 | x0.8 |
| fast_hot_low | ff | 0.665 | 125 | x0.8 |

`make crossings` runs the tuning bench and every block deck at each crossing, and
`python3 -m sim.deck benches/NAME.sp --corner CROSSING` runs one deck. A deck that fails does not stop the
others. Every figure below is from the schematic and is printed by the block's own deck, run with
`python3 -m sim.deck benches/NAME.sp --corner C`, with the typical corner beside the crossings. The figures'
meanings and the decks' stand-ins are in the decks.

## Tuning at the crossings

`make crossings` with the regulator at the ring's current and the start device (tuning bench, schematic):

| Corner | Lowest (GHz) | Highest (GHz) | Worst overlap (%) | Kvco at 8 GHz (GHz/V), band |
|---|---:|---:|---:|---|
| tt | 3.668 | 10.961 | 206.0 | 3.513, band 4 |
| typical_cold | 3.625 | 11.421 | 201.7 | 3.835, band 4 |
| slow_hot | 2.916 | 8.896 | 27.3 | 1.564, band 1 |
| fast_cold | 4.502 | 12.388 | 382.2 | 4.647, band 7 |
| fast_hot_low | 4.991 | 11.007 | 165.8 | 2.820, band 7 |

Every crossing covers 6.0 to 8.0 GHz. At slow_hot the gain at 8 GHz is about half of typical's, and the
pump table, fitted at tt, ss and ff, would put the loop's bandwidth there below 6 MHz (estimate from the
model bench's loops scaled by the gain; the model bench was not run at the crossings).

## Block decks

The block decks below ran on the regulator and divider before their last change (the regulator's branches
at the ring's current and its start device; the divider's trim of device capacitors, its skewed buffers and
15 vdiv pass instances). The vco, bias, ilfd and chkdiv figures are therefore those of the earlier blocks.

### Results

- **outbuf.** The buffer works at every crossing. Its edges are slowest at slow_hot, 28.9 ps rising and
  25.8 ps falling into the 60 fF spine, against 16.0 and 15.6 ps at typical.
- **pfd.** The reset pulse is widest at slow_hot, 60.0 ps on up and 61.9 ps on dn against 45.0 and 46.2 ps.
  At slow_hot lk stays high with 350 ps of phase error either way, as it does at ss. lk's delay is an RC
  that spreads with the passives in the same direction as the devices (`doc/failures.md`, lk threshold).
- **divm.** Every ratio from 12 to 16 divides exactly at every crossing, fb starts on the same input edge
  after reset, and the counter clock runs at a quarter of the input.
- **cp.** The currents follow the bias's stand-in (10 uA times vdd / 0.7 V over the resistor spread), up and
  down match within 0.8% at mid-window, and with en low the presets settle within 3 mV of their levels. From
  a cold start with en high, code 1 settles 86 mV above its level at slow_hot and 26 mV below it at
  fast_cold, as it is off at ss and ff (`doc/failures.md`, preset with en high).
- **bias.** The reference runs from 8.0 uA at slow_hot to 13.5 uA at fast_cold, against 10.2 uA at
  typical. Standby current is highest hot, 15.7 nA at slow_hot and 29.7 nA at fast_hot_low. At ss the
  enabled point gives 7.95 uA, but the standby point fails with the regulator in the deck, so the deck prints
  no figure there (`doc/failures.md`, bias deck's standby point).
- **vco.** Band 4 at mid-window runs 6.69 GHz at slow_hot and 9.53 GHz at fast_cold, against 8.19 GHz at
  typical. Kvco falls to 1.57 GHz/V at slow_hot (`doc/failures.md`, slow-hot is the slowest point).
- **ilfd and chkdiv.** These decks are the longest, and only ilfd at typical ran here. chkdiv at slow_hot was
  stopped after 11.5 minutes without a result, so neither block has a crossing figure yet. Both run with
  `make crossings`.

## Tables

### outbuf
Run: `python3 -m sim.deck benches/outbuf.sp --corner C`, schematic.

| Figure | tt | typical_cold | slow_hot | fast_cold | fast_hot_low |
|---|---:|---:|---:|---:|---:|
| `rise_ps` | 16.05 | 14.37 | 28.88 | 9.012 | 12.3 |
| `fall_ps` | 15.57 | 14.46 | 25.85 | 9.35 | 12.03 |
| `power_uw` | 286.6 | 285.8 | 279 | 272.2 | 226.1 |
| `off_swing_mv` | 0.0542 | 0.0512 | 0.0433 | 0.0798 | 0.0753 |

### pfd
Run: `python3 -m sim.deck benches/pfd.sp --corner C`, schematic.

| Figure | tt | typical_cold | slow_hot | fast_cold | fast_hot_low |
|---|---:|---:|---:|---:|---:|
| `up_min_ps` | 44.96 | 41.45 | 60.04 | 34.69 | 44.84 |
| `dn_min_ps` | 46.25 | 42.31 | 61.85 | 35.64 | 46.69 |
| `pfd_power_uw` | 4.303 | 4.095 | 4.872 | 4.258 | 4.667 |
| `lk_zero` | 1 | 1 | 1 | 1 | 1 |
| `net_lag50_ps` | 48.85 | 49.18 | 48.24 | 49.09 | 48.29 |
| `lk_lag150` | 1 | 1 | 1 | 1 | 1 |
| `lk_lag350` | 0 | 0 | 1 | 0 | 0 |
| `lk_lead150` | 1 | 1 | 1 | 1 | 1 |
| `lk_lead350` | 0 | 0 | 1 | 0 | 0 |

### divm
Run: `python3 -m sim.deck benches/divm.sp --corner C`, schematic.

| Figure | tt | typical_cold | slow_hot | fast_cold | fast_hot_low |
|---|---:|---:|---:|---:|---:|
| `fb_m12_mhz` | 333.3 | 333.3 | 333.3 | 333.3 | 333.3 |
| `fb_m13_mhz` | 307.7 | 307.7 | 307.7 | 307.7 | 307.7 |
| `fb_m14_mhz` | 285.7 | 285.7 | 285.7 | 285.7 | 285.7 |
| `fb_m15_mhz` | 266.7 | 266.7 | 266.7 | 266.7 | 266.7 |
| `fb_m16_mhz` | 250 | 250 | 250 | 250 | 250 |
| `cnt_mhz` | 1000 | 1000 | 1000 | 1000 | 1000 |
| `power_uw` | 10.78 | 10.45 | 9.929 | 12.98 | 12.06 |
| `start_m12_edges` | 10 | 10 | 10 | 10 | 10 |
| `start_m16_edges` | 13 | 13 | 13 | 13 | 13 |
| `fb_sel1_m16_mhz` | 218.8 | 218.8 | 218.8 | 218.8 | 218.8 |

### cp
Run: `python3 -m sim.deck benches/cp.sp --corner C`, schematic.

| Figure | tt | typical_cold | slow_hot | fast_cold | fast_hot_low |
|---|---:|---:|---:|---:|---:|
| `iup_code0_low_ua` | 42.23 | 41.36 | 34.62 | 55.11 | 52.43 |
| `idn_code0_low_ua` | 42.95 | 42 | 35.3 | 56.09 | 53.4 |
| `iup_code0_mid_ua` | 41.51 | 40.83 | 33.87 | 54.28 | 51.26 |
| `idn_code0_mid_ua` | 41.58 | 40.87 | 34.05 | 54.35 | 51.61 |
| `iup_code0_high_ua` | 39.04 | 38.67 | 31.38 | 51.18 | 47.58 |
| `idn_code0_high_ua` | 39.91 | 38.29 | 33.3 | 51.7 | 51.16 |
| `iup_code8_low_ua` | 105.9 | 104.1 | 85.57 | 138.7 | 129.5 |
| `idn_code8_low_ua` | 107 | 104.9 | 86.72 | 139.9 | 130.8 |
| `iup_code8_mid_ua` | 104.4 | 103.2 | 83.74 | 137.3 | 126.8 |
| `idn_code8_mid_ua` | 104.7 | 103.2 | 84.35 | 137.4 | 127.7 |
| `mismatch_pct` | -0.2047 | -0.0717 | -0.7216 | -0.07792 | -0.698 |
| `iup_code8_high_ua` | 96.23 | 96.87 | 74.4 | 128.3 | 113.4 |
| `idn_code8_high_ua` | 98.26 | 95.46 | 80.11 | 128.8 | 123.5 |
| `iup_code15_low_ua` | 159.8 | 157.6 | 128 | 210.1 | 193.9 |
| `idn_code15_low_ua` | 160.4 | 157.8 | 128.4 | 210.2 | 193.5 |
| `iup_code15_mid_ua` | 157.5 | 156.1 | 124.9 | 207.9 | 189.5 |
| `idn_code15_mid_ua` | 158.1 | 156.3 | 126.3 | 208.1 | 191.4 |
| `iup_code15_high_ua` | 141.3 | 144.2 | 105.9 | 191.1 | 162.6 |
| `idn_code15_high_ua` | 146 | 143.1 | 117.6 | 192.8 | 181.9 |
| `power_code15_uw` | 309 | 305.8 | 234.8 | 426.9 | 355.3 |
| `standby_leak_low_na` | 0.001279 | 0.0009095 | 0.1771 | 0.0008527 | 0.3533 |
| `standby_leak_na` | 0.02035 | 0.01938 | 0.01569 | 0.03519 | 0.02888 |
| `standby_leak_high_na` | 0.1238 | 0.118 | 0.197 | 0.2115 | 0.3387 |
| `preset_low_v` | 0.1989 | 0.1987 | 0.1882 | 0.209 | 0.1887 |
| `preset_mid_v` | 0.3492 | 0.3493 | 0.3302 | 0.367 | 0.3315 |
| `preset_high_v` | 0.4989 | 0.4993 | 0.4719 | 0.5243 | 0.4723 |
| `preset_cold_low_v` | 0.2 | 0.2013 | 0.2756 | 0.1844 | 0.1761 |
| `preset_cold_standby_low_v` | 0.2034 | 0.2128 | 0.2043 | 0.2111 | 0.1897 |
| `preset_cold_mid_v` | 0.3486 | 0.3501 | 0.3498 | 0.3679 | 0.3352 |
| `preset_cold_standby_mid_v` | 0.3501 | 0.35 | 0.332 | 0.3674 | 0.3327 |
| `preset_cold_high_v` | 0.4999 | 0.4996 | 0.4828 | 0.525 | 0.4721 |
| `preset_cold_standby_high_v` | 0.4999 | 0.4998 | 0.4752 | 0.5248 | 0.4751 |

### bias
Run: `python3 -m sim.deck benches/bias.sp --corner C`, schematic.

| Figure | tt | typical_cold | slow_hot | fast_cold | fast_hot_low |
|---|---:|---:|---:|---:|---:|
| `ibias_ua` | 10.2 | 10.17 | 8.009 | 13.48 | 12.21 |
| `ibias_vco_ua` | 9.676 | 9.784 | 7.223 | 13.06 | 11.19 |
| `power_uw` | 40.86 | 39.62 | 29.28 | 60.62 | 46.92 |
| `standby_na` | 0.6709 | 0.09066 | 15.74 | 0.1514 | 29.66 |
| `ibias_off_na` | 0.0843 | 0.001133 | 4.036 | 0.00137 | 5.935 |

### vco
Run: `python3 -m sim.deck benches/vco.sp --corner C`, schematic.

| Figure | tt | typical_cold | slow_hot | fast_cold | fast_hot_low |
|---|---:|---:|---:|---:|---:|
| `freq_low_ghz` | 7.536 | 7.639 | 6.435 | 8.48 | 8.602 |
| `freq_mid_ghz` | 8.185 | 8.369 | 6.685 | 9.526 | 9.067 |
| `freq_high_ghz` | 8.922 | 9.16 | 7.006 | 10.57 | 9.589 |
| `kvco_ghz_per_v` | 3.464 | 3.803 | 1.565 | 4.8 | 2.704 |
| `power_uw` | 860.2 | 852.8 | 659.8 | 1055 | 966.8 |
| `vring_mid_v` | 0.4246 | 0.4289 | 0.4144 | 0.419 | 0.3982 |
| `vdiv_mid_v` | 0.4417 | 0.4392 | 0.4444 | 0.4254 | 0.4245 |

### ilfd
Run: `python3 -m sim.deck benches/ilfd.sp --corner C`, schematic.

| Figure | tt | typical_cold | slow_hot | fast_cold | fast_hot_low |
|---|---:|---:|---:|---:|---:|
| `free_ghz_trim0` | 3.817 | not run | not run | not run | not run |
| `free_ghz_trim1` | 3.913 | not run | not run | not run | not run |
| `free_ghz_trim2` | 4.021 | not run | not run | not run | not run |
| `free_ghz_trim3` | 4.128 | not run | not run | not run | not run |
| `free_ghz_trim4` | 4.227 | not run | not run | not run | not run |
| `free_ghz_trim5` | 4.345 | not run | not run | not run | not run |
| `free_ghz_trim6` | 4.478 | not run | not run | not run | not run |
| `free_ghz_trim7` | 4.611 | not run | not run | not run | not run |
| `trim_monotonic` | 1 | not run | not run | not run | not run |
| `trim_step_min_pct` | 2.39 | not run | not run | not run | not run |
| `trim_step_max_pct` | 3.071 | not run | not run | not run | not run |
| `trim_span_pct` | 20.82 | not run | not run | not run | not run |
| `free_ghz` | 4.227 | not run | not run | not run | not run |
| `off_ramp_low_ghz` | 8.199 | not run | not run | not run | not run |
| `off_ramp_high_ghz` | 8.707 | not run | not run | not run | not run |
| `off_window_min_ghz` | 4.227 | not run | not run | not run | not run |
| `off_window_max_ghz` | 4.228 | not run | not run | not run | not run |
| `off_spread_pct` | 0.02923 | not run | not run | not run | not run |
| `lock_low_ghz` | 7.596 | not run | not run | not run | not run |
| `lock_high_ghz` | 9.167 | not run | not run | not run | not run |
| `lock_centre_ghz` | 8.382 | not run | not run | not run | not run |
| `half_range_pct` | 9.367 | not run | not run | not run | not run |
| `free_offset_pct` | 0.8532 | not run | not run | not run | not run |
| `power_uw` | 55.95 | not run | not run | not run | not run |

### chkdiv
Run: `python3 -m sim.deck benches/chkdiv.sp --corner C`, schematic. No run of this deck finished.
