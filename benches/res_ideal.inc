* res_ideal.inc: ideal phases and bias for the resonator benches, until sd_logic and bias take their place.
* Phases (design note, Phases): p1 50 % rise at 1.0 ns, high 11.5 ns at the 50 % points, period 25 ns,
* 0.2 ns edges; p2 rises at 13.5 ns; p1d, p2d the same 0.4 ns later on both edges; p1db, p2db their
* complements. Levels 0 and vdd. A reset until 1.0 ns holds p1 = p2 = vdd and p1d = p2d = 0 (the design
* note's rst state: every memory cell a diode on its own bias, every bus on its dump), so the first
* operating point is defined.
* Bias: the gate voltages of the bias contract from diode-connected unit devices fed by ideal 20 uA sources
* (the unit PMOS W=4 L=1 and NMOS W=2 L=1; vbpc from a pfet_01v8 W=0.42 L=0.5 diode and vbnc from an
* nfet_01v8 W=1 L=1 diode at 20 uA, as the bias block makes them), so they follow the corner.
Vrst rst 0 PWL(0 {vdd} 0.9n {vdd} 1.1n 0)
Vph1 ph1 0 PULSE(0 {vdd} 0.9n 0.2n 0.2n 11.3n 25n)
Vph2 ph2 0 PULSE(0 {vdd} 13.4n 0.2n 0.2n 11.3n 25n)
Vph1d ph1d 0 PULSE(0 {vdd} 1.3n 0.2n 0.2n 11.3n 25n)
Vph2d ph2d 0 PULSE(0 {vdd} 13.8n 0.2n 0.2n 11.3n 25n)
* frz (settling reference of res_step): from tfrz on, p2 and p2d stay high and p1 and p1d low, so the write
* of phi2 under way at tfrz runs on; tfrz defaults to 1 s (never).
.param tfrz=1
Vfrz frz 0 PWL(0 0 {tfrz} 0 {tfrz+0.1n} {vdd})
Bp1 p1 0 V=min(max(v(ph1), v(rst)), {vdd}-v(frz))
Bp2 p2 0 V=max(max(v(ph2), v(rst)), v(frz))
Bp1d p1d 0 V=min(min(v(ph1d), {vdd}-v(rst)), {vdd}-v(frz))
Bp2d p2d 0 V=max(min(v(ph2d), {vdd}-v(rst)), v(frz))
Bp1db p1db 0 V={vdd}-v(p1d)
Bp2db p2db 0 V={vdd}-v(p2d)
Ibp vbp 0 20u
XBp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ibpc vbpc 0 20u
XBpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Ibn vdd vbn 20u
XBn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ibnc vdd vbnc 20u
XBnc vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
