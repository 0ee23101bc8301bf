# schema-gauge

schema-gauge is a gm/ID sizing tool for sky130A analog blocks. It sizes a block
from equations, writes its SPICE netlist from Jinja2 templates, draws its layout
as Magic Tcl through the kit's device generators, and compares predicted with
simulated figures. It is being proved on a four-stage differential limiting
amplifier with DC offset cancellation (`lim_amp`) and, at schematic level, on a
wake-up receiver baseband (`wurx`).

The first cell built is `lim_stage`, one differential gain stage of the
limiting chain (S2..S4): an nfet_01v8_lvt pair drawn common-centroid with
dummies inside a p-tap guard ring, res_xhigh_po loads and an nfet tail, sized by
the tool from its device tables. Its figures are in *lim_stage*, the
sizing method and the tool's proof in *Stage sizing*, and the tables in *Device
tables*.

## Use

| command | does |
|---|---|
| `make` | regenerates the netlists and layout scripts under `build/`, builds the layout with Magic, measures the device tables, and runs sign-off |
| `make test` | the same build, the tests (`pytest`), the layer check of every layout, then sign-off of every configuration |
| `make tables` | gm/ID, intrinsic-gain and fT tables of the three devices at the five corners, into `build/tables/` |
| `make check-layout` | the layer check of guard rings, common centroid and dummies on the built layouts |
| `make proof` | the tool's proof: nine stage sizings, predicted against ngspice and held to their targets |
| `make views` | copies the regenerated `cells/` and `layout/` views over the committed ones |
| `python -m gauge netlist CELL --out FILE` | one cell's netlist |
| `python -m gauge layout CELL --out FILE` | one cell's Magic Tcl |
| `python -m gauge tables [--corners ...]` | the device tables of some corners |
| `python -m gauge proof` | the proof's table of predicted and simulated figures |

Both `make` and `make test` do their own set-up on a fresh machine, given the
tools below: the first target that needs Python makes a venv in `build/venv` and
installs the tool into it with its test extra (`make venv` does only that). CI
(`.ci/run`) checks that the tools are on PATH, runs `make test`, and prints the
open items.

## Tools the project needs

| tool | for |
|---|---|
| Python 3.11 with jinja2 and numpy (pytest for the tests, matplotlib for `python -m gauge.plots`, extra `plot`) | the tool itself |
| ngspice | benches and device tables |
| Magic, with the sky130A kit under `$PDK_ROOT` | layout from the generated Tcl |
| netgen | LVS, through `signoff` |
| `signoff` | sign-off: DRC, LVS, extraction and the specification's rows on the extracted netlist over corners and mismatch |

Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN`
means that everything that failed stands on the pending list.

## Specification and open items

The specification is locked in `signoff/lim_amp.limits.toml` and
`signoff/wurx.limits.toml`, copies of the shared lock that the project never edits
(`signoff lock` compares them). The project's own rows, cells and benches are in
`signoff/lim_amp.toml` and `signoff/wurx.toml`. Every figure not yet met and every
row, cell and fault not yet built stands in `signoff/pending`, which CI prints.

## Layout of the repository

| folder | holds |
|---|---|
| `gauge/` | the tool: kit facts, sizing (`design/`), templates, netlist and layout writers |
| `cells/` | generated SPICE of each cell (committed, compared with a rebuilt copy) |
| `layout/` | generated Magic Tcl (committed, compared likewise) and the Magic build script |
| `benches/` | ngspice decks that signoff runs on the extracted netlists |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `doc/` | cell and study documents, and the design-review page |
| `tests/` | pytest; `tests/cases/` holds inputs the project writes, `tests/fixtures/` files taken from elsewhere |

GDS, .mag, extraction output and waveforms are built under `build/` and never
committed.
