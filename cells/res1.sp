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
* Figures of this circuit (stage 2), schematic, `signoff sim` runs at tt / ss_hot / ss_cold / ff_hot (benches on
* benches/phases.inc and the bias block): res1_imp pole error 0.084 / 0.043 / 0.056 / 0.001 %, radius
* 0.9994 / 0.9956 / 0.9991 / 0.9935, cm_decay 0.30 / 0.66 / 0.53 / 0.37, supply 5.23 / 5.01 / 4.83 / 5.37 mA;
* res_step 0.0039 / 0.025 / 0.042 / 0.0003 %; res1_noise thermal SNR 47.9 / 48.7 / 49.2 / 47.4 dB.
* Crossed corners (signoff/crossed.toml, res1_imp): pole error 0.134 / 0.280 / 0.016 / 0.153 / 0.052 / 0.035 /
* 0.064 / 0.038 %, radius 0.9945 / 1.0018 / 0.9993 / 0.9942 / 1.0001 / 0.9962 / 0.9966 / 0.9938 (ff_hot_lowv /
* ss_cold_highv / sf_cold / sf_hot / fs_cold / fs_hot / ss_hot_rclow / ff_hot_rchigh): met; the radius passes 1
* at ss_cold_highv and fs_cold (the switch dummy's charge overcorrects when cold).
* res_settle, res1_pole and res1_radius are met; res1_snr is NOT MET (below).
* Drawn (layout/core.py) and extracted (capacitance, fingers merged), the switch dummies at 0.63 of the switch
* (the figures above are at 0.6): res1_imp pole error 0.134 / 0.338 / 0.033 / 0.271 %, radius 0.9969 / 0.9930 /
* 1.0004 / 0.9904, supply 5.23 / 5.03 / 4.85 / 5.36 mA (design runs on the drawn cell, this stage, the idle run
* subtracted: docs/failures.md, The impulse benches' baseline; the schematic's figures above and the crossings'
* were read with the two samples before the impulse as the baseline and were not rerun). At 0.6 the
* drawn cell read radius 0.9953 / 0.9901 / 0.9976 / 0.9898 (ff_hot below 0.99): the wiring left on the held gates
* (2 to 5 fF each to X, to the other cell's gate and to the copies' drains, docs/failures.md) leaks a little of
* the other cell's swing into the held state, and the dummy's 5 % more charge returns about that much.
* First cut (sign-off run of stage 1): pole 0.205 / 0.335 / 0.258 / 0.386 %, radius 0.987 / 0.983 / 0.987 /
* 0.978, res_step 0.011 / 0.49 / 0.78 / 0.32 %, res1_noise 41.0 / 41.6 / 41.7 / 41.1 dB, 3.90 mA at tt.
* Stage 2 (docs/noise.md has the noise bound and the attempts): a MIM capacitor on every memory gate (2.1 pF on
* P1's, 1.6 pF on Q1's) with W=8 memory switches, P1 and Q1 biased for a lower peak Mi (0.55 and 0.72 at -3 dBFS),
* J's cascodes W=8 L=1, the switch dummies at 0.6 of the switch (0.63 once drawn), the common-mode loop's compensation cut to
* W=0.42, the k2 copy trimmed by +0.5 % (below).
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
* 2 I_b + 2 units and the sinks take the 2 units. A gate capacitor on co (nfet_01v8 W=0.42 L=2, about 8 fF,
* with co's junctions and the sinks' gates about 25 fF in all) is the loop's dominant pole: without any the
* loop rang at about 3 GHz against the X node. Its size trades two errors (design runs, probe, stage 2): a
* slower loop (W=4, the first cut's) recovers from the common-mode kick of a large write in 5 to 9 ns and
* leaves res_step 0.3 to 0.5 % at the slow corners; a faster one (sense W=4 with a 2-unit mirror, or a mirror
* gain of 2) settles res_step to 0.02 to 0.04 % but moves the pole (0.49 and 0.92 % at tt) and the radius
* (0.987, 0.980). W=0.42 (the least W) against W=0.5: res_step 0.048 against 0.050 % at ss_cold (probe, P1 at
* 23 units). The sinks' channel noise is differential (independent devices) but their gm is about 0.1 of
* the memory's; the sense, mirror and reference noise is common mode.
*
* Bias per side (units of 20.5 uA at tt from bias): P1 I_P = 24 units (492 uA; P1 peak 0.96 IDAC = 269 uA
* at -3 dBFS: Mi 0.55), Q1 I_Q = 12 units (246 uA; Q1 peak 176 uA: Mi 0.72). The first cut ran Mi 0.88 and
* 0.86: at the write's trough the memory device is in weak inversion with a small part of its gm, so no gate
* capacitance could be added without breaking res_step (docs/noise.md, attempt 1). The lower Mi buys the
* trough current that lets tau0 rise (review R4); P1 at 19 units (Mi 0.69) left res_step at 0.068 / 0.110 /
* 0.068 % at ss_hot / ss_cold / ff_hot (attempt 4), 24 units meet it. Q1 is not written at its full swing
* by any bench; its capacitor keeps its tau within R4's 0.8 ns at ss_hot instead (gate MIM below).
*   P1: J = 50 units; two correction units; memory W=96 (48 fingers of 2 um).
*   Q1: J = 26 units; two correction units; memory W=48 (24 fingers of 2 um).
*   Copies, each on 2 um fingers like its memory: k1 of A_Q1 ratio 2 (W=96, 24 units), k2 of A_P1 ratio 1
*   (W=96.48 in 48 fingers of 2.01 um, 24 units: a trim of +0.5 %; with W=96 every corner's pole sat low, by
*   -0.26 to -0.38 % at the locked corners and to -0.48 % at sf_hot, a k1 k2 product about 0.5 % short from the
*   copies' drain voltages and the switches; signed errors now +0.08 / -0.04 / +0.06 / -0.00 % locked, -0.15 to
*   +0.28 % crossed), a2 of B_Q1 ratio 1/8 (W=6 in three 2 um fingers, its bias one PMOS pair of W=6: L=1 at
*   vbp, L=0.5 at vbpc, 1.5 units).
*   Common-mode feedback, each integrator: sense 1 unit, mirror 1 unit; reference 1 unit for the block.
*   Dump: 5 units into one diode shared by both buses and both sides.
* Supply current: 2 x (50 + 26 + 24 + 24 + 1.5) + 2 x 2 + 1 + 5 = 261 units = 5.35 mA nominal; drawn at tt:
* 5.23 mA (res1_imp, tt, the block's own supply branch averaged over clocks 40 to 80, i_res1_ma). Budget
* 4.4 mA (architecture, Blocks): NOT MET; the design's power margin (about 1.9 mA at tt) pays it.
*
* Devices (reasons beside each):
*   memory     nfet_01v8_lvt L=0.5: lvt keeps the memory gate, and so the switch source, low (R3);
*              L=0.5 gives gm/gds about 60 for the copy ratios; W for about 5 uA/um (gm/ID near 13 at bias).
*              2 um fingers so that a sense device of one finger is an exact scaled copy (a W=2 device reads
*              18 % less per um than a 10 um finger at the same gate voltage). Half the W (10 uA/um, gm/ID
*              near 8.4) gave 3 dB less noise but could not write at ss_cold (docs/noise.md, attempt 3).
*   gate MIM   sky130_fd_pr__cap_mim_m3_1 on every memory gate, 32 um square on P1 (2.1 pF), 28 on Q1
*              (1.6 pF): the sampled gate dominates the tracking node (review C1). Q1's is smaller so that its
*              tau, with its lower gm, stays within R4's 0.8 ns at ss_hot (at 2.1 pF it was 0.85 ns).
*              Small-signal tau of the tracking loop (AC probe of the res1_noise deck, current into X, -3 dB of
*              the gate's response):
*              P1 0.38 / 0.44 / 0.36 / 0.38 ns, Q1 0.53 / 0.66 / 0.52 / 0.53 ns (tt / ss_hot / ss_cold /
*              ff_hot; first cut 0.21 ns for P1 at ss_hot), within R4's tau0 <= 0.8 ns at ss_hot.
*   cascodes   nfet_01v8_lvt L=0.5 at vbnc (1.02 V at tt): source near 0.33 V leaves the memory device above
*              its saturation voltage at 1.9 I_b and the cascode saturated at X's trough. L=0.15 cascodes
*              (gm/gds 13) let X's swing reach the held gate through the memory's Cgd and gds: 1.8 % lost per
*              write; L=0.5 brings it to about 0.5 %. A local cascode bias 70 mV lower (probe, stage 2) made
*              res_step worse (0.167 % ss_cold): not kept.
*   J          unit PMOS of the design note (W=4 L=1 at vbp), m = units; its cascode W=8 L=1 at vbpc, the
*              contract's W/L at twice the L: same VSG, half the gds. J's output conductance was the largest
*              leak found (first cut); the radius rose from 0.9904 to 0.9922 at tt with it (probe).
*   switches   memory switches nfet_01v8_lvt W=8 L=0.15 (Ron C of 2 pF inside tau: tau at ss_cold, where the
*              switch has least drive, is below ss_hot's) with a dummy of 0.6 W (both ends on the gate,
*              driven by the complement of the delayed phase). With the gate MIM most of the switch's channel
*              charge goes to the gate, so a half-W dummy left a signal-dependent leak (radius 0.986 at ff_hot)
*              and 0.8 W overcorrected (radius 1.012 at ff_hot); 0.6 W gives the radii above (probe runs of
*              res1_imp at ff_hot with P1 at 19 units). Steering switches W=10 L=0.15 (up to 0.5 mA).
*
* Memory switch overdrive at ss_cold 1.7 V (R3), VGS - VT with body effect at the node's peak: X at 1.9 I_b is
* about 0.73 to 0.75 V (operating point of the first cut at ss_cold, lvt W=60 L=0.5 at 570 uA, plus about
* 14 mV for the 2 um fingers, estimate; stage 2 keeps the same current density, so the same X), where the lvt
* switch's VT is 0.80 V: overdrive about 0.16 V for the memory and steering switches of P1 and Q1. NOT MET
* (R3 asks 0.25 V). The dump switches have about 0.25 V.
*
* Common-mode transfer (R7): res1_imp's cm_decay, the spectral radius of the common-mode response's fit over 20
* clocks, 0.51 / 0.69 / 0.72 / 0.24 (tt / ss_hot / ss_cold / ff_hot, stage 2; first cut 0.70 at tt). First
* cut, design run at tt: 0.0094 uA of a 28 uA common-mode impulse reached the output in the first clock (3.5 uA
* with no common-mode removal).
*
* Pole and radius (architecture, Budgets), res1_imp (see the first lines): met at every corner. Leak budget of
* the first cut (design runs at tt, one element made ideal at a time): J as ideal sources 0.987 -> 0.990;
* ideal memory switches 0.987 -> 0.989. Stage 2 halves J's cascode gds, lowers Mi (larger gm against the same
* conductances) and sets the switch dummy against the gate MIM (above).
*
* Noise (R5), res1_noise (docs/noise.md): sampled current per side a write at tt A_P1 1.93e-13, B_P1 1.63e-13,
* A_Q1 8.1e-14, B_Q1 5.6e-14 A^2 (gm 6.14 mS for P1, 3.07 mS for Q1); referred to the input by 1/a1 (P, x 25)
* and sqrt 2/(k2 a1) (Q, x 50), one hundredth in 200 kHz: 1.57e-13 A^2 against (140 uA)^2/2 = 9.8e-9 A^2:
* 47.9 dB at tt, 47.4 dB at ff_hot (the worst), against the 58.5 dB target: NOT MET, 11.1 dB short. The bound
* F kT gm / tau with tau0 at R4's 0.8 ns asks gm/ID of 2 to 4 for 58.5 dB, which the memory switches cannot
* drive at 1.7 V (docs/noise.md).
*
* Large-signal settling (R4), res_step (writes of +-270 uA into P1, its peak at -3 dBFS; error against a
* 100 ns write, divided by 300 uA): 0.0039 / 0.025 / 0.042 / 0.0003 % (tt / ss_hot / ss_cold / ff_hot): met.
* What is left at ss_cold is an overshoot that follows the common-mode current: the common-mode feedback,
* kicked by the step (the sense devices read the sum of two very unequal currents while X+ and X- slew),
* recovers in about 2 ns, and while it does the gate capacitors at the two sides' unequal gm turn that
* common-mode motion into a differential error (about 0.1 of it, held runs at ff_hot with P1 at 19 units).
* With P1 at 19 units (attempt 4), writes of +-0.9 of that I_P (+-351 uA, error over 390 uA; probe runs, not
* the bench) read 0.42 % at tt and 0.12 % at ss_hot: the bench writes P1's real peak (benches/res_step.sp).
* First cut: 0.011 / 0.49 / 0.78 / 0.32 %.
*
.subckt res1_int xp xn up un dmp w o wd wdb odb gap gan gbp gbn vbp vbpc vbnc vbr vdd vss
+ wm=96 nfm=48 wc=96 nfc=48 nj=50 ws=2 lq=0.25 wco=0.42 wsw=8 wst=10 wcg=32 fd=0.6
* One integrator, both sides. xp/xn: shared nodes X; gap/gan: A's memory gates, gbp/gbn: B's;
* w: A's write phase (memory switch), o: B's; wd/wdb: steering of the bus U onto X / onto the dump;
* wdb and odb (complements of the delayed w and o) also drive each memory switch's dummy.
* --- p side
XJp   jp   vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58 m={nj} $ J: nj unit sources
XJcp  xp   vbpc jp  vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m={nj} $ unit cascodes, W=8 L=1: same W/L (same VSG under vbpc) as the contract's W=4 L=0.5, half its gds: J's leak on X halved (radius)
XMAp  dap  gap  vss vss sky130_fd_pr__nfet_01v8_lvt w={wm} l=0.5 nf={nfm} ad={0.15*wm} as={0.15*wm} pd={wm} ps={wm} $ memory A
XCAp  xp   vbnc dap vss sky130_fd_pr__nfet_01v8_lvt w={wc} l=0.5 nf={nfc} ad={0.15*wc} as={0.15*wc} pd={wc} ps={wc} $ cascode A
XSAp  xp   w    gap vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58} $ memory switch A
XUAp  gap  wdb  gap vss sky130_fd_pr__nfet_01v8_lvt w={fd*wsw} l=0.15 ad={0.29*fd*wsw} as={0.29*fd*wsw} pd={2*fd*wsw+0.58} ps={2*fd*wsw+0.58} $ dummy of switch A: fd W, both ends on the gate, turns on 0.4 ns after the switch opens and takes back its channel charge and overlap step (fd 0.6, not 0.5: with the gate MIM most of the switch's channel charge goes to the gate; 0.5 left a leak, 0.8 a radius above 1; 0.63 for the drawn cell, header)
XGAp  gap  vss sky130_fd_pr__cap_mim_m3_1 w={wcg} l={wcg} $ memory gate MIM (wcg um square, about 2 fF/um2 plus edge: 2.1 pF at 32, 1.6 pF at 28); top plate (c0) on the gate, bottom plate on vss: the sampled gate dominates its tracking node (noise), Ron C stays small with the W=8 switch
XMBp  dbp  gbp  vss vss sky130_fd_pr__nfet_01v8_lvt w={wm} l=0.5 nf={nfm} ad={0.15*wm} as={0.15*wm} pd={wm} ps={wm} $ memory B
XCBp  xp   vbnc dbp vss sky130_fd_pr__nfet_01v8_lvt w={wc} l=0.5 nf={nfc} ad={0.15*wc} as={0.15*wc} pd={wc} ps={wc} $ cascode B
XSBp  xp   o    gbp vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58} $ memory switch B
XUBp  gbp  odb  gbp vss sky130_fd_pr__nfet_01v8_lvt w={fd*wsw} l=0.15 ad={0.29*fd*wsw} as={0.29*fd*wsw} pd={2*fd*wsw+0.58} ps={2*fd*wsw+0.58} $ dummy of switch B: as A's
XGBp  gbp  vss sky130_fd_pr__cap_mim_m3_1 w={wcg} l={wcg} $ as A+'s
XTp   up   wd   xp  vss sky130_fd_pr__nfet_01v8_lvt w={wst} l=0.15 ad={0.29*wst} as={0.29*wst} pd={2*wst+0.58} ps={2*wst+0.58} $ bus onto X
XDp   up   wdb  dmp vss sky130_fd_pr__nfet_01v8_lvt w={wst} l=0.15 ad={0.29*wst} as={0.29*wst} pd={2*wst+0.58} ps={2*wst+0.58} $ bus onto the dump
* --- n side
XJn   jn   vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58 m={nj}
XJcn  xn   vbpc jn  vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m={nj}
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
XCo   vss  co   vss vss sky130_fd_pr__nfet_01v8 w={wco} l=2 ad=0 as=0 pd=0 ps=0 $ compensation: gate capacitance on co, the loop's dominant pole (W=0.5, about 9 fF: see Common mode above)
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
+ wm=96 nfm=48 wc=96 nfc=48 nj=50 ws=2 lq=0.25 wco=0.42 wsw=8 wst=10 wcg=32 fd=0.63
* Q1: A writes in phi1, B in phi2; bus U_Q1 onto X in p1d, to the dump in p1db.
XQ1 xq1p xq1n uq1p uq1n dmp p1 p2 p1d p1db p2db gaq1p gaq1n gbq1p gbq1n vbp vbpc vbnc vbr vdd vss res1_int
+ wm=48 nfm=24 wc=48 nfc=24 nj=26 ws=2 lq=0.25 wco=0.42 wsw=8 wst=10 wcg=28 fd=0.63
* k1 copy of A_Q1 (holds Q1 in phi2), ratio 2, into U_P1: -k1 Q1.
XK1 gaq1p gaq1n ip in vbp vbpc vbnc vdd vss res1_copy wk=96 nfk=48 wkc=96 nfkc=48 nk=24
* k2 copy of A_P1 (holds P1 in phi1), ratio 1 (trimmed +0.5 %, header), into U_Q1 with p and n crossed: +k2 P1.
XK2 gap1p gap1n uq1n uq1p vbp vbpc vbnc vdd vss res1_copy wk=96.48 nfk=48 wkc=96.48 nfkc=48 nk=24
* a2 copy of B_Q1 (holds -Q1(n-1) in phi1), ratio 1/8 (25 uA), to op/on: +a2 Q1(n-1).
XA2 gbq1p gbq1n op on vbp vbpc vbnc vdd vss res1_copy wk=6 nfk=3 wkc=6 nfkc=3 nk=1 wp=6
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
