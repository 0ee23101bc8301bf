* mim: capacitance of the offset loop's integrating capacitor (cap_mim_m3_1 30 x 30 um, mult = m = 3, as in the cell), from its admittance at 1 kHz
* run by doc/runs/lim_amp/run.py in build/lim_amp_hand/mim_CORNER, which holds the corner's header.spice
.include header.spice
* X sits at about 0.5 V; the MIM has no voltage coefficient in the kit's model, so the bias only names the point
v1 a 0 dc 0.5 ac 1
xcap_mim a 0 sky130_fd_pr__cap_mim_m3_1 w=30.0 l=30.0 mult=3 m=3
.control
set num_threads=1
ac lin 1 1k 1k
let c_pf = abs(i(v1)) / (2 * pi * 1e3) * 1e12
print c_pf
.endc
.end
