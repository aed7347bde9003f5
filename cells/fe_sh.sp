* fe_sh: front-end fully differential second-generation SI memory cell of sinbpsi (SKY130, 1.8 V devices).
*
* What it does. Per side, node X is the input pin (inp, inn). While p1 is high the memory switch joins X to
* the memory gate G, and the memory device, split 1/5 (M15) + 4/5 (M45) on one gate, is a diode that takes
* J + (current into the pin); p1d joins the drain of the 1/5 part (node Y) to X. When p1 falls G holds. When
* p1d falls (p1db rises) X goes to the cell's dump and Y goes to the output pin, so through phase 2 the 1/5
* part delivers a1 = 1/5 of the held current, less its own bias J15, on op/on. The input pin always has a
* path: p1d and p1db are complementary, so X moves between the memory and the dump make-before-break.
* Reset (sd_logic's rst: p1 = 1, p1d = 0, p1db = 1): G sits on the dump, the cell holds zero.
*
* Sign convention. A current is counted into the pin that receives it. For +x into inp (-x into inn) while
* tracking, the current into op during the following hold is +a1 x (into on: -a1 x): the 1/5 part draws
* a1 x from the bus on op. The bus therefore receives -a1 x on its p side; the top crosses p and n where the
* loop needs the other sign.
*
* Currents (tt). Per side J = 280 uA = 14 bias units (20 uA each, vbp/vbpc unit devices of the bias
* contract): J45 = 11 units on X, J15 = 3 units on Y. Written per side: J + x (+ the bench's Rs current).
* Dump: 2 units (40 uA) into one NMOS diode shared by both sides; while holding it also carries the common
* mode that the two X nodes pass to it (first cut: 34 uA in the diode at tt in hold, 39 uA while tracking).
* Cell supply current: 2 x 280 + 40 = 600 uA nominal (1.08 mW at 1.8 V).
*
* Common mode. The memory diodes take any common-mode current while tracking, and the dump joins the two X
* nodes while holding, so the dump carries common mode only; the dummy on each gate cancels the memory
* switch's common-mode charge (its residue is below 0.1 mV on G at tt). 280 uA / 5 = 56 uA is not a whole
* number of 20 uA units, so J15 = 3 units = 60 uA: the held 1/5 part carries 56 uA of bias against 60 uA
* from J15, and the output carries a common-mode offset of a few uA per side (current into op and into on
* each). fe_step prints it as cm_out_ua: -2.76 uA at tt, -2.82 ss_hot, -3.16 ss_cold, -2.15 ff_hot (fe_step,
* this cell, schematic). res1's cells remove common mode.
*
* Tau. Bench Cs = 0.5 pF on X. Operating point at zero input, per corner (gm of M15 + M45; C_mem = their
* Cgg; C_node = junctions and overlaps on X and on Y (joined while tracking), about 55 fF by hand, the first
* cut's estimate (the W = 8 switch adds about as much as the half-size cascodes take off); Ron = the memory
* switch at VDS = 0), design operating points of this cell (bias block, res1 P1 replica on op/on, schematic):
*   corner   gm      C_mem   Ron      (C_mem + Cs + C_node)/gm + Ron C_mem    gm/ID   G
*   tt       6.34 mS 255 fF  132 ohm  0.128 + 0.034 = 0.162 ns                22.6    0.563 V
*   ss_hot   5.27 mS 251 fF  221 ohm  0.153 + 0.055 = 0.208 ns                18.8    0.552 V
*   ss_cold  7.25 mS 261 fF  181 ohm  0.113 + 0.047 = 0.160 ns                25.9    0.640 V
*   ff_hot   5.51 mS 253 fF  116 ohm  0.147 + 0.029 = 0.176 ns                19.7    0.495 V
* (first cut: 4.37 mS, 60 fF, 0.224 ns at tt; 3.80 mS, 59 fF, 0.236 ns at ss_hot.)
* The budget (tau_total <= 0.25 ns at ss_hot, extracted) holds on the schematic, not yet extracted. The
* memory has about four times the first cut's gate (60 fF) at 20 to 50 % more gm: tau fell, yet HD3 rose
* 1.3 dB at ss_hot against the same cell with the first cut's memory (Distortion).
*
* Gate capacitance and noise (architecture, Budgets, Noise). The sampled gate is C_mem above, about 250 fF
* (60 fF in the first cut); what sets it is the split's area against its VT mismatch (Mismatch below), not
* noise; it is not to be made smaller for tau without redoing HD2. Its sampled thermal noise, .noise of the
* differential gate voltage while tracking (100 kHz to 50 GHz, bias block, bench Rs and Cs, replica load;
* per side gm^2 S / 4, 1/100 in band, against a -6 dBFS tone; design run at tt, schematic): 65.4 dB with
* this cell (gm 6.34 mS, gate 255 fF), 62.8 dB with the first cut's (gm 4.48 mS, gate 60 fF) in the same
* deck. The whole-loop noise bench (noise) counts it.
*
* Switch overdrive at ss_cold 1.7 V -40 C (R3), VGS - VT with body effect from the operating point at the
* node's peak (X at +140 uA per side while tracking: 0.656 V, first cut 0.74 V; design operating point):
*   SG memory switch (X-G)   VT 0.77 V at VSB 0.66 V: overdrive 0.27 V. Met (0.25 V asked; first cut 0.15).
*   DG dummy (on G, holding) same node: 0.27 V (it only has to take back charge).
*   SY steering (Y-X)        VT 0.80 V at VSB 0.66 V: 0.24 V. NOT MET by 0.01 V (first cut 0.15).
*   SO output (Y-op)         op near 0.69 V (res1 P1 replica): VT 0.80 V: 0.21 V. NOT MET (first cut 0.20).
*   SD dump (X-dmp)          dump 0.63 V, X within 25 mV of it: VT 0.77 V: 0.31 V. Met (first cut 0.20).
* The lower memory gate (gm/ID 26 at ss_cold) made room on X; SO sits on res1's bus, which this cell does
* not set.
*
* Headroom (design operating points): at ss_cold, +140 uA: PMOS unit source VSD 0.23 V (VDSAT 0.31 V; the bias
* block leaves it 0.23 V at ss_cold, its header), PMOS cascode 0.81 V (0.22 V), memory VDS 0.21 V (VDSAT
* 0.05 V), NMOS cascode 0.44 V (0.11 V). At X's trough (-140 uA) the NMOS cascode keeps 0.34 V at ss_cold,
* 0.22 V at tt, 0.17 V at ss_hot (VDSAT 0.12 V) and 0.12 V at ff_hot against a VDSAT of 0.13 V: at the
* edge there (X 0.46 V), with HD3 at ff_hot still -62.7 dBc.
*
* Distortion (fe_hd, bias block and sd_logic's timing at tt from benches/phases.inc, res1's P1 as built as the
* load, schematic, commit of this header): hd3_dbc -63.2 tt, -61.2 ss_hot, -62.6 ss_cold, -62.7 ff_hot;
* review C3 asks -61.5 on the schematic at every corner: ss_hot misses by 0.3 dB. Steps of this stage at
* ss_hot: first cut -60.6; memory cascodes W = 25, L = 0.25 (from W = 50, L = 0.35) and the new replica
* -62.5 (tt -65.1, ss_cold -63.5, ff_hot -64.8); then the W = 300, L = 0.2 memory for HD2: -61.2. The
* cascode's pole sits inside the tracking loop: at tt (first-cut memory, old replica) cascode L = 0.5 read
* -60.4, L = 0.35 -62.2, L = 0.25 -63.5 (W = 50), W = 35 -64.1, W = 25 -64.5, and W = 100 -60.2; the memory
* switch did not matter (W = 1, 2, 4: -62.1, -62.2, -62.0). With the bigger memory at ss_hot: cascode
* L = 0.2 -60.7 against L = 0.25 -60.3, W = 20 / 25 / 35 within 0.2 dB, switch W = 4 or 8 the same
* (fe_hd design runs on a scratch copy, which reads about 0.7 dB above the committed cell).
* HD3 follows C_X times the curvature of 1/gm over the swing: a wider memory at higher gm/ID has a little
* less curvature but more gate on X, so HD3 rises with the split's area (at ss_hot W = 200, L = 0.25: +0.8 dB,
* W = 300, L = 0.2: +1.5 dB, W = 400, L = 0.2: +2 dB against the W = 50 memory; W = 100 to 300 at L = 0.15
* read 3 to 5 dB worse at tt).
*
* Mismatch (HD2, review C2). Per side the held output is I15 - J15 with I = J + x in the whole memory. A VT
* offset d of M15 against M45 gives I15 = I/5 - (4/25) gm(I) d (gm of M15 + M45 at I), so for x = X sin wt
* the held current carries (1/25) |gm''| d X^2 at 2w (gm'' = d2 gm / dI2 at J), and with the offset on one
* side the differential output has HD2 = |gm''| d X / 10: the split bends with current only as far as gm
* departs from proportional to I. By hand, square law (gm'' = -gm / 4I^2) at gm/ID 16, Mi = 0.5, d = 3.5 mV:
* HD2 = d (gm/ID) Mi / 40, -63 dBc; it vanishes in weak inversion (gm = I / n UT). Probe, a DC sweep of the
* split with its cascodes and the bias block (3.5 mV in series with M15's gate, the held current's second
* harmonic over the tone's swing, design run at tt): the first cut's W = 50, L = 0.25 reads -58.5 dBc (the
* review's fe_hd probe: -58.9), moderate inversion bending 1.7 times the square law. The kit's lvt mismatch
* is in VT only (sigma 5.456 mV um / sqrt(WL) a device; no nfactor or voff term), so d has sigma
* 5.456 mV um x sqrt(1/A15 + 1/A45). The same sweep at 1 sigma of d, offset on one side, at ss_cold (the
* worst corner for HD2; cascodes of this cell): W = 50, L = 0.25 -55.7 dBc; W = 100, L = 0.25 -59.4;
* W = 200, L = 0.25 -64.2; W = 300, L = 0.25 -67.4; W = 300, L = 0.2 -67.0 (tt -71.0, ss_hot -72.4,
* ff_hot -74.2); W = 400, L = 0.2 -69.4. The first cut's worst of 30 samples sat 11.7 dB above its 1 sigma
* figure (-45.0 against -56.8 at ss_cold), so -67 dBc at 1 sigma puts the worst near -55: W = 300, L = 0.2
* was chosen as the least gate that does it, against HD3 (Distortion). Tried and left: one memory device with
* the ratio set by two weak-inversion split cascodes on a common source (-70 to -80 dBc at 1 sigma by the same
* sweep), but 20 mV on Y moved I15 by 2 to 4 % (the output conductance of one short device) and at ff_hot
* the split cascodes kept 0.06 to 0.07 V at the trough; a wider memory at L = 0.15 (HD3 3 to 5 dB worse).
* fe_hd over 30 fixed-seed samples (signoff sim, this cell, schematic): worst hd2_dbc -60.7 dBc at tt (sample
* 7), -62.8 ss_hot (7), -56.7 ss_cold (7), -64.3 ff_hot (7); first cut -46.5, -47.2, -45.0, -47.7. Every
* sample ran (the first cut's ss_cold sample 17 had stopped on 'timestep too small'; with this cell it reads
* -65.4 dBc).
*
* Numerical floor of the cell itself (review C5), bench fe_num (fe_hd's stimulus and load run at the [spice]
* settings, reltol 1e-5 and 50 ps, then at reltol 1e-6 and 25 ps, in one deck; signoff sim, this cell,
* schematic): hd3_dbc -63.197 / -63.198 at tt (difference 0.001 dB), -61.199 / -61.202 ss_hot (0.003),
* -62.672 / -62.678 ff_hot (0.006). At ss_cold the fine run stopped on 'timestep too small' (node vbpc,
* 12.79 ns into clock 90, during p1's falling edge), also with a 25 ps print step, with trtol 1, and with
* every tolerance a tenth (scratch reruns): NOT MEASURED there (row fe_num fails at ss_cold). The same deck's coarse run reads -62.40 at ss_cold against
* fe_hd's -62.62: leaving out fe_hd's ideal sampler moves HD3 by 0.2 dB there.
*
* Crossed corners (signoff/crossed.toml, signoff sim, this cell, schematic): fe_step settle_err_pct 0.00013 %
* ff_hot_lowv, 0.00095 ss_cold_highv, 0.00066 sf_cold, 0.00071 sf_hot, 0.0010 fs_cold, 0.00077 fs_hot, 0.00016
* ss_hot_rclow, 0.00064 ff_hot_rchigh; a1 0.1947 (sf_hot) to 0.1988 (sf_cold); X at rest 0.487 V (sf_hot) to
* 0.670 V (fs_cold). fe_hd (no samples) where X and a1 move most: hd3_dbc -60.6 sf_hot, -63.4 fs_cold,
* -61.5 ff_hot_lowv (limit -60; review C3's -61.5 is missed at sf_hot by 0.9 dB).
*
* Ports: inp inn op on p1 p1d p1db vbp vbpc vbn vbnc vdd vss. vbn is not used inside (no NMOS sink here);
* the port stays for the common block interface.
*
* Junctions: ad/as/pd/ps for nf fingers of W/nf each and 0.29 um of diffusion: drains int((nf+1)/2) strips,
* sources int((nf+2)/2) strips.

.subckt fe_sh inp inn op on p1 p1d p1db vbp vbpc vbn vbnc vdd vss

* ---- p side ----
* bias J45 = 11 units on X (unit W = 4, L = 1 source and W = 4, L = 0.5 cascode, one finger a unit)
XJ45p  jp45 vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=44 l=1   nf=11 ad=6.96 as=6.96 pd=51.48 ps=51.48 $ J45 = 11 units (220 uA); with J15, J = 14 units = Ibias
XJC45p inp  vbpc jp45 vdd sky130_fd_pr__pfet_01v8 w=44 l=0.5 nf=11 ad=6.96 as=6.96 pd=51.48 ps=51.48 $ unit cascodes: output resistance on X against X's swing
* bias J15 = 3 units on Y
XJ15p  jp15 vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=1   nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ J15 = 3 units (60 uA): the whole number nearest 56 uA
XJC15p yp   vbpc jp15 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ unit cascodes: Y moves between X and op
* memory: lvt for a low gate voltage (switch overdrive, PMOS headroom). W = 300, L = 0.2 (gm/ID 21 at tt, 19 at
* ss_hot): the 1/5 : 4/5 split's VT mismatch (sigma 5.456 mV um / sqrt(WL) each part) bends the ratio with
* current only as far as gm/ID bends, so the split needs area and a flat gm/ID together (header, Mismatch);
* 250 fF of gate against 500 fF of Cs keeps tau; 60 equal 5 um fingers, 12 for M15 and 48 for M45
XM15p  a15p gp vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.2 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ 1 of 5 parts: a1 = 1/5; same 5 um finger as M45
XM45p  a45p gp vss vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.2 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5 $ 4 of 5 parts; its drain stays on X
* NMOS cascodes on vbnc: lvt, ratio 1:4 as the memory, W = 25 in 5 um fingers, L = 0.2: the cascode's pole
* (its Cgs and the memory's drains on node A) sits inside the tracking loop and its drain adds to X, so a
* small, short cascode reads the least HD3 (header, Distortion); L = 0.15 cost 2.5 % of a1
XC15p  yp   vbnc a15p vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ ratio of the memory (1 part)
XC45p  inp  vbnc a45p vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ ratio of the memory (4 parts)
* memory switch X-G (p1): W = 8 keeps Ron C_mem near 0.08 ns on the 250 fF gate; HD3 read the same with W = 4
XSGp   inp  p1   gp   vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ memory switch, lvt for overdrive (R3)
* dummy on G, half size, on p1db: takes back the main switch's released charge once G is isolated
XDGp   gp   p1db gp   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of SG: takes back SG's released channel charge
* steering: Y to X while tracking (p1d), Y to op while holding (p1db), X to the dump while holding (p1db)
XSYp   yp   p1d  inp  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 56 uA + x/5 while tracking; Ron in series with a cascode only
XSOp   yp   p1db op   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a1 x - 4 uA while holding; 1 kohm in series with a cascode only
XSDp   inp  p1db dmp  vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ carries x(t) - 4/5 x(n), up to 250 uA: W = 8 keeps X within about 25 mV of the dump at 140 uA

* ---- n side (mirror of p) ----
XJ45n  jn45 vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=44 l=1   nf=11 ad=6.96 as=6.96 pd=51.48 ps=51.48 $ J45 = 11 units (220 uA); with J15, J = 14 units = Ibias
XJC45n inn  vbpc jn45 vdd sky130_fd_pr__pfet_01v8 w=44 l=0.5 nf=11 ad=6.96 as=6.96 pd=51.48 ps=51.48 $ unit cascodes: output resistance on X against X's swing
XJ15n  jn15 vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=1   nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ J15 = 3 units (60 uA): the whole number nearest 56 uA
XJC15n yn   vbpc jn15 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ unit cascodes: Y moves between X and op
XM15n  a15n gn vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.2 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ 1 of 5 parts: a1 = 1/5; same 5 um finger as M45
XM45n  a45n gn vss vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.2 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5 $ 4 of 5 parts; its drain stays on X
XC15n  yn   vbnc a15n vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ ratio of the memory (1 part)
XC45n  inn  vbnc a45n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ ratio of the memory (4 parts)
XSGn   inn  p1   gn   vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ memory switch, lvt for overdrive (R3)
XDGn   gn   p1db gn   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of SG: takes back SG's released channel charge
XSYn   yn   p1d  inn  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 56 uA + x/5 while tracking; Ron in series with a cascode only
XSOn   yn   p1db on   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a1 x - 4 uA while holding; 1 kohm in series with a cascode only
XSDn   inn  p1db dmp  vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ carries x(t) - 4/5 x(n), up to 250 uA: W = 8 keeps X within about 25 mV of the dump at 140 uA

* ---- dump, shared by both sides: common mode only ----
XJDd   jdd  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=8 l=1   nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2 units, 40 uA
XJCDd  dmp  vbpc jdd  vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ cascode
* diode: the memory device scaled 40/280 (W 300/7), same flavour and L, so dmp sits at X's quiescent voltage
XMDd   dmp  dmp  vss  vss sky130_fd_pr__nfet_01v8_lvt w=43 l=0.2 nf=8 ad=6.235 as=7.79 pd=45.32 ps=56.65 $ diode
.ends fe_sh
