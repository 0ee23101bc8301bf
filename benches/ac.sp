* ac: lim_amp differential gain at 150 kHz, upper and lower -3 dB points, offset-loop gain, supply current
* The input carries a 3 mV DC differential offset, the specification's bound, which the offset loop must cancel:
* an opened loop saturates S3/S4 and the gain row fails (design review R5).

vdd vdd 0 {vdd}
xdut vdd 0 inp inn outp outn lim_amp

* input: common mode vdd/2 through 1 kOhm a side; vid is the differential input (+1.5 mV / -1.5 mV a side),
* split by ideal E-sources
vcm cm 0 {vdd/2}
vid d 0 dc 3m ac 1
eip sp cm d 0 0.5
ein sn cm d 0 -0.5
rsp sp inp 1k
rsn sn inn 1k

* the PDC edge detector's input on each side
cloadp outp 0 20f
cloadn outn 0 20f

* with the default gmin ngspice's dynamic gmin stepping landed on a false op at the nA nodes (OUTP at 4 V at ff_cold)
.options gmin=1e-15
* the kit's poly resistors have non-physical solutions at kV (unbounded voltage coefficient), which a direct Newton
* step from the default start can reach through the loop's sense divider: start gmin stepping near the op instead
.options noopiter gminfactor=2
* Only nets that lim_amp's top cell labels: under a layout fault (open_tail) the extracted netlist names no other,
* and ngspice stops on a .nodeset of a node that is not there ('.nodeset syntax error'). So no node of the loop
* here (the sense divider's SPD and SND, X); the rails check below sends a false op back
.nodeset v(outp)={vdd-0.2} v(outn)={vdd-0.2}
+ v(xdut.o1p)={vdd-0.3} v(xdut.o1n)={vdd-0.3} v(xdut.vbn)=0.6 v(xdut.pg)={vdd-0.78} v(xdut.vbl)=0.33

.control
set num_threads=1
* A false op shows as a node outside the rails: the op is tried again with other gmin steps (the later analyses
* keep the option that found it), three tries at most, and with none on the rails no figure is printed.
set op_ok = 0
foreach gmin_factor 2 3 5
  option gminfactor=$gmin_factor
  op
  let lo = -0.05
  let hi = v(vdd) + 0.05
  let inside = (v(outp) gt lo) & (v(outp) lt hi) & (v(outn) gt lo) & (v(outn) lt hi) & (v(xdut.vbn) gt lo) & (v(xdut.pg) lt hi)
  * the chain's inner outputs too: a false op at 279 V on O3N passed the checks above (offset bench, a sample)
  let inner = (v(xdut.o1p) gt lo) & (v(xdut.o1p) lt hi) & (v(xdut.o1n) gt lo) & (v(xdut.o1n) lt hi) & (v(xdut.o2p) gt lo) & (v(xdut.o2p) lt hi) & (v(xdut.o2n) gt lo) & (v(xdut.o2n) lt hi) & (v(xdut.o3p) gt lo) & (v(xdut.o3p) lt hi) & (v(xdut.o3n) gt lo) & (v(xdut.o3n) lt hi)
  let inside = inside & inner
  if inside
    set op_ok = 1
    break
  end
  echo "op with gminfactor $gmin_factor: a watched node lies outside the rails"
end
* ngspice only warns of a .nodeset on a node that is not there, and runs on without it: reading the .nodeset's
* nodes that the guard above does not read makes a missing one (a net renamed in an extracted netlist) void the run.
let nodeset_nodes = v(xdut.vbl)
let idd = -i(vdd) * 1e6
set idd_v = "$&idd"
let vout = (v(outp) - v(outn)) * 1e3
set vout_v = "$&vout"

* A at DC: one point at 1 mHz, far under f_hp / L0 (about 0.03 Hz at tt), where the loop has its full gain L0
ac lin 1 1m 1m
let a_dc = mag(v(outp) - v(outn))
set a_dc_v = "$&a_dc"

ac dec 100 10 1g
let g = db(v(outp) - v(outn))
if $op_ok
  let idd_ua = $idd_v
  let vout_mv = $vout_v
  print idd_ua vout_mv
  meas ac gain_db find g at=150k
  * closed loop: A_dc = A_mid / (1 + L0), so 20 log10(A_mid / A_dc) = 20 log10(1 + L0)
  let loop_gain_db = gain_db - db($a_dc_v)
  print loop_gain_db
  let g3 = gain_db - 3
  * -3 dB points against the gain at 150 kHz, read on frequency axes in kHz and MHz so that the measures print the figures
  let f_khz = real(frequency) / 1e3
  setscale f_khz
  meas ac f_hp_khz when g = g3 rise=1
  let f_mhz = real(frequency) / 1e6
  setscale f_mhz
  meas ac bw_mhz when g = g3 fall=1 from=0.15
else
  echo "false operating point: a watched node lies outside the rails; no figure printed"
end
.endc
.end
