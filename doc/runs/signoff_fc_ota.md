Sign-off table of fc_ota, written by `signoff run signoff/fc_ota.toml` into build/signoff/fc_ota/spec/table.md and copied here; the sizes are the decoded best of runs/ga/fc_ota.json.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC gain | at least 54 | 54.109 | dB | ff | 54.109 | 54.679 | met |
| Gain-bandwidth product | at least 100 | 112.02 | MHz | ss | 112.02 | 119.84 | met |
| Phase margin | at least 60 | 57.379 | deg | ff | 57.379 | 59.376 | missed |
| Slew rate, rising output | at least 40 | 48.299 | V/us | ss | 48.299 | 52.746 | met |
| Slew rate, falling output | at least 40 | 41.736 | V/us | ss | 41.736 | 45.661 | met |
| Supply current, reference current included | at most 600 | 438.4 | uA | ff | 403.91 | 438.4 | met |
| DC gain, 40 mismatch samples | at least 54 | 53.825 | dB | tt sample 5 | 53.825 | 55.023 | missed |
| Gain-bandwidth product, 40 mismatch samples | at least 100 | 111.63 | MHz | tt sample 31 | 111.63 | 119.51 | met |
| Phase margin, 40 mismatch samples | at least 60 | 57.671 | deg | tt sample 12 | 57.671 | 59.4 | missed |
| Slew rate rising, 40 mismatch samples | at least 40 | 48.373 | V/us | tt sample 31 | 48.373 | 52.595 | met |
| Slew rate falling, 40 mismatch samples | at least 40 | 41.608 | V/us | tt sample 39 | 41.608 | 45.544 | met |
| Supply current, 40 mismatch samples | at most 600 | 445.43 | uA | tt sample 8 | 391.6 | 445.43 | met |
| Input offset sigma, 40 mismatch samples at each corner | at most 3 | 1.2329 | mV | sf, sigma of 40 samples | 1.1963 | 1.2329 | met |
| DC gain, stretch | at least 60 | 54.109 | dB | ff | 54.109 | 54.679 | missed (stretch) |
| Input-referred noise density at 1 MHz, stretch | at most 10 | 9.065 | nV/rtHz | ss | 8.6131 | 9.065 | met (stretch) |
| Layout bounding box, stretch | at most 2000 | 6086.8 | um2 | the bounding box of fc_ota | 6086.8 | 6086.8 | missed (stretch) |
| DC gain at the supply and temperature extremes | at least 54 | 38.478 | dB | ss_hot | 38.478 | 57.652 | missed (stretch) |
| Gain-bandwidth product at the supply and temperature extremes | at least 100 | 69.97 | MHz | ss_hot | 69.97 | 152.11 | missed (stretch) |
| Phase margin at the supply and temperature extremes | at least 60 | 57.289 | deg | ff_cold | 57.289 | 63.474 | missed (stretch) |
| Slew rate rising at the supply and temperature extremes | at least 40 | 34.43 | V/us | ss_hot | 34.43 | 59.646 | missed (stretch) |
| Slew rate falling at the supply and temperature extremes | at least 40 | 37.067 | V/us | ss_hot | 37.067 | 44.917 | missed (stretch) |
| Supply current at the supply and temperature extremes | at most 600 | 453.13 | uA | ff_cold | 398.58 | 453.13 | met (stretch) |
| DC gain with the output at 0.45 V and 0.75 V | at least 54 | 42.292 | dB | ss vout=0.45 | 42.292 | 48.258 | missed |
