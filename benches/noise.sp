* noise: lim_amp input-referred noise, 10 kHz to 3 MHz, differential output against the differential input
* vin_uvrms includes the bench's two 1 kOhm source resistors; vin_src_uvrms is their own share,
* sqrt(2 * 4kT * 1 kOhm * (3 MHz - 10 kHz)), so that the block's part can be separated. No KLU here: ngspice
* refuses .noise under KLU (design review R9), so this deck keeps the default SPARSE solver.

vdd vdd 0 {vdd}
xdut vdd 0 inp inn outp outn lim_amp

* input: common mode vdd/2 through 1 kOhm a side; vid is the differential input, split by ideal (noiseless) E-sources
vcm cm 0 {vdd/2}
vid d 0 dc 0 ac 1
eip sp cm d 0 0.5
ein sn cm d 0 -0.5
rsp sp inp 1k
rsn sn inn 1k

* the PDC edge detector's input on each side
cloadp outp 0 20f
cloadn outn 0 20f

* the circuit's temperature in C, for the source resistors' share (bench only)
btemp tc 0 v = temper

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
let tk = v(tc) + 273.15
set tk_v = "$&tk"

* the figure: ngspice integrates the input-referred spectrum over the sweep, here 10 kHz to 3 MHz;
* after a sweep the current plot is the integrated one
noise v(outp, outn) vid dec 50 10k 3meg
let vin_total = inoise_total * 1e6
set vin_total_v = "$&vin_total"

* the input-referred density at 150 kHz: a one-point run gives the spectrum plot alone
noise v(outp, outn) vid lin 1 150k 150k
let vin_density = inoise_spectrum * 1e9
set vin_density_v = "$&vin_density"

* the spectrum, 1 kHz to 10 MHz, into the run's folder for plots (frequency, input- and output-referred density)
noise v(outp, outn) vid dec 50 1k 10meg
setplot previous
wrdata noise_spectrum.txt inoise_spectrum onoise_spectrum

if $op_ok
  let vin_uvrms = $vin_total_v
  let vin_src_uvrms = sqrt(2 * 4 * 1.380649e-23 * $tk_v * 1e3 * (3e6 - 1e4)) * 1e6
  let vin_block_uvrms = sqrt(vin_uvrms^2 - vin_src_uvrms^2)
  let vin_nv_150k = $vin_density_v
  print vin_uvrms vin_src_uvrms vin_block_uvrms vin_nv_150k
else
  echo "false operating point: a watched node lies outside the rails; no figure printed"
end
.endc
.end
