* sinbpsi: fourth-order bandpass sigma-delta modulator of fully differential SI memory cells, SKY130.
* fs = 40 MHz from the bench's phi1/phi2, notch at fs/4 = 10 MHz, 1-bit output dout (1 = +IDAC).
* Hierarchical top: leaf blocks only (cells/*.sp). Ports as the architecture gives them.
*   iinp iinn  differential input current (+x into iinp, -x into iinn), full scale IDAC = 280 uA per side
*   phi1 phi2  the bench's non-overlapping phases (into sd_logic only)
*   iref       20 uA reference pushed in by the bench
*   rst        high clears every resonator state, the register and the latch
* Signs (each block's file states its own):
*   fe_sh delivers -a1 x into op, so its outputs cross into res1's bus: +a1 x into u1p.
*   dac: y1 = 1 puts -a1 IDAC into o1p (the -a1 y of P1); y2 = 1 puts +IDAC/20 into o2p (the +2 k2 a1 a2 y of P2).
*   res1 delivers +a2 Q1(n-1) into op, straight into res2's bus.
*   res2 delivers -c Q2 into op, so its outputs cross into cmp: q = 1 when Q2 > 0, and y = q.
.subckt sinbpsi iinp iinn phi1 phi2 iref rst dout vdd vss
Xbias iref vbp vbpc vbn vbnc vdd vss bias
Xlogic phi1 phi2 q rst p1 p2 p1d p2d p1db p2db y1 y1b y2 y2b dout vdd vss sd_logic
Xfe iinp iinn u1n u1p p1 p1d p1db vbp vbpc vbn vbnc vdd vss fe_sh
Xres1 u1p u1n u2p u2n p1 p2 p1d p2d p1db p2db vbp vbpc vbn vbnc vdd vss res1
Xres2 u2p u2n c2p c2n p1 p2 p1d p2d p1db p2db vbp vbpc vbn vbnc vdd vss res2
Xdac y1 y1b y2 y2b u1p u1n u2p u2n vbp vbpc vbn vbnc vdd vss dac
Xcmp c2n c2p p1d q qb vbp vbpc vbn vbnc vdd vss cmp
.ends sinbpsi
