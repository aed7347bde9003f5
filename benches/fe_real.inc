* fe_real.inc: the front-end benches' surroundings with the real sd_logic and bias blocks, in place of
* fe_ideal.inc (same node names). The bench drives phi1 and phi2 through 100 ohm into sd_logic and pushes
* Iref = 20 uA into bias (architecture, Conventions). The configuration must list sd_logic, bias and the kit
* cells that sd_logic instantiates. With sd_logic's kit cells in the deck the transient takes many more steps:
* at tt with the decks' reltol = 1e-5 and 10 ps maximum step, fe_step reached 104 ns in 7 minutes of one core
* (about 75 minutes for its 1.1 us), so a bench on this include needs its minutes set above signoff's
* default 30.
Vphi1 phi1s 0 PULSE(0 {vdd} 0.9n 0.2n 0.2n 11.3n 25n)
Rphi1 phi1s phi1 100
Vphi2 phi2s 0 PULSE(0 {vdd} 13.4n 0.2n 0.2n 11.3n 25n)
Rphi2 phi2s phi2 100
Vrst  rst 0 0
Vdec  dec 0 0
Xlogic phi1 phi2 dec rst p1 p2 p1d p2d p1db p2db y1 y1b y2 y2b dout vdd vss sd_logic
Iref  0 iref 20u
Xbias iref vbp vbpc vbn vbnc vdd vss bias
*
* Replica of res1's input (as in fe_ideal.inc).
.subckt fe_rep u vdd
Ib vdd u 300u
XR u u 0 0 sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
.ends fe_rep
*
* Bench source per side: Rs = 50 kohm and Cs = 0.5 pF to 0.8 V.
Vs08  s08  0 0.8
Rsp   inp  s08 50k
Csp   inp  s08 0.5p
Rsn   inn  s08 50k
Csn   inn  s08 0.5p
