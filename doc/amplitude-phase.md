# Amplitude to phase

The limiting amplifier's zero-crossing delay moves with the input amplitude, and
that phase error sets the calibration's dynamic range (*A 37-43.5-GHz Phase and
Amplitude Detection Circuit ... for 5G Phased-Array Calibration*, JSSC 2023,
Sections II and III-A). This page measures lim_amp's curve at schematic level with
the phase and phase_step benches, explains each term with a hand model that the
tool evaluates from its sizing (`gauge.predict.phase_curve`), and names what sets
the rows that are missed. The plan's study is *schema-gauge: architecture*,
section 2, "The amplitude-to-phase study"; the benches are its section 4. Since
lim_amp has a layout, signoff runs these benches on the extracted netlist; those
figures (var_deg 0.257..0.444 deg at the corners, where the schematic gave
0.146..0.177) and what extraction moved are in *lim_amp*, "Layout". This page
keeps the schematic's runs.

The rows (specification and the project's own, `signoff/lim_amp.toml`):

| row | figure | bound |
|---|---|---|
| phase | phase.var_deg: largest less least rising-edge phase over 3..300 mV peak, at every corner | 1.0 deg |
| phase_mismatch | the same in each of 20 mismatch samples at tt | 1.0 deg |
| phase_one_code (stretch) | the same, one code of the 12-bit counter PDC | 0.088 deg |
| phase_settled | phase.drift_deg: largest change between the first and last five periods (design review R8) | 0.01 deg |
| phase_residual | phase.residual_deg: the phase error that the steady-state search leaves, in every sample (second review, case 1) | 0.01 deg |
| step_recovery | phase_step.recover_ms after a step from 300 to 3 mV, 20 samples (second review, case 2) | 10 ms |

On the schematic (`signoff run signoff/lim_amp.toml` in `.ci/run` on a clean clone
of commit b5cc0a6, this page's run; an earlier run of the same cells, before the
row step_recovery_corners, gave the same figures):

| row | on the schematic | state |
|---|---|---|
| phase | var_deg 0.146..0.177 deg at the five corners | met (the row waits for the layout) |
| phase_mismatch | 0.13..18.9 deg over 20 samples, 17 of them over 1 deg | missed: the integrator's own offset |
| phase_one_code (stretch) | 0.146..0.177 deg at the corners | missed: the stage delays' fall above 50 mV |
| phase_settled | drift_deg 0.0002..0.0020 deg at the corners | met |
| phase_residual | 0.020..0.126 deg at the corners, 0.047..17.4 deg in the samples | missed: the bench's floor at the corners, the loop's range in the samples |
| step_recovery (and step_recovery_corners) | 25.8..29.9 ms over 20 samples and 23.4..30.1 ms at the corners, nearly all extrapolated | missed: the integrator's own offset, at the corners too |
| time of a phase run (second review, case 4) | 4.5..4.9 min at the corners, 4.6..11.3 min in the samples | over 2 min |

All of these stand on the pending list with these figures.

## The phase bench

`gauge/phase_bench.py`, run by signoff as a command bench (`[[bench]] phase` in
`signoff/lim_amp.toml`) once for each corner and sample. It renders its ngspice
decks from `gauge/templates/phase_run.spice.j2` (the ac bench's circuit: input
common mode vdd/2 through 1 kOhm a side, 20 fF on each output, the
specification's 3 mV DC input offset that the loop must cancel), runs each in
its own folder with one thread, and prints only its figures.

- **Stimulus.** For each of 3, 5, 10, 20, 30, 50, 100, 200 and 300 mV peak at
  150 kHz, a cosine that starts at its peak (its running integral has no DC
  part, so it gives the loop no kick; design review R7), plus the 3 mV offset.
- **The loop's steady state (design review R8; second review, case 1).** The
  slow state is the loop capacitor's voltage vx = V(X) - V(VBN); g is its net
  change over one signal period, and the steady state is where g is zero (not
  where the output's average is). Every run starts where the run before ended,
  at a cosine peak, with every node of the offset loop held there by `.ic`
  without `uic` (the first from the small-signal operating point). The
  integrator's nA nodes take some 20 periods to follow a new amplitude (under
  a signal their averages sit about 0.1 mV from the operating point; started
  from the operating point they biased g by several uV a period for tens of
  periods, schematic at tt), so every node, not only X, carries its state. At
  each amplitude a settling run of 30 periods lets those nodes follow; its last
  period's g, over the loop's slope dg/dx, places the steady state's V(X); the
  measuring run of 11 periods starts from the settling run's end with V(X)
  moved there (by at most 20 mV). Where the move takes the edges out of their
  windows, the measuring run runs again with windows on the edges it found.
- **residual_deg** = |g / (dg/dx)| |d phase / dx| from the measuring run's last
  period: the phase error of the state measured. The slopes are dg/dx =
  -1.7e-3 a period and d phase/dx = -839 deg/V at 3 mV (runs from settled
  states 2 mV apart at tt), both scaled as 1/A: once the output is limited the
  loop sees an offset only through the edges it moves, asin(Vr / A). So a
  given g gives the same residual at every amplitude, and the residual's row
  asks g under about 0.02 uV a period.
- **Edges.** The ideal comparator: zero crossings of V(OUTP) - V(OUTN) by cubic
  interpolation (`crossings`), rising edges as the PDC's edge detector takes
  them, against the input's rising crossings at (k + 3/4) T; falling edges for
  var_fall_deg. phase_deg at each amplitude is the mean over periods 1..10;
  drift_deg the largest change from the first five to the last five (rising or
  falling, any amplitude).
- **Guards.** The operating point is taken with the ac bench's nodeset and gmin
  steps and tried again with gminfactor 3 and 5; every node it prints must lie
  within the rails. A transient whose output leaves the rails (its initial op on
  the kit resistors' non-physical branch: 1 kV at sf, 300 mV, in one run) is run
  again with gminfactor 3, then 5. A missing crossing, a second crossing near
  the input's, an edge outside its window after the runs allowed, an unparsed
  ngspice line or a non-finite value fails the run (`tests/test_phase_bench.py`).

### Resolution (design review R7)

The bench must resolve 0.01 deg, 0.185 ns at 150 kHz.

- **Time settings.** 40 ns steps, and breakpoints 3 ns apart in a window around
  each edge: from 10 ns before the earlier of the input's crossing and the
  output's expected one to 30 ns after the later, the window following the
  edges measured in the run before. Without the windows the solver kept 5 ns
  steps through the edges at 300 mV and misplaced them by 0.010 deg at 5 ns and
  0.02..0.03 deg at 10 ns, against a 0.185 ns run from the same start;
  interpolating the 0.185 ns record itself at 5 ns spacing moved them by 0.003
  deg at most, so the error was the solver's, not the interpolation's. With the
  windows (3 ns, 40 ns steps) the edges at 3 and 300 mV lay within 0.002 deg of
  the 0.185 ns run's over ten periods, at 4027 time points against 378387
  (scratch runs of the schematic at tt from one start, 70 us each).
- **A linear RC of known phase** (a second simulation): a cosine through 10 kOhm
  into 1.851 pF lags by atan(2 pi f R C) = 0.99944 deg; the bench's settings and
  measure give 0.99945 deg on both edges and a 0.185 ns run 0.99944 deg
  (`doc/runs/amplitude_phase/rc_check.py`, `rc_check.txt`).
- **Against a 0.185 ns run of the bench itself**: the measuring runs at 3 and
  300 mV of this page's run at tt, again from the same start with 0.185 ns steps
  and no windows. The edges differ by 0.0001 deg at 3 mV and by 0.0002 deg
  (rising) and 0.0012 deg (falling) at 300 mV, the largest over the ten
  periods (`doc/runs/amplitude_phase/reference.py` on a copy of the run's
  folders, `reference.txt`).
- **Tolerances.** The loop capacitor's net change per period is a few tenths of
  a uV. From the op at 3 mV (tt), at ngspice's default reltol 1e-3 it came out
  0.41 uV a period off a run at reltol 1e-5 by period 11, worth 0.2 deg of the
  steady state at 3 mV; at reltol 1e-4, which the bench takes, 0.005 uV off
  the same steps at reltol 1e-5, and 0.06 uV off a run at 5 ns steps, 1 ns
  breakpoints and reltol 1e-5; the rising edge within 0.0004 deg of that run
  (`doc/runs/amplitude_phase/tolerance.py`, `tolerance.txt`; the times there are
  of runs beside a signoff run, not the bench's). That 0.06 uV a period is the
  floor of the residual: 0.06 / 1.7e-3 uV of X times 839 deg/V, 0.03 deg, at
  any amplitude.

### Time a run (second review, case 4)

From this page's run, on this machine's 8 CPUs with signoff running eight runs
at once (one thread each): a phase run took 269..295 s at the corners (19
ngspice runs: the op, then a settling and a measuring run at each of nine
amplitudes) and 278..676 s in the samples (up to 26 runs: a measuring run whose
edges left their windows after the move runs again). That is over the 2 minutes
that the second review's case 4 gives a run on the extracted netlist, which will
be larger; a phase_step run took 59..74 s. The phase bench's 25 runs and
phase_step's 25 took lim_amp's spec check to 27 min (1642 s) on 8 CPUs, where it
took 75 s before, and the whole of `.ci/run` to 36 min of wall time and 227 min
of CPU time: about 114 min on two cores, over the 60 min of the CI budget
(*Design review*, "CI time budget"). What costs is the loop: every amplitude needs 41 periods of
transient at 3 ns resolution around the edges, because the integrator's nA nodes
take some 20 periods to follow a new amplitude; a faster integrator (its mirror
nodes' time constants, 0.1 ms, are set by 1 x 20 um gates at 0.25 nA) would
shorten the settling run in proportion.

## The phase_step bench

`python -m gauge.phase_bench phase_step` (`[[bench]] phase_step`): the steady
state at 300 mV by the same search, then one run that steps the amplitude to 3
mV at a zero crossing of the cosine (1.25 periods in) without resetting the loop,
and goes on for 40 periods. The steady state at 3 mV is the one this run settles
to, placed from its last period as in the search: the edge's phase less
(d phase/dx) g / (dg/dx), with the slopes at 3 mV. recover_ms counts from the
step to the first period from which the edge stays within 0.01 deg of that
phase; where the run ends outside, the rest is extrapolated with the decay
(1 + dg/dx) a period, and recover_extrapolated_ms says how much of recover_ms
that is. The edges at 3 mV are slow enough for the 40 ns steps without windows
(0.0005 deg at 20 ns and 0.007 deg at 50 ns against 0.185 ns, in the scratch
runs of "Resolution").

The row step_recovery names 20 samples at tt; the project's row
step_recovery_corners holds the same bound at the five corners. From this
page's run (`measured.txt`, "phase_step"):

| where | edge off its steady state just after the step | at the run's end | recover_ms (of it extrapolated) |
|---|---|---|---|
| tt | 18.5 deg | 17.5 deg | 29.5 (29.3) ms |
| ss_hot | 15.0 | 14.3 | 28.7 (28.5) |
| ff_cold | 21.1 | 20.0 | 30.1 (29.8) |
| sf | 3.9 | 3.7 | 23.4 (23.2) |
| fs | 18.2 | 17.3 | 29.5 (29.2) |
| 20 samples | 6.8..20.1 | 6.8..19.1 | 25.8..29.9 (25.5..29.6) |

Every one misses the 10 ms, the corners as well as the samples, and the cause
is the loop's own offset again (term 4), small as it is at the corners. The
loop holds the output's average at Vo at every amplitude, so it holds the same
duty cycle, the split of "Measured against predicted": at 300 mV that asks an
input-referred correction a hundred times the one at 3 mV, A sin(split). At tt
the split of 0.17 deg asks 0.87 mV at 300 mV against 0.011 mV at 3 mV, and X,
whose 1 mV is 0.044 mV at the input, has to sit about 20 mV lower; the search
moved it 20 mV at 300 mV (its clamp) and the phase bench found the state
settled there (residual 0.022 deg). After the step that 20 mV is 17 deg at 3 mV
(839 deg/V), and it decays with the loop's mode at 3 mV, -1.7e-3 a period, 3.9
ms: from 18.5 deg to 0.01 deg is 7.5 time constants, 29 ms. sf, whose Vo is the
smallest (+0.39 mV), is left with 3.9 deg. The step's error scales with Vo and
with the amplitude before the step; to recover in 10 ms from 300 mV the error
must start under 0.13 deg, V(X) within 0.15 mV of its place at 3 mV, which asks
Vo of a few uV at the output.

No bench steps the amplitude up. After a step up, from 3 to 300 mV, the loop
settles about a hundred times more slowly than after a step down, since its
slope falls as 1/A. Until it has settled, the edge at 300 mV stands off its
steady state, at ss_hot by more than the phase row's 1 deg.

## The hand model

`gauge.predict.phase_curve(figures)` evaluates, from the tool's sizing and the
device tables (`gauge.chain.figures` at each corner), every term of the plan's
study:

1. **Stage delays.** Each stage is a static limiter into one pole:
   i_k = V_sw,k tanh(A_k v_k-1 / V_sw,k), tau_k dv_k/dt = i_k - v_k, with the
   predicted gain A_k, pole f_p,k and swing V_sw,k (tail current times load) of
   S1..S4. A slow ramp through a crossing is delayed by tau (a phase of
   atan(f / f_p), about 360 f tau); a step is delayed by tau ln 2 as the stage
   limits. The cascade is solved in its periodic steady state by Fourier series
   over one period, and each stage's delay read between its input's and its
   output's crossings.
2. **The offset loop's lead**, -atan(f_hp,eff / f): f_hp,eff = f_hp G_ls(A) / G_ss
   falls as the chain limits, G_ls being the chain's incremental gain from an
   input offset to the output's average.
3. **An input offset** Vr moves the rising edge by -asin(Vr / A) and the falling
   one the other way (`residual_shift_deg`).
4. **The integrator's own offset** referred to the output, Vo: the loop holds the
   output's average at Vo, which once the output is limited moves each edge by
   about 90 Vo / V_sw,out deg, and while the chain is linear by
   asin(Vo / (G A)) (`offset_shift_deg`). At tt that is 0.229 deg a mV of Vo
   with the output limited; behind the divider's k = 0.05, 4.6 deg a mV of the
   integrator's input offset.

Terms 1 and 2 make the nominal curve; terms 3 and 4 are evaluated from each
corner's and sample's offsets.

At the five corners (`doc/runs/amplitude_phase/predict_curve.txt`; S3 and S4 are
the stages whose delays move, S1 and S2 stay at their small-signal delay because
their inputs stay slow ramps against their poles):

| corner | 3 mV (deg) | 300 mV (deg) | var_deg | S3 delay, 3 / 300 mV | S4 delay, 3 / 300 mV | lead at 3 mV | f_hp,eff at 3 mV |
|---|---|---|---|---|---|---|---|
| tt | 0.939 | 0.912 | 0.041 | 0.332 / 0.316 | 0.199 / 0.173 | -0.017 | 43 Hz |
| ss_hot | 1.068 | 1.037 | 0.041 | 0.374 / 0.358 | 0.230 / 0.204 | -0.012 | 32 Hz |
| ff_cold | 0.807 | 0.792 | 0.034 | 0.288 / 0.274 | 0.169 / 0.148 | -0.021 | 56 Hz |
| sf | 0.933 | 0.910 | 0.036 | 0.329 / 0.315 | 0.199 / 0.176 | -0.016 | 41 Hz |
| fs | 0.943 | 0.914 | 0.043 | 0.333 / 0.316 | 0.199 / 0.172 | -0.016 | 43 Hz |

The lead is -atan(f_hp,eff / f): at 3 mV the chain already limits and f_hp,eff
is a quarter of the small-signal f_hp (43 against 162 Hz at tt); above 50 mV the
lead is under 0.001 deg.

## Measured against predicted

![Rising-edge phase against amplitude: the bench at the five corners and the
mismatch samples at tt, against the hand model](img/amplitude_phase.png)

The figure and the tables below come from `signoff run signoff/lim_amp.toml` on
the cells of this page (the run named above), summed by
`python doc/runs/amplitude_phase/summarize.py build/signoff/lim_amp/spec` (with the
plot extra), which writes `doc/runs/amplitude_phase/measured.txt` and the figure.

Rising edge at the corners, bench against hand model (deg):

| corner | 3 mV | 5 | 10 | 20 | 30 | 50 | 100 | 200 | 300 mV | var_deg | model var |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.303 | 1.267 | 1.265 | 1.256 | 1.256 | 1.241 | 1.216 | 1.170 | 1.134 | 0.169 | 0.041 |
| ss_hot | 1.474 | 1.459 | 1.453 | 1.444 | 1.446 | 1.433 | 1.402 | 1.358 | 1.328 | 0.146 | 0.041 |
| ff_cold | 1.133 | 1.082 | 1.090 | 1.082 | 1.074 | 1.074 | 1.044 | 1.008 | 0.972 | 0.161 | 0.034 |
| sf | 1.048 | 1.020 | 1.020 | 1.002 | 0.985 | 0.988 | 0.966 | 0.922 | 0.885 | 0.164 | 0.036 |
| fs | 1.621 | 1.586 | 1.587 | 1.577 | 1.566 | 1.560 | 1.528 | 1.483 | 1.444 | 0.177 | 0.043 |
| tt, model | 0.939 | 0.946 | 0.951 | 0.952 | 0.952 | 0.951 | 0.944 | 0.927 | 0.912 | | |

drift_deg 0.0002..0.0020 deg and residual_deg 0.020..0.126 deg at the corners;
the falling edges' var_fall_deg 0.108..0.127 deg. The samples (rising edge at 3
and 300 mV, Vo at the op, var_deg, the largest residual):

| sample | 3 mV | 300 mV | Vo (mV) | var_deg | residual_deg |
|---|---|---|---|---|---|
| 1 | -10.10 | -0.49 | +53.8 | 10.33 | 9.79 |
| 2 | -18.94 | -0.66 | +86.9 | 18.94 | 17.41 |
| 3 | -2.53 | -0.14 | +10.6 | 3.06 | 3.34 |
| 4 | -0.70 | +0.04 | +7.1 | 1.29 | 1.26 |
| 5 | +13.01 | +2.37 | -55.1 | 10.98 | 10.66 |
| 6 | +2.87 | +1.79 | -3.9 | 1.20 | 1.20 |
| 7 | +3.12 | +1.75 | -12.2 | 1.37 | 0.84 |
| 8 | -2.82 | -0.05 | +22.0 | 2.78 | 2.54 |
| 9 | -8.13 | -0.33 | +48.0 | 7.80 | 7.80 |
| 10 | -11.52 | -0.41 | +64.5 | 11.11 | 11.74 |
| 11 | -7.05 | -0.31 | +44.6 | 6.74 | 6.80 |
| 12 | +1.44 | +1.31 | -1.8 | 0.13 | 0.08 |
| 13 | +13.53 | +2.26 | -55.7 | 11.26 | 10.53 |
| 14 | +11.48 | +2.32 | -38.5 | 9.16 | 9.35 |
| 15 | -0.75 | +0.20 | +11.8 | 0.95 | 1.07 |
| 16 | -9.34 | -0.40 | +48.5 | 9.27 | 9.65 |
| 17 | -2.12 | -0.02 | +15.8 | 2.10 | 2.21 |
| 18 | +0.69 | +1.16 | +9.6 | 0.54 | 0.05 |
| 19 | +14.38 | +2.48 | -55.5 | 12.40 | 11.18 |
| 20 | -4.16 | -0.21 | +29.6 | 3.95 | 3.99 |

**At the corners** the curve splits into two terms, each read off the bench by
taking the rising and the falling edge together:

- The **centre**, (rising + falling) / 2, is the chain's delay. It stays within
  0.01 deg from 3 to 20 mV and falls above 50 mV, by 0.126, 0.125, 0.109, 0.114
  and 0.130 deg from 3 to 300 mV at tt, ss_hot, ff_cold, sf and fs: the stages
  that see ever faster edges move from tau towards tau ln 2 (term 1). The hand
  model has the same shape but only 0.015..0.031 deg of that fall, and sits
  0.13..0.18 deg under the bench's centre throughout (tt: 0.939 against 1.094 at
  3 mV). The predicted poles are 15..16 % high against the schematic's
  bandwidth (*lim_amp*, "Predicted against simulated"), which accounts for
  about 0.15 deg of delay at tt but not for the fall. The model leaves out
  that a stage's load changes as the next stage limits: a switched pair's gate
  capacitance and its Miller part (Cgd times the next stage's gain) fall away
  while it is saturated, so each stage drives a smaller load over most of an
  edge at large amplitudes. That cause is not tested here; the study's row
  stays open until the model carries it (pending list, study:amplitude-phase).
- The **split**, (rising - falling) / 2, is the duty cycle's error: an edge
  moved one way and the other the opposite. It is nearly constant from 5 to
  300 mV: 0.17, 0.20, 0.14, -0.08 and 0.48 deg. Term 4 gives it from the output
  offset Vo that the loop leaves, 90 Vo / V_sw,out with the ac bench's vout_mv
  and the predicted swing of S4: 0.17 (0.73 mV over 393 mV), 0.23 (1.05 over
  414), 0.13 (0.48 over 333), -0.10 (0.39 over 368) and 0.48 deg (2.11 over
  400) at tt, ss_hot, ff_cold, sf and fs, within 0.03 deg of the bench at each
  corner (this term's comparison with a hand calculation). A constant split
  does not count in var_deg; at 3 mV, where the output is not yet square, the
  split is 0.02..0.05 deg larger.

So var_deg at the corners, 0.146..0.177 deg, is the centre's fall (0.11..0.13
deg) plus the split's rise at 3 mV (0.02..0.05 deg). The phase row (1 deg) holds
at every corner; the stretch row phase_one_code (0.088 deg) does not, and the
term that dominates is the stage delays' fall above 50 mV. It scales with tau,
so stage poles twice as high would halve it (about 0.06 deg); for S2..S4 that
is twice their tail current at the same swing, about 8 uA more of the 60 uA
row, and a new lim_stage layout. With the split's 0.02..0.05 deg at 3 mV left as
it is, that gives about 0.08..0.11 deg, still over 0.088 deg at most corners, so
the change is not taken here; with the split cut too (the loop's offset, below)
it would be.

**Under mismatch** the split is no longer small. Each sample's loop holds the
output's DC at its own Vo, the integrator's offset over k: -55.7..+86.9 mV over
the 20 samples at the small-signal op (the offset bench: -124.8..+106.4 mV over
100). Term 4 gives the split at 3 mV from that Vo alone, and the bench agrees
sample by sample: -19.9 predicted against -20.1 measured (sample 2), +12.6
against +11.9 (sample 5), -12.3 against -11.2 (sample 1), within 2.2 deg (20 %
of the split) where |Vo| is over 20 mV (`measured.txt`, "the split against term 4"). At 300 mV the
same Vo would need an input offset of A sin(90 Vo / V_sw,out), 103 mV in sample
2, against a loop whose range is about 13 mV at the input (G_fb times X's
0.3 V over S1's gm: 5.2 uS x 0.3 V / 120 uS, from `hand_numbers.txt`); the
split stays at -1.7..+1.5 deg, while the search's residual there is up to 17
deg: the steady state that g points to lies beyond the loop's
reach. var_deg is then the split's fall from 3 to 300 mV, 0.13..18.9 deg, 17 of
20 samples over the 1 deg row; phase_residual misses for the same reason, and
step_recovery (above) as well.

The term that dominates phase_mismatch is therefore the integrator's own
offset referred to the output, Vo. For var_deg under 1 deg in every sample,
|Vo| must stay under about 3.8 mV (0.229 deg a mV, and the 0.13 deg of the
centre), a sigma of about 1.5 mV over 20 samples against the 45 mV of the
offset bench: 30 times less. At k = 0.05 that is 75 uV at the integrator's
input. No sizing of this integrator reaches it (its input pair and its mirrors
would need a thousand times their area), and the two sizings that trade k for
the OTA's current and the capacitor's area (attempts 2 and 3 below) miss other
rows. The change it asks for is in the loop's kind: an integrator whose offset
is taken out (chopped or auto-zeroed at a rate far from 150 kHz), or a sense
point and a k that make Vo small against the swing without opening the f_hp
window. That is the next step of the loop's design, and the pending list
carries it.

## Attempts on the loop

Each attempt below was run on the schematic with signoff's benches; the
variants of the loop were scratch copies of the cells, edited by hand for the
runs and written again by `doc/runs/amplitude_phase/loop_variants.py` (which
takes today's cells, with the replica gate below).

1. **The nfet mirror's drains (taken).** With the X-side cascode's gate on VBN,
   ND sat 70..90 mV from NA at ss_hot and ff_cold, the mirror copied 1..2 % off,
   and the ac bench's output sat at -7.19..+8.48 mV: 30.4 uV at the input at
   ss_hot, over design review R2's 20 uV, and the phase bench gave var_deg 0.47,
   0.64, 0.88 and 1.45 deg at sf, fs, ss_hot and ff_cold (an earlier version of
   the search, the cells as they stood). The tool now sizes a replica
   for the cascode's gate (*lim_amp*, "The offset loop"); the output sits at
   -2.11..+0.39 mV (1.5..6.7 uV at the input) and every other row of the ac,
   offset, start-up, noise and psrr benches still holds (*lim_amp*). This is
   the change the study's first findings asked for, and it took var_deg at the
   corners to the figures above.
2. **The OTA switched hard, `hs`.** Under mismatch the integrator's offset over
   k moves the edges by about 0.229 deg a mV of Vo (term 4); a larger k makes
   Vo smaller, and with k Vsw far above 2 n kT/q the OTA works as a comparator
   whose offset moves an edge only by Vo over the output's slope. k = 0.5, the
   tail a quarter (40 units), the MIM doubled by a cap_mim_m3_2 stacked on the
   cap_mim_m3_1 (no more area), R_deg 40 um: f_hp 0.083..0.177 kHz, loop gain
   92.0..99.0 dB, output -1.77..+0.17 mV at the five corners; but the
   start-up settled in 8.44..10.71 ms, over startup_settle's 10 ms at ss_hot
   (10.39) and sf (10.71): X slews at I_t / C, an eighth of before.
3. **`hs2`.** k = 0.5, the tail half (20 units), the stacked MIM, R_deg 80 um,
   and each mirror one unit of 1 x 4 um so that the integrator's nodes follow
   in a few periods: f_hp 0.115..0.263 kHz, loop gain 76.5..85.2 dB, start-up
   5.96..9.23 ms. The loop's range shrank with G_fb: with +8 or -8 mV at the
   input the loop gain fell to 49.1..53.7 dB, and to 29.1 dB at ss_hot and
   -8 mV (the cells as they stood held 64.9..79.1 dB at +8 mV). Under
   mismatch (tt and four samples, with an earlier version of the search that
   stopped at 30..200 mV) the rising and the falling edge of each sample
   stood 2..17 deg apart, and the rising edge moved by 1.1..3.0 deg over the
   amplitudes reached: in the hard-switched OTA the mirrors' current mismatch
   sets the duty cycle, and the samples' 1 x 4 um mirrors match worse than
   the 1 x 20 um stacks. Not taken.

## Open items

- phase_mismatch, phase_residual and step_recovery are missed on the schematic
  by the integrator's own offset over k (above), step_recovery at every corner
  too; the loop needs another kind of integrator, not another size of this one.
- phase_residual is missed at the corners too, 0.020..0.126 deg: the bench
  resolves the capacitor's net change to about 0.06 uV a period at reltol 1e-4
  and 40 ns (`tolerance.txt`), which is 0.03 deg of the steady state at any
  amplitude (the loop's slope and the phase's both fall as 1/A), and the
  corners' last-period g sits at 0.04..0.25 uV. A floor under 0.01 deg needs
  about 0.02 uV, which took 5 ns steps and reltol 1e-5 in the tolerance runs, at
  five times the time points.
- One phase run takes about 5 min on the schematic and up to 11 min in a
  sample, over case 4's 2 minutes on the extracted netlist; the settling run at
  every amplitude is what costs, and it follows from the integrator's slow
  nodes.
- The residual's slopes are the defaults scaled as 1/A, not measured in each
  run. In a version of the search that fitted lines over the settling run's
  last 20 periods (tt, 5..50 mV), the phase slope came out within 20 % of the
  scaled default (-502, -250, -85 and -41 deg/V against -503, -252, -84 and
  -50), but dg/dx came out 5 to 7 times the scaled default, -1.2e-3 .. -5.7e-3
  a period, with the integrator's nodes still following the amplitude. If those
  are the loop's own slopes, the residuals at 5..50 mV are 5 to 7 times too
  large; this page does not settle which.
- phase_step counts from a steady state that it extrapolates from its run's
  last period with the same default slopes, and 25.5..29.6 ms of its figure is
  extrapolation.
- The hand model misses the centre's fall above 50 mV by a factor of 4..7 and
  sits 0.13..0.18 deg under the bench; the load that falls away as the next
  stage limits is the cause named above, not yet modelled or tested
  (study:amplitude-phase).
- hs and hs2 were run with earlier versions of the search, on the cells before
  the replica gate.

## Runs

| run | what it does |
|---|---|
| `signoff run signoff/lim_amp.toml` (in `.ci/run`, commit b5cc0a6) | every bench at every corner and sample, the figures of this page |
| `python doc/runs/amplitude_phase/summarize.py build/signoff/lim_amp/spec` | `measured.txt` and `img/amplitude_phase.png` from that run |
| `python doc/runs/amplitude_phase/predict_curve.py` | the hand model's curve at each corner (`predict_curve.txt`) |
| `python doc/runs/amplitude_phase/rc_check.py` | the linear RC of known phase (`rc_check.txt`) |
| `python doc/runs/amplitude_phase/reference.py RUNS` | the bench's measuring runs at 3 and 300 mV again at 0.185 ns (`reference.txt`) |
| `python doc/runs/amplitude_phase/tolerance.py` | time settings and tolerances from the op at 3 mV, tt (`tolerance.txt`) |
| `python doc/runs/amplitude_phase/loop_variants.py hs` (`hs2`) | the scratch loop variants of "Attempts on the loop", with their signoff configuration |
