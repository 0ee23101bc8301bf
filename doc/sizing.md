# Stage sizing

The tool sizes a resistively loaded differential stage (`gauge/design/stage.py`)
from the device tables and predicts its figures (`gauge/predict.py`). A target
gives the gain, the pole, the load on each output, the pair's gm/ID and a
design corner. The tool sizes the stage from equations, predicts it in its bench,
and corrects it until the prediction sits just above every target. The gain can
be held at several corners, and the tail's headroom is checked at fs and ss_hot
(design review R3).

## Method

| step | equation or rule |
|---|---|
| drop | a stage of the chain drives a copy of itself, so its input sits at its own output common mode. The drop is the least that gives the gain, ID R_L with R_L from A = gm / (1/R_L + gds), about A / (gm/ID) |
| pair bias | VGS from gm/ID; the tail node VCM - VGS is also the pair's VSB and sets its VDS, so the three are iterated |
| gm | A = gm R_out and fp = 1 / (2 pi R_out C_out), so gm = 2 pi fp A C_out, with C_out = C_L + the pair's Cgd + the load's end capacitance |
| fingers | ID = gm / (gm/ID), fingers = ID / (ID/W x 1 um) rounded up (to a multiple of 8 for the laid-out stage) |
| tail | the first gm/ID from 10 up (steps of 2, to 26) and the first L of 2, 4 and 1 um whose VDsat gives VCM - VGS >= VDsat + 50 mV at fs and ss_hot |
| correction | the predictor runs the stage in its bench at every gain corner. The reference is scaled so that the stage draws the design current, the load is lengthened or shortened to the gain at the corner that asks the longest, and fingers are added where that load leaves the design corner's pole short. The loop ends when load, reference and drop stop moving |
| pair L | every table L is sized this way, and the shortest whose current is within the bar below is taken. Where none is, L between the table's lengths is searched (10 nm steps) for the longest at which a sizing keeps its fingers, since a finger at longer L carries less current |

A sizing aims 1 % above its gain target and 3 % above its pole target, which
are the predictor's largest errors against ngspice in the proof (gain 0.6 %,
pole 1.8 %) rounded up. The least tail current that meets both targets at the
target gm/ID is I_min = 2 x 2 pi fp A C_out / (gm/ID), with the predicted C_out.
A sizing's current may exceed it by 1.25 times. The two aims give 1.04, and
rounding up to whole fingers adds at most one finger in five. Where a quantum
forces more (one finger, or the eight fingers of the layout's rows), the sizing
says so in its `quantum` field and the proof prints it.

A target that no choice fits is refused with the reason and with what would
fit: the greatest gain at its gm/ID and the least gm/ID at its gain.

The predicted figures follow the bench. The tail mirrors the bench's reference
from a diode of the tail's size, so the tail current is read from the table at
the tail node's VDS. The tail node and the pair's VGS are iterated, then
gain = gm (R_L || 1/gds) and fp = 1 / (2 pi R_out C_out). The resistor is the
kit's model as ngspice runs it: body plus heads, scaled by the res corner. The
model's body has temperature coefficients, but ngspice gives the same resistance
at 85 C and -40 C as at 27 C (seen in one op per corner of an 18.93 um load:
139.4 kOhm at tt, 160.3 kOhm at ss_hot and 118.5 kOhm at ff_cold), so the tool
applies none. Between the table's lengths the lookups interpolate linearly in L;
p5 below sits at L 1.33 um and its prediction is within 1.7 % of ngspice.

## The proof

Nine sizings, chosen before the first run and kept, span gain 2 to 8 V/V, pole
5 to 50 MHz, load 20 to 100 fF, gm/ID 8 to 25 and four corners. Each is rendered
from the cell template and simulated in the sign-off bench (`benches/stage_ac.sp`
with the sizing's reference current, bias diode, input drop and load) in ngspice,
in parallel. The bar is 15 % between predicted and simulated gain (V/V),
bandwidth and current. A sized target is met when the simulated gain and pole are
at least their targets and the simulated tail current is at most 1.25 I_min.
Figures from a `make proof` run on the tree that this table was committed with.

| sizing | corner | gm/ID | C fF | gain target / pred / sim | pole MHz target / pred / sim | tail uA I_min / pred / sim | I / I_min | targets met |
|---|---|---|---|---|---|---|---|---|
| p1 | tt | 20 | 50 | 4.2 / 4.243 / 4.271 | 15 / 17.64 / 17.54 | 2.014 / 2.422 / 2.422 | 1.20 | yes |
| p2 | tt | 10 | 20 | 2.0 / 2.020 / 2.023 | 50 / 52.93 / 53.39 | 2.586 / 2.785 / 2.785 | 1.08 | yes |
| p3 | tt | 22 | 100 | 8.0 / 8.082 / 8.124 | 5 / 6.05 / 6.01 | 2.326 / 2.874 / 2.871 | 1.23 | yes |
| p4 | tt | 15 | 60 | not sized | | | | |
| p5 | ss_hot | 12 | 30 | 3.0 / 3.031 / 3.014 | 30 / 32.08 / 31.79 | 2.881 / 3.137 / 3.141 | 1.09 | yes |
| p6 | ss_hot | 18 | 80 | 5.0 / 5.052 / 5.066 | 20 / 22.55 / 22.40 | 5.649 / 6.468 / 6.475 | 1.15 | yes |
| p7 | ff_cold | 25 | 40 | 4.0 / 4.039 / 4.059 | 8 / 8.55 / 8.54 | 0.669 / 0.730 / 0.729 | 1.09 | yes |
| p8 | tt | 8 | 25 | not sized | | | | |
| p9 | fs | 14 | 100 | 2.5 / 2.527 / 2.540 | 25 / 29.87 / 30.89 | 5.734 / 7.013 / 7.012 | 1.22 | yes |

| sizing | pair | load | input drop | tail |
|---|---|---|---|---|
| p1 | 2 x 1 um, L 0.75 um | 25.49 um | 227 mV | 1 x 1 um, L 2 um, gm/ID 10 |
| p2 | 1 x 1 um, L 3 um | 20.18 um | 207 mV | 5 x 1 um, L 4 um, gm/ID 12 |
| p3 | 5 x 1 um, L 0.75 um | 39.64 um | 420 mV | 9 x 1 um, L 2 um, gm/ID 18 |
| p5 | 1 x 1 um, L 1.32 um | 19.91 um | 264 mV | 2 x 1 um, L 2 um, gm/ID 10 |
| p6 | 3 x 1 um, L 0.35 um | 11.08 um | 303 mV | 5 x 1 um, L 2 um, gm/ID 10 |
| p7 | 2 x 1 um, L 1.5 um | 75.72 um | 173 mV | 1 x 1 um, L 2 um, gm/ID 10 |
| p9 | 8 x 1 um, L 4 um | 7.22 um | 186 mV | 3 x 1 um, L 2 um, gm/ID 10 |

Every sized target is met, and every predicted figure is within 3.3 % of
ngspice (p9's pole, read low). Since the predictor counts the gate overlap
capacitance (*lim_amp*, "Predicted against simulated"), p9 needs eight fingers a
side where seven met its 25 MHz pole before, and lands at 29.87 MHz predicted
and 30.89 MHz simulated (26.63 and 26.83 with seven); the others moved by under
2 %. Seven of nine sizings are within the bar on every figure; the
specification asks for eight. p4 and p8 are refused, and both stand on the
pending list as misses (`sizing:p4/...`, `sizing:p8/...`). `make proof` fails
when a miss is not listed or a listed one no longer misses.

p2 was refused before the drop was chosen. At gain 2 and gm/ID 10 its drop is
207 mV, which raises a copy's input to vdd - 0.21 V and leaves its tail room.

p8 asks gain 3 at gm/ID 8, a drop near 0.38 V, and the copy's pair then has
VCM - VGS below zero at fs. The tool reports that gain 2.11 fits at gm/ID 8,
and gm/ID 10 at gain 3.

p4 asks gain 6 at gm/ID 15, a drop of 0.42 V. At no table L, no tail gm/ID up
to 26 and no tail L of 1, 2 or 4 um does a copy's tail keep VDsat + 50 mV: at
L 4 um the room at ss_hot is 93 mV against 101 mV. The tool reports that gain
5.75 fits at gm/ID 15, and gm/ID 16 at gain 6. The earlier proof sized p4 with
its input fixed at vdd - 0.3 V. That sizing was simulated in the stage bench
(a run of `gauge.proof.bench_deck` with its input drop set) at its own output
common mode, which is where a copy of it sits:

| corner | input drop | tail node | tail VDsat + 50 mV (tables) | gain | current |
|---|---|---|---|---|---|
| fs | 300 mV | 272.7 mV | 206.8 mV | 6.015 | 3.516 uA |
| fs | 420 mV (its own output) | 175.0 mV | 206.8 mV | 5.819 | 3.351 uA |
| ss_hot | 300 mV | 247.3 mV | 237.2 mV | 6.118 | 3.500 uA |
| ss_hot | 480 mV (its own output) | 112.7 mV | 237.2 mV | 5.175 | 2.713 uA |

So a chain of p4 stages loses a fifth of its tail current and 15 % of its gain at
ss_hot, which is what the headroom equation refuses.

## Hand calculation of one sizing

p1 at tt, from the sizing and the tables: two fingers at L 0.75 um, load
25.49 um, and at the bench's bias gm = 23.93 uS, gds = 0.316 uS, C_out = 50.40 fF.

| quantity | by hand | tool | ngspice |
|---|---|---|---|
| R_L | 2000 x (25.49 - 0.0592) / 0.2712 + 2 x 188.2 / 1.681 = 187.8 kOhm | 187.8 kOhm | |
| R_out | 1 / (1 / 187.8 k + 0.316 u) = 177.3 kOhm | | |
| gain | 23.93 uS x 177.3 kOhm = 4.243 | 4.243 | 4.271 |
| pole | 1 / (2 pi x 177.3 kOhm x 50.40 fF) = 17.81 MHz | 17.81 MHz | 17.54 MHz |
| I_min | 2 x 2 pi x 15 MHz x 4.2 x 50.40 fF / 20 = 1.995 uA | 1.995 uA | |
| drop | 2.422 uA / 2 x 187.8 kOhm = 227 mV | 227 mV | |

`tests/test_sizing.py` holds the least-current equation to the lim_stage target
by hand (2 x 2 pi x 15 MHz x 4.2 x 50 fF / 20 = 1.979 uA), and the target checks
to a case just past each bound.

## Operating points and the swapped_tables fault

`tests/test_operating_point.py` sizes an nfet mirror (10 uA, gm/ID 12, L 1 um)
and a pfet mirror (5 uA, gm/ID 10, L 0.5 um) with `gauge/design/mirror.py`,
renders them from `gauge/templates/mirror.spice.j2` and compares the tool's VGS
(within 5 mV), diode and output current (within 2 %) and gm (within 3 %) with one
ngspice op. The planted fault `tests/faults/swapped_tables.patch` swaps the nfet
and pfet tables inside `Table.grid`; with it the test fails with "operating
point differs from ngspice" (the nfet's gm predicted at 119.7 uS against
207.2 uS), and signoff's faults check shows it caught.
