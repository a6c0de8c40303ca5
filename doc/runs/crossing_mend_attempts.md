# Booster rails at the hot low-supply crossings

In fc_ota, each NMOS cascode (MNC1 on `mir`, MNC2 on `out`) has a gain booster that holds its
source (low1, low2) at `vref`. The replica MB7/MB8 makes vref, and the mirror MNM1/MNM2 sits
under the cascodes with its drain at vref. The crossings run (`siktafold crossings fc_ota`) on
the extracted layout of the committed design found booster 1 at its top rail at 1.08 V and 125 C
at ff, sf and fs (MGL1 out of saturation by 93 mV to 131 mV), and booster 2 there too at sf and
fs (MGL2 at -56 mV and -2 mV). A booster at its rail no longer holds its cascode, so we count
the block as not working there.

We analysed the rails on the schematic, then made fifteen attempts, each a copy of
`cells/fc_ota.spice` with a few finger widths or lengths changed by a script. Two of them were
also drawn, extracted and simulated after extraction. Attempt 8 mends every booster rail at the
hot crossings and keeps every binding row at 1.2 V with margin. It is proposed below for the
design.

## Why the boosters rail

Operating points of the committed schematic, unity-gain follower at the common mode
(`crossing_mend_probe.py`). Room is |VDS| - VDSS in mV.

| Node, V | tt 1.2 V 27 C | ff 1.2 V 27 C | ff 1.08 V 125 C | sf 1.08 V 125 C | fs 1.08 V 125 C |
|---|---|---|---|---|---|
| g1 | 0.789 | 0.748 | 0.947 | 0.913 | 0.914 |
| g2 | 0.779 | 0.730 | 0.803 | 0.878 | 0.819 |
| low1 | 0.289 | 0.289 | 0.363 | 0.373 | 0.366 |
| low2 | 0.289 | 0.289 | 0.379 | 0.378 | 0.375 |
| mir | 0.471 | 0.429 | 0.417 | 0.484 | 0.434 |
| vref | 0.290 | 0.289 | 0.382 | 0.384 | 0.379 |
| out | 0.600 | 0.600 | 0.599 | 0.600 | 0.599 |
| mir - vref | 0.181 | 0.139 | 0.035 | 0.100 | 0.055 |

| Device: \|VGS\| V / VDSS V / room mV | tt 1.2 V 27 C | ff 1.2 V 27 C | ff 1.08 V 125 C | sf 1.08 V 125 C | fs 1.08 V 125 C |
|---|---|---|---|---|---|
| MNC1 | 0.500 / 0.183 / -1 | 0.458 / 0.187 / -48 | 0.583 / 0.322 / -269 | 0.539 / 0.247 / -137 | 0.548 / 0.284 / -216 |
| MNC2 | 0.490 / 0.177 / +134 | 0.441 / 0.178 / +133 | 0.424 / 0.227 / -7 | 0.501 / 0.226 / -4 | 0.445 / 0.225 / +0 |
| MGL1 | 0.555 / 0.205 / +206 | 0.500 / 0.203 / +250 | 0.502 / 0.265 / -131 | 0.521 / 0.261 / -93 | 0.582 / 0.268 / -101 |
| MGL2 | 0.555 / 0.205 / +216 | 0.500 / 0.202 / +267 | 0.486 / 0.255 / +22 | 0.516 / 0.258 / -56 | 0.572 / 0.262 / -2 |
| MNM1 | 0.471 / 0.222 / +66 | 0.429 / 0.222 / +67 | 0.417 / 0.284 / +79 | 0.484 / 0.286 / +87 | 0.434 / 0.282 / +84 |
| MNM2 | 0.471 / 0.222 / +66 | 0.429 / 0.222 / +67 | 0.417 / 0.284 / +95 | 0.484 / 0.286 / +92 | 0.434 / 0.282 / +93 |

Two temperature effects act together:

- vref rises by about 90 mV from 27 C to 125 C (0.289 V to 0.379 V to 0.384 V), because MB8 runs
  below saturation and its channel resistance rises with temperature.
- mir is the gate of the mirror, so it is VGS of MNM at its current. It falls with the
  threshold, from 0.471 V at tt to 0.417 V at ff and 125 C.

MNC1's VDS is mir - vref. It falls from 181 mV at tt to 35 mV, 100 mV and 55 mV at the hot
crossings. MNC1 is then deep in triode, and to carry its 160 uA at that VDS it needs a gate
voltage the booster can't give. The table below is from `crossing_mend_demand.py`. For each
cascode, it takes the cascode alone with its source at vref and its drain where the op run put
it, and finds the gate voltage for the op run's current. The booster can deliver at most vdd
less VDSS of its load MGL.

| Crossing | Cascode | VDS V | VGS needed V | Gate needed V | Booster ceiling V | Room mV |
|---|---|---|---|---|---|---|
| tt 1.2 V 27 C | MNC1 | 0.181 | 0.501 | 0.790 | 0.995 | +205 |
| tt 1.2 V 27 C | MNC2 | 0.310 | 0.490 | 0.780 | 0.995 | +215 |
| ff 1.08 V 125 C | MNC1 | 0.035 | 0.727 | 1.108 | 0.815 | -293 |
| ff 1.08 V 125 C | MNC2 | 0.218 | 0.425 | 0.806 | 0.825 | +18 |
| sf 1.08 V 125 C | MNC1 | 0.100 | 0.552 | 0.936 | 0.819 | -116 |
| sf 1.08 V 125 C | MNC2 | 0.216 | 0.503 | 0.887 | 0.822 | -65 |
| fs 1.08 V 125 C | MNC1 | 0.055 | 0.594 | 0.973 | 0.812 | -160 |
| fs 1.08 V 125 C | MNC2 | 0.221 | 0.446 | 0.824 | 0.818 | -7 |

The two boosters rail for different reasons:

- Booster 1 rails because MNC1 is in triode, so mir - vref is too small. At ff it would need
  1.108 V on g1, which is above the 1.08 V supply. Its output range is the smaller part of the
  problem. Railed, it lets low1 fall 11 mV to 18 mV under vref.
- Booster 2 rails because of its output range. MNC2 is saturated (VDS 0.22 V), but vref has
  risen by 90 mV and the load's VDSS from 0.205 V to 0.26 V. At sf, where the NMOS threshold is
  highest, g2 must reach 0.887 V against a ceiling of 0.822 V.

At fs and 125 C the crossing also found the booster cascodes on the diode side, MGD1 and MGD2,
out of saturation (-52 mV and -45 mV). The diode MGK of the slow PMOS loads takes 0.58 V, which
leaves MGD little VDS.

MNC1 itself can't be brought into saturation at the hot crossings by sizes. Even with vref
pushed right down to MNM's own VDSS, MNC1's VDS would be mir - VDSS(MNM), which is 0.133 V at
ff, 0.198 V at sf and 0.152 V at fs. Its saturation voltage there is about 0.23 V (MNC2's, which
is saturated). Mirror sizes trade the two devices' room about one for one. With MNM at 2 um
length, MNC1 comes to -85 mV at ff and 125 C, but MNM is only 3.6 mV over its VDSS at tt and 1.2
V, where it needs 50 mV. With MNM at 3 um fingers, MNC1 is at -116 mV and MNM 27 mV over its
VDSS at tt. These mirror sizes had op runs only.

The plan already leaves MNC1 out of the headroom check, because booster 1 holds low1 whether
MNC1 saturates or not. So the mend aims at a booster that can drive MNC1 in triode, by needing
less gate voltage (a wider MNC1, a lower vref) or by giving more (a wider MGL).

## Method

Each attempt ran these steps from the root of `crossing-mends`, with PDK=ihp-sg13g2,
PDK_ROOT=/opt/pdk, OMP_NUM_THREADS=1, PYTHONPATH=src and at most two ngspice runs at once.

```
python doc/runs/crossing_mend_variant.py cells/fc_ota.spice build/mend/NAME/fc_ota.spice CHANGES
python doc/runs/crossing_mend_probe.py build/mend/NAME/fc_ota.spice build/mend/NAME/probe
python doc/runs/crossing_mend_cross.py build/mend/NAME/fc_ota.spice build/mend/NAME/cross
signoff sim signoff/fc_ota.toml ac tran op ac_swing settle booster --schematic --samples 0 \
    -D schematics=build/mend/NAME -j 2
python -m siktafold.headroom build/mend/NAME/fc_ota.spice --corners tt ss ff sf fs
```

`crossing_mend_variant.py` rewrites the finger width (`fw`), finger count (`ng`) or length (`l`)
of the named instances and keeps every other line, so matched devices get one argument together.
`crossing_mend_cross.py` calls `crossings.run` on ss at 1.08 V and -40 C and on ff, sf and fs at
1.08 V and 125 C, and prints the same tables as `siktafold crossings`. `siktafold crossings
fc_ota --netlist ... --jobs 2` ran all ten crossings on the committed schematic and on attempts
7, 8 and 11. The committed schematic gives the same booster rooms as the extracted layout at
every crossing (MGL1 -131 mV, MGL2 -56 mV and so on), so the schematic is a fair place to judge
the rails.

## Attempts

| # | Change (finger width or length, um) | CHANGES |
|---|---|---|
| 0 | committed schematic | |
| 1 | booster loads 1.06 to 2 (the plan's) | `MGL1,MGK1,MGL2,MGK2:fw=2` |
| 2 | booster loads 1.06 to 4 | `MGL1,MGK1,MGL2,MGK2:fw=4` |
| 3 | NMOS cascodes 3.19 to 6 (the plan's) | `MNC1,MNC2:fw=6` |
| 4 | NMOS cascodes 3.19 to 10 (the finger bound) | `MNC1,MNC2:fw=10` |
| 5 | MB8 0.77 to 0.82, vref 11 mV lower at tt | `MB8:fw=0.82` |
| 6 | NMOS cascode length 0.35 to 0.25 | `MNC1,MNC2:l=0.25` |
| 7 | cascodes 6, loads 2, MB8 0.82 | `MNC1,MNC2:fw=6 MGL1,MGK1,MGL2,MGK2:fw=2 MB8:fw=0.82` |
| 8 | cascodes 8, loads 2 | `MNC1,MNC2:fw=8 MGL1,MGK1,MGL2,MGK2:fw=2` |
| 9 | cascodes 8, loads 3 | `MNC1,MNC2:fw=8 MGL1,MGK1,MGL2,MGK2:fw=3` |
| 10 | cascodes 6, loads 3, MB8 0.82 | `MNC1,MNC2:fw=6 MGL1,MGK1,MGL2,MGK2:fw=3 MB8:fw=0.82` |
| 11 | cascodes 7, loads 2, MB8 0.80 | `MNC1,MNC2:fw=7 MGL1,MGK1,MGL2,MGK2:fw=2 MB8:fw=0.8` |
| 12 | cascodes 7, loads 3 | `MNC1,MNC2:fw=7 MGL1,MGK1,MGL2,MGK2:fw=3` |
| 13 | cascodes 6 at length 0.25, loads 2 | `MNC1,MNC2:fw=6,l=0.25 MGL1,MGK1,MGL2,MGK2:fw=2` |
| 14 | cascodes 6, loads 4 | `MNC1,MNC2:fw=6 MGL1,MGK1,MGL2,MGK2:fw=4` |
| 15 | cascodes 7.97, loads 2 (attempt 8 on the decoder's grid) | `MNC1,MNC2:fw=7.97 MGL1,MGK1,MGL2,MGK2:fw=2` |

MB8 is limited by the mirror. At 0.82 um, MNM keeps 4.1 mV over its 50 mV at the five corners at
1.2 V. In op runs at 0.85 um it was 48.2 mV over its VDSS at tt, and at 1.0 um and 1.2 um it was
20 mV and -9 mV, so those widths fail the headroom check. In the op run at 1.2 um, where vref
drops by 72 mV at tt, both boosters were off their rails at the hot crossings (+49 mV at least).

### Booster rooms at the hot crossings

Room in mV on the schematic, from `crossing_mend_cross.py`. MGD1 and MGD2 are saturated wherever
no figure is given. At ss, 1.08 V and -40 C every booster device is saturated in every attempt,
with MGL at +113 mV or more.

| # | ff 125 C: MGL1 / MGL2 / MNC1 / MNC2 | sf 125 C: MGL1 / MGL2 / MNC1 / MNC2 | fs 125 C: MGL1 / MGL2 / MNC1 / MNC2 | MGD at fs |
|---|---|---|---|---|
| 0 | -131 / +22 / -269 / -7 | -93 / -56 / -137 / -4 | -101 / -2 / -216 / +0 | -52 / -45 |
| 1 | -105 / +61 / -281 / -8 | -58 / -17 / -143 / -6 | -70 / +40 / -226 / -1 | |
| 2 | -88 / +91 / -292 / -8 | -31 / +12 / -147 / -8 | -48 / +71 / -234 / -2 | |
| 3 | -34 / +101 / -226 / +25 | -2 / +23 / -102 / +25 | +4 / +77 / -170 / +31 | -45 / -44 |
| 4 | +58 / +157 / -185 / +42 | +62 / +81 / -82 / +42 | +82 / +133 / -140 / +47 | -44 / -44 |
| 5 | -91 / +40 / -245 / +8 | -68 / -38 / -120 / +10 | -64 / +16 / -193 / +15 | -34 / -31 |
| 6 | -110 / +20 / -237 / +9 | -90 / -61 / -115 / +13 | -85 / -5 / -187 / +16 | -50 / -45 |
| 7 | +63 / +157 / -190 / +39 | +60 / +81 / -85 / +39 | +83 / +136 / -146 / +44 | |
| 8 | +55 / +172 / -205 / +35 | +74 / +96 / -91 / +35 | +89 / +150 / -153 / +40 | |
| 9 | +71 / +191 / -207 / +34 | +93 / +115 / -91 / +34 | +109 / +170 / -154 / +39 | |
| 10 | +81 / +176 / -192 / +39 | +79 / +100 / -86 / +39 | +102 / +155 / -147 / +44 | |
| 11 | +70 / +168 / -191 / +39 | +72 / +92 / -85 / +39 | +92 / +146 / -146 / +44 | |
| 12 | +45 / +176 / -219 / +30 | +76 / +100 / -97 / +30 | +88 / +155 / -162 / +35 | |
| 13 | +20 / +132 / -202 / +34 | +29 / +52 / -91 / +35 | +48 / +109 / -153 / +39 | |
| 14 | +22 / +169 / -237 / +24 | +66 / +93 / -105 / +24 | +73 / +149 / -174 / +29 | |
| 15 | +54 / +172 / -205 / +34 | +74 / +95 / -91 / +34 | +89 / +150 / -153 / +40 | |

No single change mends both boosters within the rules. The loads alone (1, 2) lift booster 1's
ceiling at ff and 125 C by 44 mV and 77 mV, against the 293 mV it lacks. MB8 alone (5) is held
to 11 mV of vref by the mirror. A shorter cascode (6) barely helps, because its threshold rises
by about 35 mV at 0.25 um (0.339 V to 0.374 V at tt). A wider cascode (3, 4) is the strongest
lever, since MNC1's triode current scales with its width at a fixed VDS. At 10 um fingers (4) it
mends both MGL, but MGD1 and MGD2 stay out of saturation at fs. Every combination of a wider
cascode with wider loads (7 to 14) keeps every booster device saturated at the three hot
crossings. Attempts 7 to 11 keep at least 55 mV on both MGL, and so does 15.

### Binding rows at 1.2 V and 27 C, on the schematic

Least or greatest over tt, ss, ff, sf and fs (`signoff sim ... --schematic --samples 0`). The
phase margin is least at ff in every attempt, and the slew rate is the falling edge at ss.
Headroom is the least margin over the 50 mV of `siktafold.headroom` at the five corners. The
last column is the longest settling time of the three hot crossings, which no row judges.

| # | Gain dB | Gain at ends dB | GBW MHz | PM deg | Slew V/us | Supply uA | MNM mV | MSRC mV | Settling ns | Settling at 125 C ns |
|---|---|---|---|---|---|---|---|---|---|---|
| limit | 54 | 54 | 100 | 61.3 | 40 | 600 | 0 | 0 | 25 (stretch) | |
| 0 | 61.28 | 56.29 | 115.47 | 63.61 | 52.12 | 575.96 | 15.6 | 5.6 | 9.91 | 15.9 |
| 1 | 61.28 | 56.28 | 115.56 | 63.51 | 52.17 | 575.98 | 15.9 | 5.6 | 10.06 | 17.1 |
| 2 | 61.28 | 56.28 | 115.69 | 63.25 | 52.25 | 575.99 | 16.2 | 5.6 | 10.58 | 18.5 |
| 3 | 61.30 | 56.29 | 114.67 | 63.23 | 51.65 | 575.94 | 16.0 | 5.6 | 9.89 | 23.9 |
| 4 | 61.31 | 56.29 | 113.10 | 62.96 | 50.94 | 575.92 | 16.3 | 5.6 | 9.91 | 35.1 |
| 5 | 61.28 | 56.29 | 115.46 | 63.65 | 52.07 | 575.80 | 4.1 | 5.6 | 9.99 | 16.3 |
| 6 | 61.24 | 56.28 | 115.25 | 63.80 | 52.07 | 575.96 | 15.5 | 5.6 | 9.87 | 14.7 |
| 7 | 61.29 | 56.29 | 114.72 | 63.11 | 51.67 | 575.79 | 4.9 | 5.6 | 11.07 | 26.8 |
| 8 | 61.30 | 56.29 | 113.96 | 62.82 | 51.31 | 575.95 | 16.5 | 5.6 | 11.89 | 33.5 |
| 9 | 61.30 | 56.29 | 113.92 | 62.65 | 51.27 | 575.96 | 16.7 | 5.6 | 12.49 | 34.9 |
| 10 | 61.29 | 56.29 | 114.75 | 62.94 | 51.66 | 575.80 | 5.1 | 5.6 | 11.61 | 27.7 |
| 11 | 61.30 | 56.29 | 114.36 | 62.96 | 51.49 | 575.85 | 9.6 | 5.6 | 11.50 | 30.1 |
| 12 | 61.30 | 56.29 | 114.37 | 62.73 | 51.48 | 575.96 | 16.7 | 5.6 | 12.12 | 31.6 |
| 13 | 61.27 | 56.28 | 114.44 | 63.38 | 51.63 | 575.96 | 16.3 | 5.6 | 9.84 | 24.1 |
| 14 | 61.29 | 56.29 | 114.77 | 62.71 | 51.65 | 575.97 | 16.7 | 5.6 | 12.10 | 27.4 |
| 15 | 61.30 | 56.29 | 113.98 | 62.82 | 51.31 | 575.95 | 16.5 | 5.6 | 11.87 | 33.5 |

The phase margin limit of 61.3 deg on the schematic is 60 deg plus the 1.3 deg that extraction
takes at ff. Every attempt keeps every binding row. The booster gains stay at 115.9 or more (20
asked). The wider cascodes cost up to 1 deg of phase margin (attempt 9) and 2.4 MHz of GBW
(attempt 4), and they slow the follower's settling at the hot crossings. In attempt 8, at ff and
125 C, the rising edge takes 33.5 ns and the falling edge 24.7 ns, where the committed design,
with booster 1 on its rail, took 15.4 ns and 15.9 ns. The settling rows are stretch rows at the
five corners at 1.2 V only, so this is reported and not judged. Why a working booster 1 around a
cascode in triode settles more slowly was not analysed.

## Attempt 8 after extraction

Attempts 8 and 11 were carried through a sizes file, the netlist and the layout generator
(`crossing_mend_sizes.py`, then `siktafold netlist fc_ota --sizes` and `siktafold layout fc_ota
--sizes`), and simulated after extraction by `signoff sim` without `--schematic`, with `-D
layouts=`. For both, the generated netlist equals the attempt's netlist apart from its header
lines. The extracted netlist then went through all ten crossings. The committed design's figures
are those of its sign-off record ("Genetic algorithm of fc_ota", section After extraction) and
of the first crossings run on its extracted layout.

| Row | Limit | Committed, extracted | Attempt 8, extracted | Attempt 11, extracted |
|---|---|---|---|---|
| dc_gain, least dB | 54 | 61.28 | 61.30 | 61.30 |
| dc_gain_swing, least dB | 54 | 56.29 | 56.29 | 56.29 |
| gbw, least MHz | 100 | 114.77 | 112.64 | 113.22 |
| phase_margin, least deg (ff) | 60 | 62.42 | 61.56 | 61.64 |
| slew, least V/us (fall, ss) | 40 | 50.20 | 49.28 | 49.48 |
| supply_current, most uA | 600 | 575.97 | 575.96 | 575.86 |
| settling, longest ns (stretch) | 25 | 10.78 | 12.73 | 12.31 |
| booster gain, least | 20 | 121.9 | 149.6 | 149.4 |
| phase margin at ff_cold, deg (stretch) | 60 | 61.58 | 60.28 | 60.32 |
| gain at ss_hot, dB (stretch) | 54 | 51.22 | 53.12 | 53.11 |

At the crossings, after extraction:

| Crossing | Committed: MGL1 / MGL2 / MNC1 | Attempt 8: MGL1 / MGL2 / MNC1 | Attempt 11: MGL1 / MGL2 / MNC1 | Attempt 8: gain dB / GBW MHz / PM deg / settling ns |
|---|---|---|---|---|
| ff 1.08 V 27 C | +139 / +156 / -44 | +266 / +279 / -8 | +262 / +275 / -4 | 57.45 / 117.9 / 61.16 / 12.5 |
| ff 1.32 V 27 C | +362 / +380 / -51 | +491 / +503 / -12 | +487 / +499 / -9 | 63.99 / 121.4 / 61.90 / 12.7 |
| ss 1.08 V -40 C | +132 / +136 / sat | +243 / +248 / sat | +239 / +244 / sat | 59.05 / 136.2 / 60.55 / 9.2 |
| ff 1.08 V 125 C | -131 / +22 / -269 | +55 / +172 / -205 | +70 / +168 / -191 | 53.26 / 86.5 / 64.16 / 33.7 |
| sf 1.08 V 125 C | -93 / -56 / -137 | +74 / +96 / -91 | +72 / +92 / -85 | 53.32 / 85.1 / 63.48 / 16.2 |
| fs 1.08 V 125 C | -101 / -2 / -216 | +89 / +150 / -153 | +92 / +146 / -146 | 53.02 / 85.3 / 63.59 / 26.4 |
| tt, iref 20 % low | +270 / +281 / sat | +387 / +397 / sat | +383 / +393 / sat | 62.17 / 99.1 / 63.96 / 12.2 |

In attempts 8 and 11, every booster device is saturated at every crossing after extraction. MNC2
is saturated at the hot crossings (+35 mV to +40 mV in attempt 8 on the schematic), and MNC1
stays in triode there, as the analysis above expects. MB8 is below saturation by design at every
crossing. The misses at the crossings that remain or are new, none of them at a binding
condition, are:

- gain 53.0 dB to 53.3 dB and GBW 85 MHz to 87 MHz at the three hot crossings, against 51.8 dB
  to 52.9 dB and 87 MHz to 89 MHz before,
- supply current 662.5 uA with the reference 20 % high, as before,
- GBW 99.08 MHz (attempt 8) and 99.57 MHz (attempt 11) with the reference 20 % low, where the
  committed layout gave 100.9 MHz,
- the phase margin at ss, 1.08 V and -40 C falls from 61.47 deg to 60.55 deg, and with the
  reference 20 % high from 61.80 deg to 61.00 deg (attempt 8). Both still meet 60 deg.

Over 40 mismatch samples at tt on the schematic (`signoff sim ... ac op tran --schematic
--samples 40`), attempt 8 gives a least gain of 61.02 dB, GBW 114.86 MHz, phase margin 62.99
deg, slew rate 51.36 V/us and a greatest supply current of 576.66 uA. The committed schematic
gives 60.99 dB, 116.43 MHz, 63.67 deg, 51.95 V/us and 576.67 uA.

## Proposed mend

We propose attempt 8. It changes two groups, mends both boosters with at least 55 mV of room at
the hot crossings and leaves the bias untouched, so the mirror and the sources keep their
headroom. Both groups stay inside the decoder's range of 48.4 % around the plan's finger
widths (6 um and 2 um). The loads' 2 um is the plan's own width. The decoder's steps of 1/64
give 7.97 um or 8.06 um for the cascodes, not 8 um. Attempt 15 shows that 7.97 um gives the same
figures within 1 mV of room, 0.02 MHz and 0.02 ns.

| Device | w um | Fingers | Finger width um | l um | Was |
|---|---|---|---|---|---|
| MNC1, MNC2 | 40 | 5 | 8 | 0.35 | 15.95 um, 5 x 3.19 um |
| MGL1, MGK1, MGL2, MGK2 | 4 | 2 | 2 | 1 | 2.12 um, 2 x 1.06 um |

Attempt 11 sets MNC1 and MNC2 to 5 fingers of 7 um (w 35 um, l 0.35 um), the loads as in attempt
8, and MB8 to one finger of 0.8 um (l 2 um). It keeps 15 mV more room on booster 1 at ff and 125
C, 0.08 deg more phase margin after extraction and 3 ns less settling there. It costs 7 mV of
the mirror's headroom (9.6 mV left over the 50 mV at fs), and it needs the plan's vref target
moved, because the plan sizes MB8 from it.

## What was not run

- DRC, LVS and the antenna deck on the layouts of attempts 8 and 11, and `signoff run`.
- Mismatch at the crossings, and mismatch of the gain at the ends of the output range and of the
  settling time.
- The noise bench.
- The genetic algorithm. The proposed sizes are a change to the committed chromosome's decoded
  sizes, not a run's best.

The scripts beside this note made the netlists, the sizes files and the figures of the probe,
demand and crossing runs. The tables were collected from their outputs and from `signoff sim` by
a scratch script under `build/` that was not kept. These are one-off scripts for this record,
and they have no tests.
