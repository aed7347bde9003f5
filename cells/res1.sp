* res1: first LDI-loop resonator of sinbpsi (fully differential switched-current).
*
* Ports: ip in op on p1 p2 p1d p2d p1db p2db vbp vbpc vbn vbnc vdd vss
*   ip/in  input bus U of P1 (front end a1 x and DAC1): summed into P1 while P1 writes (p2d), dumped
*          otherwise (p2db). Sources into it must be cascoded; the bus sits near 0.65 V joined, near the
*          dump's 0.6 V otherwise.
*   op/on  a2 copy of B_Q1 (ratio 1/8): delivers +a2 Q1(n-1) into the pin that receives it (res2's bus),
*          valid in phi1 (B_Q1 holds); +Q1 into op, -Q1 into on for a positive differential Q1.
*   p1 p2  memory switches; p1d p2d steering; p1db p2db dumps (design note, Phases).
*   vbn    not used (no NMOS unit sink in this block); kept for the common port list.
*
* Sign-off run of this stage (res1_imp, res_step on benches/phases.inc and the bias block; README): pole error
* 0.205 / 0.335 / 0.258 / 0.386 %, radius 0.987 / 0.983 / 0.987 / 0.978, res_step 0.011 / 0.49 / 0.78 / 0.32 %
* (tt / ss_hot / ss_cold / ff_hot); supply 3.90 mA at tt. The design runs below used sd_logic itself.
*
* Loop (architecture, Loop), states in current, 1 IDAC = 280 uA per side:
*   phi1(n): Q1 <- Q1 + k2 P1        (A_Q1 writes; U_Q1 = k2 copy of A_P1, crossed)
*   phi2(n): P1 <- P1 + u - k1 Q1    (A_P1 writes; U_P1 = ip/in + k1 copy of A_Q1)
*   k1 = 2, k2 = 1, a2 = 1/8.
* Integrator (design note, Integrator): cells A and B on one node X per side, J on X, A writes
* s_A(n) = u(n) + s_A(n-1), B writes -s_A. A copy of ratio r delivers -r s into its bus.
*
* Common mode (R7): one common-mode feedback per integrator instead of cross-coupled loads. X is always the
* diode node of the cell that writes, so two sense devices with gates on X+ and X-, each one 2 um finger of
* the memory device with its own cascode (the memory branch scaled by 2/wm at every current), carry
* (2/wm)(id+ + id-) with their drains joined: the written common mode, and no differential current or load
* on X. A cascoded PMOS mirror (lvt, 1:1) returns that current into node co against one PMOS unit's current
* (vbr, a cascoded NMOS diode on one unit, so the memory bias follows the PMOS unit that J is made of); co
* drives one cascoded correction sink per side (nfet_01v8 W=2 L=0.25, 2 units at balance). The loop holds
* id+ + id- = 2 I_b in every write: the memory bias is set by the sense ratio (I_b = wm/4 units), J gives
* 2 I_b + 2 units and the sinks take the 2 units. A gate capacitor on co (nfet_01v8 W=4 L=2, about 70 fF)
* is the loop's dominant pole: without it the loop rang at about 3 GHz against the X node, whose impedance
* rises above the memory switch's Ron C corner. The sinks' channel noise is differential (independent devices)
* but their gm is about 0.1 of the memory's; the sense, mirror and reference noise is common mode.
*
* Bias per side (units of 20.5 uA at tt from bias): P1 I_P = 15 units (308 uA; P1 peak 0.96 IDAC = 269 uA
* at -3 dBFS: Mi 0.88), Q1 I_Q = 10 units (205 uA; Q1 peak 176 uA: Mi 0.86).
*   P1: J = 32 units; two correction units; memory W=60 (30 fingers of 2 um).
*   Q1: J = 22 units; two correction units; memory W=40 (20 fingers of 2 um).
*   Copies, each on 2 um fingers like its memory: k1 of A_Q1 ratio 2 (20 units), k2 of A_P1 ratio 1
*   (15 units), a2 of B_Q1 ratio 1/8 (W=5 in two 2.5 um fingers, its bias one PMOS pair of W=5: L=1 at vbp,
*   L=0.5 at vbpc, 1.25 units; the 2.5 um fingers read about 2 % more per um than the memory's 2 um ones).
*   Common-mode feedback, each integrator: sense 1 unit, mirror 1 unit; reference 1 unit for the block.
*   Dump: 5 units into one diode shared by both buses and both sides.
* Supply current: 2 x (32 + 22 + 20 + 15 + 1.25) + 2 x 2 + 1 + 5 = 190.5 units = 3.91 mA nominal;
* drawn at tt: 3.90 mA (the res1_imp deck with bias and sd_logic, the block's own supply branch, averaged
* over clocks 20 to 40 of a design run; the bench prints it as i_res1_ma). Budget 4.4 mA: met.
*
* Devices (reasons beside each):
*   memory     nfet_01v8_lvt L=0.5: lvt keeps the memory gate, and so the switch source, low (R3);
*              L=0.5 gives gm/gds about 60 for the copy ratios; W for about 5 uA/um (gm/ID near 13 at bias).
*              2 um fingers so that a sense device of one finger is an exact scaled copy (a W=2 device reads
*              18 % less per um than a 10 um finger at the same gate voltage).
*   cascodes   nfet_01v8_lvt L=0.5 at vbnc (1.02 V at tt): source near 0.33 V leaves the memory device above
*              its saturation voltage at 1.9 I_b and the cascode saturated at X's trough. L=0.15 cascodes
*              (gm/gds 13) let X's swing reach the held gate through the memory's Cgd and gds: 1.8 % lost per
*              write; L=0.5 brings it to about 0.5 %.
*   J          unit PMOS pairs of the design note (W=4 L=1 at vbp, W=4 L=0.5 at vbpc), m = units.
*   switches   memory switches nfet_01v8_lvt W=1 L=0.15 with a half-W dummy (both ends on the gate, driven
*              by the complement of the delayed phase): a W=4 switch without dummy dropped the held current
*              by 5.6 uA in common mode at every opening. Steering switches W=10 L=0.15 (up to 0.5 mA).
*
* Memory switch overdrive at ss_cold 1.7 V (R3), VGS - VT with body effect at the node's peak: X at 1.9 I_b is
* about 0.73 to 0.75 V (operating point of the first cut at ss_cold, lvt W=60 L=0.5 at 570 uA, plus about
* 14 mV for the 2 um fingers, estimate), where the lvt switch's VT is 0.80 V: overdrive about 0.16 V for the
* memory and steering switches of P1 and Q1. NOT MET (R3 asks 0.25 V). The dump switches have about 0.25 V.
*
* Common-mode transfer (R7), design run of the res1_imp deck at tt (common-mode impulse of 28 uA per side, less
* the run without impulse): 0.0094 uA reaches the output in the first clock (3.5 uA with no common-mode
* removal), 0.0015 uA in the next (0.16 a clock), then the numerical floor (0.0007 uA); the bench's 20-clock
* fit, dominated by that floor, gives 0.26.
*
* Pole and radius (architecture, Budgets), design run of the res1_imp deck at tt (bias and sd_logic, 45 clocks,
* fit over 42): pole error 0.20 %, radius 0.987 (first cut 0.984): radius NOT MET (>= 0.99). The same run at
* ss_hot: 0.33 %, 0.983 (3.78 mA drawn); at ss_cold: 0.24 %, 0.986 (3.62 mA).
* Leak budget, design runs of the res1_imp deck at tt (45 clocks) with one element made ideal at a time:
* J as ideal current sources: radius 0.987 -> 0.990 (J's unit pairs, whose unit keeps only about 0.32 V of
* source-drain voltage under the contract's vbpc, leak through their output conductance: the largest part
* found); memory switches as ideal switches (no channel charge, no overlap): 0.987 -> 0.989. The remaining
* 0.009 of radius (held cascoded branch, copies into the buses, correction sinks, X in the gaps) is not yet
* separated. By estimate, X's swing (2 s / gm) between the two cells' writes reaches the held gate through
* the off switch's overlap (about 0.25 fF against 0.3 pF): 0.17 % a write.
*
* Noise (R5), bench res1_noise at tt (.noise of the differential gate voltage of each writing cell, 100 kHz
* to 50 GHz, everything that feeds it in the deck; sampled current per side gm^2 S / 4): A_P1 4.8e-13, B_P1
* 1.0e-12, A_Q1 2.3e-13, B_Q1 5.9e-13 A^2 a write (gm 3.84 mS for P1, 2.56 mS for Q1). Referred to the input by
* 1/a1 (P, x 25) and sqrt 2/(k2 a1) (Q, x 50), one hundredth in 200 kHz: 7.8e-13 A^2 against (140 uA)^2/2 =
* 9.8e-9 A^2: thermal SNR from res1 alone 41.0 dB, 17.5 dB short of the 58.5 dB target. The switch's kT/C on
* the small memory gates (about 0.15 to 0.3 pF with the copies) dominates: gm^2 kT / (2 C) alone is about
* 2e-13 A^2 for P1. A hand count with C = 0.4 pF (X's junctions counted as if they were sampled) had given
* 51 dB. The cure is more sampled capacitance at the same gm (longer or wider memory devices, or added gate
* capacitance), against tau0 and power: open.
*
* Large-signal settling (R4), bench res_step at tt (real bias and sd_logic): writes of +-0.9 I_P (reached
* +268.7 and -265.9 uA) differ from a 100 ns write by 0.061 % and 0.067 % of I_P, against 0.05 %: NOT MET.
* Both are overshoots (the short write is the larger); of the clock-8 error, 0.062 % is left 2 ns after the
* window and 0.015 % 10 ns after it: a slow tail of about 6 ns, the common-mode feedback recovering from the
* common-mode kick of the step (the falling side's X settles slowly at the trough current), coupled to the
* differential current at the trough (seen on co and on the cell's common-mode current in a held run). With a
* 2.4 um sense device against 10 um memory fingers, whose reading of id+ + id- was wrong at the extremes of
* the swing, co went to its rail in the step and the error was 0.34 %; the first cut read 0.58 %.
* tau0 (C/gm + Ron C_gate of the writing cell at I_b), ESTIMATES: about 0.35 ns at tt and 0.45 ns at ss_hot
* (gm about 15 % lower, Ron about 30 % higher); not yet measured by a run.
*
.subckt res1_int xp xn up un dmp w o wd wdb odb gap gan gbp gbn vbp vbpc vbnc vbr vdd vss
+ wm=60 nfm=30 wc=60 nfc=30 nj=32 ws=2 lq=0.25 wco=4 wsw=1 wst=10
* One integrator, both sides. xp/xn: shared nodes X; gap/gan: A's memory gates, gbp/gbn: B's;
* w: A's write phase (memory switch), o: B's; wd/wdb: steering of the bus U onto X / onto the dump;
* wdb and odb (complements of the delayed w and o) also drive each memory switch's dummy.
* --- p side
XJp   jp   vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58 m={nj} $ J: nj unit sources
XJcp  xp   vbpc jp  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={nj} $ unit cascodes
XMAp  dap  gap  vss vss sky130_fd_pr__nfet_01v8_lvt w={wm} l=0.5 nf={nfm} ad={0.15*wm} as={0.15*wm} pd={wm} ps={wm} $ memory A
XCAp  xp   vbnc dap vss sky130_fd_pr__nfet_01v8_lvt w={wc} l=0.5 nf={nfc} ad={0.15*wc} as={0.15*wc} pd={wc} ps={wc} $ cascode A
XSAp  xp   w    gap vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58} $ memory switch A
XUAp  gap  wdb  gap vss sky130_fd_pr__nfet_01v8_lvt w={wsw/2} l=0.15 ad={0.29*wsw/2} as={0.29*wsw/2} pd={wsw+0.58} ps={wsw+0.58} $ dummy of switch A: half W, both ends on the gate, turns on 0.4 ns after the switch opens and takes back its channel charge and overlap step
XMBp  dbp  gbp  vss vss sky130_fd_pr__nfet_01v8_lvt w={wm} l=0.5 nf={nfm} ad={0.15*wm} as={0.15*wm} pd={wm} ps={wm} $ memory B
XCBp  xp   vbnc dbp vss sky130_fd_pr__nfet_01v8_lvt w={wc} l=0.5 nf={nfc} ad={0.15*wc} as={0.15*wc} pd={wc} ps={wc} $ cascode B
XSBp  xp   o    gbp vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58} $ memory switch B
XUBp  gbp  odb  gbp vss sky130_fd_pr__nfet_01v8_lvt w={wsw/2} l=0.15 ad={0.29*wsw/2} as={0.29*wsw/2} pd={wsw+0.58} ps={wsw+0.58} $ dummy of switch B: half W, both ends on the gate, turns on 0.4 ns after the switch opens and takes back its channel charge and overlap step
XTp   up   wd   xp  vss sky130_fd_pr__nfet_01v8_lvt w={wst} l=0.15 ad={0.29*wst} as={0.29*wst} pd={2*wst+0.58} ps={2*wst+0.58} $ bus onto X
XDp   up   wdb  dmp vss sky130_fd_pr__nfet_01v8_lvt w={wst} l=0.15 ad={0.29*wst} as={0.29*wst} pd={2*wst+0.58} ps={2*wst+0.58} $ bus onto the dump
* --- n side
XJn   jn   vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58 m={nj}
XJcn  xn   vbpc jn  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={nj}
XMAn  dan  gan  vss vss sky130_fd_pr__nfet_01v8_lvt w={wm} l=0.5 nf={nfm} ad={0.15*wm} as={0.15*wm} pd={wm} ps={wm}
XCAn  xn   vbnc dan vss sky130_fd_pr__nfet_01v8_lvt w={wc} l=0.5 nf={nfc} ad={0.15*wc} as={0.15*wc} pd={wc} ps={wc}
XSAn  xn   w    gan vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
XUAn  gan  wdb  gan vss sky130_fd_pr__nfet_01v8_lvt w={wsw/2} l=0.15 ad={0.29*wsw/2} as={0.29*wsw/2} pd={wsw+0.58} ps={wsw+0.58}
XMBn  dbn  gbn  vss vss sky130_fd_pr__nfet_01v8_lvt w={wm} l=0.5 nf={nfm} ad={0.15*wm} as={0.15*wm} pd={wm} ps={wm}
XCBn  xn   vbnc dbn vss sky130_fd_pr__nfet_01v8_lvt w={wc} l=0.5 nf={nfc} ad={0.15*wc} as={0.15*wc} pd={wc} ps={wc}
XSBn  xn   o    gbn vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
XUBn  gbn  odb  gbn vss sky130_fd_pr__nfet_01v8_lvt w={wsw/2} l=0.15 ad={0.29*wsw/2} as={0.29*wsw/2} pd={wsw+0.58} ps={wsw+0.58}
XTn   un   wd   xn  vss sky130_fd_pr__nfet_01v8_lvt w={wst} l=0.15 ad={0.29*wst} as={0.29*wst} pd={2*wst+0.58} ps={2*wst+0.58}
XDn   un   wdb  dmp vss sky130_fd_pr__nfet_01v8_lvt w={wst} l=0.15 ad={0.29*wst} as={0.29*wst} pd={2*wst+0.58} ps={2*wst+0.58}
* --- common-mode feedback (R7), one per integrator. X is always the diode node of the cell that writes, so
* two sense devices on X+ and X- (copies of the memory device at ratio ws/wm, cascoded like it) carry
* (ws/wm) (id+ + id-), the written common mode and no differential current. A PMOS mirror returns it into
* node co against a reference sink of one PMOS unit (vbr); co drives one small cascoded correction sink per
* side, so a common-mode rise on X raises both sinks. Memory bias: 2 (ws/wm) I_b = 1 unit.
XSp   sp   xp   vss vss sky130_fd_pr__nfet_01v8_lvt w={ws} l=0.5 ad={0.15*ws} as={0.15*ws} pd={ws} ps={ws} $ sense, gate X+: one finger of the memory device (same W per finger, same L)
XScp  ca   vbnc sp  vss sky130_fd_pr__nfet_01v8_lvt w={ws} l=0.5 ad={0.15*ws} as={0.15*ws} pd={ws} ps={ws} $ its own cascode, one finger of the memory's: the pair is the memory branch scaled by ws/wm at every current
XSn   sn   xn   vss vss sky130_fd_pr__nfet_01v8_lvt w={ws} l=0.5 ad={0.15*ws} as={0.15*ws} pd={ws} ps={ws} $ sense, gate X-
XScn  ca   vbnc sn  vss sky130_fd_pr__nfet_01v8_lvt w={ws} l=0.5 ad={0.15*ws} as={0.15*ws} pd={ws} ps={ws}
XPa   pa   ca   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror diode (gate on the cascode drain); lvt keeps ca near 1.0 V, above the sense cascode's knee
XPac  ca   vbpc pa  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ its cascode
XPo   po   ca   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror output, 1:1
XPoc  co   vbpc po  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascoded: co is the high-impedance node of the loop
XRs   rs   vbr  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference: one PMOS unit's current mirrored (vbr)
XRc   co   vbnc rs  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ its cascode
XQp   qp   co   vss vss sky130_fd_pr__nfet_01v8 w=2 l={lq} ad=0.58 as=0.58 pd=4.58 ps=4.58 $ correction sink X+: small gate (co's pole), regular VT keeps co near 0.8 V
XQcp  xp   vbnc qp  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascoded: no differential conductance on X
XQn   qn   co   vss vss sky130_fd_pr__nfet_01v8 w=2 l={lq} ad=0.58 as=0.58 pd=4.58 ps=4.58 $ correction sink X-
XQcn  xn   vbnc qn  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCo   vss  co   vss vss sky130_fd_pr__nfet_01v8 w={wco} l=2 ad=0 as=0 pd=0 ps=0 $ compensation: gate capacitance on co, the loop's dominant pole
.ends res1_int

.subckt res1_copy gp gn op on vbp vbpc vbnc vdd vss wk=60 nfk=6 wkc=60 nfkc=6 nk=15 wp=4
* Output copy, both sides: NMOS on a memory gate (same L as the memory, W = ratio x memory W), lvt
* cascode at vbnc, its own cascoded PMOS bias of nk units. Delivers -r s into op (from gp) and on (from gn).
XPp   pp   vbp  vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=1   ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} m={nk} $ r I_b: nk unit sources (wp = 4), or one unit scaled in W
XPcp  op   vbpc pp  vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} m={nk}
XNcp  op   vbnc np  vss sky130_fd_pr__nfet_01v8_lvt w={wkc} l=0.5 nf={nfkc} ad={0.15*wkc} as={0.15*wkc} pd={wkc} ps={wkc}
XNp   np   gp   vss vss sky130_fd_pr__nfet_01v8_lvt w={wk} l=0.5 nf={nfk} ad={0.15*wk} as={0.15*wk} pd={wk} ps={wk}
XPn   pn   vbp  vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=1   ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} m={nk}
XPcn  on   vbpc pn  vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} m={nk}
XNcn  on   vbnc nn  vss sky130_fd_pr__nfet_01v8_lvt w={wkc} l=0.5 nf={nfkc} ad={0.15*wkc} as={0.15*wkc} pd={wkc} ps={wkc}
XNn   nn   gn   vss vss sky130_fd_pr__nfet_01v8_lvt w={wk} l=0.5 nf={nfk} ad={0.15*wk} as={0.15*wk} pd={wk} ps={wk}
.ends res1_copy

.subckt res1 ip in op on p1 p2 p1d p2d p1db p2db vbp vbpc vbn vbnc vdd vss
* P1: A writes in phi2, B in phi1; bus U_P1 = ip/in onto X in p2d, to the dump in p2db.
XP1 xp1p xp1n ip in dmp p2 p1 p2d p2db p1db gap1p gap1n gbp1p gbp1n vbp vbpc vbnc vbr vdd vss res1_int
+ wm=60 nfm=30 wc=60 nfc=30 nj=32 ws=2 lq=0.25 wco=4 wsw=1 wst=10
* Q1: A writes in phi1, B in phi2; bus U_Q1 onto X in p1d, to the dump in p1db.
XQ1 xq1p xq1n uq1p uq1n dmp p1 p2 p1d p1db p2db gaq1p gaq1n gbq1p gbq1n vbp vbpc vbnc vbr vdd vss res1_int
+ wm=40 nfm=20 wc=40 nfc=20 nj=22 ws=2 lq=0.25 wco=4 wsw=1 wst=10
* k1 copy of A_Q1 (holds Q1 in phi2), ratio 2, into U_P1: -k1 Q1.
XK1 gaq1p gaq1n ip in vbp vbpc vbnc vdd vss res1_copy wk=80 nfk=40 wkc=80 nfkc=40 nk=20
* k2 copy of A_P1 (holds P1 in phi1), ratio 1, into U_Q1 with p and n crossed: +k2 P1.
XK2 gap1p gap1n uq1n uq1p vbp vbpc vbnc vdd vss res1_copy wk=60 nfk=30 wkc=60 nfkc=30 nk=15
* a2 copy of B_Q1 (holds -Q1(n-1) in phi1), ratio 1/8 (25 uA), to op/on: +a2 Q1(n-1).
XA2 gbq1p gbq1n op on vbp vbpc vbnc vdd vss res1_copy wk=5 nfk=2 wkc=5 nfkc=2 nk=1 wp=5
* Dump: both buses and both sides share one node, so the differential currents dumped cancel; a diode at
* about the memory gate voltage takes what common mode is left.
XDJ   dj   vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5 $ 100 uA
XDJc  dmp  vbpc dj  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
XDD   dmp  dmp  vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=3 as=3 pd=20 ps=20 $ dump diode
* Reference of the common-mode feedback: one PMOS unit into a cascoded NMOS diode (wide-swing, gate on the
* cascode drain), so the memory bias follows the PMOS unit that J is made of.
XRJ   rj   vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA
XRJc  vbr  vbpc rj  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRD   rd   vbr  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same device as the reference sinks
XRDc  vbr  vbnc rd  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends res1
