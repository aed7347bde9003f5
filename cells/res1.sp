* res1: first LDI-loop resonator of sinbpsi (fully differential switched-current).
*
* Ports: ip in op on p1 p2 p1d p2d p1db p2db vbp vbpc vbn vbnc vdd vss
*   ip/in  input bus U of P1 (front end a1 x and DAC1): summed into P1 while P1 writes (p2d), dumped
*          otherwise (p2db). Sources into it must be cascoded; the bus sits near 0.65 V joined, near the
*          dump's 0.6 V otherwise. Its common mode is written into A_P1 and removed by B_P1's next write.
*   op/on  a2 copy of B_Q1 (ratio 1/8): delivers +a2 Q1(n-1) into the pin that receives it (res2's bus),
*          valid in phi1 (B_Q1 holds); +Q1 into op, -Q1 into on for a positive differential Q1.
*   p1 p2  memory switches; p1d p2d steering; p1db p2db dumps and the common-mode steering (design note,
*          Phases).
*   vbn    not used (no NMOS unit sink in this block); kept for the common port list.
*
* Loop (architecture, Loop), states in current, 1 IDAC = 280 uA per side:
*   phi1(n): Q1 <- Q1 + k2 P1        (A_Q1 writes; U_Q1 = k2 copy of A_P1, crossed)
*   phi2(n): P1 <- P1 + u - k1 Q1    (A_P1 writes; U_P1 = ip/in + k1 copy of A_Q1)
*   k1 = 2, k2 = 1, a2 = 1/8.
* Integrator res1_int (design note, Integrator): cells A and B on one node X per side, A writes in phase w,
* B in phase o; A writes s_A(n) = u(n) + s_A(n-1), B writes -s_A. A copy of ratio r delivers -r s into its
* bus.
*
* Common mode (R7; design review, Review of stage 3, D1): fed forward, no loop inside any write. Each cell
* has a sense pair on its own memory gates (per side ws/2 fingers of the memory device with its own cascode,
* drains joined at sa or sb): it carries (ws/wm)(i+ + i-) of its cell. Per integrator one wide-swing PMOS
* mirror (diode node cm, a port of res1_int: cmp1, cmq1) and a matched dummy diode (cd). NMOS switches on the
* dump phases steer the senses: A's to cm on wdb and to cd on odb, B's to cm on odb and to cd on wdb. While B
* writes cm reads A alone, while A writes B alone; in the non-overlap gaps all four conduct and cm reads the
* mean of the two held cells. X per side gets J (I_b units on vbp) plus I_b units on cm, each under a cascode
* of its own, so it gets I_b + the held partner's common mode, and the writing cell writes I_b + its bus's
* common mode, whatever its partner's. md = ws/2 diode units make each unit on cm carry one unit per I_b of
* sensed common mode. The copies take their PMOS units from the cm of the integrator that holds the copied
* cell while the copy is used (k2 from P1's cm, k1 and a2 from Q1's), r I_b units for ratio r, so that their
* outputs carry no common mode; what they carry (their units' mismatch to the diode) is written into the cell
* that the bus feeds and removed by its partner's next write.
* The mirror's unit is pfet_01v8_lvt W=1.4 L=0.35 (the contract's W/L): the contract's pfet_01v8 W=4 L=1 at
* one unit sits at vbp (0.22 V at ss_cold), below the sense cascode's knee (about 0.45 V); the lvt unit puts
* cm at 0.71 / 0.96 / 1.24 V (ss_cold / tt / ff_hot), and its small gate keeps cm's time constant (cm's
* capacitance over the diode's gm: P1's cm carries 48 feedforward + 48 k2 + 3 diode units) near 2 ns at
* ss_cold. At cm's level a PMOS switch has no drive at ss_cold, so the steering switches are NMOS. The units
* run in triode at ss_cold under vbpc (VSD about 0.2 V), matched to the diode by equal cascodes at one unit
* each. The sense noise is common mode; the feedforward units' own noise adds as J's does.
*
* Bias per side (units of 20.5 uA at tt from bias): P1 I_b = 24 units (492 uA; peak 0.96 IDAC = 269 uA at
* -3 dBFS: Mi 0.55), Q1 I_b = 12 units (246 uA; peak 176 uA: Mi 0.72).
*   P1: J 24 units on vbp + 24 on cm; memory W=96 (48 fingers of 2 um); sense pairs 3 units each.
*   Q1: J 12 units on vbp + 12 on cm; memory W=48 (24 fingers); sense pairs 3 units each.
*   Copies, each on 2 um fingers like its memory: k1 of A_Q1 ratio 2 (W=96, 24 units on Q1's cm), k2 of
*   A_P1 ratio 1 (W=96.48, 24 units on P1's cm), a2 of B_Q1 ratio 1/8 (W=6, 1.5 units on Q1's cm).
*   Dump: 5 units into one diode shared by both buses and both sides. vbpc: a 10 pF MOS capacitor.
* Supply, nominal: 2 x (48 + 24 + 24 + 24 + 1.5) + 2 x (3 + 3) + 5 = 260 units (5.33 mA at 20.5 uA).
*
* Memory switch overdrive (R3) at ss_cold 1.7 V, estimated from the first cut's operating point (X near
* 0.73 V at 1.9 I_b, lvt VT 0.80 V with body effect): about 0.16 V against R3's 0.25 V, not met; the dump
* switches about 0.25 V.
*
.subckt res1_int xp xn up un dmp w o wd wdb odb gap gan gbp gbn cm vbp vbpc vbnc vdd vss
+ wm=96 nfm=48 wc=96 nfc=48 nj=24 ws=6 nfs=3 md=3 wsw=8 wst=10 wcg=32 fd=0.6
* One integrator, both sides. xp/xn: shared nodes X; gap/gan: A's memory gates, gbp/gbn: B's;
* w: A's write phase (memory switch), o: B's; wd/wdb: steering of the bus U onto X / onto the dump;
* wdb and odb (complements of the delayed w and o) also drive each memory switch's dummy and steer the
* senses; cm: the mirror's node (for the copies of this integrator's cells).
* --- p side
XJp   jp   vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58 m={nj} $ J: nj = I_b unit sources on vbp
XJcp  xp   vbpc jp  vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m={nj} $ J's cascodes, W=8 L=1: same W/L (same VSG under vbpc) as the contract's W=4 L=0.5, half its gds: the leak on X halved (radius)
XFp   fp   cm   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 ad=0.41 as=0.41 pd=3.38 ps=3.38 m={nj} $ feedforward: nj of the mirror's units (below) on cm, the held partner's common mode
XFcp  xp   vbpc fp  vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m={nj} $ cascodes of their own, as the diode's: each carries one unit of the mirror, so the unit's VSD is the diode's (under J's cascodes it was not: 0.75 % low at ss_cold), and J's cascodes carry a constant current
XMAp  dap  gap  vss vss sky130_fd_pr__nfet_01v8_lvt w={wm} l=0.5 nf={nfm} ad={0.15*wm} as={0.15*wm} pd={wm} ps={wm} $ memory A: lvt keeps the gate, and so the switch source, low (R3); L=0.5 for gm/gds near 60 (copy ratios); about 5 uA/um (gm/ID near 13); 2 um fingers so that a sense or copy of whole fingers is an exact scaled copy; half the W could not write at ss_cold (docs/noise.md, attempt 3)
XCAp  xp   vbnc dap vss sky130_fd_pr__nfet_01v8_lvt w={wc} l=0.5 nf={nfc} ad={0.15*wc} as={0.15*wc} pd={wc} ps={wc} $ cascode A: lvt L=0.5 at vbnc leaves the memory above its saturation voltage at 1.9 I_b and itself saturated at X's trough; L=0.15 let X's swing reach the held gate (a leak)
XSAp  xp   w    gap vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58} $ memory switch A: W=8 L=0.15, Ron C of the gate MIM well inside tau at ss_cold, where the switch has least drive
XUAp  gap  wdb  gap vss sky130_fd_pr__nfet_01v8_lvt w={fd*wsw} l=0.15 ad={0.29*fd*wsw} as={0.29*fd*wsw} pd={2*fd*wsw+0.58} ps={2*fd*wsw+0.58} $ dummy of switch A: fd W, both ends on the gate, turns on 0.4 ns after the switch opens and takes back its channel charge and overlap step (with the gate MIM most of the switch's channel charge goes to the gate, and the rest of the overcorrection cancels the cell's leaks: J's and the feedforward units' output conductance and the drawn cell's wiring on the held gates; fd 0.72 in res1: at 0.63 the drawn cell's radius fell to 0.9874 at sf_hot and 0.9856 at ff_hot_lowv, crossings)
XGAp  gap  vss sky130_fd_pr__cap_mim_m3_1 w={wcg} l={wcg} $ memory gate MIM (wcg um square, about 2 fF/um2 plus edge: 2.1 pF at 32, 1.6 pF at 28); top plate (c0) on the gate, bottom plate on vss: the sampled gate dominates its tracking node (noise), Q1's smaller so that its tau, at its lower gm, stays within R4's 0.8 ns at ss_hot
XMBp  dbp  gbp  vss vss sky130_fd_pr__nfet_01v8_lvt w={wm} l=0.5 nf={nfm} ad={0.15*wm} as={0.15*wm} pd={wm} ps={wm} $ memory B
XCBp  xp   vbnc dbp vss sky130_fd_pr__nfet_01v8_lvt w={wc} l=0.5 nf={nfc} ad={0.15*wc} as={0.15*wc} pd={wc} ps={wc} $ cascode B
XSBp  xp   o    gbp vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58} $ memory switch B
XUBp  gbp  odb  gbp vss sky130_fd_pr__nfet_01v8_lvt w={fd*wsw} l=0.15 ad={0.29*fd*wsw} as={0.29*fd*wsw} pd={2*fd*wsw+0.58} ps={2*fd*wsw+0.58} $ dummy of switch B: as A's
XGBp  gbp  vss sky130_fd_pr__cap_mim_m3_1 w={wcg} l={wcg} $ as A+'s
XTp   up   wd   xp  vss sky130_fd_pr__nfet_01v8_lvt w={wst} l=0.15 ad={0.29*wst} as={0.29*wst} pd={2*wst+0.58} ps={2*wst+0.58} $ bus onto X: W=10 for up to 0.5 mA
XDp   up   wdb  dmp vss sky130_fd_pr__nfet_01v8_lvt w={wst} l=0.15 ad={0.29*wst} as={0.29*wst} pd={2*wst+0.58} ps={2*wst+0.58} $ bus onto the dump
* --- n side
XJn   jn   vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58 m={nj}
XJcn  xn   vbpc jn  vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m={nj}
XFn   fn   cm   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 ad=0.41 as=0.41 pd=3.38 ps=3.38 m={nj}
XFcn  xn   vbpc fn  vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m={nj}
XMAn  dan  gan  vss vss sky130_fd_pr__nfet_01v8_lvt w={wm} l=0.5 nf={nfm} ad={0.15*wm} as={0.15*wm} pd={wm} ps={wm}
XCAn  xn   vbnc dan vss sky130_fd_pr__nfet_01v8_lvt w={wc} l=0.5 nf={nfc} ad={0.15*wc} as={0.15*wc} pd={wc} ps={wc}
XSAn  xn   w    gan vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
XUAn  gan  wdb  gan vss sky130_fd_pr__nfet_01v8_lvt w={fd*wsw} l=0.15 ad={0.29*fd*wsw} as={0.29*fd*wsw} pd={2*fd*wsw+0.58} ps={2*fd*wsw+0.58}
XGAn  gan  vss sky130_fd_pr__cap_mim_m3_1 w={wcg} l={wcg} $ as A+'s
XMBn  dbn  gbn  vss vss sky130_fd_pr__nfet_01v8_lvt w={wm} l=0.5 nf={nfm} ad={0.15*wm} as={0.15*wm} pd={wm} ps={wm}
XCBn  xn   vbnc dbn vss sky130_fd_pr__nfet_01v8_lvt w={wc} l=0.5 nf={nfc} ad={0.15*wc} as={0.15*wc} pd={wc} ps={wc}
XSBn  xn   o    gbn vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
XUBn  gbn  odb  gbn vss sky130_fd_pr__nfet_01v8_lvt w={fd*wsw} l=0.15 ad={0.29*fd*wsw} as={0.29*fd*wsw} pd={2*fd*wsw+0.58} ps={2*fd*wsw+0.58}
XGBn  gbn  vss sky130_fd_pr__cap_mim_m3_1 w={wcg} l={wcg} $ as A+'s
XTn   un   wd   xn  vss sky130_fd_pr__nfet_01v8_lvt w={wst} l=0.15 ad={0.29*wst} as={0.29*wst} pd={2*wst+0.58} ps={2*wst+0.58}
XDn   un   wdb  dmp vss sky130_fd_pr__nfet_01v8_lvt w={wst} l=0.15 ad={0.29*wst} as={0.29*wst} pd={2*wst+0.58} ps={2*wst+0.58}
* --- common-mode feedforward, one per integrator (header, Common mode)
XRAp  sap  gap  vss vss sky130_fd_pr__nfet_01v8_lvt w={ws} l=0.5 nf={nfs} ad={0.15*ws} as={0.15*ws} pd={ws} ps={ws} $ sense of A+: ws/2 fingers of the memory device (same 2 um finger, same L), on A's own gate
XRCAp sa   vbnc sap vss sky130_fd_pr__nfet_01v8_lvt w={ws} l=0.5 nf={nfs} ad={0.15*ws} as={0.15*ws} pd={ws} ps={ws} $ its cascode, the memory's cascode scaled alike: the pair is A's branch scaled by ws/wm
XRAn  san  gan  vss vss sky130_fd_pr__nfet_01v8_lvt w={ws} l=0.5 nf={nfs} ad={0.15*ws} as={0.15*ws} pd={ws} ps={ws} $ sense of A-
XRCAn sa   vbnc san vss sky130_fd_pr__nfet_01v8_lvt w={ws} l=0.5 nf={nfs} ad={0.15*ws} as={0.15*ws} pd={ws} ps={ws} $ drains joined at sa: (ws/wm)(iA+ + iA-)
XRBp  sbp  gbp  vss vss sky130_fd_pr__nfet_01v8_lvt w={ws} l=0.5 nf={nfs} ad={0.15*ws} as={0.15*ws} pd={ws} ps={ws} $ sense of B+, as A's
XRCBp sb   vbnc sbp vss sky130_fd_pr__nfet_01v8_lvt w={ws} l=0.5 nf={nfs} ad={0.15*ws} as={0.15*ws} pd={ws} ps={ws}
XRBn  sbn  gbn  vss vss sky130_fd_pr__nfet_01v8_lvt w={ws} l=0.5 nf={nfs} ad={0.15*ws} as={0.15*ws} pd={ws} ps={ws}
XRCBn sb   vbnc sbn vss sky130_fd_pr__nfet_01v8_lvt w={ws} l=0.5 nf={nfs} ad={0.15*ws} as={0.15*ws} pd={ws} ps={ws}
XKAm  sa   wdb  cm  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ A's sense to cm unless A writes (wdb); NMOS: cm sits at 0.7 to 1.25 V over the corners, where a PMOS switch has no drive at ss_cold
XKAd  sa   odb  cd  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ A's sense to the dummy unless B writes (odb)
XKBm  sb   odb  cm  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ B's sense to cm unless B writes
XKBd  sb   wdb  cd  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ B's sense to the dummy unless A writes
XMD   md1  cm   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 ad=0.41 as=0.41 pd=3.38 ps=3.38 m={md} $ mirror diode: md = ws/2 units carry one sense pair at one unit each; lvt W=1.4 L=0.35 (W/L of the contract's unit): cm near 0.7 V at ss_cold, above the sense cascode's knee, and an eighth of W=4 L=1's gate (cm's speed)
* Sizing of ws and md (hand estimate): cm's time constant is cm's capacitance over the diode's gm. P1's cm
* carries 99 units of W=1.4 L=0.35 (48 feedforward, 48 of k2, 3 diode) at about 3.4 fF each, 0.34 pF; three
* diode units in triode at ss_cold give about 190 uS: 1.8 ns, within the 2 ns asked (Q1's cm, 78 units, 1.4
* ns). ws = 6 (md = 3) costs 2 x 3 units per integrator, what the feedback cost (2 units of J per side, the
* sense and the mirror's output); ws = 8 would add 4 units to the block, ws = 4 makes cm 1.5 times slower.
XMDc  cm   vbpc md1 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m={md} $ its cascode as J's (wide-swing diode, gate on the cascode drain): the unit's VSD equals that of every unit on cm
XMX   dd1  cd   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 ad=0.41 as=0.41 pd=3.38 ps=3.38 m={md} $ dummy diode, as the mirror's: takes the sense of the writing cell
XMXc  cd   vbpc dd1 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m={md}
.ends res1_int

.subckt res1_copy gp gn op on gb vbpc vbnc vdd vss wk=60 nfk=6 wkc=60 nfkc=6 nk=15 wp=1.4 wpc=8
* Output copy, both sides: NMOS on a memory gate (same L as the memory, W = ratio x memory W), lvt
* cascode at vbnc, its own cascoded PMOS bias of nk units with gates on gb, the cm of the integrator that holds
* the copied cell: it carries r i_cm of that cell, so the copy delivers -r s into op (from gp) and on (from gn)
* and no common mode.
XPp   pp   gb   vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} m={nk} $ r I_b: nk of cm's units (wp = 1.4), or one unit scaled in W
XPcp  op   vbpc pp  vdd sky130_fd_pr__pfet_01v8 w={wpc} l=1 ad={0.29*wpc} as={0.29*wpc} pd={2*wpc+0.58} ps={2*wpc+0.58} m={nk} $ cascode as cm's diode (W=8 L=1 a unit): the same VSG, so the unit's VSD and current are the diode's (with W=4 L=0.5 the copies ran 8 % above it)
XNcp  op   vbnc np  vss sky130_fd_pr__nfet_01v8_lvt w={wkc} l=0.5 nf={nfkc} ad={0.15*wkc} as={0.15*wkc} pd={wkc} ps={wkc}
XNp   np   gp   vss vss sky130_fd_pr__nfet_01v8_lvt w={wk} l=0.5 nf={nfk} ad={0.15*wk} as={0.15*wk} pd={wk} ps={wk}
XPn   pn   gb   vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} m={nk}
XPcn  on   vbpc pn  vdd sky130_fd_pr__pfet_01v8 w={wpc} l=1 ad={0.29*wpc} as={0.29*wpc} pd={2*wpc+0.58} ps={2*wpc+0.58} m={nk}
XNcn  on   vbnc nn  vss sky130_fd_pr__nfet_01v8_lvt w={wkc} l=0.5 nf={nfkc} ad={0.15*wkc} as={0.15*wkc} pd={wkc} ps={wkc}
XNn   nn   gn   vss vss sky130_fd_pr__nfet_01v8_lvt w={wk} l=0.5 nf={nfk} ad={0.15*wk} as={0.15*wk} pd={wk} ps={wk}
.ends res1_copy

.subckt res1 ip in op on p1 p2 p1d p2d p1db p2db vbp vbpc vbn vbnc vdd vss
* P1: A writes in phi2, B in phi1; bus U_P1 = ip/in onto X in p2d, to the dump in p2db.
XP1 xp1p xp1n ip in dmp p2 p1 p2d p2db p1db gap1p gap1n gbp1p gbp1n cmp1 vbp vbpc vbnc vdd vss res1_int
+ wm=96 nfm=48 wc=96 nfc=48 nj=24 ws=6 nfs=3 md=3 wsw=8 wst=10 wcg=32 fd=0.72
* Q1: A writes in phi1, B in phi2; bus U_Q1 onto X in p1d, to the dump in p1db.
XQ1 xq1p xq1n uq1p uq1n dmp p1 p2 p1d p1db p2db gaq1p gaq1n gbq1p gbq1n cmq1 vbp vbpc vbnc vdd vss res1_int
+ wm=48 nfm=24 wc=48 nfc=24 nj=12 ws=6 nfs=3 md=3 wsw=8 wst=10 wcg=28 fd=0.72
* k1 copy of A_Q1 (holds Q1 in phi2), ratio 2, into U_P1: -k1 Q1; its PMOS on Q1's cm (reads A_Q1 in phi2).
XK1 gaq1p gaq1n ip in cmq1 vbpc vbnc vdd vss res1_copy wk=96 nfk=48 wkc=96 nfkc=48 nk=24
* k2 copy of A_P1 (holds P1 in phi1), ratio 1 (trimmed +0.5 %: k2's device), into U_Q1 with p and n crossed:
* +k2 P1; its PMOS on P1's cm (reads A_P1 in phi1).
XK2 gap1p gap1n uq1n uq1p cmp1 vbpc vbnc vdd vss res1_copy wk=96.48 nfk=48 wkc=96.48 nfkc=48 nk=24
* a2 copy of B_Q1 (holds -Q1(n-1) in phi1), ratio 1/8 (25 uA), to op/on: +a2 Q1(n-1); its PMOS on Q1's cm
* (reads B_Q1 in phi1).
XA2 gbq1p gbq1n op on cmq1 vbpc vbnc vdd vss res1_copy wk=6 nfk=3 wkc=6 nfkc=3 nk=1 wp=2.1 wpc=12
* Dump: both buses and both sides share one node, so the differential currents dumped cancel; a diode at
* about the memory gate voltage takes what common mode is left.
XDJ   dj   vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5 $ 100 uA
XDJc  dmp  vbpc dj  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
XDD   dmp  dmp  vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=3 as=3 pd=20 ps=20 $ dump diode
* vbpc decoupling: the feedforward and the copies change the current of their cascodes with the common mode,
* and their sources kick the shared vbpc line through the cascodes' Cgs; the PMOS units, in triode at ss_cold
* under vbpc, follow its slow recovery with a common-mode error. 10 pF of gate on vbpc (to vdd) holds it.
XCv   vdd  vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=24 $ MOS capacitor, about 10 pF (8.5 fF/um2 inverted, 1200 um2); L=5 keeps its channel's RC near 0.5 ns
.ends res1
