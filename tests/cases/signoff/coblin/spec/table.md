| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input noise at 60 kHz, 40 dB range, 0 dB attenuation, rod noise excluded, LNA loaded by the sampling input | at most 22 | 16.32 | nV/rtHz | slow_hot | 13.284 | 16.32 | met on the schematic |
| stretch goal: modulator SNDR in 100 kHz at its peak, on the model | at least 80 | 74.874 | dB | fast_hot | 74.874 | 75.332 | missed on the schematic (stretch) |
| failures of the self-checking controller bench against the model | at most 0 |  |  |  |  |  | not measured |
