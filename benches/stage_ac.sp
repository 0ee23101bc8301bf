* stage_ac: lim_stage small-signal gain, bandwidth, current and tail headroom
* tail bias from an ideal reference (the sizing's tail current) into a diode-connected copy of the tail,
* inputs at the S2 common mode (vdd - 0.3 V), 40 fF per output
.param vcm_drop = 0.3
.param iref = 2.862u
.param cload = 40f
.param bias_m = 2
.param bias_l = 2

vdd vdd 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
xdut vdd 0 inp inn outp outn vbn lim_stage

* bias: separate supply so that idd_ua is the stage alone
iref vdd_bias vbn {iref}
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l={bias_l} nf=1 m={bias_m}

vcm cm 0 {vdd - vcm_drop}
vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac -0.5
cloadp outp 0 {cload}
cloadn outn 0 {cload}

.control
set num_threads=1
op
let idd_ua = -i(vdd) * 1e6
let vtail_mv = v(xdut.tail) * 1e3
print idd_ua vtail_mv
ac dec 100 10k 1g
let gain = db(v(outp) - v(outn))
meas ac gain_db find gain at=150k
let gain_3db = gain_db - 3
meas ac bw_hz when gain = gain_3db fall = 1
let bw_mhz = bw_hz / 1e6
print bw_mhz
.endc
.end
