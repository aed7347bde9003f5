* res2: second LDI-loop resonator of sinbpsi (fully differential switched-current).
*
* Ports: ip in op on p1 p2 p1d p2d p1db p2db vbp vbpc vbn vbnc vdd vss
*   ip/in  input bus U of P2 (res1's a2 copy and DAC2): summed into P2 while P2 writes (p1d), dumped
*          otherwise (p1db). Sources into it must be cascoded; the bus sits near 0.6 V joined, near the
*          dump's voltage otherwise.
*   op/on  comparator copy of A_Q2, ratio 2/5: delivers -0.4 Q2 into the pin that receives it (the
*          comparator), valid in phi1 (A_Q2 holds Q2 as written in phi2 of the clock before): -0.4 Q2 into op,
*          +0.4 Q2 into on for a positive differential Q2; at most about +-17 uA at -3 dBFS.
*   p1 p2  memory switches; p1d p2d steering; p1db p2db dumps, switch dummies and the common-mode steering
*          (design note, Phases).
*   vbn    not used (no NMOS unit sink in this block); kept for the common port list.
*
* Loop (architecture, Loop), states in current, 1 IDAC = 280 uA per side:
*   phi1(n): P2 <- P2 + u - k1 Q2    (A_P2 writes; U_P2 = ip/in + k1 copy of A_Q2)
*   phi2(n): Q2 <- Q2 + k2 P2        (A_Q2 writes; U_Q2 = k2 copy of A_P2, crossed)
*   k1 = 2, k2 = 1.
* Integrator (design note, Integrator): cells A and B on one node X per side; A writes in phase w, B in o;
* a copy of ratio r delivers -r s into its bus.
*
* Common mode: fed forward, with no loop inside a write (design review, Review of stage 3, D1). Each cell
* has a cascoded sense pair on its own memory gates, carrying (ws/wm)(i+ + i-) of that cell. Per integrator
* one wide-swing PMOS mirror (node cm, nd diode units) and a matched dummy diode (cd); NMOS switches on the
* dumps' phases (wdb, odb) steer each sense to cm while its cell holds and to cd while it writes; in the
* non-overlap gaps all four conduct, so cm reads the mean of the two held cells and no sense is ever without
* a path. Per side X gets J (I_b units on vbp) and I_b units on cm: I_b plus the held partner's common mode,
* so the writing cell writes I_b plus the bus's common mode whatever its partner holds (loop gain 0). Each
* copy's PMOS sources, r I_b units for ratio r, have their gates on the cm of the integrator that holds the
* copied cell while the copy's output is used (k1 and the comparator copy on Q2's cmq2, k2 on P2's cmp2), so
* the buses carry no common mode.
*
* Bias per side (units of 20.5 uA at tt from bias): P2 I_b = 3 units (62 uA; P2 peak 0.19 IDAC = 53 uA at
* -3 dBFS: Mi 0.86), Q2 I_b = 2.5 units (51 uA; Q2 peak 0.15 IDAC = 42 uA: Mi 0.82); memory W=12 and W=10
* in 2 um fingers.
*   P2: J 3 + feedforward 3 units; sense ws=4 (2 units a cell), diode nd=2.
*   Q2: J 2.5 + feedforward 2.5 units (the half units in res2); sense ws=6 (3 units a cell), diode nd=3.
*   Each mirror's outputs per side: wm/(2 ws) nd = I_b units, one unit each at balance.
*   Copies, on 2 um fingers like the memory: k1 of A_Q2 ratio 2 (W=20, 5 units), k2 of A_P2 ratio 1 (W=12,
*   3 units), comparator copy of A_Q2 ratio 2/5 (W=4, 1 unit).
*   Dump: 1 unit into one diode shared by both buses and both sides.
* Supply: 2 x (6 + 5 + 5 + 3 + 1) + 2 x 2 + 2 x 3 + 1 = 51 units, 1.05 mA nominal (budget 0.9 mA,
* architecture, Blocks: the memory cells and the copies alone take 3 I_P + 4.4 I_Q per side, 0.82 mA).
* Sizes of the common mode: the copies' PMOS sources carry r times the sensed common mode, their NMOS r
* times the copied cell's; any error of sense or mirror therefore puts a common mode on the bus in one phase
* only, which the writing cell writes. Two errors grow at the corners: the kit's corner shift of VT depends
* on an instance's total W, so a sense of fewer fingers than its memory reads its cell low at ss and high
* at ff; and the mirror's outputs (cascode drains at X and the buses, about 0.6 V) carry more than its diode
* (drain at cm) by the cascodes' output conductance. Q2's sense at three fingers (k1, r = 2, drives P2's
* bus) and the mirror's units at L=0.75 under W=8 L=1 cascodes keep both small. cm's capacitance (the gates
* of the diode and every output unit: 14 units on cmp2, 20 on cmq2) over the diode's gm sets the mirror's
* settling: one sense finger at nd=1 would halve gm for nearly the same load.
*
* Sampled gates: each memory gate holds a 200 fF MIM beside its devices' own gate capacitance; the benches
* probe them as xdut.gap2p, gap2n, gbp2p, gbp2n, gaq2p, gaq2n, gbq2p, gbq2n.
*
.subckt res2_int xp xn up un dmp w o wd wdb odb gap gan gbp gbn cm vbp vbpc vbnc vdd vss
+ wm=12 nfm=6 wc=12 nfc=6 nj=3 ws=4 nfs=2 nd=2 wsw=1 wst=4 fd=0.65
* One integrator, both sides. xp/xn: shared nodes X; gap/gan: A's memory gates, gbp/gbn: B's;
* w: A's write phase (memory switch), o: B's; wd/wdb steer the bus U onto X / onto the dump; wdb and odb
* (complements of the delayed w and o) also drive each memory switch's dummy and steer the senses.
* cm: the mirror node (the held cell's common mode), an output for the copies' PMOS sources.
* --- p side
XJp   jp   vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58 m={nj} $ J: I_b = nj units on vbp
XFp   fp   cm   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.75 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={nj} $ feedforward: nj units on cm, the held cell's common mode per side (wm/(2 ws) x nd = nj): the diode's device
XJcp  xp   vbpc jp  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={nj} $ J's unit cascodes
XFcp  xp   vbpc fp  vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m={nj} $ the feedforward's, on their own node: on J's cascodes the feedforward's swing moved J's units too, a mirror gain above one; W=8 L=1, the mirror's cascode
XMAp  dap  gap  vss vss sky130_fd_pr__nfet_01v8_lvt w={wm} l=0.5 nf={nfm} ad={0.15*wm} as={0.15*wm} pd={wm} ps={wm} $ memory A
XCAp  xp   vbnc dap vss sky130_fd_pr__nfet_01v8_lvt w={wc} l=0.5 nf={nfc} ad={0.15*wc} as={0.15*wc} pd={wc} ps={wc} $ cascode A
XSAp  xp   w    gap vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58} $ memory switch A
XUAp  gap  wdb  gap vss sky130_fd_pr__nfet_01v8_lvt w={wsw*fd} l=0.15 ad={0.29*wsw*fd} as={0.29*wsw*fd} pd={2*fd*wsw+0.58} ps={2*fd*wsw+0.58} $ dummy of switch A: fd of its W, both ends on the gate, turns on 0.4 ns after the switch opens and takes back its channel charge and overlap step; fd=0.65 rather than half W over-takes the signal-dependent part a little and cancels the cell's other leaks (pole and radius)
XMBp  dbp  gbp  vss vss sky130_fd_pr__nfet_01v8_lvt w={wm} l=0.5 nf={nfm} ad={0.15*wm} as={0.15*wm} pd={wm} ps={wm} $ memory B
XCBp  xp   vbnc dbp vss sky130_fd_pr__nfet_01v8_lvt w={wc} l=0.5 nf={nfc} ad={0.15*wc} as={0.15*wc} pd={wc} ps={wc} $ cascode B
XSBp  xp   o    gbp vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58} $ memory switch B
XUBp  gbp  odb  gbp vss sky130_fd_pr__nfet_01v8_lvt w={wsw*fd} l=0.15 ad={0.29*wsw*fd} as={0.29*wsw*fd} pd={2*fd*wsw+0.58} ps={2*fd*wsw+0.58} $ dummy of switch B: as A's
XTp   up   wd   xp  vss sky130_fd_pr__nfet_01v8_lvt w={wst} l=0.15 ad={0.29*wst} as={0.29*wst} pd={2*wst+0.58} ps={2*wst+0.58} $ bus onto X
XDp   up   wdb  dmp vss sky130_fd_pr__nfet_01v8_lvt w={wst} l=0.15 ad={0.29*wst} as={0.29*wst} pd={2*wst+0.58} ps={2*wst+0.58} $ bus onto the dump
* --- memory gate capacitors: MIM, 10 x 10 um, about 200 fF each beside the devices' own 40 to 110 fF: the
* switches' signal-dependent charge and overlap step is the largest leak (review C1 asks the sampled gate to
* dominate its node, and it lowers kT/C); tau grows, and the 11 ns write still settles.
XCgap gap vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ A+ gate
XCgbp gbp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ B+ gate
* --- n side
XJn   jn   vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58 m={nj}
XFn   fn   cm   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.75 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={nj}
XJcn  xn   vbpc jn  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={nj}
XFcn  xn   vbpc fn  vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m={nj}
XMAn  dan  gan  vss vss sky130_fd_pr__nfet_01v8_lvt w={wm} l=0.5 nf={nfm} ad={0.15*wm} as={0.15*wm} pd={wm} ps={wm}
XCAn  xn   vbnc dan vss sky130_fd_pr__nfet_01v8_lvt w={wc} l=0.5 nf={nfc} ad={0.15*wc} as={0.15*wc} pd={wc} ps={wc}
XSAn  xn   w    gan vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
XUAn  gan  wdb  gan vss sky130_fd_pr__nfet_01v8_lvt w={wsw*fd} l=0.15 ad={0.29*wsw*fd} as={0.29*wsw*fd} pd={2*fd*wsw+0.58} ps={2*fd*wsw+0.58}
XMBn  dbn  gbn  vss vss sky130_fd_pr__nfet_01v8_lvt w={wm} l=0.5 nf={nfm} ad={0.15*wm} as={0.15*wm} pd={wm} ps={wm}
XCBn  xn   vbnc dbn vss sky130_fd_pr__nfet_01v8_lvt w={wc} l=0.5 nf={nfc} ad={0.15*wc} as={0.15*wc} pd={wc} ps={wc}
XSBn  xn   o    gbn vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
XUBn  gbn  odb  gbn vss sky130_fd_pr__nfet_01v8_lvt w={wsw*fd} l=0.15 ad={0.29*wsw*fd} as={0.29*wsw*fd} pd={2*fd*wsw+0.58} ps={2*fd*wsw+0.58}
XTn   un   wd   xn  vss sky130_fd_pr__nfet_01v8_lvt w={wst} l=0.15 ad={0.29*wst} as={0.29*wst} pd={2*wst+0.58} ps={2*wst+0.58}
XDn   un   wdb  dmp vss sky130_fd_pr__nfet_01v8_lvt w={wst} l=0.15 ad={0.29*wst} as={0.29*wst} pd={2*wst+0.58} ps={2*wst+0.58}
XCgan gan vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ A- gate
XCgbn gbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ B- gate
* --- common-mode feedforward. Each cell's sense pair sits on its own gates and carries (ws/wm)(i+ + i-) of
* that cell; the sense fingers equal the memory's (2 um, L=0.5, cascoded alike), so it scales at any current.
* NMOS switches steer each sense to the mirror cm (while its cell holds) or to the dummy diode cd.
XSSAp ssap gap  vss vss sky130_fd_pr__nfet_01v8_lvt w={ws} l=0.5 nf={nfs} ad={0.15*ws} as={0.15*ws} pd={ws} ps={ws} $ sense of A+: nfs fingers of the memory device
XSCAp sa   vbnc ssap vss sky130_fd_pr__nfet_01v8_lvt w={ws} l=0.5 nf={nfs} ad={0.15*ws} as={0.15*ws} pd={ws} ps={ws} $ its cascode, as the memory's
XSSAn ssan gan  vss vss sky130_fd_pr__nfet_01v8_lvt w={ws} l=0.5 nf={nfs} ad={0.15*ws} as={0.15*ws} pd={ws} ps={ws} $ sense of A-
XSCAn sa   vbnc ssan vss sky130_fd_pr__nfet_01v8_lvt w={ws} l=0.5 nf={nfs} ad={0.15*ws} as={0.15*ws} pd={ws} ps={ws}
XSSBp ssbp gbp  vss vss sky130_fd_pr__nfet_01v8_lvt w={ws} l=0.5 nf={nfs} ad={0.15*ws} as={0.15*ws} pd={ws} ps={ws} $ sense of B+
XSCBp sb   vbnc ssbp vss sky130_fd_pr__nfet_01v8_lvt w={ws} l=0.5 nf={nfs} ad={0.15*ws} as={0.15*ws} pd={ws} ps={ws}
XSSBn ssbn gbn  vss vss sky130_fd_pr__nfet_01v8_lvt w={ws} l=0.5 nf={nfs} ad={0.15*ws} as={0.15*ws} pd={ws} ps={ws} $ sense of B-
XSCBn sb   vbnc ssbn vss sky130_fd_pr__nfet_01v8_lvt w={ws} l=0.5 nf={nfs} ad={0.15*ws} as={0.15*ws} pd={ws} ps={ws}
XWAm  sa   wdb  cm   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ A's sense to cm, off while A writes (wdb low); NMOS: at cm's 0.7 V at ss_cold a PMOS lvt with its gate at 0 V is off
XWAd  sa   odb  cd   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ A's sense to the dummy, off while B writes
XWBm  sb   odb  cm   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ B's sense to cm, off while B writes
XWBd  sb   wdb  cd   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ B's sense to the dummy, off while A writes
XMD   md   cm   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.75 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={nd} $ mirror diode: nd = (2 ws/wm) I_b units, one unit each at balance; lvt keeps cm (0.7 V at ss_cold; vbp, 0.2 V there, with J's device) above the sense cascodes' knee; L=0.75 between L=0.5 (fastest, but cm 0.2 V higher, so the outputs' cascodes see 0.2 V more than the diode's) and L=1 (three times slower than L=0.5)
XMDc  cm   vbpc md  vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m={nd} $ its cascode (wide swing: gate on this drain); W=8 L=1, the VSG of the contract's W=4 L=0.5 under vbpc with half its gds, as on every output unit of the mirror
XCD   cdd  cd   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.75 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={nd} $ dummy diode, matched: the steered-off sense sees the mirror's voltage
XCDc  cd   vbpc cdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m={nd}
.ends res2_int

.subckt res2_copy gp gn op on vg vbpc vbnc vdd vss wk=60 nfk=6 wkc=60 nfkc=6 nk=15
* Output copy, both sides: NMOS on a memory gate (same L as the memory, W = ratio x memory W), lvt
* cascode at vbnc, its own cascoded PMOS bias of nk = ratio x I_b units with gates on vg, the mirror node cm
* of the integrator whose cell it copies: the PMOS carries ratio x that cell's common mode, so the output
* carries -ratio x the differential state only. Delivers -r s into op (from gp) and on (from gn).
XPp   pp   vg   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.75 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={nk} $ r I_b units of the mirror's lvt device
XPcp  op   vbpc pp  vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m={nk} $ the mirror's cascode
XNcp  op   vbnc np  vss sky130_fd_pr__nfet_01v8_lvt w={wkc} l=0.5 nf={nfkc} ad={0.15*wkc} as={0.15*wkc} pd={wkc} ps={wkc}
XNp   np   gp   vss vss sky130_fd_pr__nfet_01v8_lvt w={wk} l=0.5 nf={nfk} ad={0.15*wk} as={0.15*wk} pd={wk} ps={wk}
XPn   pn   vg   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.75 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={nk}
XPcn  on   vbpc pn  vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m={nk}
XNcn  on   vbnc nn  vss sky130_fd_pr__nfet_01v8_lvt w={wkc} l=0.5 nf={nfkc} ad={0.15*wkc} as={0.15*wkc} pd={wkc} ps={wkc}
XNn   nn   gn   vss vss sky130_fd_pr__nfet_01v8_lvt w={wk} l=0.5 nf={nfk} ad={0.15*wk} as={0.15*wk} pd={wk} ps={wk}
.ends res2_copy

.subckt res2 ip in op on p1 p2 p1d p2d p1db p2db vbp vbpc vbn vbnc vdd vss
* P2: A writes in phi1, B in phi2; bus U_P2 = ip/in onto X in p1d, to the dump in p1db. Mirror node cmp2.
XP2 xp2p xp2n ip in dmp p1 p2 p1d p1db p2db gap2p gap2n gbp2p gbp2n cmp2 vbp vbpc vbnc vdd vss res2_int
+ wm=12 nfm=6 wc=12 nfc=6 nj=3 ws=4 nfs=2 nd=2 wsw=1 wst=4 fd=0.65
* Q2: A writes in phi2, B in phi1; bus U_Q2 onto X in p2d, to the dump in p2db. Mirror node cmq2.
XQ2 xq2p xq2n uq2p uq2n dmp p2 p1 p2d p2db p1db gaq2p gaq2n gbq2p gbq2n cmq2 vbp vbpc vbnc vdd vss res2_int
+ wm=10 nfm=5 wc=10 nfc=5 nj=2 ws=6 nfs=3 nd=3 wsw=1 wst=4 fd=0.65
* Q2's half units (I_b = 2.5 units): per side one W=2 L=1 device on vbp (half a unit of J) under a W=2 L=0.5
* cascode, and one lvt W=2 L=0.75 on cmq2 (half a unit of the feedforward) under a W=4 L=1 cascode.
XJHp  jhp  vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half unit of J, X+
XJHcp xq2p vbpc jhp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFHp  fhp  cmq2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.75 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half unit of the feedforward, X+
XFHcp xq2p vbpc fhp vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XJHn  jhn  vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half unit of J, X-
XJHcn xq2n vbpc jhn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFHn  fhn  cmq2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.75 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half unit of the feedforward, X-
XFHcn xq2n vbpc fhn vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* k1 copy of A_Q2 (holds Q2 in phi1, while B_Q2 writes and cmq2 reads A_Q2), ratio 2 (W=20), 5 units, into U_P2:
* -k1 Q2.
XK1 gaq2p gaq2n ip in cmq2 vbpc vbnc vdd vss res2_copy wk=20 nfk=10 wkc=20 nfkc=10 nk=5
* k2 copy of A_P2 (holds P2 in phi2, while B_P2 writes and cmp2 reads A_P2), ratio 1 (W=12), 3 units, into U_Q2
* with p and n crossed: +k2 P2.
XK2 gap2p gap2n uq2n uq2p cmp2 vbpc vbnc vdd vss res2_copy wk=12 nfk=6 wkc=12 nfkc=6 nk=3
* Comparator copy of A_Q2 (holds Q2 in phi1, while the comparator tracks; cmq2 reads A_Q2), ratio 2/5 (W=4),
* 1 unit, to op/on: -0.4 Q2.
XCM gaq2p gaq2n op on cmq2 vbpc vbnc vdd vss res2_copy wk=4 nfk=2 wkc=4 nfkc=2 nk=1
* Dump: both buses and both sides share one node, so the differential currents dumped cancel; a diode at
* about the memory gate voltage takes what common mode is left.
XDJ   dj   vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit
XDJc  dmp  vbpc dj  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDD   dmp  dmp  vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dump diode, at the memory density
.ends res2
