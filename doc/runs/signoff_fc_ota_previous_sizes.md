Specification table of `signoff run signoff/fc_ota.toml` on the layout generator of commit 895f8f6 with the sizes of 8394ec0 (runs/ga/fc_ota_fifth_attempt.json), copied from build/signoff/fc_ota/spec/table.md. DRC, LVS and extraction passed, and both layout faults were caught. The two decoder faults ended in an error, because the design file was changed in the same checkout while the run went on, so that stage of this run stands for nothing.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC gain | at least 54 | 57.284 | dB | ff | 57.284 | 57.633 | met |
| Gain-bandwidth product | at least 100 | 116.05 | MHz | ss | 116.05 | 125.54 | met |
| Phase margin | at least 60 | 63.464 | deg | ff | 63.464 | 65.275 | met |
| Slew rate, rising output | at least 40 | 56.366 | V/us | ss | 56.366 | 60.285 | met |
| Slew rate, falling output | at least 40 | 44.291 | V/us | ss | 44.291 | 48.44 | met |
| Supply current, reference current included | at most 600 | 545.06 | uA | ff | 503.19 | 545.06 | met |
| DC gain, 40 mismatch samples | at least 54 | 56.641 | dB | tt sample 17 | 56.641 | 58.218 | met |
| Gain-bandwidth product, 40 mismatch samples | at least 100 | 114.35 | MHz | tt sample 15 | 114.35 | 126.53 | met |
| Phase margin, 40 mismatch samples | at least 60 | 63.774 | deg | tt sample 20 | 63.774 | 65.334 | met |
| Slew rate rising, 40 mismatch samples | at least 40 | 53.842 | V/us | tt sample 15 | 53.842 | 62.62 | met |
| Slew rate falling, 40 mismatch samples | at least 40 | 43.126 | V/us | tt sample 9 | 43.126 | 49.837 | met |
| Supply current, 40 mismatch samples | at most 600 | 561.28 | uA | tt sample 17 | 480.73 | 561.28 | met |
| Input offset sigma, 40 mismatch samples at each corner | at most 3 | 1.2282 | mV | sf, sigma of 40 samples | 1.1913 | 1.2282 | met |
| DC gain, stretch | at least 60 | 57.284 | dB | ff | 57.284 | 57.633 | missed (stretch) |
| Input-referred noise density at 1 MHz, stretch | at most 10 | 10.229 | nV/rtHz | ss | 9.7399 | 10.229 | missed (stretch) |
| Layout bounding box, stretch | at most 2000 | 4143.1 | um2 | the bounding box of fc_ota | 4143.1 | 4143.1 | missed (stretch) |
| DC gain at the supply and temperature extremes | at least 54 | 41.522 | dB | ss_hot | 41.522 | 62.148 | missed (stretch) |
| Gain-bandwidth product at the supply and temperature extremes | at least 100 | 85.748 | MHz | ss_hot | 85.748 | 156.77 | missed (stretch) |
| Phase margin at the supply and temperature extremes | at least 60 | 63.088 | deg | ff_cold | 63.088 | 65.604 | met (stretch) |
| Slew rate rising at the supply and temperature extremes | at least 40 | 50.138 | V/us | ss_hot | 50.138 | 62.262 | met (stretch) |
| Slew rate falling at the supply and temperature extremes | at least 40 | 42.285 | V/us | ss_hot | 42.285 | 47.664 | met (stretch) |
| Supply current at the supply and temperature extremes | at most 600 | 560.02 | uA | ff_cold | 499.95 | 560.02 | met (stretch) |
| DC gain with the output at 0.45 V and 0.75 V | at least 54 | 47.749 | dB | ff vout=0.75 | 47.749 | 61.28 | missed |
| Settling time to 0.1 % of the follower's rising 0.3 V step, stretch | at most 25 | 8.7008 | ns | sf | 8.4306 | 8.7008 | met (stretch) |
| Settling time to 0.1 % of the follower's falling 0.3 V step, stretch | at most 25 | 11.705 | ns | ss | 10.648 | 11.705 | met (stretch) |
| DC gain of the booster on MNC1 | at least 20 | 114.69 |  | ss | 114.69 | 140.45 | met |
| DC gain of the booster on MNC2 | at least 20 | 115.76 |  | ss | 115.76 | 138.31 | met |

Capacitance of each net of the same run's extracted netlist, every capacitor that touches it, in fF, as `siktafold.parasitics.read_extracted` sums it:

| Net | fF |
|---|---|
| vss | 133.9 |
| vdd | 121.4 |
| vbp | 82.3 |
| tail | 51.2 |
| inp | 50.3 |
| fold2 | 50.1 |
| fold1 | 49.9 |
| inn | 48.9 |
| vbpc | 26.3 |
| mir | 25.3 |
| ibias | 22.2 |
| vbnc | 20.3 |
| vref | 19.4 |
| low2 | 18.5 |
| low1 | 16.9 |
| out | 14.0 |
| gr1 | 13.0 |
| gd2 | 13.0 |
| g2 | 11.9 |
| g1 | 11.9 |
| gs2 | 9.9 |
| gs1 | 9.9 |
| gr2 | 9.1 |
| gd1 | 7.6 |
| gt1 | 7.4 |
| gt2 | 7.3 |
