# sikta-fold

sikta-fold sizes amplifiers on IHP SG13G2 without hand iteration. It follows the two-layer
method of "An Operational Transconductance Amplifier Sizing Methodology with Genetic
Algorithm-Based Optimization" (sections III to V): an equation-based design plan whose process
terms come from operating points of `sg13_lv_nmos` and `sg13_lv_pmos`, then a genetic algorithm
under batch ngspice that moves each device group around its planned W/L.

The first block is `fc_ota`, a folded-cascode OTA at 1.2 V driving 2 pF, with a gain
booster on each NMOS cascode. Each booster is a PMOS-input folded-cascode amplifier that
holds its cascode's source at a reference from a replica stack. The repository carries the
block through both layers: the characterisation of the kit's devices
(`doc/characterisation.rst`), the equation plan (`doc/plan_fc_ota.rst`) and the genetic
algorithm (`doc/ga_fc_ota.rst`), whose best design is the committed sizing. From there the
schematic netlist, the benches and the layout (`doc/layout_fc_ota.rst`) go to
`signoff run`. The folded cascode without boosters stays in the tool as the topology
`fc_plain`, with its own design point and the sizes of its last run. The views of fc_ota (`views/`: an xschem symbol, a LEF and a Verilog-A model, and the datasheet `doc/fc_ota_datasheet.rst`) are built from source in CI and checked. `signoff/pending` lists every specification row that is unmet and every part that is not built yet.

A product team writes two files for a block: its limits (`signoff/NAME.limits.toml`) and a
short specification of its load, supply, common mode, output range and reference current
(`signoff/NAME.specification.toml`). `siktafold size SPECIFICATION` does the rest: a search
of the designer's choices with the plan's estimator for both topologies, a check of the best
points by simulation, the plan of the point chosen, a genetic algorithm that holds every
binding limit as a constraint, and the best design's figures at the five corners
(`doc/sizing_from_specification.rst`). The sizes then become a block of that name, which goes
to a sign-off verdict with one more command (see Blocks below).

## Set-up

    make size     # characterisation, plan, decode, then netlist and layout of fc_ota, into build/
    make check    # the characterisation sweep, the tests, a smoke run of the genetic algorithm, the views, signoff run signoff/fc_ota.toml, the datasheet check, then make signoff CELL=light_load

Every target that runs Python uses `.venv/bin/python`, which make sets up on first use with
`python3` (or `PYTHON_BASE`) from `requirements.txt` and `requirements.lock`, and brings up to
date when either of them or `pyproject.toml` changes, so neither command needs a Python
package installed beforehand. `make check` is the test command that CI (`.ci/run`) calls.

`make characterise` runs the sweep of the kit's devices (6,174,630 operating points since
every finger width is swept for both devices; the run recorded in
`doc/figures/characterisation/run.toml` swept 5,107,410 points in 221 s with four workers on
a shared machine).

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with the kit's OSDI models | benches and characterisation |
| KLayout (Python module `klayout.db`) with the kit's SG13_dev PCells | layout |
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification over corners and mismatch, rebuilt views and planted faults |
| IHP SG13G2 under `$PDK_ROOT` | models, PCells, rule decks |

`signoff` is a tool that the project needs and does not contain. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in
`signoff/pending`, which is not a sign-off.

The latch-up rule LU.b and the spacing rules beside wide lines on Metal1 to Metal5 and
TopMetal2 are judged by the kit's DRC deck inside `signoff run`. The project measures them with
no script of its own, because it writes no check that `signoff` makes.

After `signoff run`, `make signoff` runs `siktafold datasheet fc_ota --check`, which fails
when a figure of the committed summary `doc/runs/signoff_fc_ota_summary.toml` differs from the
fresh run's beyond its printed rounding, so the datasheet `doc/fc_ota_datasheet.rst`, which is
generated from that summary and compared with its rebuild in `signoff run`, can't go stale.

`signoff run` does not judge antenna rules, so `make signoff` first runs the kit's antenna
deck on the layout (`make antenna`), and any violation stops it. The extraction that
`signoff run` simulates is capacitance-only (`parasitics = "c"` in `signoff/fc_ota.toml`).
`make parasitics` runs the ac, tran and op benches at tt on the extracted block with
capacitance only and with wire resistance added. On the plain folded cascode at fde43bb, the
record `doc/runs/parasitics_fc_ota.txt` of that run gives 54.40 dB, 115.9 MHz and 58.52 deg
with capacitance only, and 54.01 dB, 114.5 MHz and 57.57 deg with resistance, so resistance
costs about 0.4 dB and 1 deg there.

## Bench conditions

The decks type no load, reference current, common mode or output level. They read the
parameters `cload`, `iref`, `vcm`, `vlow` and `vhigh`, which come from
`signoff/fc_ota.specification.toml`. Every run of the tool passes them to `benches.run_bench`,
which writes them into the deck's header and into `conditions.toml` of the run folder, and a
run whose deck names a parameter that nobody supplied fails. `signoff` reads the same values
from `benches/fc_ota_conditions.sp` through `[spice] include`. The slew bench's 20 % and 80 %
levels and the settling band are taken from `vlow` and `vhigh` inside the control section,
through two unloaded sources at those levels.

## Blocks

A block is named by its specification file (`NAME.specification.toml`), and its file
`designs/NAME/block.toml` names its topology and specification. The block's name is its cell
name everywhere: the subcircuit of `cells/NAME.spice`, the top cell of `build/gds/NAME.gds`,
and the cell of `signoff/NAME.toml`. fc_ota is the block of its own topology and needs no
block file. `netlist`, `layout`, `fingers`, `antenna`, `currents`, `conditions`, `configure`,
`decks` and `update` take the block's name.

The committed decks in `benches/` instantiate `fc_ota`. For a block of another name,
`siktafold decks NAME` writes each deck of its configuration into `build/NAME/benches/` with
the block's name at the end of the `xdut` line and nothing else changed, so the decks probe
the same inner nets. The block's own conditions file, `benches/NAME_conditions.sp`, gives its
load, reference current, common mode and output range.

`siktafold configure NAME` writes `signoff/NAME.toml` from the topology's template
(`src/siktafold/topologies/fc_ota_signoff.toml`). It takes the limits file and the output
range from the specification, and the gain at the ends of the output range is held to the
specification's own gain limit. The LEF, the view pairs and the datasheet are kept only for a
block with a committed `views/NAME.lef`. The rebuilt sizes and the decoder faults are kept
only for a block decoded from `runs/ga/NAME.json`, and the margins pair only for the block
whose sign-off values the margins are measured from. The first line of the file holds the
SHA-256 of the rest, and a configuration edited since configure wrote it is refused rather
than overwritten. `signoff/fc_ota.toml` is generated in the same way.

A product team runs these commands from a new specification to a verdict, shown here on the
light load case of `tests/cases/sizing/`:

    siktafold size tests/cases/sizing/light_load.specification.toml    # runs/sizing/light_load/, then designs/light_load/
    make signoff CELL=light_load

`siktafold size` ends with the hand-over of `siktafold adopt`, which copies the run's sizes
and design point into `designs/NAME/` and writes the block file. The light load case was
sized before the hand-over existed, so its block was made from the committed run with
`siktafold adopt tests/cases/sizing/light_load.specification.toml`. For a block without a run
of the genetic algorithm under its name, `make signoff CELL=NAME` runs `make handover`
(netlist, currents, layout, fingers, antenna, conditions, configure and decks) and then
`signoff run signoff/NAME.toml`. The schematic and the conditions are committed from their
builds on the first run only, and later runs compare them with their rebuilds. `make check`
runs the light load block after fc_ota. Its unmet rows stand in `signoff/pending` under its
own name, so its verdict is `SIGNOFF OPEN`.

On the extracted light load block, `signoff run` gave these misses, and every other binding
row was met:

| Row | Limit | Worst | Where |
|---|---|---|---|
| DC gain with the output at 0.45 V and 0.75 V | at least 54 dB | 52.84 dB | fs, 0.75 V |
| Phase margin | at least 60 deg | 59.01 deg | fs |
| Phase margin, 40 mismatch samples | at least 60 deg | 58.42 deg | tt sample 28 |

Its layout, folded to the target width, covers 15,455 um2, twice fc_ota's. Its
specification table took 1,392 s in one run on eight cores shared with another run, against
131 s for fc_ota's in an unshared run, so it is the longest stage of CI.

## Layout of the repository

| Path | Contents |
|---|---|
| `src/siktafold/` | the package and its command `siktafold` |
| `designs/fc_ota/sizes.toml` | the committed sizes of every device, the best of `runs/ga/fc_ota.json` decoded around the current plan, whose bias references were resized after that run, with the NMOS cascode and booster load vectors set for the crossings (`doc/crossings_fc_ota.rst`) |
| `runs/ga/` | records of the genetic algorithm's runs |
| `cells/fc_ota.spice` | the schematic, generated from the sizes, compared with a rebuild in sign-off |
| `benches/` | ngspice decks: ac, booster (each booster's DC gain), tran, op, noise, ac_swing (gain at the ends of the output range), and settle (the follower's time to settle within 0.1 % of the step across the output range, rising and falling), and `fc_ota_conditions.sp`, the bench conditions that `signoff` includes; `benches/datasheet/` holds the datasheet's Bode and step decks and `benches/veriloga/` the deck that measured the model's output admittance |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `views/` | the views of fc_ota, each generated and compared with its rebuild in `signoff run`: the xschem symbol, the LEF and the Verilog-A model |
| `tests/` | pytest tests, their inputs in `tests/cases/`, files made by other tools in `tests/fixtures/`, and the planted faults in `tests/faults/` |
| `designs/characterisation.toml` | the characterisation sweep |
| `signoff/fc_ota.specification.toml` | the operating conditions of fc_ota beside its limits: load, supply, common mode, output range, reference current |
| `designs/fc_ota/point.toml` | the design point that the committed sizes were planned from: plan targets, group geometry and gm/ID, current ratios, bias |
| `designs/fc_ota/design.toml` | the settings of the genetic algorithm; its constraints come from the specification and `designs/margins.toml` |
| `designs/margins.toml` | the margins for extraction, mismatch and the plan's estimator, measured on the committed fc_ota by `siktafold margins fc_ota` |
| `runs/sizing/` | the records of `siktafold size`: the searches, the points checked at tt, the chosen point, the genetic algorithm, the sizes and the corner table |
| `runs/study/` | the records of `siktafold study` and `siktafold searches`: the over-sizing grid, each design's sign-off table and values, the summary tables, and the nine search runs |
| `designs/fc_ota/parasitics.toml` | the fit of each net's wiring capacitance against device width, which the genetic algorithm adds to every candidate |
| `designs/fc_ota/currents.toml` | each device's largest drain current over the five process corners at 1.2 V and 125 C, which sets the layout's wire widths and via counts |
| `designs/fc_ota/datasheet.toml` | the paragraphs that the datasheet prints under its operating conditions, on temperature and on the source that drives inp |
| `designs/light_load/` | the light load block: its block file, the sizes and design point of `runs/sizing/light_load/`, and its currents |
| `designs/fc_plain/` | design point, settings and sizes of the folded cascode without boosters |
| `doc/` | the first sizing, the characterisation, the plan, the genetic algorithm, the layout, the study, the crossing report, the Verilog-A model, the datasheet, the design review table, and in `doc/runs/` the output of the runs that the notes quote |

## Commands

| Command | Writes |
|---|---|
| `siktafold netlist fc_ota` | `build/cells/fc_ota.spice`; for any block NAME, `build/cells/NAME.spice` with `.subckt NAME`, as for every command below that takes a block's name |
| `siktafold layout fc_ota` | `build/gds/fc_ota.gds` and `build/fc_ota/wires.txt`, the current, width and cut count of every row's tracks and every column; refuses a `designs/fc_ota/currents.toml` made from another schematic than `cells/fc_ota.spice` |
| `siktafold plot-layout fc_ota --out FILE` | a PNG of `build/gds/fc_ota.gds` in the kit's layer colours (`make layout-figure` writes `doc/figures/layout/fc_ota.png`) |
| `siktafold antenna fc_ota` | `build/antenna/fc_ota/`, the kit's antenna deck on the built GDS; exits 1 on any violation and fails when the deck or its report can't be read |
| `siktafold fingers fc_ota` | nothing; reads each device's finger width and count back from the built GDS and fails when they differ from the sizes |
| `siktafold characterise [--plots DIR]` | `build/char/*.npz`, operating-point tables of `sg13_lv_nmos` and `sg13_lv_pmos`, and with `--plots` the figures of `doc/characterisation.rst` |
| `siktafold plan fc_ota [--pending signoff/pending]` | `build/fc_ota/plan.toml`, the equation plan with its estimates at every corner; exits non-zero when a check fails that the pending list does not hold, or when a `project:plan:` row of the list covers no failing check |
| `siktafold netlist fc_ota --sizes build/fc_ota/plan.toml --out build/plan` | the equation-only schematic, for `signoff sim ... -D schematics=build/plan` |
| `siktafold optimise fc_ota [--resume]` | `runs/ga/fc_ota.json`, the record of the genetic algorithm around the plan, with its evaluation cache in `build/ga/` |
| `siktafold decode fc_ota --run NAME [--replan]`, `--plan` or `--chromosome BITS` | `build/fc_ota/sizes.toml`, the best of a finished run, the plan unchanged, or one chromosome decoded around the plan; `--run` refuses a plan other than the run's unless `--replan` is given, and the sizes file then says so |
| `siktafold parasitics fc_ota` | `designs/fc_ota/parasitics.toml`, each net's extracted capacitance fitted against device width over layouts of fixed chromosomes around the plan (`make parasitic-fit`) |
| `siktafold parasitic-check fc_ota [--corner ff]` | `build/fc_ota/parasitic_check.toml`, the ac bench's phase margin on the schematic with the fit's capacitors against the extracted layout's; exits 1 when they are more than 1 deg apart (`make parasitic-check` copies the record to `doc/runs/`) |
| `siktafold currents fc_ota` | `designs/fc_ota/currents.toml`, from the op bench on `cells/fc_ota.spice` at every process corner at 125 C (`make currents`); fails when the devices fed from vdd and the reference differ from the bench's supply current by more than 2 % at a corner |
| `siktafold conditions fc_ota` | `build/fc_ota/conditions.sp`, the load, reference current, common mode and output range of `signoff/fc_ota.specification.toml` as `.param` lines, which `make signoff` builds and sign-off compares with the committed `benches/fc_ota_conditions.sp` |
| `siktafold margins fc_ota [--out FILE]` | `designs/margins.toml`, from `doc/runs/schematic_fc_ota_sim.txt`, `doc/runs/signoff_fc_ota_values.csv` and the plan's estimate of the committed sizes (`make margins` writes `build/margins.toml`, which sign-off compares with the committed file) |
| `siktafold search SPECIFICATION [--topology fc_plain,fc_ota] [--budget N]` | `runs/sizing/NAME/search_TOPOLOGY.json` and `point.toml`, the design point of least supply current that meets every limit with the margins by the plan's estimator; exits 1 and names the binding limit when no point does |
| `siktafold size SPECIFICATION [--reuse-search] [--resume] [--population N] [--generations N] [--out DIR]` | the search, then `check.json` (the search's best points simulated at tt), `ga.json`, `sizes.toml` and `corners.txt` in `runs/sizing/NAME/`, with the plan and the evaluation cache in `build/sizing/NAME/`; before it writes anything, refuses a folder whose records hash another specification or limits file, and a folder that holds a run record unless `--resume` is given (`search` refuses the first too); ends with the hand-over of `adopt` |
| `siktafold adopt SPECIFICATION [--from DIR]` | `designs/NAME/sizes.toml`, `point.toml` and `block.toml`, the sizes and design point of the sizing run in `runs/sizing/NAME/` (or DIR) with the block's topology and specification; refuses a topology's name and a block of another specification, and reads every input before it writes |
| `siktafold configure NAME` | `signoff/NAME.toml`, the block's sign-off configuration from its topology's template and its specification (`make configure CELL=NAME`); refuses a configuration edited since it was written |
| `siktafold decks NAME` | `build/NAME/benches/*.sp`, the decks of `signoff/NAME.toml` with the block as the device under test (`make decks CELL=NAME`) |
| `siktafold study fc_ota [--stage designs,layouts,signoff,report]` | the study of `doc/study_fc_ota.rst`: the equation-only, two-layer and over-sized designs in `build/study/`, the over-sizing grid in `runs/study/oversize.txt`, each design's `signoff run --only drc,lvs,pex,spec` with `-D schematics=` and `-D layouts=` in `runs/study/DESIGN/`, and the tables in `runs/study/summary.txt` |
| `siktafold searches fc_ota --method two_layer\|classical\|de --seed N [--budget 96] [--resume]` or `--summary` | `runs/study/searches/METHOD_seedN.json`, one search of the study's sample-efficiency comparison judged as `optimise` judges; with `--summary`, the count of candidates until every limit is first met for each run, in `runs/study/searches/summary.txt` with the plot `best_cost.png` |
| `siktafold crossings fc_ota [--netlist FILE] [--jobs N]` | `doc/runs/crossings_fc_ota.txt`, the op, ac, tran and settle benches on `build/extracted/fc_ota.spice` (`signoff extract signoff/fc_ota.toml fc_ota`) at the crossings of supply, temperature, process and reference current of `doc/crossings_fc_ota.rst`, each miss of a row and each device out of saturation named; exits 1 where a run fails |
| `siktafold summary fc_ota [--date D] [--commit C]` | `doc/runs/signoff_fc_ota_summary.toml`, the summary of the last `signoff run` (`build/signoff/fc_ota/report.json` and its specification table) that the datasheet is generated from, with the run's date, commit and verdict |
| `siktafold datasheet fc_ota [--check \| --figures]` | `build/views/fc_ota_datasheet.rst` from the committed summary and `designs/fc_ota/datasheet.toml` (`make datasheet`); with `--check`, exit 1 where the summary differs from the fresh `build/signoff/fc_ota/report.json` beyond its rounding; with `--figures`, the Bode plot and step response of the extracted netlist at tt in `doc/figures/datasheet/` (`make datasheet-figures`) |
| `siktafold veriloga fc_ota [--check]` | `build/views/fc_ota.va`, the Verilog-A model fitted to the extracted block's sign-off values at tt (`doc/veriloga_fc_ota.rst`), which `siktafold update fc_ota` copies to `views/fc_ota.va`; `--check` then compiles `views/fc_ota.va` with openvaf, runs the ac, tran and op benches on it at tt in `build/views/veriloga/` and exits 1 when a figure lies outside its tolerance (`make veriloga-check`) |
| `siktafold symbol fc_ota [--schematic FILE]` | `build/views/fc_ota.sym`, the xschem symbol with the ports of the `.subckt` line of `cells/fc_ota.spice` in order; refuses a schematic whose ports differ from the topology's pins |
| `siktafold lef fc_ota [--gds FILE]` | `build/views/fc_ota.lef`, the abstract of `build/gds/fc_ota.gds` with each pin's direction from the topology: the bounding box, each port's labelled pin shapes, and on every metal that the cell uses an obstruction over the metal's bounding box with the pins cut out; refuses a pin that no label names, a label on no metal, and a pin under the obstruction of the metal above |
| `siktafold update fc_ota` | copies the built sizes, schematic and views over `designs/fc_ota/sizes.toml`, `cells/fc_ota.spice`, `views/fc_ota.sym`, `views/fc_ota.lef`, `views/fc_ota.va` and `doc/fc_ota_datasheet.rst`, the views only for a cell that has them |

Every command refuses a missing or garbled input with a message that names the file and the
field, and then writes nothing.
