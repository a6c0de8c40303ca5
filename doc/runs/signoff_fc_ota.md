| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC gain | at least 54 | 57.284 | dB | ff | 57.284 | 57.633 | met |
| Gain-bandwidth product | at least 100 | 115.71 | MHz | ss | 115.71 | 125.43 | met |
| Phase margin | at least 60 | 62.317 | deg | ff | 62.317 | 64.021 | met |
| Slew rate, rising output | at least 40 | 57.53 | V/us | ss | 57.53 | 61.281 | met |
| Slew rate, falling output | at least 40 | 42.63 | V/us | ss | 42.63 | 46.832 | met |
| Supply current, reference current included | at most 600 | 545.06 | uA | ff | 503.19 | 545.06 | met |
| DC gain, 40 mismatch samples | at least 54 | 56.661 | dB | tt sample 18 | 56.661 | 58.151 | met |
| Gain-bandwidth product, 40 mismatch samples | at least 100 | 116.18 | MHz | tt sample 36 | 116.18 | 124.53 | met |
| Phase margin, 40 mismatch samples | at least 60 | 62.367 | deg | tt sample 31 | 62.367 | 64.474 | met |
| Slew rate rising, 40 mismatch samples | at least 40 | 56.364 | V/us | tt sample 36 | 56.364 | 62.522 | met |
| Slew rate falling, 40 mismatch samples | at least 40 | 42.089 | V/us | tt sample 30 | 42.089 | 47.71 | met |
| Supply current, 40 mismatch samples | at most 600 | 555.42 | uA | tt sample 22 | 497.57 | 555.42 | met |
| Input offset sigma, 40 mismatch samples at each corner | at most 3 | 1.257 | mV | sf, sigma of 40 samples | 1.2225 | 1.257 | met |
| DC gain, stretch | at least 60 | 57.284 | dB | ff | 57.284 | 57.633 | missed (stretch) |
| Input-referred noise density at 1 MHz, stretch | at most 10 | 10.229 | nV/rtHz | ss | 9.7399 | 10.229 | missed (stretch) |
| Layout bounding box, stretch | at most 2000 | 6666.8 | um2 | the bounding box of fc_ota | 6666.8 | 6666.8 | missed (stretch) |
| DC gain at the supply and temperature extremes | at least 54 | 41.522 | dB | ss_hot | 41.522 | 62.148 | missed (stretch) |
| Gain-bandwidth product at the supply and temperature extremes | at least 100 | 85.401 | MHz | ss_hot | 85.401 | 156.65 | missed (stretch) |
| Phase margin at the supply and temperature extremes | at least 60 | 61.782 | deg | ff_cold | 61.782 | 64.452 | met (stretch) |
| Slew rate rising at the supply and temperature extremes | at least 40 | 50.859 | V/us | ss_hot | 50.859 | 63.443 | met (stretch) |
| Slew rate falling at the supply and temperature extremes | at least 40 | 40.966 | V/us | ss_hot | 40.966 | 45.902 | met (stretch) |
| Supply current at the supply and temperature extremes | at most 600 | 560.02 | uA | ff_cold | 499.95 | 560.02 | met (stretch) |
| DC gain with the output at 0.45 V and 0.75 V | at least 54 | 47.749 | dB | ff vout=0.75 | 47.749 | 61.28 | missed |
| Settling time to 0.1 % of the follower's rising 0.3 V step, stretch | at most 25 | 10.888 | ns | fs | 7.0837 | 10.888 | met (stretch) |
| Settling time to 0.1 % of the follower's falling 0.3 V step, stretch | at most 25 | 11.836 | ns | ss | 10.591 | 11.836 | met (stretch) |
| DC gain of the booster on MNC1 | at least 20 | 114.69 |  | ss | 114.69 | 140.45 | met |
| DC gain of the booster on MNC2 | at least 20 | 115.76 |  | ss | 115.76 | 138.31 | met |
