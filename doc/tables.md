# Device tables

The sizing reads gm/ID, current density, intrinsic gain and fT of the project's
devices from tables, one file a corner. Each corner's table comes from one
ngspice deck that loads the kit's combined library once and sweeps every device
in it: `gauge/tables.py` renders `gauge/templates/sweep.spice.j2`, and
`gauge/spice.py` runs the deck as one single-threaded ngspice process. Inside
the deck, `alterparam` and `reset` step L, `alter` steps VSB, and each (L, VSB)
is one `dc` sweep of VGS inside VDS, written out by `wrdata`. The five corners
run in parallel. Loading the library is most of the cost of a small run, so one
load a corner instead of one a sweep is what makes the tables cheap (see
*Benchmark*).

## What the tables hold

`build/tables/CORNER.npz` holds, for each device, nine quantities on a
four-axis grid (L, VSB, VDS, VGS). Each device is one finger of W = 1 um
(`kit.FINGER_W_UM`, nf = 1); id_w divides by it.

| device | L (um) | VGS (V) | VDS (V) | VSB (V) | points |
|---|---|---|---|---|---|
| nfet_01v8_lvt | 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4 | 0 .. 1.2, 25 mV (49) | 0 .. 1.2, 50 mV (25) | 0 .. 0.6, 0.1 V (7) | 68 600 |
| pfet_01v8_lvt | as the nfet | 0 .. 1.2, 25 mV (49) | 0 .. 1.2, 50 mV (25) | 0 .. 0.6, 0.1 V (7) | 68 600 |
| nfet_03v3_nvt | 0.5, 0.6, 0.7, 0.8, 0.9 | -0.4 .. 1.2, 25 mV (65) | 0 .. 1.2, 50 mV (25) | 0 .. 0.6, 0.1 V (7) | 56 875 |

The native device stops at L = 0.9 um because the kit models it only for
L 0.5 .. 0.908 um (design review R4). Its VGS starts at -0.4 V, which at
L = 0.5 um is not yet weak inversion: ID/W is still 7.6 nA/um there at
VDS = 0.6 V.

| quantity | unit | meaning |
|---|---|---|
| id | A | drain current; magnitude for the pfet |
| gm, gds, gmbs | S | small-signal conductances |
| cgg | F | gate capacitance |
| cgs, cgd | F | gate-source and gate-drain capacitance, magnitude |
| vth, vdsat | V | threshold and saturation voltage; magnitudes for the pfet |
| gm_id | 1/V | derived: gm / id |
| gm_gds | - | derived: intrinsic gain |
| ft_hz | Hz | derived: gm / (2 pi cgg) |
| id_w | A/um | derived: id / W |
| sid_1khz, sid_10mhz | A^2/Hz | drain current noise density at 1 kHz and 10 MHz |

The pfet is driven through negating sources (gate and drain at -VGS and -VDS,
bulk at +VSB), so its axes are magnitudes like the nfets'. Every table stores
the magnitudes of cgs and cgd, which ngspice gives negative, in the dc sweep and
in a plain op alike; the pfet's table stores the magnitudes of id, vth and
vdsat too (with this kit and ngspice-45 they already come out positive). The
native device keeps its negative threshold: an op of nfet_03v3_nvt at
L = 0.6 um, VGS = 0.2 V, VDS = 0.6 V gives vth = -0.051 V, and so does the table
(`tests/test_tables.py`). One hazard remains: at VDS = 0 and VGS up to about
0.28 V ngspice gives the nfet's cgs small and positive (12 of 1225 points of one
nfet_01v8_lvt sweep), so there the stored magnitude is not the capacitance.

The noise is taken on a sub-grid only: VSB = 0, VDS = vdd/2 of the corner
(0.6 V at tt, sf and fs, 0.57 V at ss_hot, 0.63 V at ff_cold), every L and every VGS. A
`.noise` analysis of the drain current, sensed as a voltage at 1 V/A, gives
the density at 1 kHz and 10 MHz; `sid_1khz` and `sid_10mhz` are arrays of
L by VGS in A^2/Hz. The file also holds `corner`, `vdd_v`, `temp_c`,
`finger_w_um`, `vds_v`, `vsb_v`, `noise_hz` and each device's `l_um` and
`vgs_v`.

## Building them

`make tables` runs `build/venv/bin/python -m gauge tables --out build/tables`,
which writes one deck a corner into `build/tables/runs/tables_CORNER/`, runs
the five at once, one ngspice process and one library load each, and saves
`build/tables/CORNER.npz`. The times below are the lines `make -B tables`
printed on an 8-CPU machine shared with other jobs. The tt deck of that run is
the one the code of commit f59ce8b renders.

| corner | done after (s) |
|---|---|
| tt | 26 |
| ss_hot | 30 |
| fs | 34 |
| ff_cold | 38 |
| sf | 41 |

The whole run took 41.2 s of wall time and 125.8 CPU s (119.3 user, 6.5
system). Each time counts from the start and includes saving the file, which
is done one corner after another.

## Lookups

`gauge.tables.load("tt")` returns a `Table`. Lookups interpolate linearly along
each axis and raise `TableError` for a point outside the grid.

| call | returns |
|---|---|
| `load(corner, root=Path("build/tables"))` | the corner's `Table` |
| `lookup(device, quantity, l_um=, vds_v=, vsb_v=0, vgs_v= \| gm_id=)` | one value; with `gm_id=`, at the VGS on the falling side of gm/ID |
| `curve(device, quantity, l_um, vds_v, vsb_v)` | the quantity along the VGS grid |
| `peak(device, quantity, l_um=, vds_v=, vsb_v=0)` | (VGS, value) at the largest value, e.g. the fT maximum |
| `vgs_at(device, gm_id, l_um=, vds_v=, vsb_v=0)` | the VGS that gives a gm/ID |
| `grid(device, quantity)` | the whole array (L, VSB, VDS, VGS) |
| `axes(device)` | (l_um, vsb_v, vds_v, vgs_v) |
| `devices()` | the devices in the file |

## Checks

`tests/test_tables.py` compares the built tt table with ngspice at one point a
device. Each comparison runs an `op` of the one device in its own deck and
requires id, gm, gds and cgg of the table within 1 % of the op's magnitudes.

| device | L (um) | op: d, g, s, b (V) | table: VGS, VDS, VSB (V) |
|---|---|---|---|
| nfet_01v8_lvt | 0.5 | 0.6, 0.6, 0, -0.2 | 0.6, 0.6, 0.2 |
| pfet_01v8_lvt | 0.5 | 0.6, 0.5, 1.2, 1.3 (source at 1.2 V) | 0.7, 0.6, 0.1 |
| nfet_03v3_nvt | 0.6 | 0.6, 0.2, 0, 0 | 0.2, 0.6, 0 |

The same file checks that ft_hz equals gm / (2 pi cgg) for nfet_01v8_lvt at
L = 0.5 um, VGS = VDS = 0.6 V and lies between 0.1 and 100 GHz; that the
pfet's current rises from |VGS| = 0.3 V to 0.9 V with gm positive and vth
between 0.2 and 0.8 V; and that every corner's file exists. The rest of its
tests work on the committed slice `tests/cases/table_tt_small.npz`.

## Benchmark

`build/venv/bin/python -m gauge.tables_bench` measures three ways of running
the tt grid, one after another:

- (a) the project's scheme: the dc part of the table deck, all three devices,
  one library load.
- (b) the practice of the gm/ID starter kit and its Python port: one ngspice
  process a (device, L, VSB), each loading the library and running that pair's
  VGS by VDS sweep, 147 runs on 6 workers.
- (c) the noise part of the table deck alone.

The (a) and (c) decks are the rendered table deck split at its dc and noise
sections. Every run has one thread. CPU time is the user plus system time of
the ngspice processes (`getrusage(RUSAGE_CHILDREN)` before and after each
scheme). The script also checks that (a) and (b) give the same currents: the
largest relative difference of id was 5.4e-14 in both runs.

The two runs below were made on commit f59ce8b, with uncommitted changes in
the working tree (the benchmark script among them, none that changes the table
deck), on ngspice-45 and an 8-CPU machine that other jobs were using (load
average 2 to 5).

| scheme | ngspice runs | workers | wall s, run 1 | CPU s, run 1 | wall s, run 2 | CPU s, run 2 |
|---|---|---|---|---|---|---|
| (a) one deck, dc of all devices | 1 | 1 | 18.1 | 18.1 | 19.6 | 19.6 |
| (b) one process a (device, L, VSB) | 147 | 6 | 208.5 | 1223.8 | 202.8 | 1194.7 |
| (c) noise sub-grid alone | 1 | 1 | 10.9 | 10.7 | 9.4 | 9.2 |

| ratio | run 1 | run 2 |
|---|---|---|
| CPU (b)/(a) | 67.6 | 61.0 |
| wall (b)/(a), 6 workers against 1 | 11.5 | 10.3 |

The goal of at least 20 times in CPU time is met. A run of (b) costs about
8 CPU s, nearly all of it the library load, since (a) does all 147 sweeps and
one load in 18 to 20 CPU s. One (b) run measured alone took 7.5 CPU s, so some
of (b)'s time is the contention of six runs at once.

## Plots

Each figure shows one device at tt, 27 C, with W = 1 um, VDS = 0.6 V and
VSB = 0, one curve for each L of the table: gm/ID against VGS, and ID/W, gm/gds
and fT against gm/ID. The curves against gm/ID stop where ID/W falls to
1e-10 A/um, so that the weak-inversion floor does not fold them. The figures
were made by `build/venv/bin/python -m gauge.plots --out doc/img` from the
`build/tables/tt.npz` of the build above.

![gm/ID charts of nfet_01v8_lvt at tt](img/tables_tt_nfet_01v8_lvt.png)

![gm/ID charts of pfet_01v8_lvt at tt](img/tables_tt_pfet_01v8_lvt.png)

![gm/ID charts of nfet_03v3_nvt at tt](img/tables_tt_nfet_03v3_nvt.png)

The values below were read from the same file with `Table.curve`: the largest
gm/ID above the 1e-10 A/um floor, and the fT peak at the shortest and longest L.

| device | largest gm/ID (1/V) | fT peak, shortest L | fT peak, longest L |
|---|---|---|---|
| nfet_01v8_lvt | 27.7 (L 0.35 um) .. 31.3 (L 2 um) | 23.6 GHz (0.35 um) | 0.22 GHz (4 um) |
| pfet_01v8_lvt | 24.0 (L 3, 4 um) .. 26.3 (L 0.5 um) | 7.1 GHz (0.35 um) | 0.07 GHz (4 um) |
| nfet_03v3_nvt | 25.3 (L 0.5 um) .. 33.7 (L 0.7 um) | 30.4 GHz (0.5 um) | 8.8 GHz (0.9 um) |
