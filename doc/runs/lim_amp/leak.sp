* leak: junction, GIDL and gate currents on the offset loop's nA nodes, against their branch currents, in the ac bench's conditions; node_ratios.py sums them
* run by doc/runs/lim_amp/run.py in build/lim_amp_hand/leak_CORNER, whose cells.spice includes the cells with each
* finger's diffusion added (add_diffusion.py): the schematic's devices have none, so no junction current
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
xdut vdd 0 inp inn outp outn lim_amp

* the ac bench's input and loads (hand.sp)
vcm cm 0 {vdd/2}
vid d 0 dc 3m
eip sp cm d 0 0.5
ein sn cm d 0 -0.5
rsp sp inp 1k
rsn sn inn 1k
cloadp outp 0 20f
cloadn outn 0 20f

* the bench's gmin: the default 1e-12 S across each junction alone would add 0.6 pA at 0.6 V
.options gmin=1e-15
.options noopiter gminfactor=2
.nodeset v(outp)={vdd-0.2} v(outn)={vdd-0.2} v(xdut.xloop.spd)={vdd-0.2} v(xdut.xloop.snd)={vdd-0.2}
+ v(xdut.o1p)={vdd-0.3} v(xdut.o1n)={vdd-0.3} v(xdut.vbn)=0.6 v(xdut.pg)={vdd-0.78} v(xdut.vbl)=0.33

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
  let inside = (v(outp) gt lo) & (v(outp) lt hi) & (v(outn) gt lo) & (v(outn) lt hi) & (v(xdut.vbn) gt lo) & (v(xdut.pg) lt hi)
  if inside
    set op_ok = 1
    break
  end
  echo "op with gminfactor $gmin_factor: a watched node lies outside the rails"
end
let op_ok = $op_ok
print op_ok
let idd_ua = -i(vdd) * 1e6
print idd_ua
* every device with a drain or source on a loop node (node_ratios.py checks that none is missing), as
* "PATH.QUANTITY = value": id, the junctions ibd and ibs (< 0 in reverse bias), GIDL and GISL
set loop_nfets = ( xint_a xint_b xint_tail0 xint_tail1 xint_tail2 xint_tail3 xint_tail4 xint_tail5 xint_tail6 xint_tail7 xint_tail8 xint_tail9 xmirror_na0 xmirror_na1 xmirror_nb0 xmirror_nb1 xcasc_bias_sink xcasc_n xrep_casc xrep_m0 xrep_m1 )
set loop_pfets = ( xmirror_pa0 xmirror_pa1 xmirror_pa2 xmirror_pb0 xmirror_pb1 xmirror_pb2 xmirror_pc0 xmirror_pc1 xmirror_pc2 xmirror_pd0 xmirror_pd1 xmirror_pd2 xcasc_bias_a xcasc_bias_b xcasc_pc xcasc_p xrep_src0 xrep_src1 xrep_src2 xrep_src3 xrep_src4 )
foreach dev $loop_nfets
  foreach q id ibd ibs igidl igisl gm
    let value = @m.xdut.xloop.{$dev}.msky130_fd_pr__nfet_01v8_lvt[{$q}]
    set text = "$&value"
    echo xloop.{$dev}.{$q} = $text
  end
end
foreach dev $loop_pfets
  foreach q id ibd ibs igidl igisl
    let value = @m.xdut.xloop.{$dev}.msky130_fd_pr__pfet_01v8_lvt[{$q}]
    set text = "$&value"
    echo xloop.{$dev}.{$q} = $text
  end
end
foreach q id ibd ibs igidl igisl
  let value = @m.xdut.xbias.xvbl_diode.msky130_fd_pr__nfet_01v8_lvt[{$q}]
  set text = "$&value"
  echo xbias.xvbl_diode.{$q} = $text
  let value = @m.xdut.xbias.xvbl_stack0.msky130_fd_pr__pfet_01v8_lvt[{$q}]
  set text = "$&value"
  echo xbias.xvbl_stack0.{$q} = $text
end
* the feedback native's gate is on X: its gate currents (the kit's models set igcmod = igbmod = 0)
foreach q igs igd igb igidl igisl
  let value = @m.xdut.xloop.xfb_a.msky130_fd_pr__nfet_03v3_nvt[{$q}]
  set text = "$&value"
  echo xloop.xfb_a.{$q} = $text
end
* the nodes' voltages
set loop_nodes = ( x pa pb pc pd na nd vcp cb it it1 it2 it3 it4 it5 it6 it7 it8 it9 mirror_pa_1 mirror_pa_2 mirror_pb_1 mirror_pb_2 mirror_pc_1 mirror_pc_2 mirror_pd_1 mirror_pd_2 mirror_na_1 mirror_nb_1 vcn rn rep_src_1 rep_src_2 rep_src_3 rep_src_4 rep_m_1 )
foreach node $loop_nodes
  let value = v(xdut.xloop.{$node})
  set text = "$&value"
  echo v.{$node} = $text
end
let value = v(xdut.vbl)
set text = "$&value"
echo v.vbl = $text
let value = v(vdd)
set text = "$&value"
echo v.vdd = $text
.endc
.end
