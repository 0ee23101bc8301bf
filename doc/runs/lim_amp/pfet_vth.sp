* pfet_vth: VSG and |vth| of a diode-connected pfet_01v8_lvt, 1 um wide, L 2 and 20 um (the loop's cascode and mirror unit), at the loop's 0.26 nA a branch
* run by doc/runs/lim_amp/run.py in build/lim_amp_hand/pfet_vth_CORNER, which holds the corner's header.spice
.include header.spice
.options gmin=1e-15
vdd vdd 0 {vdd}
ib2 p2 0 0.26n
ib20 p20 0 0.26n
xp2 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 m=1
xp20 p20 p20 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 m=1
.control
set num_threads=1
op
let vsg_l2 = v(vdd) - v(p2)
let vsg_l20 = v(vdd) - v(p20)
let vth_l2 = abs(@m.xp2.msky130_fd_pr__pfet_01v8_lvt[vth])
let vth_l20 = abs(@m.xp20.msky130_fd_pr__pfet_01v8_lvt[vth])
print vsg_l2 vsg_l20 vth_l2 vth_l20
.endc
.end
