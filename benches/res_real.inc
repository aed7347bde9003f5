* res_real.inc: the resonator benches' phases and bias from the modulator's own blocks.
* bias: the bench pushes Iref = 20 uA into iref. sd_logic: the bench drives phi1, phi2 (T = 25 ns, each high
* 11.5 ns at the 50 % points, 0.2 ns edges, through 100 ohm; phi1 rises at 1.0 ns, phi2 at 13.5 ns), d low,
* rst high for the first clock (every memory cell a diode on its bias, every bus on its dump). Both blocks run
* from the bench's vdd; the resonator under test has its own supply branch in the bench.
* frz (settling reference of res_step): from tfrz on, phi2 stays high and phi1 low, so p2, p2d stay high and
* p1, p1d low and the phi2 write under way at tfrz runs on; tfrz defaults to 1 s (never).
.param tfrz=1
Vfrz frz 0 PWL(0 0 {tfrz} 0 {tfrz+0.1n} {vdd})
Vph1s ph1s 0 PULSE(0 {vdd} 0.9n 0.2n 0.2n 11.3n 25n)
Vph2s ph2s 0 PULSE(0 {vdd} 13.4n 0.2n 0.2n 11.3n 25n)
Bph1 ph1f 0 V=min(v(ph1s), {vdd}-v(frz))
Bph2 ph2f 0 V=max(v(ph2s), v(frz))
Rph1 ph1f phi1 100
Rph2 ph2f phi2 100
Vrst rst 0 PWL(0 {vdd} 25n {vdd} 25.2n 0)
Vdl d 0 0
Xlogic phi1 phi2 d rst p1 p2 p1d p2d p1db p2db y1 y1b y2 y2b dout vdd 0 sd_logic
Iref vdd iref 20u
Xbias iref vbp vbpc vbn vbnc vdd 0 bias
