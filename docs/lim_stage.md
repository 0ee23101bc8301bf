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

The sizing is the hand budget in `gauge/design/stage.py`, where each number
carries its equation. The table-based sizing will replace it.

| item | value | from |
|---|---|---|
| tail current | 3.2 uA | budget about 3 uA; row at most 4 uA |
| load R_L | 187.5 kOhm | V_drop / I_D = 0.3 V / 1.6 uA |
| load device | res_xhigh_po 0.35 um x 25.48 um | l = R_L weff / Rs + 0.0592 um, weff = 0.271 um, Rs = 2 kOhm/sq |
| pair | 8 fingers of 1 um a side, L 0.5 um | gm >= A / R_L = 22.4 uS for A = 4.2; ID/W = 0.2 uA/um, gm/ID about 20 |
| tail device | 2 fingers of 1 um, L 2 um | output resistance; VDsat 144 mV at tt, 171 mV at ss_hot |
| pole | 17.0 MHz | 1 / (2 pi R_L (40 fF + 10 fF)), 10 fF for the next input, junctions and wires |
| headroom bound | 220 mV | tail VDsat 170 mV plus 50 mV (design review R3) |

Every MOS instance is one 1 um finger with a multiplier: the kit's models
refuse 4 to 7 fingers of 1 um in one instance (Pclm below zero, see *Design
review: where each finding is handled*).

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
| area | 581.25 um2 | `signoff run signoff/lim_amp.toml` in `.ci/run`, commit 022b2da |
| wiring capacitance | 20.53 fF | same run |

## Predicted against simulated

The rows are the project's own (`signoff/lim_amp.toml`): stage_gain at least
12 dB, stage_bw at least 15 MHz, stage_current at most 4 uA and stage_headroom
at least 220 mV, at every corner. The bench (`benches/stage_ac.sp`) biases the
tail from an ideal 3.2 uA into a diode-connected copy of the tail, holds the
inputs at vdd - 0.3 V and loads each output with 40 fF.

The schematic figures come from `signoff sim signoff/lim_amp.toml stage_ac
--schematic --corner CORNER` at commit c4dd15e, and the extracted ones from
`signoff run signoff/lim_amp.toml` in `.ci/run` on a clean clone at commit
022b2da (the cell's netlist is the same in both).

| corner | gain, dB (hand / sch / ext) | bw, MHz (hand / sch / ext) | current, uA (hand / sch / ext) | tail node, mV (sch / ext) |
|---|---|---|---|---|
| tt | 15.6 / 15.98 / 15.98 | 17.0 / 21.10 / 18.66 | 3.2 / 3.09 / 3.09 | 364.0 / 364.0 |
| ss_hot | | / 18.34 / 16.15 | / 3.08 / 3.08 | 322.0 / 322.0 |
| ff_cold | | / 24.88 / 22.09 | / 3.09 / 3.09 | 397.0 / 397.0 |
| sf | | / 21.23 / 18.86 | / 3.12 / 3.12 | 399.2 / 399.2 |
| fs | | / 20.98 / 18.47 | / 3.06 / 3.06 | 328.8 / 328.8 |

The hand gain is gm R_L with gm/ID = 20 at 1.6 uA (32 uS, 6.0 V/V); the hand
budget gives no per-corner figures. Gain, current and tail node do not change
with extraction, since they are set at 150 kHz and at DC. The bandwidth loses
11 to 12 % to the layout's junctions and wiring, and its lowest value, 16.15 MHz
at ss_hot, is 7.7 % above the row. The tail node stays at least 102 mV above
the headroom bound at fs and ss_hot, the corners that design review R3 names.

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
damage applied (the layout as at commit 4fee4e8, unchanged since), and from
`make check-layout` at commit ecaa3f2 on the same copies:

| damage | LVS | DRC | layer check |
|---|---|---|---|
| ring's tap and contacts deleted (the fault) | fails: the pair's bodies land on an untied substrate net, because the ring is this cell's only substrate tap | fails: LU.2, n-diffusion farther than 15 um from a p-tap | fails: open in tap |
| a 1 um gap cut through the ring's left side in every layer | matches (5 devices and 7 ports) | fails only where the cut crosses contacts (licon.7, li.5) | fails: open in tap, li, met1 |

So LVS sees the deleted ring only because nothing else in lim_stage taps the
substrate. A ring with a gap, or a ring deleted from a block with other taps,
extracts to the same netlist, and the layer check is what catches it.
