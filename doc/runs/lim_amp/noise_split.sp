* noise_split: lim_amp's input-referred noise 10 kHz..3 MHz by device (ngspice's per-device totals), in the noise bench's conditions; noise_groups.py sums them
* run by doc/runs/lim_amp/run.py in build/lim_amp_hand/noise_split_CORNER, which holds the corner's header.spice and cells.spice,
* and in noise_split_plain_CORNER on the cells with plain resistors for res_xhigh_po (plain_resistors.py)
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
xdut vdd 0 inp inn outp outn lim_amp

* the noise bench's input and loads: no DC differential input; the E-sources are noiseless, so the input's
* noise is the two 1 kOhm
vcm cm 0 {vdd/2}
vid d 0 dc 0 ac 1
eip sp cm d 0 0.5
ein sn cm d 0 -0.5
rsp sp inp 1k
rsn sn inn 1k
cloadp outp 0 20f
cloadn outn 0 20f

* the noise bench's operating-point lines
.options gmin=1e-15
.options noopiter gminfactor=2
.nodeset v(outp)={vdd-0.2} v(outn)={vdd-0.2} v(xdut.xloop.spd)={vdd-0.2} v(xdut.xloop.snd)={vdd-0.2}
+ v(xdut.xloop.x)=0.4 v(xdut.o1p)={vdd-0.3} v(xdut.o1n)={vdd-0.3} v(xdut.vbn)=0.6 v(xdut.pg)={vdd-0.78} v(xdut.vbl)=0.33

.control
set num_threads=1
* the bench's false-op guard: a node outside the rails is a false op, tried again with other gmin steps (the
* later analyses keep the option that found it), three tries at most; op_ok = 0 marks a run with none on the rails
set op_ok = 0
foreach gmin_factor 2 3 5
  option gminfactor=$gmin_factor
  op
  let lo = -0.05
  let hi = v(vdd) + 0.05
  let inside = (v(outp) gt lo) & (v(outp) lt hi) & (v(outn) gt lo) & (v(outn) lt hi) & (v(xdut.xloop.x) gt lo) & (v(xdut.xloop.x) lt hi) & (v(xdut.vbn) gt lo) & (v(xdut.pg) lt hi)
  if inside
    set op_ok = 1
    break
  end
  echo "op with gminfactor $gmin_factor: a watched node lies outside the rails"
end
let op_ok = $op_ok
print op_ok
* the last argument asks for each device's contribution; the integrated plot holds them as onoise_total.DEVICE...
noise v(outp, outn) vid dec 50 10k 3meg 1
setplot noise2
print all
.endc
.end
