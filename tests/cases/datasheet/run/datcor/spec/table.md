| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Model, longest lock time over every starting band | at most 100 | 67.056 | us | ff | 55.92 | 67.056 | met on the schematic |
| Hysteresis window over the mismatch run | at least 50, at most 110 | 68.953 | mV | tt sample 2 | 68.953 | 74.331 | met on the schematic |
| Model, jitter tolerated at 1 MHz (estimate) | at least 0.5 | 4.3125 | UIpp | ss | 4.3125 | 4.6125 | met on the schematic (stretch) |
| Ring, integ step | at most 0.02 | 0.02087 | % | ff temp=-40 | 0.01935 | 0.02087 | missed on the schematic |
