| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC gain | at least 54 | 62.904 | dB | ff | 62.904 | 63.067 | met |
| Gain-bandwidth product | at least 100 | 114.26 | MHz | ss | 114.26 | 121.32 | met |
| Phase margin | at least 60 | 59.396 | deg | ff | 59.396 | 60.607 | missed |
| Slew rate, rising output | at least 40 | 55.752 | V/us | ss | 55.752 | 58.217 | met |
| Slew rate, falling output | at least 40 | 46.682 | V/us | ss | 46.682 | 49.809 | met |
| Supply current, reference current included | at most 600 | 462.33 | uA | ff | 435.94 | 462.33 | met |
| DC gain, 40 mismatch samples | at least 54 | 62.708 | dB | tt sample 29 | 62.708 | 63.34 | met |
| Gain-bandwidth product, 40 mismatch samples | at least 100 | 115.75 | MHz | tt sample 34 | 115.75 | 119.83 | met |
| Phase margin, 40 mismatch samples | at least 60 | 59.444 | deg | tt sample 37 | 59.444 | 60.569 | missed |
| Slew rate rising, 40 mismatch samples | at least 40 | 55.859 | V/us | tt sample 1 | 55.859 | 59.053 | met |
| Slew rate falling, 40 mismatch samples | at least 40 | 46.29 | V/us | tt sample 33 | 46.29 | 50.038 | met |
| Supply current, 40 mismatch samples | at most 600 | 462.24 | uA | tt sample 35 | 434.68 | 462.24 | met |
| Input offset sigma, 40 mismatch samples at each corner | at most 3 | 1.0311 | mV | sf, sigma of 40 samples | 1.0108 | 1.0311 | met |
| DC gain, stretch | at least 60 | 62.904 | dB | ff | 62.904 | 63.067 | met (stretch) |
| Input-referred noise density at 1 MHz, stretch | at most 10 | 9.3429 | nV/rtHz | ss | 8.9993 | 9.3429 | met (stretch) |
| Layout bounding box, stretch | at most 2000 | 6721.2 | um2 | the bounding box of fc_ota | 6721.2 | 6721.2 | missed (stretch) |
| DC gain at the supply and temperature extremes | at least 54 | 54.318 | dB | ss_hot | 54.318 | 66.333 | met (stretch) |
| Gain-bandwidth product at the supply and temperature extremes | at least 100 | 85.756 | MHz | ss_hot | 85.756 | 152.71 | missed (stretch) |
| Phase margin at the supply and temperature extremes | at least 60 | 58.123 | deg | ff_cold | 58.123 | 61.072 | missed (stretch) |
| Slew rate rising at the supply and temperature extremes | at least 40 | 49.773 | V/us | ss_hot | 49.773 | 60.753 | met (stretch) |
| Slew rate falling at the supply and temperature extremes | at least 40 | 44.874 | V/us | ss_hot | 44.874 | 49.371 | met (stretch) |
| Supply current at the supply and temperature extremes | at most 600 | 471 | uA | ff_cold | 435.83 | 471 | met (stretch) |
| DC gain with the output at 0.45 V and 0.75 V | at least 54 | 57.858 | dB | ff vout=0.75 | 57.858 | 65.917 | met |
| Settling time to 0.1 % of the follower's rising 0.3 V step, stretch | at most 25 | 10.287 | ns | ss | 9.2871 | 10.287 | met (stretch) |
| Settling time to 0.1 % of the follower's falling 0.3 V step, stretch | at most 25 | 10.132 | ns | ss | 9.42 | 10.132 | met (stretch) |
| DC gain of the booster on MNC1 | at least 20 | 146.65 |  | ss | 146.65 | 179.74 | met |
| DC gain of the booster on MNC2 | at least 20 | 147.2 |  | ss | 147.2 | 171.96 | met |
| DC gain of the booster on MNC1 at 1.08 V and 125 C | at least 20 | 39.644 |  | ff temp=125 vdd=1.08 | 39.644 | 69.85 | met |
| DC gain of the booster on MNC2 at 1.08 V and 125 C | at least 20 | 74.351 |  | sf temp=125 vdd=1.08 | 74.351 | 102.44 | met |
