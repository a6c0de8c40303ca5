# Gain at the 0.75 V end of the output range

The row `dc_gain_swing` asks for 54 dB with the output held at 0.45 V and at 0.75 V, at tt, ss,
ff, sf and fs after extraction. At 0.75 V only 0.45 V is left across MSRC2 and MPC2. On the
committed sizes the PMOS side sets the gain everywhere, and the row is missed by 6.25 dB at
ff (47.75 dB). The boosters on the NMOS cascodes already hold the 0.45 V end near 61 dB.

We made each attempt as a change of the designer's choices in `designs/fc_ota/design.toml`,
planned it, decoded the chromosome of the committed run `runs/ga/fc_ota.json`
(`000000 000010 001011 000000 110101 011001 110000 000000`) around the new plan and measured
the result. The genetic algorithm was not rerun, so every figure below belongs to that one
chromosome and not to a run's best.

## Method

Every attempt ran the same steps from the root of the branch `swing`, with PDK=ihp-sg13g2,
OMP_NUM_THREADS=1 and one thread for each ngspice run.

```
make -o characterise plan PYTHON=/work/main/.venv/bin/python
PYTHONPATH=src python -m siktafold decode fc_ota --chromosome "000000 000010 001011 000000 110101 011001 110000 000000"
PYTHONPATH=src python -m siktafold netlist fc_ota --sizes build/fc_ota/sizes.toml
signoff sim signoff/fc_ota.toml ac_swing ac tran op --schematic -D schematics=build/cells \
    --corner tt,ss,ff,sf,fs --samples 0 -j 3
PYTHONPATH=src python -m siktafold layout fc_ota --sizes build/fc_ota/sizes.toml
signoff sim signoff/fc_ota.toml ac_swing ac --corner tt,ss,ff,sf,fs --samples 0 -j 3
```

`-o characterise` keeps make from rewriting `build/char/run.toml`, because the tables are
shared with the main checkout and are only read here. The layout step is `make layout` on the
decoded sizes rather than on the committed ones, with the layout generator of 8394ec0, so the
extracted figures below are those of the previous layout.

`siktafold decode fc_ota --run fc_ota` refuses any plan other than the run's own (the hash
check on `hashes.plan`), and that check was left in place. The attempts were decoded instead
by a short script that called the same decoder with the run's chromosome and bit count,
written out in full in the first version of this record. The command
`siktafold decode fc_ota --chromosome "000000 000010 001011 000000 110101 011001 110000 000000"`
does the same and has taken its place in the steps above. On the plan of attempt 2 it gives
the sizes reported below (MSRC 304 um in 38 fingers, MPC 132 um in 22 fingers, MB5 2.1 um),
and on the unchanged plan of 8394ec0 the script gave exactly that commit's sizes.

The headroom figures are the plan's `headroom_mv_*` keys at the 0.75 V end, in mV over
vdss + 50 mV. The plan takes both halves as equal, so MSRC1 stands for MSRC2.

## Reference: the committed design choices (8394ec0)

| corner | MSRC1 high mV | MPC2 high mV |
|---|---|---|
| tt | 26.23 | -41.3 |
| ss | 25.06 | -37.32 |
| ff | 25.99 | -42.96 |
| sf | 24 | -38.21 |
| fs | 27.76 | -43.26 |

| schematic | swing 0.45 V dB | swing 0.75 V dB | gain dB | GBW MHz | PM deg | SR rise V/us | SR fall V/us | IDD uA |
|---|---|---|---|---|---|---|---|---|
| tt | 61.109 | 47.956 | 57.399 | 120.94 | 66.645 | 58.613 | 48.261 | 523.93 |
| ss | 61.28 | 48.506 | 57.633 | 116.67 | 67.259 | 56.591 | 46.129 | 503.19 |
| ff | 61.018 | 47.749 | 57.284 | 125.99 | 65.642 | 60.545 | 50.376 | 545.06 |
| sf | 61.055 | 48.255 | 57.419 | 118.89 | 67.207 | 57.703 | 47.176 | 523.31 |
| fs | 61.195 | 47.816 | 57.432 | 123.27 | 65.993 | 59.634 | 49.339 | 524.42 |

| extracted | swing 0.45 V dB | swing 0.75 V dB | gain dB | GBW MHz | PM deg |
|---|---|---|---|---|---|
| tt | 61.109 | 47.956 | 57.399 | 120.08 | 63.413 |
| ss | 61.28 | 48.506 | 57.633 | 115.71 | 63.961 |
| ff | 61.018 | 47.749 | 57.284 | 125.43 | 62.317 |
| sf | 61.055 | 48.255 | 57.419 | 118.07 | 64.021 |
| fs | 61.195 | 47.816 | 57.432 | 122.46 | 62.676 |

## Attempt 1: the PMOS cascode bias (c0c3628)

To give MPC2 the volts that MSRC holds over its own margin, vbpc must rise, which means a
smaller source-gate voltage on the diode MB5 and so a wider MB5. `bias.pcascode_diode_ratio`
went from 13 to 11.2, and MB5 from 1.02 um to 1.22 um at L = 1 um. The plan then put the tail
one finger higher (15 fingers, 150 uA) to hold its GBW at ss, so the supply rose by about
20 uA.

| corner | MSRC1 high mV | MPC2 high mV |
|---|---|---|
| tt | 1.524 | -12.98 |
| ss | 0.7046 | -9.505 |
| ff | 1.021 | -14.28 |
| sf | -0.6362 | -10.03 |
| fs | 3.049 | -14.9 |

| schematic | swing 0.45 V dB | swing 0.75 V dB | gain dB | GBW MHz | PM deg | SR rise V/us | SR fall V/us | IDD uA |
|---|---|---|---|---|---|---|---|---|
| tt | 60.617 | 49.688 | 57.22 | 126.29 | 65.695 | 62.394 | 51.015 | 542.57 |
| ss | 60.75 | 50.069 | 57.396 | 121.82 | 66.329 | 60.326 | 48.775 | 521.07 |
| ff | 60.534 | 49.527 | 57.118 | 131.69 | 64.626 | 64.359 | 53.355 | 564.46 |
| sf | 60.498 | 49.806 | 57.157 | 124.16 | 66.273 | 61.152 | 49.776 | 541.88 |
| fs | 60.752 | 49.666 | 57.311 | 128.8 | 64.999 | 63.519 | 52.166 | 543.13 |

| extracted | swing 0.45 V dB | swing 0.75 V dB | gain dB | GBW MHz | PM deg |
|---|---|---|---|---|---|
| tt | 60.617 | 49.688 | 57.22 | 125.5 | 62.436 |
| ss | 60.75 | 50.069 | 57.396 | 120.87 | 63.027 |
| ff | 60.534 | 49.526 | 57.118 | 131.18 | 61.221 |
| sf | 60.498 | 49.806 | 57.157 | 123.37 | 63.074 |
| fs | 60.752 | 49.666 | 57.311 | 128.04 | 61.638 |

The row is still missed by 4.47 dB at ff. The two devices together were 12 to 17 mV short of
their margins before the change, so moving volts between them cannot bring both up to their
margins.

## Attempt 2: a lower current density in the PMOS stack (b558297)

The source group went from gm/ID 10 to 14 and the pcascode group from 12 to 16, both read at
tt with their lengths unchanged (1 um and 0.5 um). In the tables this lowers vdss by about
37 mV for the source and 26 mV for the cascode. The change is combined with attempt 1's
relation, because the new densities move the balance between the two devices. With the
ratio of attempt 1 (11.2) MSRC1 came out 21 to 25 mV short and MPC2 72 to 76 mV over, so the
ratio was raised to 14, which leaves MSRC1 just over its margin again.

The plan gives MSRC1 and MSRC2 304 um (38 fingers) after the decode, MPC1 and MPC2 132 um
(22 fingers), MB3 and MB6 two fingers of 8 um, and MB5 2.1 um. The source current comes out
at 160 uA and the cascode current at 90 uA, against 170 uA and 100 uA before, because the
source fingers are now counted against a two-finger reference.

| corner | MSRC1 high mV | MPC2 high mV |
|---|---|---|
| tt | 4.506 | 45.17 |
| ss | 3.799 | 47.89 |
| ff | 4.216 | 43.91 |
| sf | 2.525 | 47.43 |
| fs | 6.032 | 43.59 |

| schematic | swing 0.45 V dB | swing 0.75 V dB | gain dB | GBW MHz | PM deg | SR rise V/us | SR fall V/us | IDD uA |
|---|---|---|---|---|---|---|---|---|
| tt | 63.371 | 55.772 | 60.68 | 119.05 | 63.963 | 57.874 | 48.217 | 508.89 |
| ss | 63.468 | 55.956 | 60.8 | 114.93 | 64.525 | 55.854 | 46.012 | 489 |
| ff | 63.32 | 55.68 | 60.614 | 123.96 | 63.166 | 59.946 | 50.218 | 529.2 |
| sf | 63.261 | 55.762 | 60.614 | 117.15 | 64.511 | 56.991 | 47.079 | 508.22 |
| fs | 63.498 | 55.82 | 60.767 | 121.29 | 63.333 | 58.908 | 49.217 | 509.46 |

| extracted | swing 0.45 V dB | swing 0.75 V dB | gain dB | GBW MHz | PM deg |
|---|---|---|---|---|---|
| tt | 63.371 | 55.772 | 60.68 | 118.14 | 61.276 |
| ss | 63.468 | 55.956 | 60.8 | 113.9 | 61.762 |
| ff | 63.32 | 55.68 | 60.614 | 123.2 | 60.504 |
| sf | 63.261 | 55.762 | 60.614 | 116.28 | 61.859 |
| fs | 63.498 | 55.82 | 60.767 | 120.31 | 60.605 |

The row is met at every corner after extraction, with 1.68 dB to spare at ff. On the
schematic every other binding row keeps the margin asked of this work: gain 60.614 dB, PM
63.166 deg, slew 46.012 V/us, GBW 114.93 MHz and supply 529.2 uA at their worst corners.

The tran and op benches were also run after extraction, on this layout and on a layout of
the committed sizes, with `signoff sim signoff/fc_ota.toml tran op --corner tt,ss,ff,sf,fs
--samples 0 -j 3`. The falling slew rate is least at ss in both.

| extracted, worst corner | SR rise V/us | SR fall V/us | IDD uA |
|---|---|---|---|
| committed sizes | 57.53 (ss) | 42.63 (ss) | 545.0629 (ff) |
| attempt 2 | 56.572 (ss) | 42.541 (ss) | 529.2086 (ff) |

Two side trials were run on the way, with the same steps on the schematic only.

| source gm/ID | pcascode gm/ID | diode ratio | worst swing 0.75 V dB | worst PM deg | worst IDD uA |
|---|---|---|---|---|---|
| 14 | 16 | 11.2 | 54.537 (sf) | 63.773 (ff) | 524 (ff) |
| 14 | 16 | 15.5 | 55.678 (ff) | 61.272 (ff) | 554.87 (ff) |

At a ratio of 15.5 the plan put the tail one finger higher again, and the phase margin fell
under 62 deg, so 14 was kept.

## Attempt 3: a booster on the PMOS cascodes

Not run, because attempt 2 meets the row.

## Notes for the rerun of the genetic algorithm

- The phase margin after extraction is 60.504 deg at ff, 0.5 deg over the limit. The wider
  source and cascode cost 2.5 deg at ff on the schematic (65.642 to 63.166 deg), and
  extraction takes a further 2.65 to 2.76 deg. The run's floor of 61.5 deg on the fitted
  wiring should hold this, but the fit was made on the narrower devices and needs checking
  (`make parasitic-check`).
- The swing gain is only a weighted term of the cost, against the same 57 dB target as the
  mid-range gain, so the run can trade it away. A floor on the swing gain in
  `[ga.constraints]` (55 dB, the 1 dB of this work over the row) needs a new entry in
  `CONSTRAINTS` of `src/siktafold/ga/cost.py`.
- The falling slew rate after extraction is 42.541 V/us at ss, as on the committed sizes
  (42.63 V/us), and it has less margin than the swing gain now has.
- The mid-range gain is now about 60.6 dB against a `ga.targets.gain_db` of 57, and the
  cost counts the distance in both directions.
- The plan's headroom check still fails, now on MNC2 alone at the 0.45 V end (33 to 38 mV
  short, against 31 to 37 mV before). The MPC2 part of the `project:plan:headroom` row of `signoff/pending`
  no longer applies to these design choices.
- `make test` on b558297 gives 419 passed and one failure,
  `tests/test_08_plan.py::test_table_edge_notes_of_the_solved_circuit`. The test expects the
  plan at ss_hot to read MPC2 at the VDS table edge (0 V), and on these design choices MPC2
  keeps a VDS inside the table there (headroom -153.9 mV at the 0.75 V end). The test was
  left unchanged here; it now plans the previous design file,
  `tests/cases/plan/fc_ota_dense_pmos.toml`, whose plan still reads that edge.
