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
| OUTP, OUTN | differential output, common mode vdd - 0.3 V |
| VBN | tail gate bias |

## Sizing

The tool sizes the stage from the device tables (`gauge/design/stage.py`, the
target `LIM_STAGE`; the method is in *Stage sizing* (docs)). The pole is sized at
ss_hot, the corner of least gm/ID and most resistance and capacitance, the gain
of 4.2 V/V (12.5 dB, the first-cut budget) is held at all five corners, and the
tail's headroom is checked at fs and ss_hot.

| item | first-cut budget | tool (tables) |
|---|---|---|
| pair | 8 fingers of 1 um a side, L 0.5 um, gm/ID about 20 | 8 fingers of 1 um a side, L 0.75 um, gm/ID 20 at ss_hot |
| tail current | 3.2 uA | 3.274 uA (the bench's reference) |
| load | res_xhigh_po 0.35 x 25.48 um, 187.5 kOhm | res_xhigh_po 0.35 x 16.74 um, 123.3 kOhm at 2 kOhm/sq |
| tail device | 2 fingers of 1 um, L 2 um | 2 fingers of 1 um, L 2 um, gm/ID 10 |
| tail VDsat | 170 mV (op at ss_hot) | 176 mV (table at ss_hot) |
| headroom bound | 220 mV | 226 mV (row stage_headroom) |
| load capacitance sized for | 40 fF + 10 fF | 50 fF: the bench's 40 fF and 10 fF for the layout |

L is 0.75 um, longer than the gain asks (0.35 um reaches gm/gds of 3 x 4.2),
because it lowers ID/W so that 8 fingers a side, the layout's two ABBA rows,
carry about 3 uA. Every MOS instance is one 1 um finger with a multiplier: the
kit's models refuse 4 to 7 fingers of 1 um in one instance (Pclm below zero, see
*Design review: where each finding is handled*).

## Layout

The layout is written by `gauge layout lim_stage` into `layout/lim_stage.tcl`
and built by `make layout` with Magic. The pair sits in two facing rows, each
dummy-A-B-B-A-dummy in 2-finger units about a shared drain, so the A and B
centroids coincide on both axes. The dummies have the pair's L and finger width
with gate, source and drain on VSS, and a p-tap ring on VSS (tap, contacts, li
and met1) encloses the pair and the tail. The two loads stand side by side
between two dummy resistors, in a second loop of the ring. The outputs leave the
channel between the rows sideways onto the loads, which keeps their wiring
capacitance low: the stage's bandwidth at ss_hot is set by it.

| figure | value | run |
|---|---|---|
| area | 501.85 um2 | `signoff run signoff/lim_amp.toml` on a clean copy of commit 6e93a13 |
| wiring capacitance | 23.18 fF | same run |

## Predicted against simulated

The rows are the project's own (`signoff/lim_amp.toml`): stage_gain at least
12 dB, stage_bw at least 15 MHz, stage_current at most 4 uA and stage_headroom
at least 226 mV, at every corner. The bench (`benches/stage_ac.sp`) biases the
tail from an ideal 3.274 uA into a diode-connected copy of the tail, holds the
inputs at vdd - 0.3 V and loads each output with 40 fF.

The predictions come from `gauge.predict.stage_figures` on the sizing at commit
6e93a13, the schematic figures from `signoff sim signoff/lim_amp.toml stage_ac
--schematic --corner CORNER` at that commit, and the extracted ones from
`signoff run signoff/lim_amp.toml` on a clean copy of that commit.

| corner | gain, dB (pred / sch / ext) | bw, MHz (pred / sch / ext) | current, uA (pred / sch / ext) | tail node, mV (pred / sch / ext) |
|---|---|---|---|---|
| tt | 12.40 / 12.44 / 12.44 | 34.04 / 31.95 / 28.11 | 3.166 / 3.165 / 3.165 | 367.4 / 365.6 / 365.6 |
| ss_hot | 12.46 / 12.45 / 12.45 | 29.64 / 27.73 / 24.30 | 3.152 / 3.139 / 3.139 | 326.5 / 324.0 / 324.0 |
| ff_cold | 12.22 / 12.34 / 12.34 | 40.03 / 37.74 / 33.33 | 3.163 / 3.199 / 3.199 | 399.0 / 398.1 / 398.1 |
| sf | 12.51 / 12.52 / 12.52 | 34.09 / 32.11 / 28.38 | 3.193 / 3.193 / 3.193 | 397.7 / 397.1 / 397.1 |
| fs | 12.32 / 12.36 / 12.36 | 34.00 / 31.81 / 27.86 | 3.137 / 3.136 / 3.136 | 336.0 / 334.1 / 334.1 |

Gain, current and tail node do not change with extraction, since they are set
at 150 kHz and at DC. The prediction reads the bandwidth 6 to 7 % above the
schematic, a difference not yet traced to its capacitance; the layout's
junctions and wires take another 12 to 13 %. The lowest bandwidth, 24.30 MHz at ss_hot, is 62 % above the row, and the
lowest gain, 12.34 dB at ff_cold, is 0.34 dB above it. The tail node stays at
least 98 mV above the headroom bound at fs and ss_hot, the corners that design
review R3 names.

The first-cut budget's sizing (`first_cut_budget()`, kept for comparison) gave
15.9 to 16.0 dB and 16.2 MHz at ss_hot after extraction (commit 022b2da): it
spent its margin on gain, the tool's sizing spends it on bandwidth.

The stage's measurements in the bench were compared once with a linear stand-in
of known figures (`tests/test_stage_bench.py`): gain 2 gm R_L = 6 (15.56 dB),
pole 1 / (2 pi 200 kOhm 50 fF) = 15.92 MHz, 3 uA and a 300 mV tail node.

Not yet done for this cell: mismatch (its offset is the offset loop's to
cancel, and comes with lim_amp's rows).

## Layer checks

Extraction and LVS see devices and nets, not how they are drawn, so
`gauge/checks/guard.py` (`make check-layout`) reads the built layout through
Magic for each matched group that the sizing names (the pair and the loads). It
flattens and extracts the cell, then checks three properties and prints a line
for each.

| property | passes when |
|---|---|
| guard_ring | the group's devices and dummies are enclosed by a closed ring in each of tap, li and met1, and the tap is on the group's well net (VSS), by Magic's own connectivity |
| common_centroid | the A and B fingers' centroids lie within one 5 nm grid step on both axes, and the order is mirror-symmetric in every row or point-symmetric over the rows; asked for the pair only, the loads are side by side |
| dummies | each row of the group ends in a tied-off dummy (gate on VSS, or both resistor ends on one net) of the group's finger size at both ends |

A missing layout, a missing cell, a group whose nets are not found, a garbled
file or any Magic error stops the check with a failure. The fault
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
