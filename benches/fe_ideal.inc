* fe_ideal.inc: stand-ins for sd_logic and bias in the front-end benches, until those blocks exist.
* Replace this one include by the real blocks (sd_logic driven by phi1/phi2, bias fed Iref = 20 uA);
* the node names below are theirs.
*
* Phases (design notes, Phases): T = 25 ns, 0.2 ns edges, phi1 50 % rise at 1.0 ns and high 11.5 ns,
* phi2 50 % rise at 13.5 ns; p1d = p1 delayed 0.4 ns on both edges, p1db its complement. Ideal sources.
Vp1   p1   0 PULSE(0 {vdd} 0.9n 0.2n 0.2n 11.3n 25n)
Vp1d  p1d  0 PULSE(0 {vdd} 1.3n 0.2n 0.2n 11.3n 25n)
Vp1db p1db 0 PULSE({vdd} 0 1.3n 0.2n 0.2n 11.3n 25n)
Vp2   p2   0 PULSE(0 {vdd} 13.4n 0.2n 0.2n 11.3n 25n)
*
* Bias: the unit devices of the bias contract fed 20 uA by ideal sources, so the gate voltages follow the
* corner. vbpc: the W = 4, L = 0.5 cascode unit at 20 uA with its source 0.4 V below vdd (the unit
* source's saturation edge at tt), body at vdd. vbp: a unit source under such a cascode, its gate on the
* cascode's drain, so a unit carries 20 uA at the VSD (0.4 V) it has in the cells. vbn: the NMOS unit
* as a diode. vbnc: 1.0 V, as the bias contract states for tt. At tt 1.8 V 27 C: vbp = 0.43 V,
* vbpc = 0.18 V, vbn = 0.872 V.
Vbpcs vdd  sbpc 0.4
Ibpc  vbpc 0 20u
XBpc  vbpc vbpc sbpc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ibp   vbp  0 20u
XBp   nbp  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBpk  vbp  vbpc nbp  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ibn   vdd  vbn 20u
XBn   vbn  vbn  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vbnc  vbnc 0 1.0
*
* Replica of res1's input: per side an NMOS diode like res1's P1 memory device (nfet_01v8_lvt, W = 60,
* L = 0.5) fed 300 uA, res1's P1 memory bias, so the node sits where res1's bus sits while it is joined
* (about 0.6 V at tt, res1's header). The front end's output is joined to it through a 0 V ammeter in the
* deck.
.subckt fe_rep u vdd
Ib vdd u 300u
XR u u 0 0 sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
.ends fe_rep
*
* Bench source per side (architecture, Conventions): Rs = 50 kohm and Cs = 0.5 pF to 0.8 V.
Vs08  s08  0 0.8
Rsp   inp  s08 50k
Csp   inp  s08 0.5p
Rsn   inn  s08 50k
Csn   inn  s08 0.5p
