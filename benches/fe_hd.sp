fe_hd: front-end harmonic distortion, tone at 17fs/64, Ii = Ibias/2 per side, 128 coherent samples
* Per side a sine current of 140 uA at 17/64 x 40 MHz = 10.625 MHz (+ into inp, - into inn) through the
* bench source (Rs = 50 kohm || Cs = 0.5 pF to 0.8 V). After 16 clocks to settle, the held output is read
* at 128 instants, 24.9 ns into clocks 16 to 143 (late in each hold phase, before phi2 falls), as the
* current into op and on from the replica load. 34 cycles in 128 samples: coherent, rectangular window.
* The same deck holds an ideal linear sampler on the same time function: a conductance of 5.7 mS x p1/vdd
* (linear in the signal, the cell's gm while tracking) charging 0.6 pF from a voltage source that copies the
* stimulus (1 V for 1 mA), read at the same instants. Its record has no harmonics but the simulator's:
* benches/fe_hd.py reports its largest spur as floor_dbc. The samples go to fe_hd.dat in the run folder.
.include $ROOT/benches/fe_hd_stim.inc

* ideal linear sampler
Vref vref 0 SIN(0 0.14 {fin})
Bsam 0 vc I = {5.7e-3 / vdd} * v(p1) * (v(vref) - v(vc))
Csam vc 0 0.6p

.control
set num_threads=1
save i(Vmp) i(Vmn) v(vc)
* reltol 3e-4, trtol 14, maximum step 200 ps (ngspice runs, extracted fe_sh, tt, this stage): hd3 -62.29 dBc,
* hd2 -83.88 dBc, floor -116.2 dBc in 161 thousand Newton iterations, against -62.33, -84.03 and -127.7 dBc
* in 571 thousand at the configuration's reltol 1e-5, trtol 7 and 50 ps; reltol 1e-4 with trtol 14 and
* 100 ps read -62.32 dBc in 253 thousand. ngspice's device bypass moved hd3 by 0.56 dB and is not used.
* fe_num reruns this deck at a tenth of the reltol, half the step and trtol 7 (row fe_num).
tran 25p 3600n 0 200p
let sp = vector(128)
let sn = vector(128)
let si = vector(128)
let k = 0
while k < 128
  let ts = 24.9e-9 + 25e-9 * (k + 16)
  meas tran yp find i(Vmp) at=$&ts
  meas tran yn find i(Vmn) at=$&ts
  meas tran yi find v(vc) at=$&ts
  let sp[k] = yp
  let sn[k] = yn
  let si[k] = yi
  let k = k + 1
end
setplot new
let sp = tran1.sp
let sn = tran1.sn
let si = tran1.si
wrdata fe_hd.dat sp sn si
.endc
.end
