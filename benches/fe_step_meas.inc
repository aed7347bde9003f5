* fe_step_meas.inc: fe_step's stimulus, load ammeters and read-out, shared by fe_step (fe_sh with the bias block
* alone on the bias lines and res1's P1 replica as load) and fe_step_alone (fe_sh alone, ideal bias and load).
* A step of Ibias/2 per side at 97.95 ns (during phi1); the held output is read at the end of the following
* holds: after one write (124.9 ns) and after forty (1099.9 ns, settled); settle_err_pct is their difference
* over a1 times the step.
Iip s08 inp PULSE(0 140u 97.95n 0.1n 0.1n 2u 4u)
Iin s08 inn PULSE(0 -140u 97.95n 0.1n 0.1n 2u 4u)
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
