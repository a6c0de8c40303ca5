| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC gain | at least 54 | 61.301 | dB | ff | 61.301 | 61.418 | met |
| Gain-bandwidth product | at least 100 | 112.66 | MHz | ss | 112.66 | 119.76 | met |
| Phase margin | at least 60 | 61.557 | deg | ff | 61.557 | 62.835 | met |
| Slew rate, rising output | at least 40 | 59.747 | V/us | ss | 59.747 | 62.39 | met |
| Slew rate, falling output | at least 40 | 49.285 | V/us | ss | 49.285 | 52.726 | met |
| Supply current, reference current included | at most 600 | 575.96 | uA | ff | 542.71 | 575.96 | met |
| DC gain, 40 mismatch samples | at least 54 | 60.843 | dB | tt sample 17 | 60.843 | 61.647 | met |
| Gain-bandwidth product, 40 mismatch samples | at least 100 | 114.18 | MHz | tt sample 22 | 114.18 | 118.19 | met |
| Phase margin, 40 mismatch samples | at least 60 | 61.805 | deg | tt sample 19 | 61.805 | 62.944 | met |
| Slew rate rising, 40 mismatch samples | at least 40 | 59.267 | V/us | tt sample 11 | 59.267 | 62.441 | met |
| Slew rate falling, 40 mismatch samples | at least 40 | 48.491 | V/us | tt sample 22 | 48.491 | 53.568 | met |
| Supply current, 40 mismatch samples | at most 600 | 576.12 | uA | tt sample 6 | 546.51 | 576.12 | met |
| Input offset sigma, 40 mismatch samples at each corner | at most 3 | 1.2824 | mV | sf, sigma of 40 samples | 1.2503 | 1.2824 | met |
| DC gain, stretch | at least 60 | 61.301 | dB | ff | 61.301 | 61.418 | met (stretch) |
| Input-referred noise density at 1 MHz, stretch | at most 10 | 10.728 | nV/rtHz | ss | 10.3 | 10.728 | missed (stretch) |
| Layout bounding box, stretch | at most 2000 | 7321.8 | um2 | the bounding box of fc_ota | 7321.8 | 7321.8 | missed (stretch) |
| DC gain at the supply and temperature extremes | at least 54 | 53.121 | dB | ss_hot | 53.121 | 64.472 | missed (stretch) |
| Gain-bandwidth product at the supply and temperature extremes | at least 100 | 84.469 | MHz | ss_hot | 84.469 | 150.14 | missed (stretch) |
| Phase margin at the supply and temperature extremes | at least 60 | 60.282 | deg | ff_cold | 60.282 | 63.512 | met (stretch) |
| Slew rate rising at the supply and temperature extremes | at least 40 | 53.096 | V/us | ss_hot | 53.096 | 65.393 | met (stretch) |
| Slew rate falling at the supply and temperature extremes | at least 40 | 46.97 | V/us | ss_hot | 46.97 | 52.615 | met (stretch) |
| Supply current at the supply and temperature extremes | at most 600 | 587.16 | uA | ff_cold | 542.29 | 587.16 | met (stretch) |
| DC gain with the output at 0.45 V and 0.75 V | at least 54 | 56.29 | dB | ff vout=0.75 | 56.29 | 64.238 | met |
| Settling time to 0.1 % of the follower's rising 0.3 V step, stretch | at most 25 | 12.715 | ns | ff | 8.7323 | 12.715 | met (stretch) |
| Settling time to 0.1 % of the follower's falling 0.3 V step, stretch | at most 25 | 10.091 | ns | ss | 9.414 | 10.091 | met (stretch) |
| DC gain of the booster on MNC1 | at least 20 | 149.53 |  | ss | 149.53 | 186.87 | met |
| DC gain of the booster on MNC2 | at least 20 | 149.67 |  | ss | 149.67 | 174.41 | met |
| DC gain of the booster on MNC1 at 1.08 V and 125 C | at least 20 | 55.836 |  | ff temp=125 vdd=1.08 | 55.836 | 72.185 | met |
| DC gain of the booster on MNC2 at 1.08 V and 125 C | at least 20 | 75.414 |  | sf temp=125 vdd=1.08 | 75.414 | 103.54 | met |
