* res1: first LDI-loop resonator of sinbpsi (fully differential switched-current, first cut).
*
* Ports: ip in op on p1 p2 p1d p2d p1db p2db vbp vbpc vbn vbnc vdd vss
*   ip/in  input bus U of P1 (front end a1 x and DAC1): summed into P1 while P1 writes (p2d), dumped
*          otherwise (p2db). Sources into it must be cascoded; the bus sits near 0.6 V joined, near the
*          dump's 0.55 V otherwise.
*   op/on  a2 copy of B_Q1 (ratio 1/8): delivers +a2 Q1(n-1) into the pin that receives it (res2's bus),
*          valid in phi1 (B_Q1 holds); +Q1 into op, -Q1 into on for a positive differential Q1.
*   p1 p2  memory switches; p1d p2d steering; p1db p2db dumps (design note, Phases).
*   vbn    not used (no NMOS unit sink in this block); kept for the common port list.
*
* Loop (architecture, Loop), states in current, 1 IDAC = 280 uA per side:
*   phi1(n): Q1 <- Q1 + k2 P1        (A_Q1 writes; U_Q1 = k2 copy of A_P1, crossed)
*   phi2(n): P1 <- P1 + u - k1 Q1    (A_P1 writes; U_P1 = ip/in + k1 copy of A_Q1)
*   k1 = 2, k2 = 1, a2 = 1/8.
* Integrator (design note, Integrator): cells A and B on one node X per side, J on X, A writes
* s_A(n) = u(n) + s_A(n-1), B writes -s_A. A copy of ratio r delivers -r s into its bus.
*
* Bias per side: P1 cells I_P = 300 uA (P1 peak 0.96 IDAC = 269 uA at -3 dBFS: Mi 0.90),
* Q1 cells I_Q = 200 uA (Q1 peak 0.63 IDAC = 176 uA: Mi 0.88). At tt (operating point in reset):
*   P1: J = 52 units (1.04 mA); memory 294 uA each (gm 3.86 mS); common-mode load 2 x 202 uA (g_cm 8.93 mS).
*   Q1: J = 35 units (700 uA); memory 199 uA each (gm 2.60 mS); common-mode load 2 x 135 uA (g_cm 5.98 mS).
*   Copies: k1 of A_Q1 ratio 2 (20 units, 400 uA), k2 of A_P1 ratio 1 (15 units, 300 uA), a2 of B_Q1
*   ratio 1/8 (25 uA: 1.25 units, the one bias that is not a whole number of units; its error is common
*   mode only). Dump: 5 units (100 uA) into one diode shared by both buses and both sides.
* Supply current (both sides): 2 x (1040 + 700 + 400 + 300 + 25) + 100 = 5.03 mA nominal; 4.80 mA drawn at tt
* (bench operating point, bias replicas excluded). The architecture budgets 4.4 mA: the common-mode loads
* (R7) cost 1.35 mA that the budget did not hold.
*
* Devices (reasons beside each):
*   memory     nfet_01v8_lvt L=0.5: lvt keeps the memory gate, and so the switch source, low (R3);
*              L=0.5 gives gm/gds about 60 for the copy ratios; W for about 5 uA/um (gm/ID near 13 at bias).
*   cascodes   nfet_01v8_lvt L=0.5 at vbnc (1.01 V at tt): source near 0.33 V leaves the memory device above
*              its saturation voltage at 1.9 I_b and the cascode saturated at X's trough. L=0.15 cascodes
*              (gm/gds 13) let X's swing reach the held gate through the memory's Cgd and gds: 1.8 % lost per
*              write; L=0.5 brings it to about 0.5 %.
*   J          unit PMOS pairs of the design note (W=4 L=1 at vbp, W=4 L=0.5 at vbpc), m = units.
*   cm load    nfet_01v8 (regular VT) L=0.25 at the lvt memory's gate voltage: weak inversion, gm/ID near
*              22 against the memory's 13, so g_cm = 2.3 gm costs 1.35 I_b; cascoded (lvt L=0.5, vbnc)
*              because its gds is a differential conductance on X (a leak of 2 gds/gm per integrator).
*   switches   memory switches nfet_01v8_lvt W=1 L=0.15 with a half-W dummy (both ends on the gate, driven
*              by the complement of the delayed phase): a W=4 switch without dummy dropped the held current
*              by 5.6 uA in common mode at every opening. Steering switches W=10 L=0.15 (up to 0.5 mA).
*
* Memory switch overdrive at ss_cold 1.7 V (R3), VGS - VT with body effect at the node's peak: X at 1.9 I_b is
* about 0.73 V (lvt W=60 L=0.5 at 570 uA, operating point at ss_cold), where the lvt switch's VT is 0.80 V:
* overdrive about 0.17 V for the memory and steering switches of P1 and Q1. NOT MET (R3 asks 0.25 V).
* The dump switches (dump near 0.6 V) have about 0.25 V.
*
* Common-mode transfer per write (R7), t = gm / (gm + g_cm), at tt: P1 0.30, Q1 0.30 (spectral radius of the
* resonator's common-mode loop 0.34 per clock from the loop equations). Bench res1_imp prints the decay it sees.
*
* Noise (R5), hand count from the tt operating point; the .noise runs are pending. Per write, per side, the
* tracking noise gamma (1 + (gm_J + g_cm)/gm) kT gm / tau with gamma = 1: the common-mode load's channel
* noise is differential (its devices are independent), so it counts like gm_J. P1: gm 3.86 mS, gm_J about
* 3 mS, g_cm 8.93 mS, C on the gate while writing about 1.3 pF (memory 0.15, k2 copy 0.15, common-mode load
* gates 0.9 pF), tau0 0.34 ns: 1.9e-13 A^2 per side per write; two writes a clock and the k1 copy's hold noise
* (kT (gm + gm_P)/tau, 0.9e-13) give 2.3e-13 A^2 differential per clock. Q1 (gm 2.60 mS, tau0 0.35 ns, k2 copy):
* 1.6e-13 A^2. Referred to the modulator input by 1/a1 = 5 (P) and sqrt 2/(k2 a1) (Q): 5.8e-12 + 8.0e-12 =
* 1.4e-11 A^2, one hundredth of it in 200 kHz of fs/2: 1.4e-13 A^2 against a -6 dBFS signal of
* (140 uA)^2/2 = 9.8e-9 A^2: thermal SNR from res1 alone about 48 dB, 10 dB short of the 58.5 dB target.
* The common-mode loads (R7) add channel noise 2.3 times the memory's own, and their gate capacitance sets
* tau0.
*
* Large-signal settling (R4), bench res_step at tt: writes of +-0.9 I_P (reached: +256.6 and -257.0 uA) differ
* from a 100 ns write by 0.52 % and 0.58 % of I_P, against 0.05 %. The short write's magnitude is the larger,
* so the error is an overshoot or a slow tail of the long write, not yet separated. tau0 here is 0.34 ns at tt.
*
.subckt res1_int xp xn up un dmp w o wd wdb odb gap gan gbp gbn vbp vbpc vbnc vdd vss
+ wm=60 nfm=6 wc=60 nfc=6 nj=52 wcm=380 nfcm=20 wcc=40 nfcc=4 wsw=1 wst=10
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
XKpp  cmp  xp   vss vss sky130_fd_pr__nfet_01v8 w={wcm} l=0.25 nf={nfcm} ad={0.15*wcm} as={0.15*wcm} pd={wcm} ps={wcm} $ cm load half, gate X+
XKpn  cmp  xn   vss vss sky130_fd_pr__nfet_01v8 w={wcm} l=0.25 nf={nfcm} ad={0.15*wcm} as={0.15*wcm} pd={wcm} ps={wcm} $ cm load half, gate X-
XKcp  xp   vbnc cmp vss sky130_fd_pr__nfet_01v8_lvt w={wcc} l=0.5 nf={nfcc} ad={0.15*wcc} as={0.15*wcc} pd={wcc} ps={wcc} $ cm load cascode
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
XKnn  cmn  xn   vss vss sky130_fd_pr__nfet_01v8 w={wcm} l=0.25 nf={nfcm} ad={0.15*wcm} as={0.15*wcm} pd={wcm} ps={wcm}
XKnp  cmn  xp   vss vss sky130_fd_pr__nfet_01v8 w={wcm} l=0.25 nf={nfcm} ad={0.15*wcm} as={0.15*wcm} pd={wcm} ps={wcm}
XKcn  xn   vbnc cmn vss sky130_fd_pr__nfet_01v8_lvt w={wcc} l=0.5 nf={nfcc} ad={0.15*wcc} as={0.15*wcc} pd={wcc} ps={wcc}
XTn   un   wd   xn  vss sky130_fd_pr__nfet_01v8_lvt w={wst} l=0.15 ad={0.29*wst} as={0.29*wst} pd={2*wst+0.58} ps={2*wst+0.58}
XDn   un   wdb  dmp vss sky130_fd_pr__nfet_01v8_lvt w={wst} l=0.15 ad={0.29*wst} as={0.29*wst} pd={2*wst+0.58} ps={2*wst+0.58}
.ends res1_int

.subckt res1_copy gp gn op on vbp vbpc vbnc vdd vss wk=60 nfk=6 wkc=60 nfkc=6 nk=15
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
.ends res1_copy

.subckt res1 ip in op on p1 p2 p1d p2d p1db p2db vbp vbpc vbn vbnc vdd vss
* P1: A writes in phi2, B in phi1; bus U_P1 = ip/in onto X in p2d, to the dump in p2db.
XP1 xp1p xp1n ip in dmp p2 p1 p2d p2db p1db gap1p gap1n gbp1p gbp1n vbp vbpc vbnc vdd vss res1_int
+ wm=60 nfm=6 wc=60 nfc=6 nj=52 wcm=380 nfcm=20 wcc=40 nfcc=4 wsw=1 wst=10
* Q1: A writes in phi1, B in phi2; bus U_Q1 onto X in p1d, to the dump in p1db.
XQ1 xq1p xq1n uq1p uq1n dmp p1 p2 p1d p1db p2db gaq1p gaq1n gbq1p gbq1n vbp vbpc vbnc vdd vss res1_int
+ wm=40 nfm=4 wc=40 nfc=4 nj=35 wcm=250 nfcm=20 wcc=28 nfcc=4 wsw=1 wst=10
* k1 copy of A_Q1 (holds Q1 in phi2), ratio 2, into U_P1: -k1 Q1.
XK1 gaq1p gaq1n ip in vbp vbpc vbnc vdd vss res1_copy wk=80 nfk=8 wkc=80 nfkc=8 nk=20
* k2 copy of A_P1 (holds P1 in phi1), ratio 1, into U_Q1 with p and n crossed: +k2 P1.
XK2 gap1p gap1n uq1n uq1p vbp vbpc vbnc vdd vss res1_copy wk=60 nfk=6 wkc=60 nfkc=6 nk=15
* a2 copy of B_Q1 (holds -Q1(n-1) in phi1), ratio 1/8 (25 uA), to op/on: +a2 Q1(n-1).
XA2 gbq1p gbq1n op on vbp vbpc vbnc vdd vss res1_copy wk=5 nfk=1 wkc=5 nfkc=1 nk=1.25
* Dump: both buses and both sides share one node, so the differential currents dumped cancel; a diode at
* about the memory gate voltage takes what common mode is left.
XDJ   dj   vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5 $ 100 uA
XDJc  dmp  vbpc dj  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
XDD   dmp  dmp  vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=3 as=3 pd=20 ps=20 $ dump diode
.ends res1
