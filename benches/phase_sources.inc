* phase_sources.inc: the phi1 phases (p1, p1d, p1db) with sd_logic's timing at tt, the reset and the freeze, as
* ideal sources; benches/phases.inc adds the bias block, and fe_step_alone (fe_sh alone) takes these alone.
* Timing, reset and freeze: benches/phases.inc.
.param tfrz=1
Vfrz  frz  0 PWL(0 0 {tfrz} 0 {tfrz+0.1n} {vdd})
* Each phase source starts one clock late, so the first clock is the reset: p1 = p2 = 1 from the reset
* source and p1d = p2d = 0 (p1db = p2db = 1). The freeze enters as frz/vdd in 0..1, linearly.
Vrst  rst  0 PWL(0 {vdd} 25n {vdd} 25.2n 0)
Vq1   q1   0 PULSE(0 {vdd} 26.13n 0.2n 0.2n 11.33n 25n)
Vq1d  q1d  0 PULSE(0 {vdd} 26.36n 0.2n 0.2n 11.52n 25n)
Vq1db q1db 0 PULSE({vdd} 0 26.61n 0.2n 0.2n 11.10n 25n)
Bp1   p1   0 V = (v(q1) + v(rst)) * (1 - v(frz) / {vdd})
Bp1d  p1d  0 V = v(q1d) * (1 - v(frz) / {vdd})
Bp1db p1db 0 V = v(q1db) + v(frz) / {vdd} * ({vdd} - v(q1db))
