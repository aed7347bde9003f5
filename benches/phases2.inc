* phases2.inc: the block benches' phi2 phases (p2, p2d, p2db), with sd_logic's timing at tt; include after
* benches/phases.inc, which holds the timing notes, the reset (rst) and the freeze (frz).
Vq2   q2   0 PULSE(0 {vdd} 38.63n 0.2n 0.2n 11.33n 25n)
Vq2d  q2d  0 PULSE(0 {vdd} 38.86n 0.2n 0.2n 11.52n 25n)
Vq2db q2db 0 PULSE({vdd} 0 39.11n 0.2n 0.2n 11.10n 25n)
Bp2   p2   0 V = v(q2) + v(rst) + v(frz) / {vdd} * ({vdd} - v(q2) - v(rst))
Bp2d  p2d  0 V = v(q2d) + v(frz) / {vdd} * ({vdd} - v(q2d))
Bp2db p2db 0 V = v(q2db) * (1 - v(frz) / {vdd})
