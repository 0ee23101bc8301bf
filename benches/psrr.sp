* psrr: lim_amp supply rejection at 150 kHz, differential output (row psrr: 20 mismatch samples at tt)
* psrr_db = 20 log10(A_dm(150 kHz) / A_vdd->diff(150 kHz)): one ac run with ac 1 on the supply and the inputs quiet,
* one with ac 1 on the differential input. Supply ripple reaches the differential output only through asymmetry:
* mismatch, and the parts of the netlist that are not symmetric (the loop's feedback pair has one gate on X, the
* other on VBN).

vdd vdd 0 {vdd}
xdut vdd 0 inp inn outp outn lim_amp

* input: common mode vdd/2 through 1 kOhm a side; vid is the differential input, split by ideal E-sources.
* The common-mode source is tied to ground, not to the supply, so the ripple reaches the block only through VDD.
vcm cm 0 {vdd/2}
vid d 0 dc 0 ac 0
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
.nodeset v(outp)={vdd-0.2} v(outn)={vdd-0.2} v(xdut.xloop.spd)={vdd-0.2} v(xdut.xloop.snd)={vdd-0.2}
+ v(xdut.xloop.x)=0.4 v(xdut.o1p)={vdd-0.3} v(xdut.o1n)={vdd-0.3} v(xdut.vbn)=0.6 v(xdut.pg)={vdd-0.78} v(xdut.vbl)=0.33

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
  let inside = (v(outp) gt lo) & (v(outp) lt hi) & (v(outn) gt lo) & (v(outn) lt hi) & (v(xdut.xloop.x) gt lo) & (v(xdut.xloop.x) lt hi) & (v(xdut.vbn) gt lo) & (v(xdut.pg) lt hi)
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
* nodes that the guard above does not read makes a missing one (a net renamed in an extracted netlist) void the run
let nodeset_nodes = v(xdut.xloop.spd) + v(xdut.xloop.snd) + v(xdut.vbl)
let vx = v(xdut.xloop.x)
set vx_v = "$&vx"

* supply to differential output, inputs quiet
alter @vdd[acmag] = 1
ac lin 1 150k 150k
let a_sup = mag(v(outp) - v(outn))
set a_sup_v = "$&a_sup"

* differential input to differential output, supply quiet
alter @vdd[acmag] = 0
alter @vid[acmag] = 1
ac lin 1 150k 150k
let a_dm = mag(v(outp) - v(outn))
if $op_ok
  let vx_v = $vx_v
  let gain_db = db(a_dm)
  let a_sup_db = db($a_sup_v)
  let psrr_db = gain_db - a_sup_db
  print vx_v gain_db a_sup_db psrr_db
else
  echo "false operating point: a watched node lies outside the rails; no figure printed"
end
.endc
.end
