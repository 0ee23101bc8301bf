* off: zero-VGS current of one lvt finger (1 um wide, L 1, 2, 20 um) at |VDS| = vdd/2, with the diffusion of add_diffusion.py: an off device or dummy on a nA node
* run by doc/runs/lim_amp/run.py in build/lim_amp_hand/off_CORNER, which holds the corner's header.spice
.include header.spice
.options gmin=1e-15
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
* pfets: gate, source and n-well at VDD, drain at vdd/2
xp1 mid vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 mid vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp20 mid vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nfets: gate, source and body at VSS, drain at vdd/2
xn1 mid 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 mid 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn20 mid 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=20 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.control
set num_threads=1
op
* id includes the drain junction; the junction alone, for comparison
let off_p1_pa = @m.xp1.msky130_fd_pr__pfet_01v8_lvt[id] * 1e12
let off_p2_pa = @m.xp2.msky130_fd_pr__pfet_01v8_lvt[id] * 1e12
let off_p20_pa = @m.xp20.msky130_fd_pr__pfet_01v8_lvt[id] * 1e12
let off_n1_pa = @m.xn1.msky130_fd_pr__nfet_01v8_lvt[id] * 1e12
let off_n2_pa = @m.xn2.msky130_fd_pr__nfet_01v8_lvt[id] * 1e12
let off_n20_pa = @m.xn20.msky130_fd_pr__nfet_01v8_lvt[id] * 1e12
let junction_n_pa = @m.xn1.msky130_fd_pr__nfet_01v8_lvt[ibd] * 1e12
let junction_p_pa = @m.xp1.msky130_fd_pr__pfet_01v8_lvt[ibd] * 1e12
print off_p1_pa off_p2_pa off_p20_pa off_n1_pa off_n2_pa off_n20_pa junction_n_pa junction_p_pa
.endc
.end
