* hand: lim_amp in the ac bench's conditions: op with every branch from VDD and the S1 and loop values, stage gains at 150 kHz
* run by doc/runs/lim_amp/run.py in build/lim_amp_hand/hand_CORNER, which holds the corner's header.spice and cells.spice
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
xdut vdd 0 inp inn outp outn lim_amp

* the ac bench's input and loads: common mode vdd/2 through 1 kOhm a side, 3 mV DC differential split by
* ideal E-sources, 20 fF on each output
vcm cm 0 {vdd/2}
vid d 0 dc 3m ac 1
eip sp cm d 0 0.5
ein sn cm d 0 -0.5
rsp sp inp 1k
rsn sn inn 1k
cloadp outp 0 20f
cloadn outn 0 20f

* the ac bench's operating-point lines, so that this deck lands on its op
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
let vout_mv = (v(outp) - v(outn)) * 1e3
let vo1_cm = (v(xdut.o1p) + v(xdut.o1n)) / 2
let vo2_cm = (v(xdut.o2p) + v(xdut.o2n)) / 2
let vo3_cm = (v(xdut.o3p) + v(xdut.o3n)) / 2
let vo4_cm = (v(outp) + v(outn)) / 2
let v_tail1 = v(xdut.xs1.tail)
let v_tail2 = v(xdut.xs2.tail)
let v_tail3 = v(xdut.xs3.tail)
let v_x = v(xdut.xloop.x)
let v_vbn = v(xdut.vbn)
let v_pg = v(xdut.pg)
let v_vbl = v(xdut.vbl)
let v_vcp = v(xdut.xloop.vcp)
let v_pa = v(xdut.xloop.pa)
let v_pb = v(xdut.xloop.pb)
let v_pc = v(xdut.xloop.pc)
let v_pd = v(xdut.xloop.pd)
let v_na = v(xdut.xloop.na)
let v_nd = v(xdut.xloop.nd)
let v_vcn = v(xdut.xloop.vcn)
let v_rn = v(xdut.xloop.rn)
let v_sa = v(xdut.xloop.sa)
let v_sb = v(xdut.xloop.sb)
let v_su = v(xdut.xbias.su)
print idd_ua vout_mv vo1_cm vo2_cm vo3_cm vo4_cm v_tail1 v_tail2 v_tail3
print v_x v_vbn v_pg v_vbl v_vcp v_pa v_pb v_pc v_pd v_na v_nd v_vcn v_rn v_sa v_sb v_su

* every branch from VDD, uA: the tails (S1's and the feedback tails' current flows in S1's loads), the
* integrator's pair (its tail) and its two mirror outputs, the cascode bias, the reference's two branches
* (the start-up device's current is part of M3's), the VBL stack and the start-up pull stack
let b_s1_tail = @m.xdut.xs1.xtail.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let b_s2_tail = @m.xdut.xs2.xtail.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let b_s3_tail = @m.xdut.xs3.xtail.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let b_s4_tail = @m.xdut.xs4.xtail.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let b_fb_tail_a = @m.xdut.xloop.xfb_tail_a0.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let b_fb_tail_b = @m.xdut.xloop.xfb_tail_b0.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let b_int_tail = @m.xdut.xloop.xint_tail0.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let b_int_pc = @m.xdut.xloop.xmirror_pc0.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let b_int_pd = @m.xdut.xloop.xmirror_pd0.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let b_casc_bias = @m.xdut.xloop.xcasc_bias_a.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let b_core_m3 = @m.xdut.xbias.xm3.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let b_core_m4 = @m.xdut.xbias.xm4.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let b_vbl = @m.xdut.xbias.xvbl_stack0.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let b_start_pull = @m.xdut.xbias.xstart_pull0.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let b_start = @m.xdut.xbias.xstart.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let b_sum = b_s1_tail + b_s2_tail + b_s3_tail + b_s4_tail + b_fb_tail_a + b_fb_tail_b + b_int_tail + b_int_pc + b_int_pd + b_casc_bias + b_core_m3 + b_core_m4 + b_vbl + b_start_pull
print b_s1_tail b_s2_tail b_s3_tail b_s4_tail b_fb_tail_a b_fb_tail_b b_int_tail b_int_pc b_int_pd b_casc_bias
print b_core_m3 b_core_m4 b_vbl b_start_pull b_start b_sum

* small-signal values at the op: S1's pair (side a, and side b: the loop steers the input offset's current
* between them) and tail, S2's pair, the feedback pair, the integrator
let s1_gm_us = @m.xdut.xs1.xpair_a.msky130_fd_pr__nfet_03v3_nvt[gm] * 1e6
let s1_gds_us = @m.xdut.xs1.xpair_a.msky130_fd_pr__nfet_03v3_nvt[gds] * 1e6
let s1_id_ua = @m.xdut.xs1.xpair_a.msky130_fd_pr__nfet_03v3_nvt[id] * 1e6
let s1_vgs = @m.xdut.xs1.xpair_a.msky130_fd_pr__nfet_03v3_nvt[vgs]
let s1_vds = @m.xdut.xs1.xpair_a.msky130_fd_pr__nfet_03v3_nvt[vds]
let s1_vdsat = @m.xdut.xs1.xpair_a.msky130_fd_pr__nfet_03v3_nvt[vdsat]
let s1_b_gm_us = @m.xdut.xs1.xpair_b.msky130_fd_pr__nfet_03v3_nvt[gm] * 1e6
let s1_b_gds_us = @m.xdut.xs1.xpair_b.msky130_fd_pr__nfet_03v3_nvt[gds] * 1e6
let s1_b_id_ua = @m.xdut.xs1.xpair_b.msky130_fd_pr__nfet_03v3_nvt[id] * 1e6
let s1_tail_vdsat = @m.xdut.xs1.xtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let s2_gm_us = @m.xdut.xs2.xpair_a.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e6
let s2_id_ua = @m.xdut.xs2.xpair_a.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
print s1_gm_us s1_gds_us s1_id_ua s1_vgs s1_vds s1_vdsat s1_b_gm_us s1_b_gds_us s1_b_id_ua
print s1_tail_vdsat s2_gm_us s2_id_ua
let fb_a_gm_us = @m.xdut.xloop.xfb_a.msky130_fd_pr__nfet_03v3_nvt[gm] * 1e6
let fb_a_gmbs_us = @m.xdut.xloop.xfb_a.msky130_fd_pr__nfet_03v3_nvt[gmbs] * 1e6
let fb_a_gds_us = @m.xdut.xloop.xfb_a.msky130_fd_pr__nfet_03v3_nvt[gds] * 1e6
let fb_a_id_ua = @m.xdut.xloop.xfb_a.msky130_fd_pr__nfet_03v3_nvt[id] * 1e6
let fb_b_gm_us = @m.xdut.xloop.xfb_b.msky130_fd_pr__nfet_03v3_nvt[gm] * 1e6
let fb_b_gmbs_us = @m.xdut.xloop.xfb_b.msky130_fd_pr__nfet_03v3_nvt[gmbs] * 1e6
let fb_b_gds_us = @m.xdut.xloop.xfb_b.msky130_fd_pr__nfet_03v3_nvt[gds] * 1e6
let fb_b_id_ua = @m.xdut.xloop.xfb_b.msky130_fd_pr__nfet_03v3_nvt[id] * 1e6
print fb_a_gm_us fb_a_gmbs_us fb_a_gds_us fb_a_id_ua fb_b_gm_us fb_b_gmbs_us fb_b_gds_us fb_b_id_ua
let int_a_gm_ns = @m.xdut.xloop.xint_a.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e9
let int_a_id_na = @m.xdut.xloop.xint_a.msky130_fd_pr__nfet_01v8_lvt[id] * 1e9
let int_b_gm_ns = @m.xdut.xloop.xint_b.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e9
let int_b_id_na = @m.xdut.xloop.xint_b.msky130_fd_pr__nfet_01v8_lvt[id] * 1e9
print int_a_gm_ns int_a_id_na int_b_gm_ns int_b_id_na
* the integrator's mirrors: what each output copies of its diode (PC of PA, PD of PB, ND of NA)
let copy_pc = @m.xdut.xloop.xmirror_pc0.msky130_fd_pr__pfet_01v8_lvt[id] / @m.xdut.xloop.xmirror_pa0.msky130_fd_pr__pfet_01v8_lvt[id]
let copy_pd = @m.xdut.xloop.xmirror_pd0.msky130_fd_pr__pfet_01v8_lvt[id] / @m.xdut.xloop.xmirror_pb0.msky130_fd_pr__pfet_01v8_lvt[id]
let copy_nd = @m.xdut.xloop.xmirror_nb0.msky130_fd_pr__nfet_01v8_lvt[id] / @m.xdut.xloop.xmirror_na0.msky130_fd_pr__nfet_01v8_lvt[id]
print copy_pc copy_pd copy_nd
* the nfet mirror's two drains: the diode's at NA, its own VGS; the output's at ND = VBN - VGS of the X-side
* cascode xcasc_n, whose VDS and VDsat show its room under X
let casc_n_vgs = @m.xdut.xloop.xcasc_n.msky130_fd_pr__nfet_01v8_lvt[vgs]
let casc_n_vds = @m.xdut.xloop.xcasc_n.msky130_fd_pr__nfet_01v8_lvt[vds]
let casc_n_vdsat = @m.xdut.xloop.xcasc_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
print casc_n_vgs casc_n_vds casc_n_vdsat

* stage gains at 150 kHz, dB; there the loop's gain is far under one (f_hp about 0.1 kHz), so they are the
* forward gains
ac lin 1 150k 150k
let a1_db = db(v(xdut.o1p) - v(xdut.o1n)) - db(v(inp) - v(inn))
let a2_db = db(v(xdut.o2p) - v(xdut.o2n)) - db(v(xdut.o1p) - v(xdut.o1n))
let a3_db = db(v(xdut.o3p) - v(xdut.o3n)) - db(v(xdut.o2p) - v(xdut.o2n))
let a4_db = db(v(outp) - v(outn)) - db(v(xdut.o3p) - v(xdut.o3n))
let chain_db = db(v(outp) - v(outn)) - db(v(inp) - v(inn))
let gain_db = db(v(outp) - v(outn))
print a1_db a2_db a3_db a4_db chain_db gain_db
.endc
.end
