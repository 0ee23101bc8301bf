* {{ title }}; written by gauge.phase_bench for one run of the {{ bench }} bench, do not edit
.include {{ header }}
.include {{ netlist }}

vdd vdd 0 {vdd}
xdut vdd 0 inp inn outp outn lim_amp

* input: common mode vdd/2 through 1 kOhm a side; the specification's 3 mV DC offset, which the loop must
* cancel (design review R5), plus a cosine that starts at its peak, so that its running integral has no DC
* part and gives the loop no kick (design review R7)
vcm cm 0 {vdd/2}
{% if step is none %}
vid d 0 dc {{ "%.6g" % offset_v }} sin({{ "%.6g" % offset_v }} {{ "%.6g" % amp_v }} {{ "%.6g" % f_hz }} 0 0 90)
{% else %}
* the amplitude steps from {{ "%.6g" % amp_v }} V to {{ "%.6g" % step.amp_v }} V at a zero crossing of the cosine
bvid d 0 v = {{ "%.6g" % offset_v }} + (time < {{ "%.9e" % step.t_s }} ? {{ "%.6g" % amp_v }} : {{ "%.6g" % step.amp_v }}) * cos({{ "%.9e" % (2 * pi * f_hz) }} * time)
{% endif %}
eip sp cm d 0 0.5
ein sn cm d 0 -0.5
rsp sp inp 1k
rsn sn inn 1k

* the PDC edge detector's input on each side
cloadp outp 0 20f
cloadn outn 0 20f

* the ac bench's guards against the kit resistors' false operating points
.options gmin=1e-15
.options noopiter gminfactor=2
{% if options %}
* the run's own tolerances
.options {{ options }}
{% endif %}
{# node names as the netlist spells them (gauge.phase_bench.find_nodes): xdut.xloop.x in the schematic's hierarchy,
   xdut.xloop_x in signoff's flat extracted netlist #}
.nodeset v(outp)={vdd-0.2} v(outn)={vdd-0.2} v({{ nodes.spd }})={vdd-0.2} v({{ nodes.snd }})={vdd-0.2}
+ v({{ nodes.o1p }})={vdd-0.3} v({{ nodes.o1n }})={vdd-0.3} v({{ nodes.vbn }})=0.6 v({{ nodes.pg }})={vdd-0.78} v({{ nodes.vbl }})=0.33
{% if ic %}

* the loop's state: its capacitor's node and its integrator's nA nodes, held for the operating point at
* t = 0 and then released (.ic without uic)
{% for node, volts in ic %}
.ic v({{ node }})={{ "%.9f" % volts }}
{% endfor %}
{% endif %}
{% if breakpoints %}

* time points that the solver must land on: {{ "%.3g" % (breakpoint_step_s * 1e9) }} ns apart in a window around each
* edge, so that every edge is resolved as in a {{ "%.3g" % (breakpoint_step_s * 1e9) }} ns step run; a bench element only
vbrk brk 0 pwl(0 0
{% for t in breakpoints %}
+ {{ "%.6e" % t }} 0
{% endfor %}
+ )
rbrk brk 0 1k
{% endif %}

.control
set wr_singlescale
{% if op_only %}
* a false op (the kit resistors' unbounded voltage coefficient) shows as a node outside the rails: tried again
* with other gmin steps, as in the ac bench; the driver checks every node of the op it prints
set op_ok = 0
foreach gmin_factor 2 3 5
  option gminfactor=$gmin_factor
  op
  let lo = -0.05
  let hi = v(vdd) + 0.05
  let inside = (v(outp) gt lo) & (v(outp) lt hi) & (v(outn) gt lo) & (v(outn) lt hi) & (v({{ nodes.x }}) gt lo) & (v({{ nodes.x }}) lt hi) & (v({{ nodes.spd }}) lt hi) & (v({{ nodes.snd }}) lt hi)
  if inside
    set op_ok = 1
    break
  end
  echo "op with gminfactor $gmin_factor: a watched node lies outside the rails"
end
if $op_ok
  print all
end
{% else %}
tran {{ "%.4g" % (max_step_s / 10) }} {{ "%.9e" % tstop_s }} 0 {{ "%.4g" % max_step_s }}
let vd = v(outp) - v(outn)
let vx = v({{ nodes.x }}) - v({{ nodes.vbn }})
wrdata {{ wave_file }} vd vx{% for node in save_nodes %} v({{ node }}){% endfor %}

{% endif %}
.endc
.end
