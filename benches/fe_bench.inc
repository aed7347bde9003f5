* fe_bench.inc: what the front-end benches put around fe_sh besides phases and bias (benches/phases.inc):
* the replica of res1's input bus that loads op/on, and the bench's source impedance.
*
* Replica of res1's input, per side: res1's P1 as built (cells/res1.sp, integrator P1) while its cell A writes
* and the front end's output is joined to its bus: the writing memory device (nfet_01v8_lvt W = 96, L = 0.5,
* 48 fingers of 2 um) with its cascode (nfet_01v8_lvt W = 96, L = 0.5, 48 fingers, gate at vbnc), gate on
* the cascode's drain (the memory switch closed), fed I_P = 24 cascoded unit PMOS pairs (W = 4, L = 1 at vbp;
* W = 4, L = 0.5 at vbpc; about 492 uA at tt). That is J = 50 units less the held cell B (I_P = 24 units) less
* the two correction units: the net current that the writing diode carries at zero signal. Left out: cell B,
* the copies and the common-mode feedback (fixed currents at the bus), the gate's MIM capacitor (no DC
* current) and the bus steering switch (W = 10). The front end's output is joined to it
* through a 0 V ammeter in the deck.
.subckt fe_rep u vbp vbpc vbnc vdd
XJ  ju vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58 m=24
XJc u  vbpc ju  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=24
XM  d  u    0   0   sky130_fd_pr__nfet_01v8_lvt w=96 l=0.5 nf=48 ad=14.4 as=14.4 pd=96 ps=96
XC  u  vbnc d   0   sky130_fd_pr__nfet_01v8_lvt w=96 l=0.5 nf=48 ad=14.4 as=14.4 pd=96 ps=96
.ends fe_rep
*
* Bench source per side (architecture, Conventions): Rs = 50 kohm and Cs = 0.5 pF to 0.8 V.
Vs08  s08  0 0.8
Rsp   inp  s08 50k
Csp   inp  s08 0.5p
Rsn   inn  s08 50k
Csn   inn  s08 0.5p
