* res2: second LDI-loop resonator of sinbpsi (fully differential switched-current).
*
* Ports: ip in op on p1 p2 p1d p2d p1db p2db vbp vbpc vbn vbnc vdd vss
*   ip/in  input bus U of P2 (res1's a2 copy and DAC2): summed into P2 while P2 writes (p1d), dumped
*          otherwise (p1db). Sources into it must be cascoded; the bus sits near 0.6 V joined, near the
*          dump's voltage otherwise.
*   op/on  comparator copy of A_Q2, ratio 2/5: delivers -0.4 Q2 into the pin that receives it (the
*          comparator), valid in phi1 (A_Q2 holds Q2 as written in phi2 of the clock before): -0.4 Q2 into op,
*          +0.4 Q2 into on for a positive differential Q2; at most about +-17 uA at -3 dBFS.
*   p1 p2  memory switches; p1d p2d steering; p1db p2db dumps (design note, Phases).
*   vbn    not used (no NMOS unit sink in this block); kept for the common port list.
*
* Figures of this schematic (stage 2; res2_imp on benches/phases.inc and the bias block, op/on loaded by the
* comparator itself, cmp of stage 2; tt / ss_hot / ss_cold / ff_hot): pole error 0.228 / 0.224 / 0.169 /
* 0.340 %, radius 1.0006 / 0.9942 / 0.9973 / 0.9989, cm_decay 0.44 / 0.60 / 0.85 / 0.11; supply 1.023 / 0.989 /
* 0.949 / 1.053 mA. With the first cut's comparator as load: radius 1.0006 / 0.9942 / 0.9973 / 0.9990.
* First cut (sign-off run of stage 1, op/on at 0.6 V): pole error 0.009 / 0.004 / 0.095 / 0.191 %, radius
* 0.981 / 0.976 / 0.979 / 0.969; with the comparator as load the first cut reads the same at ss_cold (0.97925).
* Radius, stage-2 design runs (res2_imp's deck, differential run only, 100-clock fit; tt / ss_hot / ss_cold /
* ff_hot): 200 fF MIM on every memory gate with half-W dummies: - / - / 0.989 / 0.986; the same with 0.6 W
* dummies: 0.9972 / 0.9918 / 0.9945 / 0.9948; 288 fF with 0.62 W: - / 0.9921 / - / 0.9954; 200 fF with 0.65 W
* (this schematic): not run at tt / 0.9942 / 0.9973 / 0.9990. The radius above 1 at tt
* (1.0006, a gain of 0.06 % over 1 per clock) is the dummies' over-take of the switch charge there.
*
* Loop (architecture, Loop), states in current, 1 IDAC = 280 uA per side:
*   phi1(n): P2 <- P2 + u - k1 Q2    (A_P2 writes; U_P2 = ip/in + k1 copy of A_Q2)
*   phi2(n): Q2 <- Q2 + k2 P2        (A_Q2 writes; U_Q2 = k2 copy of A_P2, crossed)
*   k1 = 2, k2 = 1.
* Integrator (design note, Integrator) and common-mode feedback (R7): as res1 (reasons there), at the same
* current densities: sense devices one 2 um finger of the memory device with its own cascode, a cascoded lvt
* PMOS mirror, one PMOS unit as reference (vbr), cascoded correction sinks nfet_01v8 W=2 L=0.25, a gate
* capacitor nfet_01v8 W=4 L=2 on co.
*
* Bias per side (units of 20.5 uA at tt from bias): P2 I_P = 3 units (62 uA; P2 peak 0.19 IDAC = 53 uA at
* -3 dBFS: Mi 0.86), Q2 I_Q = 2.5 units (51 uA; Q2 peak 0.15 IDAC = 42 uA: Mi 0.82), each set by the sense
* ratio (memory W=12 and W=10 in 2 um fingers, sense 2 um: 2 I_b = 1 unit of sense current).
*   P2: J = 7 units (2 I_P and one correction unit). Q2: J = 6 units (2 I_Q and one correction unit).
*   Copies, on 2 um fingers like the memory: k1 of A_Q2 ratio 2 (W=20, 5 units), k2 of A_P2 ratio 1 (W=12,
*   3 units), comparator copy of A_Q2 ratio 2/5 (W=4, 1 unit).
*   Common-mode feedback, each integrator: sense 1 unit, mirror 1 unit; reference 1 unit for the block.
*   Dump: 1 unit into one diode shared by both buses and both sides.
* Supply current: 2 x (7 + 6 + 5 + 3 + 1) + 2 x 2 + 1 + 1 = 50 units = 1.03 mA nominal; 1.024 mA drawn at tt
* (res2_imp, stage 2; the MIM capacitors of stage 2 draw nothing). Budget 0.9 mA: NOT MET, and not cut in
* stage 2: the memory cells and the copies alone take 3 I_P + 4.4 I_Q per side, 0.82 mA at the peaks'
* Mi <= 0.9 (I_Q at 2 units would put Q2's peak at Mi 1.0); the common-mode feedback (sense, mirror and the
* sinks' nominal unit) takes another 0.16 mA and the reference and dump 0.04 mA.
*
* Memory switch overdrive at ss_cold 1.7 V (R3): X at 1.9 I_b about 0.73 to 0.75 V (same density as res1),
* lvt VT there 0.80 V: about 0.16 V (estimate from res1's operating point). NOT MET (R3 asks 0.25 V).
*
* Common-mode transfer (R7): res2_imp's common-mode run, cm_decay above (below 1 at every corner).
* Leak runs of the first cut (45 clocks at tt): ideal memory switches 0.979 -> 0.988 (channel charge and
* overlap on gates of about 60 fF, the largest part); J as ideal current sources 0.979 -> 0.981.
*
* Sampled gates and noise: each memory gate now holds about 200 fF of MIM beside its devices' own gate
* capacitance (estimates, 2/3 W L Cox with Cox 8.5 fF/um2): A_P2 about 270 fF (memory and k2 copy), B_P2 about
* 235 fF, A_Q2 about 300 fF (memory, k1 copy, comparator copy), B_Q2 about 230 fF; first cut about 70 / 35 /
* 95 / 30 fF. gm is unchanged (same devices and bias). The whole-loop noise bench probes the gates by the same
* names (xdut.gap2p, gap2n, gbp2p, gbp2n, gaq2p, gaq2n, gbq2p, gbq2n). res2's noise is referred to the
* input through res1's gain; it was not measured in stage 2.
*
* Crossed corners (signoff/crossed.toml, res2_imp once at each, this schematic; pole error %, radius):
* ff_hot_lowv 0.464, 0.9957; ss_cold_highv 0.022, 1.0035; sf_cold 0.505, 0.9997; sf_hot 0.516, 0.9935;
* fs_cold 0.085, 1.0004; fs_hot 0.166, 0.9958; ss_hot_rclow 0.250, 0.9952; ff_hot_rchigh 0.316, 0.9977.
* The pole error misses 0.5 % at sf_cold and sf_hot (slow NMOS memory and switches, fast PMOS sources). The
* first cut read 0.323 / 0.372 % there (radius 0.980 / 0.970): the dummies' over-take adds about 0.15 %.
* Tried (res2_imp at sf_cold / sf_hot): memory switches W=1.5 0.531 / 0.524 % (so not the switches' Ron);
* dummies 0.62 W 0.487 / 0.502 %, radius 0.9974 / 0.9916. Kept at 0.65 W for the locked rows' radius margin.
*
.subckt res2_int xp xn up un dmp w o wd wdb odb gap gan gbp gbn vbp vbpc vbnc vbr vdd vss
+ wm=12 nfm=6 wc=12 nfc=6 nj=7 ws=2 wr=2 lq=0.25 wco=4 wsw=1 wst=4
* One integrator, both sides. xp/xn: shared nodes X; gap/gan: A's memory gates, gbp/gbn: B's;
* w: A's write phase (memory switch), o: B's; wd/wdb: steering of the bus U onto X / onto the dump;
* wdb and odb (complements of the delayed w and o) also drive each memory switch's dummy.
* --- p side
XJp   jp   vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58 m={nj} $ J: nj unit sources
XJcp  xp   vbpc jp  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={nj} $ unit cascodes
XMAp  dap  gap  vss vss sky130_fd_pr__nfet_01v8_lvt w={wm} l=0.5 nf={nfm} ad={0.15*wm} as={0.15*wm} pd={wm} ps={wm} $ memory A
XCAp  xp   vbnc dap vss sky130_fd_pr__nfet_01v8_lvt w={wc} l=0.5 nf={nfc} ad={0.15*wc} as={0.15*wc} pd={wc} ps={wc} $ cascode A
XSAp  xp   w    gap vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58} $ memory switch A
XUAp  gap  wdb  gap vss sky130_fd_pr__nfet_01v8_lvt w={wsw*0.65} l=0.15 ad={0.29*wsw*0.65} as={0.29*wsw*0.65} pd={1.3*wsw+0.58} ps={1.3*wsw+0.58} $ dummy of switch A: 0.65 W, both ends on the gate, turns on 0.4 ns after the switch opens and takes back its channel charge and overlap step; 0.65 rather than half W over-takes the signal-dependent part a little and cancels the cell's other leaks (stage-2 runs, header)
XMBp  dbp  gbp  vss vss sky130_fd_pr__nfet_01v8_lvt w={wm} l=0.5 nf={nfm} ad={0.15*wm} as={0.15*wm} pd={wm} ps={wm} $ memory B
XCBp  xp   vbnc dbp vss sky130_fd_pr__nfet_01v8_lvt w={wc} l=0.5 nf={nfc} ad={0.15*wc} as={0.15*wc} pd={wc} ps={wc} $ cascode B
XSBp  xp   o    gbp vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58} $ memory switch B
XUBp  gbp  odb  gbp vss sky130_fd_pr__nfet_01v8_lvt w={wsw*0.65} l=0.15 ad={0.29*wsw*0.65} as={0.29*wsw*0.65} pd={1.3*wsw+0.58} ps={1.3*wsw+0.58} $ dummy of switch B: as A's
XTp   up   wd   xp  vss sky130_fd_pr__nfet_01v8_lvt w={wst} l=0.15 ad={0.29*wst} as={0.29*wst} pd={2*wst+0.58} ps={2*wst+0.58} $ bus onto X
XDp   up   wdb  dmp vss sky130_fd_pr__nfet_01v8_lvt w={wst} l=0.15 ad={0.29*wst} as={0.29*wst} pd={2*wst+0.58} ps={2*wst+0.58} $ bus onto the dump
* --- memory gate capacitors (stage 2): MIM, 10 x 10 um, about 200 fF each, beside the devices' own 30 to 100 fF:
* the memory switches' charge and overlap step, signal-dependent, was the largest leak (review C1 asks the
* sampled gate to dominate its node, and it lowers kT/C). Tau grows; settling in the 10 ns write still
* leaves the pole within 0.35 % (res2_imp, header).
XCgap gap vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ A+ gate
XCgbp gbp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ B+ gate
* --- n side
XJn   jn   vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58 m={nj}
XJcn  xn   vbpc jn  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={nj}
XMAn  dan  gan  vss vss sky130_fd_pr__nfet_01v8_lvt w={wm} l=0.5 nf={nfm} ad={0.15*wm} as={0.15*wm} pd={wm} ps={wm}
XCAn  xn   vbnc dan vss sky130_fd_pr__nfet_01v8_lvt w={wc} l=0.5 nf={nfc} ad={0.15*wc} as={0.15*wc} pd={wc} ps={wc}
XSAn  xn   w    gan vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
XUAn  gan  wdb  gan vss sky130_fd_pr__nfet_01v8_lvt w={wsw*0.65} l=0.15 ad={0.29*wsw*0.65} as={0.29*wsw*0.65} pd={1.3*wsw+0.58} ps={1.3*wsw+0.58}
XMBn  dbn  gbn  vss vss sky130_fd_pr__nfet_01v8_lvt w={wm} l=0.5 nf={nfm} ad={0.15*wm} as={0.15*wm} pd={wm} ps={wm}
XCBn  xn   vbnc dbn vss sky130_fd_pr__nfet_01v8_lvt w={wc} l=0.5 nf={nfc} ad={0.15*wc} as={0.15*wc} pd={wc} ps={wc}
XSBn  xn   o    gbn vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
XUBn  gbn  odb  gbn vss sky130_fd_pr__nfet_01v8_lvt w={wsw*0.65} l=0.15 ad={0.29*wsw*0.65} as={0.29*wsw*0.65} pd={1.3*wsw+0.58} ps={1.3*wsw+0.58}
XTn   un   wd   xn  vss sky130_fd_pr__nfet_01v8_lvt w={wst} l=0.15 ad={0.29*wst} as={0.29*wst} pd={2*wst+0.58} ps={2*wst+0.58}
XDn   un   wdb  dmp vss sky130_fd_pr__nfet_01v8_lvt w={wst} l=0.15 ad={0.29*wst} as={0.29*wst} pd={2*wst+0.58} ps={2*wst+0.58}
XCgan gan vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ A- gate
XCgbn gbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ B- gate
* --- common-mode feedback (R7), one per integrator. X is always the diode node of the cell that writes, so
* two sense devices on X+ and X- (copies of the memory device at ratio ws/wm, cascoded like it) carry
* (ws/wm) (id+ + id-), the written common mode and no differential current. A PMOS mirror returns it into
* node o against a reference sink of one PMOS unit (vbr); o drives one small cascoded correction sink per
* side, so a common-mode rise on X raises both sinks. Memory bias: 2 (ws/wm) I_b = 1 unit.
XSp   sp   xp   vss vss sky130_fd_pr__nfet_01v8_lvt w={ws} l=0.5 ad={0.15*ws} as={0.15*ws} pd={ws} ps={ws} $ sense, gate X+: one finger of the memory device (same W per finger, same L)
XScp  ca   vbnc sp  vss sky130_fd_pr__nfet_01v8_lvt w={ws} l=0.5 ad={0.15*ws} as={0.15*ws} pd={ws} ps={ws} $ its own cascode, one finger of the memory's: the pair is the memory branch scaled by ws/wm at every current
XSn   sn   xn   vss vss sky130_fd_pr__nfet_01v8_lvt w={ws} l=0.5 ad={0.15*ws} as={0.15*ws} pd={ws} ps={ws} $ sense, gate X-
XScn  ca   vbnc sn  vss sky130_fd_pr__nfet_01v8_lvt w={ws} l=0.5 ad={0.15*ws} as={0.15*ws} pd={ws} ps={ws}
XPa   pa   ca   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror diode (gate on the cascode drain); lvt keeps ca near 1.0 V, above the sense cascode's knee
XPac  ca   vbpc pa  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ its cascode
XPo   po   ca   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror output, 1:1
XPoc  co   vbpc po  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascoded: co is the high-impedance node of the loop
XRs   rs   vbr  vss vss sky130_fd_pr__nfet_01v8 w={wr} l=1 ad={0.29*wr} as={0.29*wr} pd={2*wr+0.58} ps={2*wr+0.58} $ reference: wr/2 of one PMOS unit's current (vbr)
XRc   co   vbnc rs  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ its cascode
XQp   qp   co   vss vss sky130_fd_pr__nfet_01v8 w=2 l={lq} ad=0.58 as=0.58 pd=4.58 ps=4.58 $ correction sink X+: small gate (co's pole), regular VT keeps co near 0.8 V
XQcp  xp   vbnc qp  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascoded: no differential conductance on X
XQn   qn   co   vss vss sky130_fd_pr__nfet_01v8 w=2 l={lq} ad=0.58 as=0.58 pd=4.58 ps=4.58 $ correction sink X-
XQcn  xn   vbnc qn  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCo   vss  co   vss vss sky130_fd_pr__nfet_01v8 w={wco} l=2 ad=0 as=0 pd=0 ps=0 $ compensation: gate capacitance on co, the loop's dominant pole
.ends res2_int

.subckt res2_copy gp gn op on vbp vbpc vbnc vdd vss wk=60 nfk=6 wkc=60 nfkc=6 nk=15
* Output copy, both sides: NMOS on a memory gate (same L as the memory, W = ratio x memory W), lvt
* cascode at vbnc, its own cascoded PMOS bias of nk units. Delivers -r s into op (from gp) and on (from gn).
XPp   pp   vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58 m={nk} $ r I_b
XPcp  op   vbpc pp  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={nk}
XNcp  op   vbnc np  vss sky130_fd_pr__nfet_01v8_lvt w={wkc} l=0.5 nf={nfkc} ad={0.15*wkc} as={0.15*wkc} pd={wkc} ps={wkc}
XNp   np   gp   vss vss sky130_fd_pr__nfet_01v8_lvt w={wk} l=0.5 nf={nfk} ad={0.15*wk} as={0.15*wk} pd={wk} ps={wk}
XPn   pn   vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58 m={nk}
XPcn  on   vbpc pn  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={nk}
XNcn  on   vbnc nn  vss sky130_fd_pr__nfet_01v8_lvt w={wkc} l=0.5 nf={nfkc} ad={0.15*wkc} as={0.15*wkc} pd={wkc} ps={wkc}
XNn   nn   gn   vss vss sky130_fd_pr__nfet_01v8_lvt w={wk} l=0.5 nf={nfk} ad={0.15*wk} as={0.15*wk} pd={wk} ps={wk}
.ends res2_copy

.subckt res2 ip in op on p1 p2 p1d p2d p1db p2db vbp vbpc vbn vbnc vdd vss
* P2: A writes in phi1, B in phi2; bus U_P2 = ip/in onto X in p1d, to the dump in p1db.
XP2 xp2p xp2n ip in dmp p1 p2 p1d p1db p2db gap2p gap2n gbp2p gbp2n vbp vbpc vbnc vbr vdd vss res2_int
+ wm=12 nfm=6 wc=12 nfc=6 nj=7 ws=2 wr=2 lq=0.25 wco=4 wsw=1 wst=4
* Q2: A writes in phi2, B in phi1; bus U_Q2 onto X in p2d, to the dump in p2db.
XQ2 xq2p xq2n uq2p uq2n dmp p2 p1 p2d p2db p1db gaq2p gaq2n gbq2p gbq2n vbp vbpc vbnc vbr vdd vss res2_int
+ wm=10 nfm=5 wc=10 nfc=5 nj=6 ws=2 wr=2 lq=0.25 wco=4 wsw=1 wst=4
* k1 copy of A_Q2 (holds Q2 in phi1), ratio 2, into U_P2: -k1 Q2.
XK1 gaq2p gaq2n ip in vbp vbpc vbnc vdd vss res2_copy wk=20 nfk=10 wkc=20 nfkc=10 nk=5
* k2 copy of A_P2 (holds P2 in phi2), ratio 1, into U_Q2 with p and n crossed: +k2 P2.
XK2 gap2p gap2n uq2n uq2p vbp vbpc vbnc vdd vss res2_copy wk=12 nfk=6 wkc=12 nfkc=6 nk=3
* Comparator copy of A_Q2 (holds Q2 in phi1, while the comparator tracks), ratio 1, to op/on: -Q2.
XCM gaq2p gaq2n op on vbp vbpc vbnc vdd vss res2_copy wk=4 nfk=2 wkc=4 nfkc=2 nk=1
* Dump: both buses and both sides share one node, so the differential currents dumped cancel; a diode at
* about the memory gate voltage takes what common mode is left.
XDJ   dj   vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA
XDJc  dmp  vbpc dj  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDD   dmp  dmp  vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dump diode, at the memory density
* Reference of the common-mode feedback: one PMOS unit into a cascoded NMOS diode (wide-swing, gate on the
* cascode drain), so the memory bias follows the PMOS unit that J is made of.
XRJ   rj   vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA
XRJc  vbr  vbpc rj  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRD   rd   vbr  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the reference diode (the sinks are W = wr of it)
XRDc  vbr  vbnc rd  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends res2
