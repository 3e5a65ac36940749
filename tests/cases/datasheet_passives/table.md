| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest output frequency, slowest band at the low end of the control window (schematic) | at most 6 | 4.0125 | GHz | slow_cold_passives_low | 3.5031 | 4.0125 | met on the schematic |
| Highest output frequency, fastest band at the high end of the control window (schematic) | at least 8 | 9.0412 | GHz | fast_hot_passives_high | 9.0412 | 10.221 | met on the schematic |
| Worst overlap of adjacent bands, as a share of the band step (schematic) | at least 20 | 43.94 | % | slow_cold_passives_low | 43.94 | 302 | met on the schematic |
| Open-loop unity-gain frequency, every band and divide ratio, with the nominal pump and with each mismatch seed's pump (model) | at least 6, at most 14 | 8.0926 | MHz | fast_hot_passives_high | 8.0926 | 11.331 | met on the schematic |
| Phase margin at the unity-gain frequency, every band and divide ratio, with the nominal pump and with each mismatch seed's pump (model) | at least 55 | 62.404 | deg | slow_cold_passives_low | 62.404 | 64.761 | met on the schematic |
| Integrated random jitter, 10 kHz to 100 MHz at 8.0 GHz, estimate (model) | at most 4.5 | 2.9731 | ps | slow_cold_passives_low | 2.4648 | 2.9731 | met on the schematic |
| Cold start from reset release until calibration is done and the phase error stays within 20 ps (model) | at most 3 | 1.7826 | us | slow_cold_passives_low | 1.704 | 1.7826 | met on the schematic |
| Relock to within 20 ps of phase after 20 us of standby, with pump leakage (model) | at most 300 | 46 | ns | fast_hot_passives_high | 46 | 46 | met on the schematic |
