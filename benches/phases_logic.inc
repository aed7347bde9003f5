* phases_logic.inc: the block benches' phases made by sd_logic itself from the bench's phi1 and phi2, so each
* corner drives its own edges (p1, p2, p1d, p2d, p1db, p2db as in the top), with the reset (rst), the freeze (frz)
* and the real bias of benches/phases.inc. For a bench whose row moves with the corner's edges: res_step's
* settling error read 0.72 % with tt's edges and 0.52 % with ss_cold's own at ss_cold (docs/corners.md).
* Bench phases as the top's: T = 25 ns, phi1 high 11.5 ns from 1.0 ns (50 % points), phi2 from 13.5 ns, 0.2 ns
* edges, through 100 ohm; rst is high for the first clock (p1 = p2 = 1, p1d = p2d = 0, p1db = p2db = 1), so the
* first phase after it is phi1 at 26.0 ns, as in benches/phases.inc. d = 0: the register and latch hold 0.
* frz: from tfrz on, phi2 stays high and phi1 low, so the phi2 write under way at tfrz runs on; tfrz defaults to
* 1 s (never). Set it while phi2 is high. frz1, its phi1 counterpart: from tfrz1 on, phi1 stays high and phi2 low,
* so the phi1 write under way at tfrz1 runs on (res_step's settling reference of A_Q1); tfrz1 defaults to 1 s
* (never), and then frz1 stays at 0 V and adds nothing to either phase's expression.
* Loads: the top's other switch gates on each phase, as bench logic_edges counts them (1.64 fF per um of switch
* width and 20 fF of wiring), less res1's own, which the bench holds: p1 33 fF, p2 26 fF, p1d 44 fF, p2d 33 fF,
* p1db 73 fF, p2db 36 fF.
.param tfrz=1 tfrz1=1
Vfrz  frz  0 PWL(0 0 {tfrz} 0 {tfrz+0.1n} {vdd})
Vfrz1 frz1 0 PWL(0 0 {tfrz1} 0 {tfrz1+0.1n} {vdd})
Vrst  rst  0 PWL(0 {vdd} 25n {vdd} 25.2n 0)
Vph1  ph1s 0 PULSE(0 {vdd} 0.9n 0.2n 0.2n 11.3n 25n)
Vph2  ph2s 0 PULSE(0 {vdd} 13.4n 0.2n 0.2n 11.3n 25n)
Bph1  ph1f 0 V = v(ph1s) * (1 - v(frz) / {vdd}) + v(frz1) / {vdd} * ({vdd} - v(ph1s) * (1 - v(frz) / {vdd}))
Bph2  ph2f 0 V = (v(ph2s) + v(frz) / {vdd} * ({vdd} - v(ph2s))) * (1 - v(frz1) / {vdd})
Rph1  ph1f phi1 100
Rph2  ph2f phi2 100
Vd    dl   0 0
Xlogic phi1 phi2 dl rst p1 p2 p1d p2d p1db p2db y1 y1b y2 y2b dout vdd 0 sd_logic
Cl1   p1   0 33f
Cl2   p2   0 26f
Cl1d  p1d  0 44f
Cl2d  p2d  0 33f
Cl1b  p1db 0 73f
Cl2b  p2db 0 36f
Iref  vdd  iref 20u
Xbias iref vbp vbpc vbn vbnc vdd 0 bias
