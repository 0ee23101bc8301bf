# Design review: where each finding is handled

The design review of the plan (*Design review of the plan*, shared) found ten
faults, R1 to R10. This table names, for each, the test or run that shows it
handled, or the part it comes with while that part is not built. The cases of
the second review are in *Design review* (doc).

| R | finding, in short | handled by | state |
|---|---|---|---|
| R1 | the offset loop as budgeted cannot be built; it needs an integrating loop, f_hp <= 300 Hz | ac bench's f_hp_khz and the row loop_hp | not built yet: comes with the offset loop (lim_amp) |
| R2 | a residual input offset moves the edge by asin(Vr / 3 mV); size the loop from phase_mismatch | row phase_mismatch, 20 samples; the study's per-sample prediction | not built yet: comes with the phase bench and the study |
| R3 | an input pair at vdd/2 has no tail headroom at fs and ss_hot | the sizing's headroom equation at fs and ss_hot (`gauge/design/stage.py`; `tests/test_sizing.py` steps 2 mV either side of its limit); row stage_headroom (tail node at least 226 mV, the tail's 176 mV VDsat plus 50 mV) at all five corners on the extracted lim_stage, in `signoff run signoff/lim_amp.toml`; S1 comes with lim_amp | built for S2..S4; S1 not built yet |
| R4 | nfet_03v3_nvt is modelled only for L 0.5..0.908 um | `gauge/kit.py` holds the range, read against the kit's model bins; `tests/test_kit.py` shows L = 0.91 um raising before ngspice runs; the native device's table grid is L 0.5..0.9 um, and `make tables` simulates every grid point at all five corners in CI | built |
| R5 | short_offset_cap cannot fail gain on a symmetric netlist | the ac bench's 3 mV DC input offset; fault short_offset_cap | not built yet: comes with the offset loop and the ac bench |
| R6 | open_tail cannot fail a current row that has only a maximum | row current_min; fault open_tail on the built layout | not built yet: comes with the lim_amp layout |
| R7 | the phase bench as first written costs 9.4 CPU-hours a run | cosine onset, 2..5 ns steps with cubic interpolation, compared once with a 0.185 ns reference | not built yet: comes with the phase bench |
| R8 | each amplitude is measured before the loop settles | each amplitude from the loop's large-signal steady state; row phase_settled | not built yet: comes with the phase bench |
| R9 | noise densities on the full table grid cost 68 min a corner | noise on the sub-grid VSB = 0, VDS = vdd/2 in the same deck, which keeps ngspice's default SPARSE solver (`tests/test_tables.py` holds the deck to it); the benchmark in *Device tables* (docs) gives the sub-grid's time | built |
| R10 | ngspice leaves a beta-multiplier's zero state by itself, so startup cannot see a missing start-up device | start-up bench from a forced zero state and a ramp; fault no_startup; row startup_off | not built yet: comes with the bias |

A second fact about the kit came up while the stage was sized: instances of
nfet_01v8_lvt and pfet_01v8_lvt with 1 um fingers and a total W of 4 to 7 um
stop ngspice in the kit's BSIM4 parameter check (Pclm below zero in the
3..5 um and 5..7 um bins, seen at tt, ss and ff). Every MOS instance is
therefore written as one finger with a multiplier, and `gauge/kit.py` refuses
the failing multi-finger sizes (`tests/test_kit.py`).
