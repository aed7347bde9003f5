* fe_bench.inc: what the front-end benches put around fe_sh besides phases and bias (benches/phases.inc):
* the replica of res1's input bus that loads op/on, and the bench's source impedance.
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
