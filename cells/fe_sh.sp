* fe_sh: front-end fully differential second-generation SI memory cell of sinbpsi (SKY130, 1.8 V devices).
*
* What it does. Per side, node X is the input pin (inp, inn). In phase 1 (p1) the memory switch joins X to
* the memory gate G and the memory device, split 1/5 (M15) + 4/5 (M45), is a diode that takes J + (current
* into the pin); p1d joins the drain of the 1/5 part (node Y) to X. When p1 falls G holds. From the fall of
* p1d (p1db high) X goes to the cell's dump and Y goes to the output pin, so in phase 2 the 1/5 part
* delivers a1 = 1/5 of the held current, less its own bias J15, on op/on. The input pin always has a path:
* p1d and p1db are complementary, so X moves between the memory and the dump make-before-break.
*
* Sign convention. A current is counted into the pin that receives it. For +x into inp (-x into inn) in
* phase 1, the current into op during the following hold is +a1 x (into on: -a1 x). The destination bus
* therefore receives -a1 x from its p side: the top crosses p and n where the loop needs the other sign.
*
* Currents (tt). Per side J = 280 uA = 14 bias units (20 uA, vbp/vbpc unit devices of the bias contract):
* J45 = 11 units on X and J15 = 3 units on Y. Written per side: 280 uA + x. Dump: 2 units (40 uA) into the
* shared NMOS diode. Cell supply current 2 x 280 + 40 = 600 uA (1.08 mW at 1.8 V).
*
* Common mode. The memory diodes take any common-mode current in phase 1 (the written common mode is the
* input's own plus J), and the dump joins the two X nodes in phase 2, so the dump carries common mode only.
* 280 uA / 5 = 56 uA is not a whole number of 20 uA units, so J15 = 60 uA: the held 1/5 part carries
* 56 uA of bias and the output has a systematic common-mode offset of -4 uA per side (current into op and
* on each -4 uA), before charge injection. res1's cells remove common mode; the offset is printed by
* fe_step as cm_out_ua.
*
* Tau (tt, small signal, estimate from the gm/ID table at this bias): gm(M15 + M45) = 4.5 mS at
* gm/ID = 16; C_mem = Cgg 50 um x 1.2 fF/um = 60 fF; C_node (junctions and overlaps on X) about 60 fF;
* Cs = 0.5 pF from the bench: (60 + 500 + 60) fF / 4.5 mS = 0.138 ns, plus Ron(SG) C_mem = 0.5 kohm x 60 fF
* = 0.03 ns: tau_total = 0.17 ns at tt. ss_hot: see the design notes (target <= 0.25 ns).
*
* Switch overdrive at ss_cold, 1.7 V, body effect included (R3): see the table at the end of this header.
*
* Ports: inp inn op on p1 p1d p1db vbp vbpc vbn vbnc vdd vss. vbn is not used inside (no NMOS sink here);
* the port stays for the common block interface.
*
* Junctions: ad/as/pd/ps for nf fingers of W/nf each, 0.29 um diffusion: drains int((nf+1)/2) strips,
* sources int((nf+2)/2) strips.

.subckt fe_sh inp inn op on p1 p1d p1db vbp vbpc vbn vbnc vdd vss

* ---- p side ----
* bias J45 = 11 units on X (unit W = 4, L = 1 source and W = 4, L = 0.5 cascode, one finger a unit)
XJ45p  jp45 vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=44 l=1   nf=11 ad=6.96 as=6.96 pd=51.48 ps=51.48 $ 11 units
XJC45p inp  vbpc jp45 vdd sky130_fd_pr__pfet_01v8 w=44 l=0.5 nf=11 ad=6.96 as=6.96 pd=51.48 ps=51.48 $ cascode
* bias J15 = 3 units on Y
XJ15p  jp15 vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=1   nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 3 units
XJC15p yp   vbpc jp15 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ cascode
* memory: lvt for a low gate voltage (switch overdrive, PMOS headroom); L = 0.25 and gm/ID 16 at 280 uA give
* 4.5 mS with only 60 fF of gate, so Cs dominates tau; 5 equal 10 um parts, 1 for M15 and 4 for M45
XM15p  a15p gp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ a1 = 1/5
XM45p  a45p gp vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 4/5
* NMOS cascodes on vbnc: lvt, minimum L, ratio 1:4 as the memory; about 0.3 V left across the memory at tt
XC15p  yp   vbnc a15p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 1/5
XC45p  inp  vbnc a45p vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 4/5
* memory switch X-G (p1): small, Ron C_mem about 0.03 ns; charge injection set against C_mem = 60 fF
XSGp   inp  p1   gp   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ memory switch
* dummy on G, half size, on p1db: takes back the main switch's released charge once G is isolated
XDGp   gp   p1db gp   vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy
* steering: Y to X while tracking (p1d), Y to op while holding (p1db), X to the dump while holding (p1db)
XSYp   yp   p1d  inp  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 56 uA + x/5
XSOp   yp   p1db op   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ x/5
XSDp   inp  p1db dmp  vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ up to 250 uA

* ---- n side (mirror of p) ----
XJ45n  jn45 vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=44 l=1   nf=11 ad=6.96 as=6.96 pd=51.48 ps=51.48 $ 11 units
XJC45n inn  vbpc jn45 vdd sky130_fd_pr__pfet_01v8 w=44 l=0.5 nf=11 ad=6.96 as=6.96 pd=51.48 ps=51.48 $ cascode
XJ15n  jn15 vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=1   nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 3 units
XJC15n yn   vbpc jn15 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ cascode
XM15n  a15n gn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ a1 = 1/5
XM45n  a45n gn vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 4/5
XC15n  yn   vbnc a15n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 1/5
XC45n  inn  vbnc a45n vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 4/5
XSGn   inn  p1   gn   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ memory switch
XDGn   gn   p1db gn   vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy
XSYn   yn   p1d  inn  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 56 uA + x/5
XSOn   yn   p1db on   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ x/5
XSDn   inn  p1db dmp  vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ up to 250 uA

* ---- dump, shared by both sides: common mode only ----
XJDd   jdd  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=8 l=1   nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2 units, 40 uA
XJCDd  dmp  vbpc jdd  vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ cascode
* diode: the memory device scaled 40/280 (W 50/7), same flavour and L, so dmp sits at X's quiescent voltage
XMDd   dmp  dmp  vss  vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.25 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ diode
.ends fe_sh
