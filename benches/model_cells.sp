model_cells: the model bench's sweeps of every writing cell of the loop (id(v), tau, gains, leaks, .noise)
* Run by benches/model.py, which puts $SIGNOFF_HEADER and $SIGNOFF_NETLIST after this title line and runs the
* deck in $SIGNOFF_DIR. The loop's analog blocks are joined as cells/sinbpsi.sp joins them (bias, fe_sh, res1,
* res2, dac; the comparator's input as 0.85 V, where its inputs sit), with the bench's source (Rs = 50 kohm,
* Cs = 0.5 pF to 0.8 V, no signal), and the phases as DC levels (the noise bench's method):
*   ph = 0, phi1: fe_sh tracks; res1's B_P1 and A_Q1 write; res2's A_P2 and B_Q2 write; DAC2 joins P2's bus.
*   ph = 1, phi2: res1's A_P1 and B_Q1 write; res2's B_P2 and A_Q2 write; DAC1 joins P1's bus.
*   gap = 1: every memory switch open, the steering of phase ph kept (the conductance X sees between writes).
* Held gates sit on their node X through 1 Gohm: at DC a held cell is then a diode beside the writing one (the
* two cells of an integrator are the same device, so each carries half of what X takes); at 100 kHz and above
* its gate capacitance holds it (the 1 Gohm path's noise lies below 1 kHz, out of the .noise range).
* What each analysis gives (benches/model.py turns the files into the corner's parameter file):
*   dc of the test current Ix.. into a writing cell's X (+ into the p side, - out of the n side): each side's
*     gate voltage against its current, id(v) - Ib; the gates downstream give the copy gains (k1, k2, a2).
*   ac of the same source: the gate's complex response; port gm = Re(2 / response) at 100 kHz and tau its delay
*     at low frequency (-phase / omega, 1 to 30 MHz: the tracking loop's first-order time constant; the front
*     end's response peaks near 1 GHz, so its -3 dB point would not measure it); with gap = 1 the conductance
*     X sees with no cell writing, Re(2 / v(X)) at 100 kHz (the real part: a held gate follows X through
*     its 1 Gohm path by about 1 % at 100 kHz, but in quadrature), the leak per write over gm.
*   ac of the front end's p side alone at biases of +-210 uA: its capacitance against its gate voltage.
*   op at both DAC codes: DAC1 on P1's gates (ph = 1) and DAC2 on P2's (ph = 0).
*   noise of the writing gate's differential voltage, 100 kHz to 50 GHz, for both DAC codes (as benches/noise.sp).
*   tran of two clocks with the front end's own phases (model_loop.inc) at 9 constant input currents, the rest
*     of the loop in phi2 (res1's A_P1 writing on the bus that takes the front end's held output): each side's
*     gate 12.6 ns into the first clock (tracking, before p1 falls) and at fe_hd's reading instant 24.9 ns in
*     (holding): the held gate's step dv(v), the switch's charge less its dummy's and X's step to the dump. In
*     the second clock's hold the input moves from 150 uA below the held one to 150 uA above it (Ixfr): the gate
*     at 7 instants against the first clock's at the same instant of its clock is the held gate's response to
*     the input while holding, dvx(v, offset) (X follows the input on the dump; model/si.py).
.include $ROOT/benches/model_loop.inc
* the operating point of phi1 from benches/model_op.sp as a starting guess (nodeset) for every operating point
.include nodeset.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ================= phi1 (ph = 0), code 1
alterparam ph=0
alterparam gap=0
alterparam yc=1
reset
op
let d = v(xres2.gap2p) - v(xres2.gap2n)
echo "dac2_vg_y1 = $&d"
* id(v): test currents of about +-0.85 of each cell's bias per cell (res cells: both cells of the integrator)
dc ixfe -240u 240u 6u
wrdata dc_fe_ph0.txt v(xfe.gp) v(xfe.gn)
dc ixp1 -840u 840u 21u
wrdata dc_p1_ph0.txt v(xres1.gbp1p) v(xres1.gbp1n) v(xres1.gaq1p) v(xres1.gaq1n)
dc ixq1 -420u 420u 10.5u
wrdata dc_q1_ph0.txt v(xres1.gaq1p) v(xres1.gaq1n) v(xres2.gap2p) v(xres2.gap2n)
dc ixp2 -104u 104u 2.6u
wrdata dc_p2_ph0.txt v(xres2.gap2p) v(xres2.gap2n)
dc ixq2 -86u 86u 2.15u
wrdata dc_q2_ph0.txt v(xres2.gbq2p) v(xres2.gbq2n) v(xres2.gap2p) v(xres2.gap2n)
* the writing gate's response to the test current (tau, gm at the port)
alter @ixfe[acmag]=1
ac dec 20 1e5 1e10
let h = v(xfe.gp) - v(xfe.gn)
wrdata ac_fe.txt real(h) imag(h)
alter @ixfe[acmag]=0
alter @ixp1[acmag]=1
ac dec 20 1e5 1e10
let h = v(xres1.gbp1p) - v(xres1.gbp1n)
wrdata ac_bp1.txt real(h) imag(h)
alter @ixp1[acmag]=0
alter @ixq1[acmag]=1
ac dec 20 1e5 1e10
let h = v(xres1.gaq1p) - v(xres1.gaq1n)
wrdata ac_aq1.txt real(h) imag(h)
alter @ixq1[acmag]=0
alter @ixp2[acmag]=1
ac dec 20 1e5 1e10
let h = v(xres2.gap2p) - v(xres2.gap2n)
wrdata ac_ap2.txt real(h) imag(h)
alter @ixp2[acmag]=0
alter @ixq2[acmag]=1
ac dec 20 1e5 1e10
let h = v(xres2.gbq2p) - v(xres2.gbq2n)
wrdata ac_bq2.txt real(h) imag(h)
alter @ixq2[acmag]=0
* the front end's capacitance against its bias: Ixfe sets +I on the p side, and the p side's own gate admittance
* at 10 MHz, Im(i / v(G+)) / omega, is the capacitance the tracking node charges at that bias (one side alone:
* the front end takes common mode in its diodes while tracking)
alter @ixfp[acmag]=1
foreach idc -210e-6 -175e-6 -140e-6 -105e-6 -70e-6 -35e-6 0 35e-6 70e-6 105e-6 140e-6 175e-6 210e-6
alter @ixfe[dc]=$idc
ac lin 1 1e7 1e7
let c = imag(1 / v(xfe.gp)) / (2 * pi * 1e7)
echo "cfe = $idc $&c"
end
alter @ixfe[dc]=0
alter @ixfp[acmag]=0
* ================= phi2 (ph = 1), code 1
alterparam ph=1
reset
op
let d = v(xres1.gap1p) - v(xres1.gap1n)
echo "dac1_vg_y1 = $&d"
dc ixp1 -840u 840u 21u
wrdata dc_p1_ph1.txt v(xres1.gap1p) v(xres1.gap1n)
dc ixq1 -420u 420u 10.5u
wrdata dc_q1_ph1.txt v(xres1.gbq1p) v(xres1.gbq1n) v(xres1.gap1p) v(xres1.gap1n)
dc ixp2 -104u 104u 2.6u
wrdata dc_p2_ph1.txt v(xres2.gbp2p) v(xres2.gbp2n) v(xres2.gaq2p) v(xres2.gaq2n)
dc ixq2 -86u 86u 2.15u
wrdata dc_q2_ph1.txt v(xres2.gaq2p) v(xres2.gaq2n)
alter @ixp1[acmag]=1
ac dec 20 1e5 1e10
let h = v(xres1.gap1p) - v(xres1.gap1n)
wrdata ac_ap1.txt real(h) imag(h)
alter @ixp1[acmag]=0
alter @ixq1[acmag]=1
ac dec 20 1e5 1e10
let h = v(xres1.gbq1p) - v(xres1.gbq1n)
wrdata ac_bq1.txt real(h) imag(h)
alter @ixq1[acmag]=0
alter @ixp2[acmag]=1
ac dec 20 1e5 1e10
let h = v(xres2.gbp2p) - v(xres2.gbp2n)
wrdata ac_bp2.txt real(h) imag(h)
alter @ixp2[acmag]=0
alter @ixq2[acmag]=1
ac dec 20 1e5 1e10
let h = v(xres2.gaq2p) - v(xres2.gaq2n)
wrdata ac_aq2.txt real(h) imag(h)
alter @ixq2[acmag]=0
* the front end's hold step: the gate at the window's end and in the hold, at constant input currents
foreach idc -210e-6 -157.5e-6 -105e-6 -52.5e-6 0 52.5e-6 105e-6 157.5e-6 210e-6
alter @ixfe[dc]=$idc
tran 25p 50n 0 50p
meas tran gtp find v(xfe.gp) at=12.6n
meas tran ghp find v(xfe.gp) at=24.9n
meas tran gtn find v(xfe.gn) at=12.6n
meas tran ghn find v(xfe.gn) at=24.9n
let dvp = ghp - gtp
let dvn = ghn - gtn
echo "fehold = $idc $&gtp $&dvp $&gtn $&dvn"
* the ramp's offsets -150 -100 -50 0 50 100 150 uA at 39.5 + 10.4 k / 6 ns
let k = 0
while k < 7
  let t1 = 14.5e-9 + 10.4e-9 * k / 6
  let t2 = t1 + 25e-9
  meas tran mg1p find v(xfe.gp) at=$&t1
  meas tran mg2p find v(xfe.gp) at=$&t2
  meas tran mg1n find v(xfe.gn) at=$&t1
  meas tran mg2n find v(xfe.gn) at=$&t2
  let dxp = mg2p - mg1p
  let dxn = mg2n - mg1n
  echo "fehold_x = $idc $&k $&dxp $&dxn"
  let k = k + 1
end
end
alter @ixfe[dc]=0
* ================= gaps: every memory switch open, the steering of each phase kept; conductance at X
foreach phase 0 1
alterparam ph=$phase
alterparam gap=1
reset
alter @ixp1[acmag]=1
ac lin 1 1e5 1e5
let y = real(2 / (v(xres1.xp1p) - v(xres1.xp1n)))
echo "ygap_p1_ph$phase = $&y"
alter @ixp1[acmag]=0
alter @ixq1[acmag]=1
ac lin 1 1e5 1e5
let y = real(2 / (v(xres1.xq1p) - v(xres1.xq1n)))
echo "ygap_q1_ph$phase = $&y"
alter @ixq1[acmag]=0
alter @ixp2[acmag]=1
ac lin 1 1e5 1e5
let y = real(2 / (v(xres2.xp2p) - v(xres2.xp2n)))
echo "ygap_p2_ph$phase = $&y"
alter @ixp2[acmag]=0
alter @ixq2[acmag]=1
ac lin 1 1e5 1e5
let y = real(2 / (v(xres2.xq2p) - v(xres2.xq2n)))
echo "ygap_q2_ph$phase = $&y"
alter @ixq2[acmag]=0
end
alterparam gap=0
* ================= the DAC at code 0, and .noise at both codes
alterparam yc=0
alterparam ph=1
reset
op
let d = v(xres1.gap1p) - v(xres1.gap1n)
echo "dac1_vg_y0 = $&d"
alterparam ph=0
reset
op
let d = v(xres2.gap2p) - v(xres2.gap2n)
echo "dac2_vg_y0 = $&d"
foreach yc 1 0
alterparam yc=$yc
alterparam ph=0
reset
noise v(xfe.gp, xfe.gn) Vac dec 20 1e5 5e10
let v2 = onoise_total^2
echo "v2_fe_y$yc = $&v2"
noise v(xres1.gbp1p, xres1.gbp1n) Vac dec 20 1e5 5e10
let v2 = onoise_total^2
echo "v2_bp1_y$yc = $&v2"
noise v(xres1.gaq1p, xres1.gaq1n) Vac dec 20 1e5 5e10
let v2 = onoise_total^2
echo "v2_aq1_y$yc = $&v2"
noise v(xres2.gap2p, xres2.gap2n) Vac dec 20 1e5 5e10
let v2 = onoise_total^2
echo "v2_ap2_y$yc = $&v2"
noise v(xres2.gbq2p, xres2.gbq2n) Vac dec 20 1e5 5e10
let v2 = onoise_total^2
echo "v2_bq2_y$yc = $&v2"
alterparam ph=1
reset
noise v(xres1.gap1p, xres1.gap1n) Vac dec 20 1e5 5e10
let v2 = onoise_total^2
echo "v2_ap1_y$yc = $&v2"
noise v(xres1.gbq1p, xres1.gbq1n) Vac dec 20 1e5 5e10
let v2 = onoise_total^2
echo "v2_bq1_y$yc = $&v2"
noise v(xres2.gbp2p, xres2.gbp2n) Vac dec 20 1e5 5e10
let v2 = onoise_total^2
echo "v2_bp2_y$yc = $&v2"
noise v(xres2.gaq2p, xres2.gaq2n) Vac dec 20 1e5 5e10
let v2 = onoise_total^2
echo "v2_aq2_y$yc = $&v2"
end
echo "model_cells_done = 1"
.endc
.end
