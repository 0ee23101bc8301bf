Design review
=============

The first review of the plan and its ten findings (R1 to R10) are kept in
*Design review of the plan* (shared), and *Design review: where each finding is
handled* (docs) names the test or run for each. This page keeps the cases of
the second review of the plan. They were found by reading the plan and were
checked here by arithmetic only: none of the parts they concern (the offset
loop, the phase bench, the start-up bench, the lim_amp chain) was built when
they were entered, so none could be simulated. Each now has a row in
``signoff/lim_amp.toml`` and stands on the pending list until its bench runs.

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
     - row phase_residual (phase.residual_deg at most 0.01 deg, 20 samples);
       not built yet, on the pending list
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
     - row step_recovery (phase_step.recover_ms at most 10 ms, 20 samples);
       not built yet, on the pending list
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
       10 ms); not built yet, on the pending list
   * - 4
     - Five minutes a phase run and 25 runs a sign-off on two cores take
       62.5 minutes, over the 60 minutes that the whole CI run may take.
     - high: CI could not finish once the phase rows run on the extracted
       lim_amp
     - One phase run takes at most 2 minutes on the extracted netlist (25
       minutes on two cores), and every other CI step gets a share of the
       rest (below).
     - the phase bench's time, measured when it is built; not built yet, on
       the pending list under row phase

CI time budget
--------------

The whole of ``.ci/run`` must end within 60 minutes on two cores. The shares
below are the budget that each part is built to; each is replaced by its
measured time when the part runs in CI. With lim_stage, the tables, the proof
and two faults built, ``.ci/run`` on a clean clone of commit 5c50a4b took 3 min 15 s
of wall time and 4 min 47 s of CPU time on an 8-CPU machine.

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
