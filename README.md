# ALEPS

ALEPS sizes a charge pump for SKY130 from a load, a supply and a clock, writes the pump's SPICE
netlist, and builds its layout in Magic by tiling one stage cell. Its first block is pump5v, a
regulated rail that makes 5 V for thick-oxide gate drive from a 1.8 V supply.

So far the project holds the classic multiplier equations (`aleps.classic`), the pump5v stage
cell `pump5v_stage`, the pump core `pump5v_core`, three stages in a row inside a p+ substrate
ring, and the phase generator `pump5v_clock` that drives the core from CLK, EN and FIRE, a lean
cell of leaf cells whose timing comes from one tapped RC delay line. Their schematics and layouts
are written from the design point in `specs/pump5v_point.toml`, the four-phase stage
chosen in the document Pump stage topology at the 20 MHz, 3.6 pF point the regulation study
chose (Regulation). The stage is described in Pump stage, the core in Pump core and the phase generator in Phase
generator, under doc/.

The signoff bench `core` runs the extracted core with its header, phase drivers and the block's
load from idle through start-up, 20 uA, EN off and EN on again, at every locked corner. It is part
of `make check`. One corner on its own:

```sh
signoff sim signoff/pump5v.toml core --corner tt
```

The same bench runs outside signoff at the locked corners and at the crossings ff_high_hot,
fs_high_hot and ff_high_cold_lowcap, on the netlists of a signoff run copied to
`build/extracted/`, seven corners in about 90 s on seven cores:

```sh
mkdir -p build/extracted && cp build/signoff/pump5v/netlists/*.spice build/extracted/
python3 benches/core_corners.py --corners tt,ff_high_hot --netlist build/extracted/pump5v_core.spice
```

The signoff bench `clocked` runs the extracted phase generator pump5v_clock driving the extracted
core at the block's rail of 1.45 V: every slot firing from a precharged chain through 20 uA, EN
off and on again, and at the end a part with FIRE low, every slot skipped, which measures the
clock cell's logic floor. It reads the core from `build/extracted/`, which `make check` and
`make signoff` fill with `signoff extract` first. The same bench runs outside signoff at any
locked corner or crossing, on the netlists of a signoff run:

```sh
make extract
.venv/bin/python benches/core_corners.py --bench clocked --corners ff_high_hot,fs_high_hot \
    --netlist build/signoff/pump5v/netlists/pump5v_clock.spice --core build/extracted/pump5v_core.spice
```

From such a report at the locked corners and at ff_high_hot and fs_high_hot,
`benches/block_current.py` predicts the block's input current at 20 uA with the regulation
study's core share, and `benches/clock_floor_check.py --netlist NETLIST --bench-ua FLOOR` counts
the logic floor by hand from a netlist of the clock cell. The full sequence from idle through
the soft start (`benches/clocked.py --full`), the mode changes of the clock cell (start, stop,
CLK held, duty, skipped slots), the hand check of its delay line, its idle and hold timers and
the solver cost with and
without KLU run outside CI:

```sh
python3 benches/clock_modes.py --models FOLDER --clock build/netlist/pump5v_clock.spice --core build/extracted/pump5v_core.spice
python3 benches/clock_hand_check.py
python3 benches/clock_timers.py --netlist build/extracted/pump5v_clock.spice
python3 benches/solver_cost.py --core build/extracted/pump5v_core.spice --clock build/extracted/pump5v_clock.spice
```

with FOLDER holding a model header for each corner, named after it (`tt.spice`).

The guard-ring check reads a GDS file with KLayout and fails unless a closed p+ substrate ring,
contacted to metal1 and tied to a VSS label, holds every device of the cell. `make check` runs it
on the built core, together with a comparison against the generator's ring:

```sh
.venv/bin/aleps check-guard build/layout/pump5v_core.gds pump5v_core --point specs/pump5v_point.toml
```

The model of Pump core model predicts the core's levels, output resistance, regulated rail and
input current by part at every locked corner from the design point and the extracted wiring:

```sh
.venv/bin/aleps predict --point specs/pump5v_point.toml
```

Its wiring data come from `python -m aleps.parasitics NETLIST --point P --out FILE`, and
`python3 benches/model_check.py` compares it with the core bench and the regulation study.

The chain study runs three schematic stages of a candidate point through a longer sequence at
every locked corner. It is not part of CI, and takes about 4 minutes on four cores at the
design point:

```sh
python3 benches/study/chain.py --point specs/pump5v_point.toml
```

The regulation study runs the extracted core of a candidate under ideal control through
start-up, load steps, EN off and loss of CLK, and chose the regulation scheme described in
Regulation. It is not part of CI. It reads the candidate's extracted core from
`build/study/extracted/NAME/pump5v_core.spice` (copy it there from a signoff run of the
candidate's point), and one corner takes 7 to 14 minutes on one core:

```sh
python3 benches/study/regulation.py skip_20mhz_recycled_1v45_follow --corners tt,ss_low_cold --workers 2
```

## Set-up on a fresh machine

```sh
make            # writes the netlists and layouts of the stage, the core and the clock cell under build/
make check      # installs, builds, runs the unit tests, the guard-ring check and the sign-off, prints signoff/pending
```

`.ci/run` runs `make check` on a fresh clone. Pinned to two cores (`taskset -c 0,1`) with an
empty HOME it took 38 min 41 s at 94009b4, with other work on the machine's other cores;
the clocked bench at ff_high_cold is the longest part, about 20 minutes.

`make check` fails when a unit test or the guard-ring check fails or when sign-off ends in
SIGNOFF FAIL.

## Tools

| tool | version seen | used for |
|---|---|---|
| signoff | 1.6c | sign-off: DRC, LVS, extraction and the specification's benches |
| Magic | 8.3.629 | layout from the generated Tcl, with the kit's device generators |
| netgen | 1.5.321 | LVS, run by signoff |
| ngspice | 45 | characterisation runs and benches |
| KLayout | 0.30.8 | DRC deck, run by signoff; the `klayout` Python module reads GDS in the guard-ring check |
| Python | 3.11 | the aleps package; `make install` makes `.venv` on the machine's Python, whose `klayout` module it sees, and installs pytest into it |

The process kit is sky130A under `$PDK_ROOT` (default `/opt/pdk`).

signoff is a tool the project needs and does not contain. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in
`signoff/pending`, which lists what is not met yet.

## Layout of the repository

| folder | contents |
|---|---|
| src/aleps/ | the package: classic equations, design point, netlist writer, stage and core layout writers, the guard-ring check |
| specs/ | design inputs, the hand-picked design point and the candidate points of the stage study |
| benches/ | ngspice decks, characterisation runs and studies, with the core bench reports in benches/results/ and the studies' in benches/study/results/ |
| signoff/ | pump5v.toml, the locked pump5v.limits.toml, pending |
| tests/ | unit tests, with tests/cases/ for our own inputs, tests/fixtures/ for files from elsewhere and tests/faults/ for the planted faults |
| doc/ | the stage, the stage topology study, the core, regulation notes, the pump core model and the design review table |

`signoff/pump5v.limits.toml` is a locked copy of the specification; `make lock` refreshes it.
