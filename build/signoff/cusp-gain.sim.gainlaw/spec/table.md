| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain range within +-1 dB of a best-fit (minimax) dB line, fitted at each corner, core extracted | at least 30 | 36.319 | dB | tt | 36.319 | 36.319 | met on the schematic |
| Stretch: gain range within +-2 dB of a best-fit (minimax) dB line | at least 40 | 43.724 | dB | tt | 43.724 | 43.724 | met on the schematic (stretch) |
