# lim_stage

`lim_stage` is one differential gain stage of the limiting chain, the S2..S4
stage of the first-cut budget. An nfet_01v8_lvt pair drives two res_xhigh_po
loads to VDD from an nfet_01v8_lvt tail. The tail's gate (VBN) comes from the
block's bias, and the stage's input sits at the previous stage's output common
mode, about vdd - 0.3 V.

| port | use |
|---|---|
| VDD, VSS | supply and ground |
| INP, INN | differential input, common mode about vdd - 0.3 V |
| OUTP, OUTN | differential output, common mode about vdd - 0.21 V at tt |
| VBN | tail gate bias |

## Sizing

The tool sizes the stage from the device tables (`gauge/design/stage.py`, the
target `LIM_STAGE`; the method is in *Stage sizing*). The pole of 15 MHz is
sized at ss_hot, the corner of least gm/ID and most resistance and capacitance,
with 50 fF on each output (the bench's 40 fF and 10 fF for the layout). The gain
of 4.2 V/V (12.5 dB, the first-cut budget) is held at all five corners, and the
tail's headroom is checked at fs and ss_hot. S2 takes its input from S1, whose
output common mode is taken as vdd - 0.3 V, so the input drop is fixed at 0.3 V
rather than chosen.

| item | first-cut budget | tool (tables) |
|---|---|---|
| pair | 8 fingers of 1 um a side, L 0.5 um, gm/ID about 20 | 8 fingers of 1 um a side, L 1 um, gm/ID 20 at ss_hot |
| tail current | 3.2 uA | 2.862 uA (the bench's reference) |
| load | res_xhigh_po 0.35 x 25.48 um, 187.5 kOhm | res_xhigh_po 0.35 x 20.24 um, 171.4 kOhm at ss_hot (2.3 kOhm/sq) |
| tail device | 2 fingers of 1 um, L 2 um | 2 fingers of 1 um, L 2 um, gm/ID 10 |
| tail VDsat | 170 mV (op at ss_hot) | 166 mV (table at ss_hot) |
| headroom bound | 220 mV | 226 mV (row stage_headroom) |

Eight fingers a side fill the layout's two ABBA rows, and they are the least
the layout draws. At every table L up to 1 um they carry more current than the
targets ask, so the tool takes L 1 um, where they carry the least. The stage
draws 1.38 times the least current that meets gain and pole (1.99 uA), and the
sizing names that quantum. L is held at or under 1 um because the pair's gate
is the previous stage's load, which the 50 fF leaves out. The row
stage_headroom stays at the 226 mV set from the earlier sizing's 176 mV VDsat,
which is stricter than this sizing's 216 mV.

Every MOS instance is one 1 um finger with a multiplier: the kit's models
refuse 4 to 7 fingers of 1 um in one instance (Pclm below zero, see *Design
review*, first review).

## Layout

The layout is written by `gauge layout lim_stage` into `layout/lim_stage.tcl`
and built by `make layout` with Magic; `gauge/layout/lim_stage.py` draws S1
(`s1_stage`) with the same function and a plan of its own. The pair sits in two
facing rows, each dummy-A-A-B-B-B-B-A-A-dummy in 2-finger units about a shared
drain (AABBBBAA), so the A and B centroids coincide on both axes. The dummies
have the pair's L and finger width with gate, source and drain on VSS, and a
p-tap ring on VSS (tap, contacts, li and met1) encloses the pair and the tail.
The two loads stand side by side between two dummy resistors, in a second loop
of the ring, each drawn as four series segments of 5.06 um (4.9 um of body;
Magic extracts l = 5.06 um a segment, 20.24 um a load as in the schematic), so
that the cell is 28.61 x 14.96 um: one segment of 20.24 um made it 21.41 x
30.14 um, and it sets the height of lim_amp's row of stages. The outputs leave
the channel between the rows sideways onto the loads, which keeps their wiring
capacitance low: the stage's bandwidth at ss_hot is set by it. Every port comes
to an 800 nm metal-3 pin along the cell's bottom edge, where lim_amp's top cell
reaches it (*lim_amp*, "Layout").

| figure | value | run |
|---|---|---|
| area | 436.32 um2 | `signoff run signoff/lim_amp.toml --only drc,lvs` on commit 677114d |
| wiring capacitance of OUTP / OUTN | 4.55 / 4.53 fF (VSS 1.76 / 1.58, each other 1.32, the tail 0.88 / 0.82) | `python -m gauge.wiring` on the netlist that `signoff sim signoff/lim_amp.toml stage_ac` extracted on commit 7db1469 |

## Predicted against simulated

The rows are the project's own (`signoff/lim_amp.toml`): stage_gain at least
12 dB, stage_bw at least 15 MHz, stage_current at most 4 uA and stage_headroom
at least 226 mV, at every corner. The bench (`benches/stage_ac.sp`) biases the
tail from an ideal 2.862 uA into a diode-connected copy of the tail, holds the
inputs at vdd - 0.3 V and loads each output with 40 fF.

The predictions come from `gauge.predict.stage_figures` on the sizing, the
schematic figures from `signoff sim signoff/lim_amp.toml stage_ac --schematic
--corner CORNER` on the tree that the predicted and schematic columns were
committed with, and the extracted ones from `signoff sim signoff/lim_amp.toml
stage_ac` on commit 7db1469 (the layout with its loads in four segments and its
pins).

| corner | gain, dB (pred / sch / ext) | bw, MHz (pred / sch / ext) | current, uA (pred / sch / ext) | tail node, mV (pred / sch / ext) |
|---|---|---|---|---|
| tt | 12.74 / 12.78 / 12.75 | 27.09 / 26.67 / 22.03 | 2.769 / 2.769 / 2.769 | 369.7 / 368.3 / 368.3 |
| ss_hot | 12.82 / 12.82 / 12.78 | 23.57 / 23.13 / 19.05 | 2.759 / 2.748 / 2.748 | 329.6 / 327.1 / 327.2 |
| ff_cold | 12.55 / 12.67 / 12.63 | 31.87 / 31.53 / 26.13 | 2.766 / 2.798 / 2.798 | 401.3 / 400.4 / 400.4 |
| sf | 12.85 / 12.86 / 12.82 | 27.13 / 26.80 / 22.23 | 2.793 / 2.793 / 2.793 | 398.4 / 397.9 / 398.0 |
| fs | 12.66 / 12.71 / 12.67 | 27.05 / 26.55 / 21.84 | 2.745 / 2.744 / 2.744 | 340.5 / 338.6 / 338.6 |

Current and tail node do not change with extraction, since they are set at DC;
the gain moves by -0.03..-0.04 dB (not traced). The gain is at least the target's 12.46 dB (4.2 V/V) at every
corner, lowest at ff_cold, the corner that sets the load. The prediction reads
the bandwidth 1 to 2 % above the schematic. It read 6 to 7 % above until the
predictor counted the pair's gate overlap capacitance (cgso = cgdo from the
kit's models, which the tables' intrinsic capacitances leave out; *lim_amp*,
"Predicted against simulated"), and the layout's junctions and wires take
another 17 to 18 % (12 to 13 % with the loads in one segment, before lim_amp's
row asked for a lower cell). The lowest bandwidth, 19.05 MHz at ss_hot, is 27 %
above the row, and the lowest gain, 12.63 dB at ff_cold, is 0.63 dB above it.
The tail node stays at least 101 mV above the headroom bound at fs and ss_hot,
the corners that design review R3 names.

The earlier sizing (L 0.75 um, 3.274 uA) put the extracted pole at 24.30 MHz at
ss_hot and the gain at 12.34 dB at ff_cold, under the target's 12.46 dB. Landing
on the targets cut the current by 12 % and raised the lowest gain above the
target. The first-cut budget's sizing (`first_cut_budget()`, kept for
comparison) gave 15.9 to 16.0 dB and 16.2 MHz at ss_hot after extraction
(commit 022b2da).

The stage's measurements in the bench were compared once with a linear stand-in
of known figures (`tests/test_stage_bench.py`): gain 2 gm R_L = 6 (15.56 dB),
pole 1 / (2 pi 200 kOhm 50 fF) = 15.92 MHz, 3 uA and a 300 mV tail node.

Not yet done for this cell: mismatch (its offset is the offset loop's to
cancel, and comes with lim_amp's rows).

## Layer checks

Extraction and LVS see devices and nets, not how they are drawn, so
`gauge/checks/guard.py` (`make check-layout`) reads the built layout through
Magic for each matched group that the sizing names (the pair and the loads). It
flattens and extracts the cell, then checks four properties of each group and
prints a line for each: PASS, FAIL, or ERROR for a property that it cannot
judge. An ERROR fails the check as a FAIL does.

| property | passes when |
|---|---|
| guard_ring | the group's devices and dummies are enclosed by a closed ring in each of tap, li and met1, and the tap is on the group's well net (VSS), by Magic's own connectivity |
| common_centroid | the A and B fingers' centroids lie within one 5 nm grid step on both axes, and the order of A and B is mirror-symmetric in every row or point-symmetric over the rows; dummies, tied or not, do not count; asked for the pair only, the loads are side by side |
| finger_size | every A, B and dummy of the group, in every group, has one W and one L |
| dummies | each row of the group ends at both ends in a dummy tied off (MOS gate on VSS, or both resistor ends on VSS) of the group's finger size |

A member is A or B by the net of its gate (MOS) or of one of its ends
(resistor). finger_size names each member that differs from the size most of
them share by role, row, place in the row and position in um, with its size;
when no size is shared by most, it lists every size with its members. W and L
are Magic's: a MOS's from its extraction, a res_xhigh_po_0p35's L likewise, and
its width, which the extraction does not give (the model fixes it), as the mean
of the contact lengths at its two ends. A device at a row's end of the finger's
size whose gate or ends are on a net other than A, B and VSS is reported as a
dummy drawn but not tied to VSS, not as a missing dummy. Removing the ring's
left side in met1, which the pair's left dummies are tied through, gives
guard_ring open in met1, the two left dummies drawn but not tied, and a passing
common_centroid (`tests/test_guard.py::test_ring_metal_open_reports_untied_dummies`).
A load_a or load_b 2 % short fails finger_size naming that load, and a load
dummy 2 % longer or shorter fails finger_size and dummies naming it
(`test_load_two_percent_short_fails`, `test_load_dummy_longer_or_shorter_fails`
in the same file).

A missing layout, a missing cell, a group whose nets are not found, a garbled
file or a Magic error stops the check with "cannot run". Two warnings of
Magic's extractor do not stop it; each fails the cell on a line of its own
(`cell extraction`) with Magic's text, and each property that rests on what
the warning touches is printed as ERROR with the reason:

| Magic prints | the check cannot judge | still judged |
|---|---|---|
| `Warning:  Ports "INN" and "INP" are electrically shorted.` | common_centroid, when A and B are on the shorted nets; a dummy at a row's end that may be on the tie net; the ring's net, when the tie net is shorted (`Ports "VBN" and "VSS"`) | the ring's closure, finger sizes, missing dummies |
| `Device has multiple lengths:  scaling all widths to length N` | finger_size and the dummies' size of the group that holds the device | guard_ring, common_centroid, missing or untied dummies |

Magic names no device in the second warning, and the W it writes for that
device is scaled to one L, not drawn. The check finds the device as the one
whose gate or body paint is not one rectangle and names it; if it finds none,
no group's sizes are judged. The cases are
`test_shorted_inputs_cannot_judge_the_centroid_but_find_a_missing_dummy`,
`test_shorted_outputs_still_judge_the_loads_sizes`,
`test_ring_shorted_to_another_port_cannot_judge_its_net` and
`test_notched_gate_names_what_cannot_be_judged_and_judges_the_rest` in
`tests/test_guard.py`, the last with a 50 nm strip of gate beside one finger
over half its width and a gap cut through the ring, which guard_ring still
reports; on synthetic rows in the same file,
`test_missing_dummy_is_reported_beside_what_cannot_be_judged` and
`test_several_lengths_that_no_notch_explains_cannot_judge_sizes`.

The fault
no_guard_ring (`tests/faults/no_guard_ring.tcl`) deletes the ring's tap and
contacts from the built layout, and signoff's faults check shows the layer check
catching it (`signoff run signoff/lim_amp.toml --only faults` at commit ecaa3f2).

What the other checks see of a damaged ring, from `signoff run
signoff/lim_amp.toml --only drc,lvs,pex` on a copy of the project with the
damage applied (the first-cut sizing's layout, as at commit 4fee4e8), and from
`make check-layout` at commit ecaa3f2 on the same copies:

| damage | LVS | DRC | layer check |
|---|---|---|---|
| ring's tap and contacts deleted (the fault) | fails: the pair's bodies land on an untied substrate net, because the ring is this cell's only substrate tap | fails: LU.2, n-diffusion farther than 15 um from a p-tap | fails: open in tap |
| a 1 um gap cut through the ring's left side in every layer | matches (5 devices and 7 ports) | fails only where the cut crosses contacts (licon.7, li.5) | fails: open in tap, li, met1 |

So LVS sees the deleted ring only because nothing else in lim_stage taps the
substrate. A ring with a gap, or a ring deleted from a block with other taps,
extracts to the same netlist, and the layer check is what catches it.
