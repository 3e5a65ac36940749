| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest output frequency, slowest band at the low end of the control window (schematic) | at most 6 | 4.4153 | GHz | ff | 3.0601 | 4.4153 | met on the schematic |
| Highest output frequency, fastest band at the high end of the control window (schematic) | at least 8 | 10.471 | GHz | ss | 10.471 | 11.307 | met on the schematic |
| Worst overlap of adjacent bands, as a share of the band step (schematic) | at least 20 | 51.6 | % | ss | 51.6 | 450.1 | met on the schematic |
| Worst half locking range over the tracking error from its centre, every band, with the trim the logic picks (schematic) | at least 2 | 2.03 |  | ff | 2.03 | 2.31 | met on the schematic |
| Open-loop unity-gain frequency, every band and divide ratio, with the nominal pump and with each mismatch seed's pump (model) | at least 6, at most 14 | 12.13 | MHz | ff | 9 | 12.13 | met on the schematic |
| Phase margin at the unity-gain frequency, every band and divide ratio, with the nominal pump and with each mismatch seed's pump (model) | at least 55 | 61.9 | deg | ff | 61.9 | 63.8 | met on the schematic |
| Integrated random jitter, 10 kHz to 100 MHz at 8.0 GHz, estimate (model) | at most 4.5 | 2.9 | ps | ss | 2.88 | 2.9 | met on the schematic |
| Integrated random jitter at typical, stretch, estimate (model) | at most 3.5 | 2.88 | ps | tt | 2.88 | 2.88 | met on the schematic (stretch) |
| Cold start from reset release until calibration is done and the phase error stays within 20 ps (model) | at most 3 | 1.85 | us | ss | 1.674 | 1.85 | met on the schematic |
| Relock to within 20 ps of phase after 20 us of standby, with pump leakage (model) | at most 300 | 46 | ns | tt | 46 | 46 | met on the schematic |
| Relock after 20 us of standby, stretch (model) | at most 150 | 46 | ns | tt | 46 | 46 | met on the schematic (stretch) |
| Reference spur at 8.0 GHz, detector and pump with mismatch, this corner's VCO gain (schematic) | at most -32 | -54 | dBc | ss | -55.9 | -54 | met on the schematic |
| Power at 8.0 GHz, every analog block locked (schematic) | at most 15 | 3.06 | mW | tt | 3.06 | 3.06 | met on the schematic |
| Phase wander of the transistor loop over its last ten reference cycles, typical (schematic) | at most 20 | 6.41 | ps | tt | 6.41 | 6.41 | met on the schematic |
| Phase wander of the transistor loop over its last ten reference cycles (schematic) | at most 20 | 21.3 | ps | ss | 6.41 | 21.3 | missed on the schematic |
| Largest difference of model and transistor responses to a 100 ps reference phase step, divider locked, as a share of the step | at most 20 | 10.57 | % | ss | 1.17 | 10.57 | met on the schematic |
| Failed checks in the logic's self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Cases run by the logic's bench, with an impossible band search and a divider that will not lock | at least 8 | 20 |  | tt | 20 | 20 | met on the schematic |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Routing violations after the kit's stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow and fast corners with a 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow and fast corners with a 5 % derate | at least 0 |  | ns |  |  |  | not measured |
