fe_num: numerical floor of fe_sh itself (review C5): fe_hd's HD3 at the simulator settings and again finer
* The fe_hd stimulus and load (tone of 140 uA per side at 17fs/64 through the bench's Rs and Cs, res1's P1
* replica on op/on, 128 held samples read 24.9 ns into clocks 16 to 143), run twice in one deck: first at
* fe_hd's own settings (reltol 3e-4, trtol 14, 200 ps maximum step), then at a tenth of the reltol (3e-5),
* half the maximum step (100 ps) and the default trtol (7). benches/fe_num.py prints hd3_dbc of each run and
* their difference hd3_diff_db (project row fe_num: at most 0.5 dB). No mismatch samples: nominal only.
.include $ROOT/benches/fe_hd_stim.inc

.control
set num_threads=1
save i(Vmp) i(Vmn)
* run a: fe_hd's settings
tran 25p 3600n 0 200p
let sp = vector(128)
let sn = vector(128)
let k = 0
while k < 128
  let ts = 24.9e-9 + 25e-9 * (k + 16)
  meas tran yp find i(Vmp) at=$&ts
  meas tran yn find i(Vmn) at=$&ts
  let sp[k] = yp
  let sn[k] = yn
  let k = k + 1
end
setplot new
let sp = tran1.sp
let sn = tran1.sn
wrdata fe_num_a.dat sp sn
* run b: a tenth of the reltol, half the maximum step, the default trtol
option reltol=3e-5 trtol=7
tran 25p 3600n 0 100p
let sp = vector(128)
let sn = vector(128)
let k = 0
while k < 128
  let ts = 24.9e-9 + 25e-9 * (k + 16)
  meas tran yp find i(Vmp) at=$&ts
  meas tran yn find i(Vmn) at=$&ts
  let sp[k] = yp
  let sn[k] = yn
  let k = k + 1
end
setplot new
let sp = tran2.sp
let sn = tran2.sn
wrdata fe_num_b.dat sp sn
.endc
.end
