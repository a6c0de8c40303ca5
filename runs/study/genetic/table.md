| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC gain | at least 54 | 61.278 | dB | sf | 61.278 | 61.375 | met |
| Gain-bandwidth product | at least 100 | 114.77 | MHz | ss | 114.77 | 122.51 | met |
| Phase margin | at least 60 | 62.42 | deg | ff | 62.42 | 63.635 | met |
| Slew rate, rising output | at least 40 | 60.588 | V/us | ss | 60.588 | 63.647 | met |
| Slew rate, falling output | at least 40 | 50.198 | V/us | ss | 50.198 | 53.834 | met |
| Supply current, reference current included | at most 600 | 575.97 | uA | ff | 542.72 | 575.97 | met |
| DC gain, 40 mismatch samples | at least 54 | 60.969 | dB | tt sample 21 | 60.969 | 61.73 | met |
| Gain-bandwidth product, 40 mismatch samples | at least 100 | 116.18 | MHz | tt sample 20 | 116.18 | 119.89 | met |
| Phase margin, 40 mismatch samples | at least 60 | 62.812 | deg | tt sample 1 | 62.812 | 63.654 | met |
| Slew rate rising, 40 mismatch samples | at least 40 | 60.749 | V/us | tt sample 12 | 60.749 | 64.263 | met |
| Slew rate falling, 40 mismatch samples | at least 40 | 49.147 | V/us | tt sample 31 | 49.147 | 54.14 | met |
| Supply current, 40 mismatch samples | at most 600 | 579.01 | uA | tt sample 21 | 538.03 | 579.01 | met |
| Input offset sigma, 40 mismatch samples at each corner | at most 3 | 1.1233 | mV | sf, sigma of 40 samples | 1.1033 | 1.1233 | met |
| DC gain, stretch | at least 60 | 61.278 | dB | sf | 61.278 | 61.375 | met (stretch) |
| Input-referred noise density at 1 MHz, stretch | at most 10 | 10.725 | nV/rtHz | ss | 10.297 | 10.725 | missed (stretch) |
| Layout bounding box, stretch | at most 2000 | 7118.2 | um2 | the bounding box of fc_ota | 7118.2 | 7118.2 | missed (stretch) |
| DC gain at the supply and temperature extremes | at least 54 | 51.224 | dB | ss_hot | 51.224 | 64.472 | missed (stretch) |
| Gain-bandwidth product at the supply and temperature extremes | at least 100 | 85.989 | MHz | ss_hot | 85.989 | 153.29 | missed (stretch) |
| Phase margin at the supply and temperature extremes | at least 60 | 61.584 | deg | ff_cold | 61.584 | 63.869 | met (stretch) |
| Slew rate rising at the supply and temperature extremes | at least 40 | 54.559 | V/us | ss_hot | 54.559 | 66.106 | met (stretch) |
| Slew rate falling at the supply and temperature extremes | at least 40 | 47.809 | V/us | ss_hot | 47.809 | 53.368 | met (stretch) |
| Supply current at the supply and temperature extremes | at most 600 | 587.18 | uA | ff_cold | 542.26 | 587.18 | met (stretch) |
| DC gain with the output at 0.45 V and 0.75 V | at least 54 | 56.286 | dB | ff vout=0.75 | 56.286 | 63.968 | met |
| Settling time to 0.1 % of the follower's rising 0.3 V step, stretch | at most 25 | 10.781 | ns | ff | 10.396 | 10.781 | met (stretch) |
| Settling time to 0.1 % of the follower's falling 0.3 V step, stretch | at most 25 | 10.121 | ns | ss | 9.158 | 10.121 | met (stretch) |
| DC gain of the booster on MNC1 | at least 20 | 121.86 |  | ss | 121.86 | 167.78 | met |
| DC gain of the booster on MNC2 | at least 20 | 123.85 |  | ss | 123.85 | 163.69 | met |
