* cmp: current-mode latched comparator of sinbpsi.
*
* Ports: ip in p1d q qb vbp vbpc vbn vbnc vdd vss
*   ip, in  differential input current from res2's output copy of Q2: +i into ip, -i into in (|i| up to about
*           50 uA, common mode near zero), from cascoded sources that need the nodes between 0.5 and 1.2 V.
*   p1d     phase: the input tracks while p1d is high; the latch regenerates from the fall of p1d and holds
*           its decision until p1d rises again.
*   q, qb   q = 1 when the current into ip exceeds that into in (qb the complement); both 0 while p1d is high.
*           Full logic levels for sd_logic's register, which takes q at the fall of p2d.
* Input: a resistive bridge (XRn, XRp, always on) joins ip and in, so the differential input current flows
* through it and gives v(ip) - v(in) = i R (about 5.5 kohm for small i at tt, 2.5 kohm at 50 uA): low, linear input impedance at all times,
* also while the latch regenerates and holds. Each side has a cascoded unit PMOS source (20 uA) into a
* cross-coupled common-mode load (two half NMOS per side, gates on ip and in), which sets the common mode near
* 0.85 V and takes no differential current.
* Latch: a StrongARM latch samples v(ip) - v(in) at the fall of p1d (its clock is the complement of p1d),
* is reset (both outputs high, q = qb = 0) while p1d is high, so it carries nothing from one decision to the
* next; inverters give q and qb.
* Current drawn: 40 uA static (two unit sources) plus the latch's switching: 44 uA at tt, 41 uA at ss_cold,
* 46 uA at ff_hot (bench cmp_check).
* Switches (R3, ss_cold 1.7 V, body effect included): the bridge is no switch but a resistor, always on, made of
* XRn (nfet_01v8_lvt, gate at vdd) beside XRp (pfet_01v8_lvt, gate at vss) so that one of them conducts well
* wherever the nodes sit. Operating point at ss_cold: with no input (nodes at 0.92 V) XRn has vgs - vth = 0.03 V
* and XRp 0.23 V; with 50 uA (nodes at 1.03 and 0.65 V) XRn 0.33 V and XRp -0.02 V. So the bridge is 3.8 kohm at
* ss_cold against 2.5 kohm at tt and 1.9 kohm at ff_hot (large-signal, bench cmp_check). The latch's clock
* and reset devices switch between the rails (|vgs| = vdd when on).
* Figures (bench cmp_check, tt / ss_cold / ff_hot): all 13 decisions right, among them +-0.5 uA and +-0.05 uA
* each after 50 uA of the other sign, so systematic offset plus hysteresis is below 0.05 uA (device mismatch
* not simulated); decision time at 0.5 uA 0.41 / 0.43 / 0.37 ns, at 0.05 uA 0.49 / 0.63 / 0.44 ns; input nodes
* 0.68 to 1.11 V at tt, 0.62 to 1.14 V at ss_cold, kickback included.
*
.subckt cmp ip in p1d q qb vbp vbpc vbn vbnc vdd vss
* --- input: bias, common-mode load, bridge
XPa   pa   vbp  vdd  vdd sky130_fd_pr__pfet_01v8     w=4 l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit PMOS, 20 uA into ip
XPac  ip   vbpc pa   vdd sky130_fd_pr__pfet_01v8     w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ its cascode
XPb   pb   vbp  vdd  vdd sky130_fd_pr__pfet_01v8     w=4 l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit PMOS, 20 uA into in
XPbc  in   vbpc pb   vdd sky130_fd_pr__pfet_01v8     w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLa1  ip   ip   vss  vss sky130_fd_pr__nfet_01v8     w=1 l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ common-mode load: half devices,
XLa2  ip   in   vss  vss sky130_fd_pr__nfet_01v8     w=1 l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA each at about 0.87 V
XLb1  in   ip   vss  vss sky130_fd_pr__nfet_01v8     w=1 l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
XLb2  in   in   vss  vss sky130_fd_pr__nfet_01v8     w=1 l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
XRn   ip   vdd  in   vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bridge with XRp: 50 uA gives +-0.13 V,
XRp   ip   vss  in   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA gives about 2.5 mV
* --- clock: ck = not p1d
XCn   ck   p1d  vss  vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCp   ck   p1d  vdd  vdd sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- StrongARM latch
XT    t    ck   vss  vss sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail
XI1   d1   ip   t    vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair, lvt: 0.85 V gates; L=0.5 for matching
XI2   d2   in   t    vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1   oa   ob   d1   vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled NMOS
XN2   ob   oa   d2   vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1   oa   ob   vdd  vdd sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled PMOS
XP2   ob   oa   vdd  vdd sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1   oa   ck   vdd  vdd sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset while p1d is high
XR2   ob   ck   vdd  vdd sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR3   d1   ck   vdd  vdd sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR4   d2   ck   vdd  vdd sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- outputs: oa falls when v(ip) > v(in)
XQn   q    oa   vss  vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ q = not oa
XQp   q    oa   vdd  vdd sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQbn  qb   ob   vss  vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ qb = not ob
XQbp  qb   ob   vdd  vdd sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cmp
