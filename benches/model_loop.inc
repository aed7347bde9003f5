* model_loop.inc: the loop's analog blocks with DC phases, for the model bench's decks (benches/model_op.sp,
* benches/model_cells.sp; the method is in model_cells.sp's header). ph selects the phase, gap opens every
* memory switch, yc is the DAC code. The front end has its own phases (fp1, fp1d, fp1db): at DC, AC and .noise they
* are the loop's (their dc values), and in a transient they run clocks of sd_logic's timing at tt (as
* benches/phase_sources.inc, without its reset clock: p1 rises 1.13 ns into the clock and falls 12.66 ns into it,
* p1d 1.36 and 13.08 ns, p1db falls 1.61 ns and rises 12.91 ns in, edges 0.2 ns), the rest of the loop held at ph.
.param ph=0
.param gap=0
.param yc=1
Vdd vdd 0 {vdd}
Iref vdd iref 20u
Xbias iref vbp vbpc vbn vbnc vdd 0 bias
Vp1   p1   0 {vdd*(1-ph)*(1-gap)}
Vp1d  p1d  0 {vdd*(1-ph)}
Vp1db p1db 0 {vdd*ph}
Vp2   p2   0 {vdd*ph*(1-gap)}
Vp2d  p2d  0 {vdd*ph}
Vp2db p2db 0 {vdd*(1-ph)}
Vfp1   fp1   0 dc {vdd*(1-ph)*(1-gap)} PULSE(0 {vdd} 1.13n 0.2n 0.2n 11.33n 25n)
Vfp1d  fp1d  0 dc {vdd*(1-ph)}         PULSE(0 {vdd} 1.36n 0.2n 0.2n 11.52n 25n)
Vfp1db fp1db 0 dc {vdd*ph}             PULSE({vdd} 0 1.61n 0.2n 0.2n 11.10n 25n)
Vy1   y1   0 {vdd*yc}
Vy1b  y1b  0 {vdd*(1-yc)}
Vy2   y2   0 {vdd*yc}
Vy2b  y2b  0 {vdd*(1-yc)}
Vs08 s08 0 0.8
Rsp  iinp s08 50k
Csp  iinp s08 0.5p
Rsn  iinn s08 50k
Csn  iinn s08 0.5p
Xfe   iinp iinn u1n u1p fp1 fp1d fp1db vbp vbpc vbn vbnc vdd 0 fe_sh
Xres1 u1p u1n u2p u2n p1 p2 p1d p2d p1db p2db vbp vbpc vbn vbnc vdd 0 res1
Xres2 u2p u2n c2p c2n p1 p2 p1d p2d p1db p2db vbp vbpc vbn vbnc vdd 0 res2
Xdac  y1 y1b y2 y2b u1p u1n u2p u2n vbp vbpc vbn vbnc vdd 0 dac
Vc2p c2p 0 0.85
Vc2n c2n 0 0.85
Rf1 xfe.gp iinp 1G
Rf2 xfe.gn iinn 1G
Rh1 xres1.gap1p xres1.xp1p 1G
Rh2 xres1.gap1n xres1.xp1n 1G
Rh3 xres1.gbp1p xres1.xp1p 1G
Rh4 xres1.gbp1n xres1.xp1n 1G
Rh5 xres1.gaq1p xres1.xq1p 1G
Rh6 xres1.gaq1n xres1.xq1n 1G
Rh7 xres1.gbq1p xres1.xq1p 1G
Rh8 xres1.gbq1n xres1.xq1n 1G
Rk1 xres2.gap2p xres2.xp2p 1G
Rk2 xres2.gap2n xres2.xp2n 1G
Rk3 xres2.gbp2p xres2.xp2p 1G
Rk4 xres2.gbp2n xres2.xp2n 1G
Rk5 xres2.gaq2p xres2.xq2p 1G
Rk6 xres2.gaq2n xres2.xq2n 1G
Rk7 xres2.gbq2p xres2.xq2p 1G
Rk8 xres2.gbq2n xres2.xq2n 1G
Vac nac 0 dc 0 ac 1
Rac nac 0 1k
* test currents into each node X: + into the p side, - out of the n side
Ixfe iinn        iinp        dc 0 ac 0
Ixp1 xres1.xp1n  xres1.xp1p  dc 0 ac 0
Ixq1 xres1.xq1n  xres1.xq1p  dc 0 ac 0
Ixp2 xres2.xp2n  xres2.xp2p  dc 0 ac 0
Ixq2 xres2.xq2n  xres2.xq2p  dc 0 ac 0
* the front end's input while it holds in the second clock of a transient (nothing at DC, AC or .noise): 0 through
* the first clock and the second window, then from 38.5 ns -150 uA, rising to +150 uA at 49.9 ns (per side, + into
* the p side), so that the held gate meets every input 150 uA about the one it holds
Ixfr iinn iinp dc 0 PWL(0 0 38.5n 0 39.5n -150u 49.9n 150u)
* the front end's p side alone (AC only): its own gate's admittance at a bias set by Ixfe
Ixfp 0           iinp        dc 0 ac 0
.option sparse
