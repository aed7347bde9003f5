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
* mode that the two X nodes pass to it (34 uA in the diode at tt in hold, 39 uA while tracking).
* Cell supply current: 2 x 280 + 40 = 600 uA nominal (1.08 mW at 1.8 V).
*
* Common mode. The memory diodes take any common-mode current while tracking, and the dump joins the two X
* nodes while holding, so the dump carries common mode only; the dummy on each gate cancels the memory
* switch's common-mode charge (its residue is below 0.1 mV on G at tt). 280 uA / 5 = 56 uA is not a whole
* number of 20 uA units, so J15 = 3 units = 60 uA: the held 1/5 part carries 56 uA of bias against 60 uA
* from J15, and the output carries a common-mode offset of about -4 uA per side (current into op and into on
* each). fe_step prints it as cm_out_ua: -3.5 uA at tt, -4.2 uA at ss_hot, -4.6 uA at ss_cold. res1's cells
* remove common mode.
*
* Tau. Bench Cs = 0.5 pF on X. Operating point at zero input, per corner (gm of M15 + M45; C_mem = their
* Cgg; C_node = junctions and overlaps on X and on Y (joined while tracking), about 55 fF by hand from the
* junction areas below and the overlaps; Ron = the memory switch at VDS = 0):
*   corner   gm      C_mem   Ron      (C_mem + Cs + C_node)/gm + Ron C_mem    phase delay of G at 10.6 MHz
*   tt       4.37 mS 60 fF   1.39 k   0.141 + 0.083 = 0.224 ns                0.118 ns
*   ss_hot   3.80 mS 59 fF   1.25 k   0.162 + 0.074 = 0.236 ns                0.136 ns
*   ss_cold  4.92 mS 62 fF   1.26 k   0.125 + 0.078 = 0.203 ns                0.103 ns
* The budget (tau_total <= 0.25 ns at ss_hot, extracted) holds on the schematic with 0.014 ns to spare, not
* yet extracted. The phase delay (AC current into the pins, gate voltage read) is smaller: Ron C_mem drops
* out of the phase to first order, and the cascode's own delay in the drain current takes off the rest.
*
* Switch overdrive at ss_cold 1.7 V -40 C (R3), VGS - VT with body effect from the operating point at the
* node's peak (X at +140 uA per side while tracking: 0.74 V):
*   SG memory switch (X-G)   VT 0.81 V at VSB 0.74 V: overdrive 0.15 V. NOT MET (0.25 V asked).
*   DG dummy (on G, holding) same node: 0.15 V (it only has to take back charge).
*   SY steering (Y-X)        VT 0.81 V at VSB 0.74 V: 0.15 V. NOT MET.
*   SO output (Y-op)         op near 0.69 V (res1 replica): VT 0.81 V: 0.20 V. NOT MET.
*   SD dump (X-dmp)          dump 0.70 V, X within 25 mV of it: VT 0.77 V: 0.20 to 0.22 V. NOT MET.
* The memory is lvt at gm/ID 16 to keep X low; the rest needs a lower node (res1's bus) or a boosted gate.
*
* Headroom (operating point, ss_cold, +140 uA): PMOS unit source VSD 0.39 V (VDSAT 0.30 V), PMOS cascode
* 0.57 V (0.23 V); memory VDS 0.24 V (VDSAT 0.09 V), NMOS cascode 0.49 V (0.10 V), with the first benches'
* stand-in bias; the bias block leaves the PMOS unit 0.23 V at ss_cold (its header).
*
* Distortion (fe_hd, bias block and sd_logic's timing at tt from benches/phases.inc, schematic): hd3_dbc
* -62.7 tt, -60.6 ss_hot, -61.2 ss_cold, -63.2 ff_hot; with the first benches' ideal phases (p1d 0.4 ns after
* p1 on both edges, p1db its plain complement) and stand-in bias it read -67.4 at tt: either the timing moves
* HD3 by about 5 dB or the bias does (not yet separated); the extracted cell and the model (stages 2, 3) revisit it.
* Mismatch (HD2, open). fe_hd at tt over 8 fixed-seed samples (first benches): hd2_dbc from -81.5 to -53.6 dBc, 3 of 8
* above -55 dBc; a1 from 0.193 to 0.205. Cause: the 1/5 : 4/5 ratio of the split memory depends on the
* current when M15 and M45 differ in VT (moderate inversion), so each side bends on its own and the two
* sides' even terms no longer cancel. A 3.5 mV gate offset on M15p alone gives hd2_dbc = -58.4 dBc. The
* split needs about three times its gate area (or a ratio less sensitive to VT) against the tau budget.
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
