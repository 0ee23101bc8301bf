# Stage sizing

The tool sizes a resistively loaded differential stage (`gauge/design/stage.py`)
from the device tables and predicts its figures (`gauge/predict.py`). The
sizing runs at a design corner, holds the gain at every corner it is given, and
checks the tail's headroom at fs and ss_hot (design review R3).

## Method

| step | equation or rule |
|---|---|
| pair L | the shortest table L (or at least `min_l_um`) where gm/gds at the chosen gm/ID reaches 3 times the gain |
| pair bias | VGS from gm/ID; the tail node VCM - VGS is also the pair's VSB, so the two are iterated |
| gm | A = gm R_out and fp = 1 / (2 pi R_out C_out), so gm = 2 pi fp A C_out, with C_out = C_L + the pair's Cgd + the load's end capacitance |
| fingers | ID = gm / (gm/ID), fingers = ID / (ID/W x 1 um) rounded up (to a multiple of 8 for the laid-out stage) |
| load | A = gm_c / (1/R_L,c + gds_c) at each gain corner c at the bias current, R_L drawn for the corner that asks the longest resistor (the kit's sheet resistance is 1700, 2000 or 2300 ohm/sq) |
| pole | if the longer load drops the design corner's pole below the target, fingers are added and the load is found again |
| tail | current 2 ID; the first gm/ID from 10 up (steps of 2, to 22) whose VDsat gives VCM - VGS >= VDsat + 50 mV at fs and ss_hot |

The predicted figures at a corner follow the bench: the tail mirrors the bench's
reference from a diode of the tail's size, so the tail current is read from the
table at the tail node's VDS; the tail node and the pair's VGS are iterated;
then gain = gm (R_L || 1/gds) and fp = 1 / (2 pi R_out C_out). The resistor is
the kit's model as ngspice runs it: body plus heads, scaled by the res corner.
The model's body has temperature coefficients, but ngspice gives the same
resistance at 85 C and -40 C as at 27 C (seen in one op per corner of an 18.93 um
load: 139.4 kOhm at tt, 160.3 kOhm at ss_hot and 118.5 kOhm at ff_cold), so the
tool applies none.

## The proof

Nine sizings, chosen before the first run and kept, span gain 2 to 8 V/V, pole
5 to 50 MHz, load 20 to 100 fF, gm/ID 8 to 25 and four corners. Each is rendered
from the cell template and simulated in the sign-off bench (`benches/stage_ac.sp`
with the sizing's reference current, bias diode and load) in ngspice, in
parallel. The bar is 15 % on gain (V/V), bandwidth and current. Figures from
`make proof` at commit 6e93a13.

| sizing | corner | target (A, fp MHz, C fF, gm/ID) | gain pred / sim | bw MHz pred / sim | current uA pred / sim |
|---|---|---|---|---|---|
| p1 | tt | 4.2, 15, 50, 20 | 4.054 / 4.074 (-0.5 %) | 19.19 / 19.02 (+0.9 %) | 2.474 / 2.474 (0.0 %) |
| p2 | tt | 2.0, 50, 20, 10 | not sized | | |
| p3 | tt | 8.0, 5, 100, 22 | 7.660 / 7.689 (-0.4 %) | 5.146 / 5.104 (+0.8 %) | 2.272 / 2.272 (0.0 %) |
| p4 | tt | 6.0, 10, 60, 15 | 5.748 / 5.727 (+0.4 %) | 29.99 / 29.73 (+0.9 %) | 8.612 / 8.611 (0.0 %) |
| p5 | ss_hot | 3.0, 30, 30, 12 | 2.877 / 2.878 (0.0 %) | 125.2 / 123.4 (+1.5 %) | 11.14 / 11.13 (+0.1 %) |
| p6 | ss_hot | 5.0, 20, 80, 18 | 4.776 / 4.792 (-0.3 %) | 22.90 / 22.55 (+1.6 %) | 6.117 / 6.118 (0.0 %) |
| p7 | ff_cold | 4.0, 8, 40, 25 | 3.870 / 3.894 (-0.6 %) | 18.23 / 18.09 (+0.8 %) | 1.455 / 1.455 (0.0 %) |
| p8 | tt | 3.0, 40, 25, 8 | not sized | | |
| p9 | fs | 2.5, 25, 100, 14 | 2.405 / 2.397 (+0.3 %) | 49.56 / 49.29 (+0.6 %) | 10.49 / 10.50 (-0.1 %) |

Seven of nine sizings are within the bar on every figure; the specification
asks for eight. p2 and p8 are refused by the headroom equation: at an input of
vdd - 0.3 V a pair at gm/ID 10 or 8 leaves 108 mV and 64 mV at fs, less than the
tail's VDsat plus 50 mV even in weak inversion. Both stand on the pending list
as misses (`sizing:p2/...`, `sizing:p8/...`), and `make proof` fails when a miss
is not listed or a listed one no longer misses.

The sized gains fall 3 to 5 % below their targets because the bench's mirror
delivers less than the design current (the tail's VDS is below the diode's),
and p5's pole lands at 125 MHz against a 30 MHz target because one finger at
gm/ID 12 already carries more current than the pole asks. Neither is caught by
the 15 % bar, which compares the prediction with the simulation, not with the
target.

## Hand calculation of one sizing

p1 at tt, from the sizing and the tables: one finger at L 0.35 um, load
23.58 um, and at the bench's bias gm = 24.62 uS, gds = 0.318 uS, C_out = 50.37 fF.

| quantity | by hand | tool | ngspice |
|---|---|---|---|
| R_L | 2000 x (23.58 - 0.0592) / 0.2712 + 2 x 188.2 / 1.681 = 173.7 kOhm | 173.7 kOhm | |
| R_out | 1 / (1 / 173.7 k + 0.318 u) = 164.6 kOhm | | |
| gain | 24.62 uS x 164.6 kOhm = 4.05 | 4.054 | 4.074 |
| pole | 1 / (2 pi x 164.6 kOhm x 50.37 fF) = 19.2 MHz | 19.19 MHz | 19.02 MHz |

## Operating points and the swapped_tables fault

`tests/test_operating_point.py` sizes an nfet mirror (10 uA, gm/ID 12, L 1 um)
and a pfet mirror (5 uA, gm/ID 10, L 0.5 um) with `gauge/design/mirror.py`,
renders them from `gauge/templates/mirror.spice.j2` and compares the tool's VGS
(within 5 mV), diode and output current (within 2 %) and gm (within 3 %) with one
ngspice op. The planted fault `tests/faults/swapped_tables.patch` swaps the nfet
and pfet tables inside `Table.grid`; with it the test fails with "operating
point differs from ngspice" (the nfet's gm predicted at 119.7 uS against
207.2 uS), and signoff's faults check shows it caught.
