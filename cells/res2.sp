* res2: second LDI-loop resonator of sinbpsi (fully differential switched-current, first cut).
*
* Ports: ip in op on p1 p2 p1d p2d p1db p2db vbp vbpc vbn vbnc vdd vss
*   ip/in  input bus U of P2 (res1's a2 copy and DAC2): summed into P2 while P2 writes (p1d), dumped
*          otherwise (p1db). Sources into it must be cascoded; the bus sits near 0.6 V joined, near the
*          dump's voltage otherwise.
*   op/on  comparator copy of A_Q2 (ratio 1): delivers -Q2 into the pin that receives it (the comparator),
*          valid in phi1 (A_Q2 holds Q2 as written in phi2 of the clock before): -Q2 into op, +Q2 into on
*          for a positive differential Q2.
*   p1 p2  memory switches; p1d p2d steering; p1db p2db dumps (design note, Phases).
*   vbn    not used (no NMOS unit sink in this block); kept for the common port list.
*
* Loop (architecture, Loop), states in current, 1 IDAC = 280 uA per side:
*   phi1(n): P2 <- P2 + u - k1 Q2    (A_P2 writes; U_P2 = ip/in + k1 copy of A_Q2)
*   phi2(n): Q2 <- Q2 + k2 P2        (A_Q2 writes; U_Q2 = k2 copy of A_P2, crossed)
*   k1 = 2, k2 = 1.
* Integrator (design note, Integrator): as res1, scaled by 1/5 in current and width.
*
* Bias per side: P2 cells I_P = 60 uA (P2 peak 0.19 IDAC = 53 uA at -3 dBFS: Mi 0.89), Q2 cells
* I_Q = 60 uA (Q2 peak 0.15 IDAC = 42 uA: Mi 0.70; 40 uA would give Mi 1.05, and 50 uA is not a whole
* number of 20 uA units). J = 8 units (160 uA: 2 x 60 for A and B, 40 for the common-mode load) on each.
* Copies: k1 of A_Q2 ratio 2 (120 uA), k2 of A_P2 ratio 1 (60 uA), comparator copy of A_Q2 ratio 1 (60 uA).
* Dump: 2 units (40 uA) into one diode shared by both buses and both sides.
* Supply current (both sides): 2 x (160 + 160 + 120 + 60 + 60) + 40 = 1.16 mA nominal (not yet read from a run);
* the architecture budgets 0.9 mA.
*
* Devices: as res1 (reasons there), at the same current densities: memory nfet_01v8_lvt W=12 L=0.5,
* cascodes nfet_01v8_lvt L=0.5, common-mode load nfet_01v8 L=0.25 cascoded, memory switches nfet_01v8_lvt
* W=1 L=0.15 with half-W dummies, steering switches W=4 L=0.15.
* The common-mode load here is half of res1's relative size (2 x 38 um per side against the 2 x 76 um that
* res1's density gives): t = gm / (gm + g_cm) is about 0.47 (scaled from res1's operating point, not yet
* read from this block's), and the resonator's common-mode loop decays slowly (bench res2_imp: 0.97 a clock).
* Doubling it (J to 10 units) is the next step.
*
* Memory switch overdrive at ss_cold 1.7 V (R3): X at 1.9 I_b about 0.73 V (same density as res1), lvt VT
* there 0.80 V: about 0.17 V. NOT MET (R3 asks 0.25 V).
*
* Noise: res2 is referred to the input through res1's gain and is not counted here.
*
.subckt res2_int xp xn up un dmp w o wd wdb odb gap gan gbp gbn vbp vbpc vbnc vdd vss
+ wm=60 nfm=6 wc=60 nfc=6 nj=42 wcm=190 nfcm=10 wcc=20 nfcc=2 wsw=4 wst=10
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
XP2 xp2p xp2n ip in dmp p1 p2 p1d p1db p2db gap2p gap2n gbp2p gbp2n vbp vbpc vbnc vdd vss res2_int
+ wm=12 nfm=2 wc=12 nfc=2 nj=8 wcm=38 nfcm=4 wcc=4 nfcc=1 wsw=1 wst=4
* Q2: A writes in phi2, B in phi1; bus U_Q2 onto X in p2d, to the dump in p2db.
XQ2 xq2p xq2n uq2p uq2n dmp p2 p1 p2d p2db p1db gaq2p gaq2n gbq2p gbq2n vbp vbpc vbnc vdd vss res2_int
+ wm=12 nfm=2 wc=12 nfc=2 nj=8 wcm=38 nfcm=4 wcc=4 nfcc=1 wsw=1 wst=4
* k1 copy of A_Q2 (holds Q2 in phi1), ratio 2, into U_P2: -k1 Q2.
XK1 gaq2p gaq2n ip in vbp vbpc vbnc vdd vss res2_copy wk=24 nfk=4 wkc=24 nfkc=4 nk=6
* k2 copy of A_P2 (holds P2 in phi2), ratio 1, into U_Q2 with p and n crossed: +k2 P2.
XK2 gap2p gap2n uq2n uq2p vbp vbpc vbnc vdd vss res2_copy wk=12 nfk=2 wkc=12 nfkc=2 nk=3
* Comparator copy of A_Q2 (holds Q2 in phi1, while the comparator tracks), ratio 1, to op/on: -Q2.
XCM gaq2p gaq2n op on vbp vbpc vbnc vdd vss res2_copy wk=12 nfk=2 wkc=12 nfkc=2 nk=3
* Dump: both buses and both sides share one node, so the differential currents dumped cancel; a diode at
* about the memory gate voltage takes what common mode is left.
XDJ   dj   vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ 40 uA
XDJc  dmp  vbpc dj  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
XDD   dmp  dmp  vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ dump diode
.ends res2
