* fe_hd_stim.inc: fe_hd's cell, stimulus, load and simulator settings, shared by fe_hd and fe_num, which must
* run the same circuit at the same settings (fe_num checks fe_hd's numerical floor). benches/fe_hd.sp says what
* the stimulus and the read-out are.
.include $ROOT/benches/phases.inc
.include $ROOT/benches/fe_bench.inc

Vdd vdd 0 {vdd}
Vss vss 0 0
Xdut inp inn op on p1 p1d p1db vbp vbpc vbn vbnc vdd vss fe_sh

.param fin = {17 / 64 * 40e6}
Iip s08 inp SIN(0 140u {fin})
Iin s08 inn SIN(0 -140u {fin})

Xlp up vbp vbpc vbnc vdd fe_rep
Xln un vbp vbpc vbnc vdd fe_rep
Vmp up op 0
Vmn un on 0

* fe_hd's settings (reltol 3e-4, trtol 14; its maximum step of 200 ps is in each deck's tran line): fe_num's
* second run sets a tenth of the reltol and the default trtol over them
.options reltol=3e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17 trtol=14 method=gear
