Design review
=============

Two reviews of the plan came before design work. The first found ten
faults (R1 to R10), kept in *Design review of the plan* (shared); the second
found four cases, entered here when none of the parts they concern was built,
so they were checked by arithmetic only. A third review tried what had landed.
This page names, for every finding, the test or run that shows it handled, or
the part it comes with while that part is not built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 46 20

   * - R
     - finding, in short
     - handled by
     - state
   * - R1
     - the offset loop as budgeted cannot be built; it needs an integrating loop, f_hp <= 300 Hz
     - an integrating loop (gm-C integrator behind a 0.05 divider, degenerated
       feedback pair into S1's outputs) sized from the f_hp window by the tool;
       the ac bench's f_hp_khz and the row loop_hp, 0.085..0.194 kHz at the five
       corners on the schematic (``signoff run signoff/lim_amp.toml``); the
       loop's area 4048 um2 (``tests/test_lim_amp.py``: just over the budget
       raises); leakage at 85 C in *lim_amp* (``make lim-amp-hand``); on the
       extracted netlist 0.079..0.174 kHz (``.ci/run`` on a clean clone of
       677114d; *lim_amp*, "Layout")
     - built and laid out; loop_hp met after extraction
   * - R2
     - a residual input offset moves the edge by asin(Vr / 3 mV); size the loop from phase_mismatch
     - row phase_mismatch, 20 samples; the study's per-sample prediction; the
       project's row loop_gain (at least 50 dB, from the 20 uV budget) on the ac
       bench, 76.6..80.2 dB on the schematic
     - the DC residual is met: with the X-side cascode's gate on a replica
       (VCN), the ac bench leaves 1.5..6.7 uV at the input at the five corners
       (it was 30.4 uV at ss_hot). phase_mismatch is missed: the integrator's
       own random offset over k sets the samples' phase (*Amplitude to phase*;
       pending list)
   * - R3
     - an input pair at vdd/2 has no tail headroom at fs and ss_hot
     - the sizing's headroom equation at fs and ss_hot (``gauge/design/stage.py``; ``tests/test_sizing.py`` steps 2 mV either side of its limit); row stage_headroom (tail node at least 226 mV, the tail's 176 mV VDsat plus 50 mV) at all five corners on the extracted lim_stage, in ``signoff run signoff/lim_amp.toml``; S1 comes with lim_amp
     - built for S2..S4; S1 is a native pair sized by the same equation at fs
       and ss_hot, +278.5 mV of margin (``tests/test_lim_amp.py``: an lvt pair
       of the same size falls below it; *lim_amp*, "S1: the candidates")
   * - R4
     - nfet_03v3_nvt is modelled only for L 0.5..0.908 um
     - ``gauge/kit.py`` holds the range, read against the kit's model bins; ``tests/test_kit.py`` shows L = 0.91 um raising before ngspice runs; the native device's table grid is L 0.5..0.9 um, and ``make tables`` simulates every grid point at all five corners in CI
     - built
   * - R5
     - short_offset_cap cannot fail gain on a symmetric netlist
     - the ac bench's 3 mV DC input offset; fault short_offset_cap, a bridge
       across the loop's capacitor in the template and in the loop's floorplan
       (a metal-3 resistor body, so the faulted layout still matches its
       schematic: LVS of the patched loop passes); caught by spec:gain on the
       schematic (10.6..26.7 dB) and after extraction (11.44..28.30 dB at the
       five corners: ``signoff sim signoff/lim_amp.toml ac`` on a copy of
       7763405 with the patch applied and ``make schematics layout`` run, as
       signoff's faults check does; that check itself had not run when this was
       written)
     - built
   * - R6
     - open_tail cannot fail a current row that has only a maximum
     - row current_min (22.1 uA: the lowest prediction less 15 %), met after
       extraction at 24.91 uA least (ss_hot); faults open_tail_current and
       open_tail_gain: ``tests/faults/open_tail.tcl`` cuts S1's tail sources
       from VSS in the built layout, and the ac bench reads only nets that the
       top cell labels; on the faulted extraction 15.07..16.61 uA and
       -64.9..-62.9 dB at the five corners (``signoff sim signoff/lim_amp.toml
       ac`` on a copy with the fault's build run in it, commit 7db1469), so both
       rows fail; the faults check builds both at once, so the script turns
       Magic's file locks off and fails when the cut does not take
       (``tests/test_open_tail.py``; *lim_amp*, "Benches, rows and faults")
     - built; both caught by the faults check in ``.ci/run`` on a clean clone
       of 938292a; on 518e022 a locked build cut nothing and
       open_tail_current was missed
   * - R7
     - the phase bench as first written costs 9.4 CPU-hours a run
     - cosine onset; 40 ns steps with 3 ns breakpoints in a window around each
       edge, zero crossings by cubic interpolation; against a 0.185 ns run of
       the bench's own measuring runs at tt, 3 and 300 mV, 0.0012 deg at most
       (``doc/runs/amplitude_phase/reference.py``); a linear RC of known phase,
       within 0.00002 deg (``rc_check.py``); tolerances in ``tolerance.py``
     - built; a run takes about 5 min on the schematic and 19..20 min at the
       corners on the extracted netlist with eight at once (``.ci/run`` on a
       clean clone of 677114d), over case 4's 2 min (pending list,
       study:phase-bench-time)
   * - R8
     - each amplitude is measured before the loop settles
     - each amplitude from the loop's large-signal steady state (a settling run
       that carries every loop node's state from the amplitude before, a move
       of V(X) to the steady state that its net change implies, then the
       measuring run); row phase_settled, drift_deg at most 0.01 deg
     - built; phase_settled met on the schematic (drift_deg 0.0002..0.0020 deg at the five corners; ``signoff run signoff/lim_amp.toml``) and after extraction (0.0003..0.0030 deg; ``.ci/run`` on a clean clone of 677114d)
   * - R9
     - noise densities on the full table grid cost 68 min a corner
     - noise on the sub-grid VSB = 0, VDS = vdd/2 in the same deck, which keeps ngspice's default SPARSE solver (``tests/test_tables.py`` holds the deck to it); the benchmark in *Device tables* gives the sub-grid's time
     - built
   * - R10
     - ngspice leaves a beta-multiplier's zero state by itself, so startup cannot see a missing start-up device
     - start-up bench from a forced zero state and a ramp; started needs the bias
       at its operating point within 20 us (without its start-up device the
       reference leaves its zero state on leakage, 78 us to 32 ms later); fault
       no_startup caught by spec:startup at every corner; row startup_off
       (0.0038 nA at most) in ``signoff run signoff/lim_amp.toml``; the patch
       removes the device from the bias's floorplan too, and the bench reads
       its current on a bench-side copy (the extracted netlist renumbers
       devices); after extraction started at every corner, settle 4.58..8.83
       ms, start-up device 0.0038 nA at most (``signoff sim
       signoff/lim_amp.toml startup`` on 7db1469); no_startup after extraction:
       started 0 at every corner (the same bench on a copy of 7763405 with the
       patch applied and ``make schematics layout`` run; LVS of the patched
       bias passes)
     - built and laid out

A second fact about the kit came up while the stage was sized: instances of
nfet_01v8_lvt and pfet_01v8_lvt with 1 um fingers and a total W of 4 to 7 um
stop ngspice in the kit's BSIM4 parameter check (Pclm below zero in the
3..5 um and 5..7 um bins, seen at tt, ss and ff). Every MOS instance is
therefore written as one finger with a multiplier, and ``gauge/kit.py`` refuses
the failing multi-finger sizes (``tests/test_kit.py``).

Second review
-------------

Each case has a row in ``signoff/lim_amp.toml``, run by the phase and
phase_step benches (*Amplitude to phase*).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - case
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - 1
     - A search that nulls the output average removes the loop's true edge
       shift under mismatch (about 1.1 deg at 3 mV, 0.3 deg at 300 mV with a
       2 mV S1 offset), so the phase bench can report 0.5 deg where the part
       gives 1.3 deg. A matched netlist shows no drift, so phase_settled
       cannot see it.
     - high: the phase rows could pass on a part that fails them
     - The steady-state search finds zero net change of the loop capacitor's
       voltage over one signal period, not a zero output average. In every
       mismatch sample the bench estimates the phase error left by the search
       from that net change and the search slope.
     - row phase_residual (phase.residual_deg at most 0.01 deg, 20 samples):
       the search drives the capacitor's net change over a period to zero
       (``gauge/phase_bench.py``); residual_deg 0.020..0.126 deg at the corners (the bench's floor, about 0.03 deg) and 0.047..17.4 deg in the 20 samples (``signoff run signoff/lim_amp.toml``; *Amplitude to phase*); missed, on the pending list
   * - 2
     - Every amplitude starts from its own steady state, so no bench steps the
       input. After 300 mV the loop holds about 3.9 mV of input-referred
       offset (integrator offset 5 mV, swing 0.6 V); at 3 mV peak the output
       stops toggling until the loop recovers, for milliseconds with a low
       f_hp, while every row passes.
     - medium: the PDC gets no edges after an amplitude change
     - A mismatch transient that steps from 300 mV to 3 mV peak without
       resetting the loop, and reports the time until the phase is within
       0.01 deg of its steady state. The bound is 10 ms: at f_hp = 300 Hz the
       loop's time constant is 0.53 ms, about twice that at 3 mV where
       limiting halves the loop gain, and 4.3 time constants take an error of
       0.75 deg to 0.01 deg (4.6 ms); 10 ms leaves a factor of two. The time
       reached goes in the datasheet.
     - row step_recovery (phase_step.recover_ms at most 10 ms, 20 samples) and
       the project's row step_recovery_corners (the same bound at the five
       corners), the phase_step bench: 25.8..29.9 ms over the samples and
       23.4..30.1 ms at the corners, nearly all extrapolated. The loop holds the
       same duty cycle, set by its own offset, at 300 mV, which puts V(X) about
       20 mV from its place at 3 mV; the step leaves 3.9..21.1 deg to recover
       (*Amplitude to phase*, "The phase_step bench"); missed, on the pending
       list
   * - 3
     - Both start-up runs have no differential input, so the loop's final
       state equals its starting one and startup reads 1 even for a loop
       that latches. With the 3 mV offset the chain asks for about 0.95 V
       and S4 limits during power-up.
     - medium: a loop that cannot recover from overload passes startup
     - The start-up bench runs both cases (forced zero state, supply ramp) at
       +3 mV and at -3 mV DC input. started is 1 only when the outputs, the
       loop's nodes and the bias nodes reach their operating-point values
       within 10 ms, the same bound and reason as case 2.
     - rows startup (locked) and startup_settle (startup.settle_ms at most
       10 ms): the start-up bench's four runs, 4.35..8.40 ms at the five
       corners on the schematic, with the loop's capacitor on VBN (from VSS
       the loop's node took 24..36 ms); 4.58..8.83 ms after extraction
       (``signoff sim signoff/lim_amp.toml startup`` on 7db1469); met
   * - 4
     - Five minutes a phase run and 25 runs a sign-off on two cores take
       62.5 minutes, over the 60 minutes that the whole CI run may take.
     - high: CI could not finish once the phase rows run on the extracted
       lim_amp
     - One phase run takes at most 2 minutes on the extracted netlist (25
       minutes on two cores), and every other CI step gets a share of the
       rest (below).
     - the phase bench's time: 4.5..4.9 min a run at the corners and 4.6..11.3 min in the samples on the schematic, eight runs at once on 8 CPUs (*Amplitude to phase*, "Time a run"); on the extracted netlist 19..20 min at the corners, the netlist reduced exactly first (*lim_amp*, "Layout"); over the 2 minutes, on the pending
       list (study:phase-bench-time)

Review of what had landed
-------------------------

What had landed by commit 4dbcfc7 was tried as a new user would, and a seeded
draw of faults was run on lim_stage's layout. Each finding was repaired.

.. list-table::
   :header-rows: 1
   :widths: 30 36 34

   * - finding
     - repair
     - test or run that covers it
   * - On a fresh clone ``make test`` fell back to a Python without pytest; only
       ``.ci/run`` made the venv.
     - The venv and the editable install are a prerequisite of every target
       that runs Python; ``.ci/run`` only checks the tools and calls
       ``make test``.
     - ``make test`` and then ``make`` on a fresh clone with an empty HOME and
       no venv
   * - The proof sized 7 of 9 targets: p2 and p8 were refused at a fixed
       0.3 V input drop.
     - The drop is chosen from the gain for a stage that drives a copy of
       itself, the tail's gm/ID (to 26) and L (1, 2, 4 um) from the headroom
       equation; a refusal says what would fit.
     - ``make proof``: p2 sized; p8 and p4 refused (pending list, with what
       fits and, for p4, a bench run of a chained copy in *Stage sizing*)
   * - Sizings missed their targets: gains 3 to 5 % under, poles up to four
       times over (current spent for nothing).
     - Size, predict, correct: the predictor's figures are landed 1 % (gain)
       and 3 % (pole) above the targets; L between the table's lengths where
       whole fingers carry too much; current held to 1.25 times the least.
     - ``make proof`` table (every sized target met);
       ``tests/test_sizing.py`` (targets either side of each bound, the least
       current by hand, the layout's quantum named)
   * - Documents in two folders and review tables in two files.
     - One folder, ``doc/``, and this page.
     - this page
   * - A failed Magic build left the previous views, which later checks
       passed.
     - ``.DELETE_ON_ERROR``; the Makefile and ``layout/build.tcl`` remove the
       old views first and what they wrote on failure.
     - ``tests/test_build.py``
   * - The layer check compared load dummies with one A member only, not A
       with B, and read no resistor width; Magic's short and several-length
       warnings stopped it without naming what went unjudged; an open ring
       made its dummies look missing and failed the centroid.
     - Every member and dummy of a group compared in W and L; the resistor
       width read from its contacts; what a warning touches printed as ERROR,
       the rest judged; untied dummies reported as such, the centroid from A
       and B alone.
     - ``tests/test_guard.py`` (Magic builds of each mutation, and synthetic
       rows in both orders)

Findings on the documents
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 36 34

   * - finding
     - repair
     - test or run that covers it
   * - Pages read as holding the rows over 1.14..1.26 V and -40..85 C, and
       step-down recovery for a step up.
     - Stated as failing in *lim_amp*, "Benches, rows and faults", and
       *Amplitude to phase*, "The phase_step bench".
     - None, no bench runs them.

CI time budget
--------------

With lim_amp laid out, ``.ci/run`` on a clean clone of commit 677114d (empty
HOME, 8 CPUs) passed its tests (491 in 8 min 36 s), the layer check, the proof
and lim_amp's DRC, LVS, pex and rebuilt checks within 15 min; its spec check then
ran the phase bench at 19..20 min a corner and 32..47 min a mismatch sample,
eight at a time, and phase_step after it: about three hours in all, over the 60
min below and the 120 min hard limit (pending list, study:phase-bench-time;
*lim_amp*, "CI time").

The whole of ``.ci/run`` must end within 60 minutes on two cores. The shares
below are the budget that each part is built to; each is replaced by its
measured time when the part runs in CI. With lim_stage, the tables, the proof
and two faults built, ``.ci/run`` on a clean clone of commit 3f714a8 with an
empty HOME took 6 min 57 s of wall time on an 8-CPU machine, of which the tests
took 4 min 44 s, most of it one Magic build after another in the layer check's
cases. ``make test`` on another clean clone of that commit took 7 min 10 s of
wall time and 9 min 0 s of CPU time (user and system). With lim_amp at
schematic level (five benches at five corners, 100 + 20 mismatch samples, two
more faults), ``.ci/run`` on a clean clone of commit 923cce8 with an empty HOME
took 9 min 50 s of wall time on the same 8-CPU machine; its tests took 6 min 0 s
and lim_amp's ``signoff run`` about 2 min (its spec check 75 s, its faults 43 s).
With the phase and phase_step benches (25 runs each), ``.ci/run`` on a clean clone
of commit b5cc0a6 with an empty HOME took 36 min 3 s of wall time and 227 min of
CPU time (user and system) on the same machine: its tests 5 min 49 s, lim_amp's
spec check 27 min 22 s, its faults 49 s. On two cores that CPU time is about 114
min, over the 60 min: the phase bench takes about 4.5..11 min a run against the
2 min of its share (pending list, row phase).

.. list-table::
   :header-rows: 1

   * - step
     - share (min)
   * - venv, netlists, layouts (Magic)
     - 3
   * - tests, tables of three devices at five corners
     - 5
   * - DRC, LVS and extraction of every cell
     - 5
   * - phase bench, 25 runs of at most 2 min on two cores
     - 25
   * - ac, noise, psrr and offset benches (100 + 20 samples), start-up, amplitude step
     - 12
   * - faults and wurx
     - 8
   * - total
     - 58
