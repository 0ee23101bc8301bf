* startup: lim_amp start-up of its bias and offset loop, at +3 mV and at -3 mV DC differential input
* run a: VDD at its full value from t = 0, the reference's nodes forced to its zero-current state (VBN, VBL at 0,
*        PG at vdd) by .ic without uic, then released (design review R10)
* run b: VDD ramping from 0 to vdd in 10 us
* The 3 mV input offset, the specification's bound, makes S4 limit while the loop is still off, so a loop that
* latches in overload fails here (second review, case 3). started = 1 when, in all four runs, every watched node
* ends within its tolerance of the op and the bias nodes were there within 20 us; settle_ms is the latest time, over the four runs, after which every watched
* node stays within its tolerance; bias_settle_us is the same for the bias nodes alone; i_start_na is the start-up
* device's current at the end, the largest of the four, read on a bench-side copy of it (below). Without its start-up
* device this reference still leaves the zero-current state on leakage, late: bias_settle_us shows that where the
* loop's slower settling hides it.

.param vid_dc = 3m
* ramp_on = 0: run a, and the op; ramp_on = 1: run b
.param ramp_on = 0
.param t_ramp = 10u

* the ramp in 20 equal steps: each corner of the piecewise-linear source is a breakpoint that holds the time step
* under 0.5 us while the supply rises (a single 10 us segment let a step land the sense divider on the kit
* resistors' non-physical branch at VDD = 0.3 V)
.param vdd_t0 = {vdd * (1 - ramp_on)}
.param vdd_step = {(vdd - vdd_t0) / 20}
vdd vdd 0 pwl(0 {vdd_t0}
+ {1*t_ramp/20} {(vdd_t0 + 1*vdd_step)} {2*t_ramp/20} {(vdd_t0 + 2*vdd_step)} {3*t_ramp/20} {(vdd_t0 + 3*vdd_step)} {4*t_ramp/20} {(vdd_t0 + 4*vdd_step)} {5*t_ramp/20} {(vdd_t0 + 5*vdd_step)}
+ {6*t_ramp/20} {(vdd_t0 + 6*vdd_step)} {7*t_ramp/20} {(vdd_t0 + 7*vdd_step)} {8*t_ramp/20} {(vdd_t0 + 8*vdd_step)} {9*t_ramp/20} {(vdd_t0 + 9*vdd_step)} {10*t_ramp/20} {(vdd_t0 + 10*vdd_step)}
+ {11*t_ramp/20} {(vdd_t0 + 11*vdd_step)} {12*t_ramp/20} {(vdd_t0 + 12*vdd_step)} {13*t_ramp/20} {(vdd_t0 + 13*vdd_step)} {14*t_ramp/20} {(vdd_t0 + 14*vdd_step)} {15*t_ramp/20} {(vdd_t0 + 15*vdd_step)}
+ {16*t_ramp/20} {(vdd_t0 + 16*vdd_step)} {17*t_ramp/20} {(vdd_t0 + 17*vdd_step)} {18*t_ramp/20} {(vdd_t0 + 18*vdd_step)} {19*t_ramp/20} {(vdd_t0 + 19*vdd_step)} {20*t_ramp/20} {(vdd_t0 + 20*vdd_step)})
xdut vdd 0 inp inn outp outn lim_amp

* input: common mode vdd/2 through 1 kOhm a side, following the supply's ramp in run b as from a block on the same
* supply; vid is the differential input, split by ideal E-sources
vcm cm 0 pwl(0 {vdd_t0/2}
+ {1*t_ramp/20} {0.5*(vdd_t0 + 1*vdd_step)} {2*t_ramp/20} {0.5*(vdd_t0 + 2*vdd_step)} {3*t_ramp/20} {0.5*(vdd_t0 + 3*vdd_step)} {4*t_ramp/20} {0.5*(vdd_t0 + 4*vdd_step)} {5*t_ramp/20} {0.5*(vdd_t0 + 5*vdd_step)}
+ {6*t_ramp/20} {0.5*(vdd_t0 + 6*vdd_step)} {7*t_ramp/20} {0.5*(vdd_t0 + 7*vdd_step)} {8*t_ramp/20} {0.5*(vdd_t0 + 8*vdd_step)} {9*t_ramp/20} {0.5*(vdd_t0 + 9*vdd_step)} {10*t_ramp/20} {0.5*(vdd_t0 + 10*vdd_step)}
+ {11*t_ramp/20} {0.5*(vdd_t0 + 11*vdd_step)} {12*t_ramp/20} {0.5*(vdd_t0 + 12*vdd_step)} {13*t_ramp/20} {0.5*(vdd_t0 + 13*vdd_step)} {14*t_ramp/20} {0.5*(vdd_t0 + 14*vdd_step)} {15*t_ramp/20} {0.5*(vdd_t0 + 15*vdd_step)}
+ {16*t_ramp/20} {0.5*(vdd_t0 + 16*vdd_step)} {17*t_ramp/20} {0.5*(vdd_t0 + 17*vdd_step)} {18*t_ramp/20} {0.5*(vdd_t0 + 18*vdd_step)} {19*t_ramp/20} {0.5*(vdd_t0 + 19*vdd_step)} {20*t_ramp/20} {0.5*(vdd_t0 + 20*vdd_step)})
vid d 0 dc {vid_dc} ac 1
eip sp cm d 0 0.5
ein sn cm d 0 -0.5
rsp sp inp 1k
rsn sn inn 1k

* the PDC edge detector's input on each side
cloadp outp 0 20f
cloadn outn 0 20f

* i_start_na: a copy of the start-up device xstart (cells/lim_bias.spice: drain PG, gate SU, source and body VSS;
* nfet_01v8_lvt, w 1 l 1) whose drain and gate follow V(xdut.pg) and V(xdut.xbias.su) through ideal
* voltage-controlled sources, source and body on VSS (ground here): same model, size and corner at the same VGS and
* VDS, so the same drain current, I_D = f(V(SU), V(PG)), and nothing loaded. xstart's own probe,
* @m.xdut.xbias.xstart.m...[id], names a schematic device, and the extracted netlist renumbers devices; signoff maps
* the two node names onto it instead (xdut.xbias.su becomes xdut.xbias_su). The copy draws its own mismatch in a
* sample; with the start-up device removed (the no_startup fault) it reads the current that the device would carry.
estart_d start_d 0 xdut.pg 0 1
estart_g start_g 0 xdut.xbias.su 0 1
xstart_copy start_d start_g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 m=1

* run a: the zero-current state, PG at the supply; run b: PG at 0 with the supply, the state every node starts in.
* The loop's capacitor X starts discharged in both: with the bias off nothing defines X, and left free its start
* depended on what the deck had solved before (one run at sf settled in 28 ms in sequence, 37 ms alone).
.ic v(xdut.vbn)=0 v(xdut.vbl)=0 v(xdut.pg)={vdd * (1 - ramp_on)} v(xdut.xloop.x)=0

* gmin 1e-14 S, where the other benches take 1e-15: with 1e-15 the op of a reference with no start-up device
* (the no_startup fault) ran into the kit resistors' overflow ('out of range for ^') at ff_cold, which voids the
* run; the default 1e-12 S at the loop's nA node X moves its operating point enough to add 2 ms to settle_ms at
* ss_hot
.options gmin=1e-14
* the kit's poly resistors have non-physical solutions at kV (unbounded voltage coefficient), which a direct Newton
* step from the default start can reach through the loop's sense divider: start gmin stepping near the op instead
.options noopiter gminfactor=2
* Newton converged, in single steps, onto that non-physical branch during the fast start-up events (VDD near 0.3 V at
* tt, PG falling at 0.78 V at ss_hot) with the default reltol 1e-3 and trtol 7; tighter, fewer runs leave the rails
.options reltol=1e-4 trtol=1
* trapezoidal rule damped (xmu 0.4 for 0.5): undamped, the time step collapsed (1e-18 s at 1.4 ms, tt) when a
* reference with no start-up device left its zero state on leakage, which voided the run instead of reading
* started = 0; Gear's method failed the same way at fs and ss_hot
.options xmu=0.4
.nodeset v(outp)={vdd-0.2} v(outn)={vdd-0.2} v(xdut.xloop.spd)={vdd-0.2} v(xdut.xloop.snd)={vdd-0.2}
+ v(xdut.xloop.x)=0.4 v(xdut.o1p)={vdd-0.3} v(xdut.o1n)={vdd-0.3}

.control
set num_threads=1
* Tolerances, each the reason it has:
* - outputs (differential) and the loop node X: a residual input-referred offset Vr shifts a 3 mV input's edges by
*   asin(Vr / 3 mV); 1 deg, the phase row's bound, is Vr = 3 mV sin(1 deg) = 52.4 uV. The outputs' tolerance is Vr
*   times the gain at 150 kHz (an uncancelled offset reaches the output through the whole chain), X's is Vr times
*   X's DC sensitivity to the input (from an ac point at 1 mHz, where the loop holds the output).
* - bias nodes VBN, VBL, PG: 2 mV, about 4 % of a gate's current at gm/ID 20 /V; the zero-current state is 0.3 V or
*   more away on each of them.
* - the bias's time: its nodes within their 2 mV by 20 us, twice the supply's ramp, and from then on. The start-up
*   circuit's job is to leave the zero state while the supply rises; a reference that leaves it only on leakage (78 us
*   at fs to 32 ms at ff_cold without its start-up device, on the schematic) is not started, whatever it reaches
*   later (design review R10)
let vr = 3e-3 * sin(pi / 180)
set vr_v = "$&vr"
set tol_bias_v = 2e-3
set bias_bound_us = 20

set settle_v = 0
set bias_settle_v = 0
set started_v = 1
set i_start_v = 0
set op_ok = 1

foreach vin 3m -3m
  if $vin = 3m
    set pol = p
  else
    set pol = n
  end
  alterparam vid_dc = $vin
  alterparam ramp_on = 0
  reset
  * A false op shows as a node outside the rails: the op is tried again with other gmin steps (the ac points
  * below keep the option that found it), three tries at most, and with none on the rails no figure is printed.
  set op_here = 0
  foreach gmin_factor 2 3 5
    option gminfactor=$gmin_factor
    op
    let lo = -0.05
    let hi = v(vdd) + 0.05
    let inside = (v(outp) gt lo) & (v(outp) lt hi) & (v(outn) gt lo) & (v(outn) lt hi) & (v(xdut.xloop.x) gt lo) & (v(xdut.xloop.x) lt hi) & (v(xdut.vbn) gt lo) & (v(xdut.pg) lt hi)
    * the chain's inner outputs too: a false op at 279 V on O3N passed the checks above (offset bench, a sample)
    let inner = (v(xdut.o1p) gt lo) & (v(xdut.o1p) lt hi) & (v(xdut.o1n) gt lo) & (v(xdut.o1n) lt hi) & (v(xdut.o2p) gt lo) & (v(xdut.o2p) lt hi) & (v(xdut.o2n) gt lo) & (v(xdut.o2n) lt hi) & (v(xdut.o3p) gt lo) & (v(xdut.o3p) lt hi) & (v(xdut.o3n) gt lo) & (v(xdut.o3n) lt hi)
    let inside = inside & inner
    if inside
      set op_here = 1
      break
    end
    echo "op at $vin with gminfactor $gmin_factor: a watched node lies outside the rails"
  end
  * ngspice only warns of a .nodeset on a node that is not there, and runs on without it: reading the .nodeset's
  * nodes that the guard above does not read makes a missing one (a net renamed in an extracted netlist) void the run
  let nodeset_nodes = v(xdut.xloop.spd) + v(xdut.xloop.snd)
  if $op_here = 0
    set op_ok = 0
  end
  let vod = v(outp) - v(outn)
  set vod0 = "$&vod"
  let vx = v(xdut.xloop.x)
  set x0 = "$&vx"
  let vbn = v(xdut.vbn)
  set vbn0 = "$&vbn"
  let vbl = v(xdut.vbl)
  set vbl0 = "$&vbl"
  let vpg = v(xdut.pg)
  set pg0 = "$&vpg"
  let vsup = v(vdd)
  set vdd_v = "$&vsup"

  ac lin 1 150k 150k
  let tol = mag(v(outp) - v(outn)) * $vr_v
  set tol_vod = "$&tol"
  ac lin 1 1m 1m
  let tol = mag(v(xdut.xloop.x)) * $vr_v
  set tol_x = "$&tol"

  foreach ramp 0 1
    if $ramp = 0
      set run = a
    else
      set run = b
    end
    alterparam ramp_on = $ramp
    reset
    * reset re-loads the circuit and forgets what to save
    save v(outp) v(outn) v(xdut.xloop.x) v(xdut.vbn) v(xdut.vbl) v(xdut.pg) v(xdut.xloop.spd) v(xdut.xloop.snd)
    save @m.xstart_copy.msky130_fd_pr__nfet_01v8_lvt[id]
    * first the bias alone, over its 20 us bound: a reference still in its zero state then is not started, and the
    * 40 ms run is left out (a reference that leaves its zero state on leakage, ms later, did so in a step that
    * ngspice's time step could not follow at some corners, which voided the run); such a run counts as not settled
    * within its 40 ms and its bias as not within the run (40000 us)
    tran 0.1u {$bias_bound_us}u 0 0.5u
    let m = length(time) - 1
    let bias_up = (abs(v(xdut.vbn)[m] - $vbn0) le $tol_bias_v) & (abs(v(xdut.vbl)[m] - $vbl0) le $tol_bias_v)
    let bias_up = bias_up & (abs(v(xdut.pg)[m] - $pg0) le $tol_bias_v)
    if bias_up = 0
      echo "run $run at $vin: the bias is not at its operating point at $bias_bound_us us; the 40 ms run is left out"
      set {$run}_{$pol}_settle_v = 40
      set {$run}_{$pol}_started_v = 0
      set started_v = 0
      set settle_v = 40
      set bias_settle_v = 40000
    else
    * The loop settles in ms (f_hp 80..170 Hz), the bias in us; steps of at most 5 us give settle_ms to 0.01 ms
    * (2 us gave the same to 0.01 ms at every corner, in twice the time). A time step that fails to converge can
    * restart Newton from the sense divider at kV, the kit resistors' non-physical branch, which no physical state
    * reaches: a run that leaves the rails is repeated with a smaller largest step, three tries at most.
    set on_rails = 0
    foreach t_max 5u 2u 0.5u
      tran 1u 40m 0 $t_max
      let lo = -0.1
      let hi = $vdd_v + 0.1
      let out_p = (v(outp) lt lo) | (v(outp) gt hi) | (v(outn) lt lo) | (v(outn) gt hi)
      let out_d = (v(xdut.xloop.spd) lt lo) | (v(xdut.xloop.spd) gt hi) | (v(xdut.xloop.snd) lt lo) | (v(xdut.xloop.snd) gt hi)
      if vecmax(out_p | out_d) gt 0
        echo "run $run at $vin with steps up to $t_max: an output or the sense divider left the rails"
      else
        set on_rails = 1
        break
      end
    end
    if $on_rails = 0
      set op_ok = 0
    end
    let n = length(time) - 1
    * settled: every watched node within its tolerance of the op from this time on
    let bad = (abs(v(outp) - v(outn) - $vod0) gt $tol_vod) | (abs(v(xdut.xloop.x) - $x0) gt $tol_x)
    let bad = bad | (abs(v(xdut.vbn) - $vbn0) gt $tol_bias_v) | (abs(v(xdut.vbl) - $vbl0) gt $tol_bias_v)
    let bad = bad | (abs(v(xdut.pg) - $pg0) gt $tol_bias_v)
    let settle = vecmax(time * bad) * 1e3
    * the bias alone: with its start-up device it is up within the 10 us ramp; without one (the no_startup fault on
    * the schematic) leakage started it in 0.08 ms (fs) to 32 ms (ff_cold), which the loop's slower settling hides
    * from settle_ms
    let bad_bias = (abs(v(xdut.vbn) - $vbn0) gt $tol_bias_v) | (abs(v(xdut.vbl) - $vbl0) gt $tol_bias_v)
    let bad_bias = bad_bias | (abs(v(xdut.pg) - $pg0) gt $tol_bias_v)
    let bias_settle = vecmax(time * bad_bias) * 1e6
    if bias_settle gt $bias_settle_v
      set bias_settle_v = "$&bias_settle"
    end
    let ended_in = (1 - bad[n]) * (bias_settle le $bias_bound_us)
    set {$run}_{$pol}_settle_v = "$&settle"
    set {$run}_{$pol}_started_v = "$&ended_in"
    if settle gt $settle_v
      set settle_v = "$&settle"
    end
    if ended_in = 0
      set started_v = 0
    end
    let i_su = @m.xstart_copy.msky130_fd_pr__nfet_01v8_lvt[id]
    let i_end = abs(i_su[n]) * 1e9
    if i_end gt $i_start_v
      set i_start_v = "$&i_end"
    end
    end
  end
end

if $op_ok
  let a_p_settle_ms = $a_p_settle_v
  let b_p_settle_ms = $b_p_settle_v
  let a_n_settle_ms = $a_n_settle_v
  let b_n_settle_ms = $b_n_settle_v
  let started_a = $a_p_started_v * $a_n_started_v
  let started_b = $b_p_started_v * $b_n_started_v
  let started = $started_v
  let settle_ms = $settle_v
  let bias_settle_us = $bias_settle_v
  print a_p_settle_ms b_p_settle_ms a_n_settle_ms b_n_settle_ms started_a started_b started settle_ms bias_settle_us
  let i_start_na = $i_start_v
  print i_start_na
else
  echo "false operating point: a watched node lies outside the rails; no figure printed"
end
.endc
.end
