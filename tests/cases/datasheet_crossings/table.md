| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest output frequency, slowest band at the low end of the control window (schematic) | at most 6 | 4.9907 | GHz | fast_hot_low | 2.9164 | 4.9907 | met on the schematic |
| Highest output frequency, fastest band at the high end of the control window (schematic) | at least 8 | 8.8955 | GHz | slow_hot | 8.8955 | 11.007 | met on the schematic |
| Worst overlap of adjacent bands, as a share of the band step (schematic) | at least 20 | 27.262 | % | slow_hot | 27.262 | 165.79 | met on the schematic |
| Open-loop unity-gain frequency, every band and divide ratio, with the nominal pump and with each mismatch seed's pump (model) | at least 6, at most 14 | 7.2496 | MHz | slow_hot | 7.2496 | 11.768 | met on the schematic |
| Phase margin at the unity-gain frequency, every band and divide ratio, with the nominal pump and with each mismatch seed's pump (model) | at least 55 | 62.564 | deg | fast_hot_low | 62.564 | 66.831 | met on the schematic |
| Integrated random jitter, 10 kHz to 100 MHz at 8.0 GHz, estimate (model) | at most 4.5 | 2.744 | ps | slow_hot | 2.2812 | 2.744 | met on the schematic |
| Cold start from reset release until calibration is done and the phase error stays within 20 ps (model) | at most 3 |  | us |  |  |  | not measured |
| Relock to within 20 ps of phase after 20 us of standby, with pump leakage (model) | at most 300 | 46 | ns | slow_hot | 46 | 46 | met on the schematic |
