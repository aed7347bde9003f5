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
op
let gm = @m.xdut.xp1.xmap.msky130_fd_pr__nfet_01v8_lvt[gm]
set gm_ap1 = "$&gm"
let gm = @m.xdut.xq1.xmbp.msky130_fd_pr__nfet_01v8_lvt[gm]
set gm_bq1 = "$&gm"
noise v(xdut.gap1p, xdut.gap1n) Vac dec 20 1e5 5e10
let v2 = onoise_total^2
set v2_ap1 = "$&v2"
noise v(xdut.gbq1p, xdut.gbq1n) Vac dec 20 1e5 5e10
let v2 = onoise_total^2
set v2_bq1 = "$&v2"
* phase 1: B_P1 and A_Q1 write
alterparam ph=0
reset
op
let gm = @m.xdut.xp1.xmbp.msky130_fd_pr__nfet_01v8_lvt[gm]
set gm_bp1 = "$&gm"
let gm = @m.xdut.xq1.xmap.msky130_fd_pr__nfet_01v8_lvt[gm]
set gm_aq1 = "$&gm"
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
