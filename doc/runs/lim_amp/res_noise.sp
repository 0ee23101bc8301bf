* res_noise: .noise of the kit's res_xhigh_po (S1's load, 1.41 x 33.08 um; S2's, 0.35 x 20.24 um) against a plain resistor of the same value, each from a node to ground
* run by doc/runs/lim_amp/run.py in build/lim_amp_hand/res_noise_CORNER, which holds the corner's header.spice
* The open-circuit noise of a resistor R is 4kT R V2/Hz; the kit's resistors are measured first (1 uA, v / i)
* and the plain ones set to that value, so the two columns differ only in the model.
.include header.spice

is1 0 n_s1 dc 1u ac 1
xload_s1 n_s1 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=33.08
is2 0 n_s2 dc 1u ac 1
xload_s2 n_s2 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=20.24
ip1 0 n_p1 dc 1u ac 1
rplain_s1 n_p1 0 1k
ip2 0 n_p2 dc 1u ac 1
rplain_s2 n_p2 0 1k
* the circuit's temperature in C, for 4kT R (deck only)
btemp tc 0 v = temper

.control
set num_threads=1
op
let r_kit_s1_kohm = v(n_s1) / 1e-6 / 1e3
let r_kit_s2_kohm = v(n_s2) / 1e-6 / 1e3
print r_kit_s1_kohm r_kit_s2_kohm
set r1_v = "$&r_kit_s1_kohm"
set r2_v = "$&r_kit_s2_kohm"
alter rplain_s1 = {$r1_v}k
alter rplain_s2 = {$r2_v}k
* the expected density, 4kT R, at the circuit's temperature
let four_kt_r_s1 = 4 * 1.380649e-23 * (v(tc) + 273.15) * r_kit_s1_kohm * 1e3
let four_kt_r_s2 = 4 * 1.380649e-23 * (v(tc) + 273.15) * r_kit_s2_kohm * 1e3
print four_kt_r_s1 four_kt_r_s2
* a one-point run leaves the spectrum plot current
noise v(n_s1) is1 lin 1 150k 150k
let sv_kit_s1 = onoise_spectrum^2
print sv_kit_s1
noise v(n_s2) is2 lin 1 150k 150k
let sv_kit_s2 = onoise_spectrum^2
print sv_kit_s2
noise v(n_p1) ip1 lin 1 150k 150k
let sv_plain_s1 = onoise_spectrum^2
print sv_plain_s1
noise v(n_p2) ip2 lin 1 150k 150k
let sv_plain_s2 = onoise_spectrum^2
print sv_plain_s2
.endc
.end
