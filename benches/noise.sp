* noise: the whole loop's sampled thermal noise from .noise, referred to the modulator input (review C1, R5)
* Every cell that writes samples the noise on its gate when its memory switch opens. The deck holds the loop's
* analog blocks as the top joins them (bias, fe_sh, res1, res2, dac; the comparator's input as a voltage at
* 0.85 V, where its inputs sit) with the bench's source (Rs = 50 kohm, Cs = 0.5 pF to 0.8 V, no signal), and
* sets the phases as DC levels for each phase in turn:
*   ph = 0, phi1: fe_sh tracks; res1's B_P1 and A_Q1 write; res2's A_P2 and B_Q2 write; DAC2 joins P2's bus.
*   ph = 1, phi2: fe_sh holds onto res1's bus; res1's A_P1 and B_Q1 write; res2's B_P2 and A_Q2 write; DAC1
*                 joins P1's bus.
* For each writing cell .noise gives the differential gate voltage noise S from 100 kHz to 50 GHz (the
* tracking bandwidths lie near 0.2 to 1 GHz) with everything that feeds the cell in the deck: J, the held cell,
* the copies, the common-mode feedback, the switch, the front end's held output and the DAC on res1's bus, the
* a2 copy and DAC2 on res2's bus, Rs on the front end, and the shared bias lines. The held cells' gates sit on
* their node X through 1 Gohm for the operating point (that path's noise lies below 1 kHz, out of the range).
* The sampled current per side is gm v_diff / 2, so its variance is gm^2 S / 4 (A^2 a write), gm the writing
* memory device's (fe_sh: both parts of its split). gm is taken at the cell's ports, not from its devices: the
* extracted fe_sh and res1 are flat netlists whose devices are renumbered finger by finger, so no device name
* of the schematic is left to probe, while the nets keep their names (res2 is measured the same way). In the
* same operating point an .ac run at 100 kHz drives a differential current into the writing cell's node X
* (Ixfe into fe_sh's input pins, Ixp1 ... Ixq2 into xp/xn of each res1_int and res2_int; +1 A into the p side,
* -1 A out of the n side, one source at a time, each ac 0 otherwise, so .noise reads as before) and
* gm = 2 / |v(G+) - v(G-)|: while tracking the diode takes the current as gm v_G on each side. At 1 kHz a held
* cell on the same X follows through its 1 Gohm path and reads as gm too (res1's cells 0.4 to 1.3 % high,
* res2's 23 to 42 %); 100 kHz and 1 MHz agree within 0.01 %, both far below the tracking bandwidths.
* What the port reads: the memory device through its cascode, gm / (1 + gds / (gm + gmbs + gds of the
* cascode)), as a held cell delivers its current, plus what else X conducts (fe_sh: the bench's Rs, about
* 0.4 %). Against that figure from the devices' own gm, gds and gmbs the port agrees within -0.4 to +0.6 %;
* against the device gm alone (both sides in series) it reads 1.2 to 2.1 % lower for res1's and res2's cells
* and 4.1 to 4.7 % lower for fe_sh, so thermal_snr_db reads 0.15 to 0.18 dB higher than with the former
* device probe (47.61 -> 47.79 at tt, 48.44 -> 48.60 ss_hot, 47.06 -> 47.21 ff_hot; fe_snr_db 0.36 to
* 0.42 dB higher). That probe read the p side alone: with the DAC's current on P1's or P2's bus the two sides
* carry unequal currents, and it read A_P1 7 % and A_P2 15 to 16 % apart between the codes, where the port
* takes both sides in series and reads the same for both codes (noise at tt, ss_hot, ff_hot, schematic, with
* the device probes beside the port in the same runs).
* benches/noise.py refers each to the input by the loop's weights (model/loop.py, input_weights), takes
* 2 x 200 kHz / 40 MHz of it into the band, and prints each block's part and thermal_snr_db against a -6 dBFS
* tone, (140 uA)^2 / 2 per side.
* Both DAC codes run in turn (yc = 1, then 0) and benches/noise.py takes the mean of each cell's sampled noise
* over them: a code sets which DAC branch feeds which side, and the figures differ by about 0.2 dB.
.param ph=0
.param yc=1
Vdd vdd 0 {vdd}
Iref vdd iref 20u
Xbias iref vbp vbpc vbn vbnc vdd 0 bias
Vp1   p1   0 {vdd*(1-ph)}
Vp1d  p1d  0 {vdd*(1-ph)}
Vp1db p1db 0 {vdd*ph}
Vp2   p2   0 {vdd*ph}
Vp2d  p2d  0 {vdd*ph}
Vp2db p2db 0 {vdd*(1-ph)}
Vy1   y1   0 {vdd*yc}
Vy1b  y1b  0 {vdd*(1-yc)}
Vy2   y2   0 {vdd*yc}
Vy2b  y2b  0 {vdd*(1-yc)}
* bench source per side, no signal
Vs08 s08 0 0.8
Rsp  iinp s08 50k
Csp  iinp s08 0.5p
Rsn  iinn s08 50k
Csn  iinn s08 0.5p
* the loop's blocks as cells/sinbpsi.sp joins them
Xfe   iinp iinn u1n u1p p1 p1d p1db vbp vbpc vbn vbnc vdd 0 fe_sh
Xres1 u1p u1n u2p u2n p1 p2 p1d p2d p1db p2db vbp vbpc vbn vbnc vdd 0 res1
Xres2 u2p u2n c2p c2n p1 p2 p1d p2d p1db p2db vbp vbpc vbn vbnc vdd 0 res2
Xdac  y1 y1b y2 y2b u1p u1n u2p u2n vbp vbpc vbn vbnc vdd 0 dac
* the comparator's input nodes
Vc2p c2p 0 0.85
Vc2n c2n 0 0.85
* held gates: operating point only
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
* .noise needs an input source with an AC value; this one drives nothing
Vac nac 0 dc 0 ac 1
Rac nac 0 1k
* gm at the port: a differential test current into each node X (into the p side, out of the n side), ac 0
* except while the control section measures that node
Ixfe iinn        iinp        dc 0 ac 0
Ixp1 xres1.xp1n  xres1.xp1p  dc 0 ac 0
Ixq1 xres1.xq1n  xres1.xq1p  dc 0 ac 0
Ixp2 xres2.xp2n  xres2.xp2p  dc 0 ac 0
Ixq2 xres2.xq2n  xres2.xq2p  dc 0 ac 0
.option sparse
.control
set num_threads=1
* Each figure is carried to the end of a code's pass as a string variable: vectors live in their own plots.
* gm of a writing cell: 1 A into X+ and out of X- moves G+ by 1/gm and G- by -1/gm, so gm = 2 / |v(G+) - v(G-)|.
foreach yc 1 0
alterparam yc=$yc
* phi1: fe_sh, B_P1, A_Q1, A_P2, B_Q2 write
alterparam ph=0
reset
alter @ixfe[acmag]=1
ac lin 1 1e5 1e5
let gm = 2 / mag(v(xfe.gp) - v(xfe.gn))
set gm_fe = "$&gm"
alter @ixfe[acmag]=0
alter @ixp1[acmag]=1
ac lin 1 1e5 1e5
let gm = 2 / mag(v(xres1.gbp1p) - v(xres1.gbp1n))
set gm_bp1 = "$&gm"
alter @ixp1[acmag]=0
alter @ixq1[acmag]=1
ac lin 1 1e5 1e5
let gm = 2 / mag(v(xres1.gaq1p) - v(xres1.gaq1n))
set gm_aq1 = "$&gm"
alter @ixq1[acmag]=0
alter @ixp2[acmag]=1
ac lin 1 1e5 1e5
let gm = 2 / mag(v(xres2.gap2p) - v(xres2.gap2n))
set gm_ap2 = "$&gm"
alter @ixp2[acmag]=0
alter @ixq2[acmag]=1
ac lin 1 1e5 1e5
let gm = 2 / mag(v(xres2.gbq2p) - v(xres2.gbq2n))
set gm_bq2 = "$&gm"
alter @ixq2[acmag]=0
noise v(xfe.gp, xfe.gn) Vac dec 20 1e5 5e10
let v2 = onoise_total^2
set v2_fe = "$&v2"
noise v(xres1.gbp1p, xres1.gbp1n) Vac dec 20 1e5 5e10
let v2 = onoise_total^2
set v2_bp1 = "$&v2"
noise v(xres1.gaq1p, xres1.gaq1n) Vac dec 20 1e5 5e10
let v2 = onoise_total^2
set v2_aq1 = "$&v2"
noise v(xres2.gap2p, xres2.gap2n) Vac dec 20 1e5 5e10
let v2 = onoise_total^2
set v2_ap2 = "$&v2"
noise v(xres2.gbq2p, xres2.gbq2n) Vac dec 20 1e5 5e10
let v2 = onoise_total^2
set v2_bq2 = "$&v2"
* phi2: A_P1, B_Q1, B_P2, A_Q2 write
alterparam ph=1
reset
alter @ixp1[acmag]=1
ac lin 1 1e5 1e5
let gm = 2 / mag(v(xres1.gap1p) - v(xres1.gap1n))
set gm_ap1 = "$&gm"
alter @ixp1[acmag]=0
alter @ixq1[acmag]=1
ac lin 1 1e5 1e5
let gm = 2 / mag(v(xres1.gbq1p) - v(xres1.gbq1n))
set gm_bq1 = "$&gm"
alter @ixq1[acmag]=0
alter @ixp2[acmag]=1
ac lin 1 1e5 1e5
let gm = 2 / mag(v(xres2.gbp2p) - v(xres2.gbp2n))
set gm_bp2 = "$&gm"
alter @ixp2[acmag]=0
alter @ixq2[acmag]=1
ac lin 1 1e5 1e5
let gm = 2 / mag(v(xres2.gaq2p) - v(xres2.gaq2n))
set gm_aq2 = "$&gm"
alter @ixq2[acmag]=0
noise v(xres1.gap1p, xres1.gap1n) Vac dec 20 1e5 5e10
let v2 = onoise_total^2
set v2_ap1 = "$&v2"
noise v(xres1.gbq1p, xres1.gbq1n) Vac dec 20 1e5 5e10
let v2 = onoise_total^2
set v2_bq1 = "$&v2"
noise v(xres2.gbp2p, xres2.gbp2n) Vac dec 20 1e5 5e10
let v2 = onoise_total^2
set v2_bp2 = "$&v2"
noise v(xres2.gaq2p, xres2.gaq2n) Vac dec 20 1e5 5e10
let v2 = onoise_total^2
set v2_aq2 = "$&v2"
* sampled current per side, A^2 a write, for this code
let s = $v2_fe * $gm_fe^2 / 4
echo "s_fe_y$yc = $&s"
let s = $v2_ap1 * $gm_ap1^2 / 4
echo "s_ap1_y$yc = $&s"
let s = $v2_bp1 * $gm_bp1^2 / 4
echo "s_bp1_y$yc = $&s"
let s = $v2_aq1 * $gm_aq1^2 / 4
echo "s_aq1_y$yc = $&s"
let s = $v2_bq1 * $gm_bq1^2 / 4
echo "s_bq1_y$yc = $&s"
let s = $v2_ap2 * $gm_ap2^2 / 4
echo "s_ap2_y$yc = $&s"
let s = $v2_bp2 * $gm_bp2^2 / 4
echo "s_bp2_y$yc = $&s"
let s = $v2_aq2 * $gm_aq2^2 / 4
echo "s_aq2_y$yc = $&s"
let s = $v2_bq2 * $gm_bq2^2 / 4
echo "s_bq2_y$yc = $&s"
end
let gm_fe_ms = $gm_fe * 1e3
let gm_p1_ms = $gm_ap1 * 1e3
let gm_q1_ms = $gm_aq1 * 1e3
let gm_p2_ms = $gm_ap2 * 1e3
let gm_q2_ms = $gm_aq2 * 1e3
print gm_fe_ms gm_p1_ms gm_q1_ms gm_p2_ms gm_q2_ms
.endc
.end
