fe_step: front-end held-current settling after a step of Ibias/2 per side
* A differential step of 140 uA per side (+ into inp, - into inn) arrives at 98 ns, 3 ns before phi1 rises
* (101 ns). The held output is read in the hold phase near its end (24.9 ns into each clock, before phi2
* falls) as the current into op and on from the replica load: held(0) before the step (clock 3),
* held(1) after the first sampling phase (clock 4), held(40) after 40 stationary clocks (clock 43).
* settle_err_pct = 100 |held(1) - held(40)| / (a1 step): the error referred to the input by 1/a1.
* a1 = 1/5. Differential output d = (i(op) - i(on)) / 2, common mode (i(op) + i(on)) / 2, per side.
.include $ROOT/benches/phases.inc
.include $ROOT/benches/fe_bench.inc

Vdd vdd 0 {vdd}
Vss vss 0 0
Xdut inp inn op on p1 p1d p1db vbp vbpc vbn vbnc vdd vss fe_sh

Iip s08 inp PULSE(0 140u 97.95n 0.1n 0.1n 2u 4u)
Iin s08 inn PULSE(0 -140u 97.95n 0.1n 0.1n 2u 4u)

Xlp up vbp vbpc vbnc vdd fe_rep
Xln un vbp vbpc vbnc vdd fe_rep
Vmp up op 0
Vmn un on 0

.options reltol=1e-5 abstol=1e-13 vntol=1e-7 chgtol=1e-17 method=gear
.control
set num_threads=1
save i(Vmp) i(Vmn) v(inp) v(inn) v(xdut.gp) v(xdut.gn) v(xdut.dmp) v(up) i(Vdd)
tran 5p 1100n 0 10p
meas tran ip0 find i(Vmp) at=99.9n
meas tran in0 find i(Vmn) at=99.9n
meas tran ip1 find i(Vmp) at=124.9n
meas tran in1 find i(Vmn) at=124.9n
meas tran ip40 find i(Vmp) at=1099.9n
meas tran in40 find i(Vmn) at=1099.9n
meas tran vxq find v(inp) at=99.9n
meas tran vgq find v(xdut.gp) at=99.9n
meas tran vdmp find v(xdut.dmp) at=99.9n
meas tran vup find v(up) at=99.9n

let d0 = (ip0 - in0) / 2
let d1 = (ip1 - in1) / 2
let d40 = (ip40 - in40) / 2
let settle_err_pct = 100 * abs(d1 - d40) / (0.2 * 140e-6)
let a1_meas = (d40 - d0) / 140e-6
let gain_err_pct = 100 * (a1_meas / 0.2 - 1)
let cm_out_ua = 1e6 * (ip0 + in0) / 2
let cm_out40_ua = 1e6 * (ip40 + in40) / 2
let held1_ua = 1e6 * d1
let held40_ua = 1e6 * d40
let vg_q = vgq
let vx_q = vxq
let vdump = vdmp
let vbus = vup

print settle_err_pct a1_meas gain_err_pct cm_out_ua cm_out40_ua held1_ua held40_ua vg_q vx_q vdump vbus
.endc
.end
