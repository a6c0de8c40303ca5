Specification table of `signoff run signoff/fc_ota.toml` on the committed sizes (runs/ga/fc_ota.json) and layout, copied from build/signoff/fc_ota/spec/table.md. The run's verdict was SIGNOFF PASS: DRC, LVS, extraction, the rebuilt sizes and schematic, the lock and the four faults passed.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC gain | at least 54 | 60.988 | dB | sf | 60.988 | 61.149 | met |
| Gain-bandwidth product | at least 100 | 113.59 | MHz | ss | 113.59 | 123.14 | met |
| Phase margin | at least 60 | 62.696 | deg | ff | 62.696 | 63.914 | met |
| Slew rate, rising output | at least 40 | 60.637 | V/us | ss | 60.637 | 65.26 | met |
| Slew rate, falling output | at least 40 | 47.608 | V/us | ss | 47.608 | 52.266 | met |
| Supply current, reference current included | at most 600 | 577.76 | uA | ff | 533.71 | 577.76 | met |
| DC gain, 40 mismatch samples | at least 54 | 60.005 | dB | tt sample 35 | 60.005 | 61.922 | met |
| Gain-bandwidth product, 40 mismatch samples | at least 100 | 114.2 | MHz | tt sample 13 | 114.2 | 123.58 | met |
| Phase margin, 40 mismatch samples | at least 60 | 62.43 | deg | tt sample 4 | 62.43 | 64.75 | met |
| Slew rate rising, 40 mismatch samples | at least 40 | 59.906 | V/us | tt sample 13 | 59.906 | 65.445 | met |
| Slew rate falling, 40 mismatch samples | at least 40 | 46.342 | V/us | tt sample 35 | 46.342 | 54.13 | met |
| Supply current, 40 mismatch samples | at most 600 | 598.95 | uA | tt sample 18 | 523.06 | 598.95 | met |
| Input offset sigma, 40 mismatch samples at each corner | at most 3 | 1.1495 | mV | sf, sigma of 40 samples | 1.1141 | 1.1495 | met |
| DC gain, stretch | at least 60 | 60.988 | dB | sf | 60.988 | 61.149 | met (stretch) |
| Input-referred noise density at 1 MHz, stretch | at most 10 | 10.759 | nV/rtHz | ss | 10.237 | 10.759 | missed (stretch) |
| Layout bounding box, stretch | at most 2000 | 5474.2 | um2 | the bounding box of fc_ota | 5474.2 | 5474.2 | missed (stretch) |
| DC gain at the supply and temperature extremes | at least 54 | 51.373 | dB | ss_hot | 51.373 | 64.13 | missed (stretch) |
| Gain-bandwidth product at the supply and temperature extremes | at least 100 | 86.069 | MHz | ss_hot | 86.069 | 153.6 | missed (stretch) |
| Phase margin at the supply and temperature extremes | at least 60 | 61.874 | deg | ff_cold | 61.874 | 64.159 | met (stretch) |
| Slew rate rising at the supply and temperature extremes | at least 40 | 55.24 | V/us | ss_hot | 55.24 | 67.38 | met (stretch) |
| Slew rate falling at the supply and temperature extremes | at least 40 | 46.041 | V/us | ss_hot | 46.041 | 51.324 | met (stretch) |
| Supply current at the supply and temperature extremes | at most 600 | 590.51 | uA | ff_cold | 533.25 | 590.51 | met (stretch) |
| DC gain with the output at 0.45 V and 0.75 V | at least 54 | 56.011 | dB | ff vout=0.75 | 56.011 | 63.691 | met |
| Settling time to 0.1 % of the follower's rising 0.3 V step, stretch | at most 25 | 11.109 | ns | ss | 10.856 | 11.109 | met (stretch) |
| Settling time to 0.1 % of the follower's falling 0.3 V step, stretch | at most 25 | 10.457 | ns | ss | 9.367 | 10.457 | met (stretch) |
| DC gain of the booster on MNC1 | at least 20 | 122.89 |  | ss | 122.89 | 161.86 | met |
| DC gain of the booster on MNC2 | at least 20 | 123.54 |  | ss | 123.54 | 156.94 | met |
