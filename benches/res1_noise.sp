* res1_noise: res1's sampled thermal noise from .noise, referred to the modulator input (review R5)
* Each of res1's four memory cells samples the noise on its gate when its switch opens. The deck sets the
* phases as DC levels for each phase in turn (ph = 1: phi2, A_P1 and B_Q1 write; ph = 0: phi1, B_P1 and A_Q1
* write), with every bus joined or dumped as in that phase, and runs .noise on the differential gate voltage
* of each writing cell from 100 kHz to 50 GHz (the tracking bandwidth is near 0.5 GHz). The held cells' gates
* sit on their node X through 1 Gohm for the operating point: that path's noise lies below 1 kHz, out of the
* range, so a held cell adds only its drain noise, as it does while holding. Everything that feeds a writing
* cell is in the deck: J, the held cell, the copies into its bus (k1 into P1, k2 into Q1), the common-mode
* feedback, the switch. The sampled current per side is gm v_diff / 2, so its variance is gm^2 S / 4 with
* S the integrated differential gate noise (V^2).
* gm is taken at the cell's ports, not from its devices: the extracted res1 is a flat netlist whose devices are
* renumbered finger by finger, so no device name of the schematic is left to probe, while the nets keep their
* names. In the same operating point an .ac run at 100 kHz drives a differential current into the writing
* cell's node X (Ixp1 into P1's xp/xn, Ixq1 into Q1's; +1 A into the p side, -1 A out of the n side, one source
* at a time, each ac 0 otherwise) and gm = 2 / |v(G+) - v(G-)|: while tracking the diode takes it as gm v_G on
* each side. At 1 kHz the held cell on the same X follows through its 1 Gohm path and reads as gm too (0.4 to
* 1.3 % high); 100 kHz lies far above that corner and far below the tracking bandwidth. What the port reads:
* the memory device through its cascode, gm / (1 + gds / (gm + gmbs + gds of the cascode)), as a held cell
* delivers its current, plus what else X conducts. Against that figure from the devices' own gm, gds and gmbs
* the port agrees within -0.4 to +0.6 %; against the device gm alone, which this deck probed before, it
* reads 1.2 to 2.1 % lower, so thermal_snr_db reads 0.14 to 0.18 dB higher (47.94 -> 48.12 at tt,
* 48.75 -> 48.91 ss_hot, 47.36 -> 47.51 ff_hot; res1_noise, schematic, with the device probes beside the port
* in the same runs).
* Referred to the modulator input (architecture, Budgets, Noise): P cells by 1/a1 (power x 25), Q cells by
* sqrt 2 / (k2 a1) (x 50); white sampled noise puts 200 kHz / 20 MHz = 1/100 of it in band; a -6 dBFS
* tone is (140 uA)^2 / 2 per side. Prints each cell's sampled noise (A^2), the input-referred in-band sum
* and thermal_snr_db, res1's alone. The front end and the DAC are not in this count.
.param ph=1
Vdd vdd 0 {vdd}
Iref vdd iref 20u
Xbias iref vbp vbpc vbn vbnc vdd 0 bias
Vp1   p1   0 {vdd*(1-ph)}
Vp1d  p1d  0 {vdd*(1-ph)}
Vp1db p1db 0 {vdd*ph}
Vp2   p2   0 {vdd*ph}
Vp2d  p2d  0 {vdd*ph}
Vp2db p2db 0 {vdd*(1-ph)}
Xdut ip in op on p1 p2 p1d p2d p1db p2db vbp vbpc vbn vbnc vdd 0 res1
* the bus of P1 sees the cascoded sources of the front end and the DAC: high impedance, left open here
Rip ip 0 1G
Rin in 0 1G
* .noise needs an input source with an AC value; this one drives nothing
Vac nac 0 dc 0 ac 1
Rac nac 0 1k
* gm at the port: a differential test current into each node X (into the p side, out of the n side), ac 0
* except while the control section measures that node
Ixp1 xdut.xp1n xdut.xp1p dc 0 ac 0
Ixq1 xdut.xq1n xdut.xq1p dc 0 ac 0
Vop op 0 0.6
Von on 0 0.6
Rh1 xdut.gap1p xdut.xp1p 1G
Rh2 xdut.gap1n xdut.xp1n 1G
Rh3 xdut.gbp1p xdut.xp1p 1G
Rh4 xdut.gbp1n xdut.xp1n 1G
Rh5 xdut.gaq1p xdut.xq1p 1G
Rh6 xdut.gaq1n xdut.xq1n 1G
Rh7 xdut.gbq1p xdut.xq1p 1G
Rh8 xdut.gbq1n xdut.xq1n 1G
.option sparse
.control
set num_threads=1
* Vectors live in their own plots, so each figure is carried to the end as a string variable.
* phase 2: A_P1 and B_Q1 write
* gm of a writing cell: 1 A into X+ and out of X- moves G+ by 1/gm and G- by -1/gm, so gm = 2 / |v(G+) - v(G-)|.
alter @ixp1[acmag]=1
ac lin 1 1e5 1e5
let gm = 2 / mag(v(xdut.gap1p) - v(xdut.gap1n))
set gm_ap1 = "$&gm"
alter @ixp1[acmag]=0
alter @ixq1[acmag]=1
ac lin 1 1e5 1e5
let gm = 2 / mag(v(xdut.gbq1p) - v(xdut.gbq1n))
set gm_bq1 = "$&gm"
alter @ixq1[acmag]=0
noise v(xdut.gap1p, xdut.gap1n) Vac dec 20 1e5 5e10
let v2 = onoise_total^2
set v2_ap1 = "$&v2"
noise v(xdut.gbq1p, xdut.gbq1n) Vac dec 20 1e5 5e10
let v2 = onoise_total^2
set v2_bq1 = "$&v2"
* phase 1: B_P1 and A_Q1 write
alterparam ph=0
reset
alter @ixp1[acmag]=1
ac lin 1 1e5 1e5
let gm = 2 / mag(v(xdut.gbp1p) - v(xdut.gbp1n))
set gm_bp1 = "$&gm"
alter @ixp1[acmag]=0
alter @ixq1[acmag]=1
ac lin 1 1e5 1e5
let gm = 2 / mag(v(xdut.gaq1p) - v(xdut.gaq1n))
set gm_aq1 = "$&gm"
alter @ixq1[acmag]=0
noise v(xdut.gbp1p, xdut.gbp1n) Vac dec 20 1e5 5e10
let v2 = onoise_total^2
set v2_bp1 = "$&v2"
noise v(xdut.gaq1p, xdut.gaq1n) Vac dec 20 1e5 5e10
let v2 = onoise_total^2
set v2_aq1 = "$&v2"
let s_ap1 = $v2_ap1 * $gm_ap1^2 / 4
let s_bp1 = $v2_bp1 * $gm_bp1^2 / 4
let s_aq1 = $v2_aq1 * $gm_aq1^2 / 4
let s_bq1 = $v2_bq1 * $gm_bq1^2 / 4
let in_band = (25 * (s_ap1 + s_bp1) + 50 * (s_aq1 + s_bq1)) / 100
let thermal_snr_db = 10 * log10(9.8e-9 / in_band)
let gm_p1_ms = $gm_ap1 * 1e3
let gm_q1_ms = $gm_aq1 * 1e3
print gm_p1_ms gm_q1_ms s_ap1 s_bp1 s_aq1 s_bq1 in_band thermal_snr_db
.endc
.end
