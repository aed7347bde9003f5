* cmp: current-mode latched comparator of sinbpsi.
*
* Ports: ip in p1d q qb vbp vbpc vbn vbnc vdd vss
*   ip, in  differential input current from res2's output copy of Q2: +i into ip, -i into in (|i| up to about
*           50 uA, common mode near zero), from cascoded sources that need the nodes between 0.5 and 1.2 V.
*   p1d     phase: the input tracks while p1d is high; the latch regenerates from the fall of p1d and holds
*           its decision until p1d rises again.
*   q, qb   q = 1 when the current into ip exceeds that into in (qb the complement); both 0 while p1d is high.
*           Full logic levels for sd_logic's register, which takes q at the fall of p2d.
* Input (stage 2): a bridge of two equal halves, ip to a centre node c and in to c (each half XRn beside XRp,
* always on), so the differential input current flows through both halves in series: v(ip) - v(in) = i R,
* about 13 kohm for small i at tt (6.7 mV at 0.5 uA) and 6.6 kohm at 50 uA (bench cmp_check). The common mode is
* set at c alone: one cascoded unit PMOS source (20 uA) into one NMOS diode (XLc), so their mismatch moves only
* the common mode. The first cut had a source and a cross-coupled load on each side, whose mismatch made a
* differential current at the input: cmp_offset at tt, first cut, worst of 19 samples 6.31 uA referred to Q2
* (offset -2.52 uA at this input), against 1.4 uA.
* Latch: a StrongARM latch samples v(ip) - v(in) at the fall of p1d (its clock is the complement of p1d),
* is reset (both outputs high, q = qb = 0) while p1d is high, so it carries nothing from one decision to the
* next; inverters give q and qb. For matching (stage 2): input pair lvt W=24 L=1 (was W=4 L=0.5), cross-coupled
* pairs W=2 L=0.5 (were W=1 L=0.15), tail W=4 (was 2) for the larger pair; bridge halves XRn L=0.6, XRp L=0.42.
* Offset (bench cmp_offset: decision threshold after 50 uA of the other sign, both directions, 30 fixed-seed
* mismatch samples; |offset| + hysteresis referred to Q2 through res2's copy ratio 0.4), this schematic:
* worst 0.82 / 0.51 / 0.35 / 1.05 uA (tt / ss_hot / ss_cold / ff_hot; stage-2 runs) against 1.4 uA; the
* offset at this input at most 0.33 / 0.20 / 0.14 / 0.42 uA, hysteresis within the bench's
* 31 nA step. Not counted: the mismatch of res2's own comparator copy (W=4 device and its one-unit bias).
* Stage-2 design runs on the way (cmp_offset at tt, worst of 30): centre-tapped bridge of W=2 halves (5.5 kohm
* small-signal) with the larger latch 2.62 uA; W=1 halves (L 0.5 and 0.35) and input pair W=16 L=1 1.21 uA at tt,
* 0.74 ss_hot, 0.59 ss_cold, 1.60 ff_hot (missed); this schematic as above; W=1 halves with input pair
* W=32 L=1 and latch W=4 L=1: decision time at 0.5 uA 1.86 ns at tt and 2.09 ns at ss_cold (cmp_check), dropped.
* Current drawn: 20 uA static (one unit source) plus the latch's switching: 34 / 34 / 32 / 36 uA (bench
* cmp_check, tt / ss_hot / ss_cold / ff_hot; first cut 44 uA at tt).
* Switches (R3, ss_cold 1.7 V, body effect included): the bridge is no switch but a resistor, always on, made of
* XRn (nfet_01v8_lvt, gate at vdd) beside XRp (pfet_01v8_lvt, gate at vss) so that one of them conducts well
* wherever the nodes sit (first cut's operating point at ss_cold: with no input, nodes at 0.92 V, XRn has
* vgs - vth = 0.03 V and XRp 0.23 V; at 50 uA XRn 0.33 V and XRp -0.02 V). The latch's clock and reset devices
* switch between the rails (|vgs| = vdd when on).
* Figures (bench cmp_check, this schematic, tt / ss_hot / ss_cold / ff_hot): all 13 decisions right, among them
* +-0.5 uA and +-0.05 uA each after 50 uA of the other sign (no mismatch); decision time at 0.5 uA (worst)
* 1.18 / 1.32 / 1.30 / 1.12 ns (first cut 0.41 ns at tt), at 0.05 uA 1.38 / 1.57 / 1.63 / 1.22 ns; bridge at
* 50 uA 6.6 / 9.4 / 8.9 / 4.9 kohm; input node ip down to 0.40 / 0.30 / 0.42 / 0.36 V at -50 uA (the copy from
* res2 needs 0.5 V; it delivers at most about 17 uA at -3 dBFS) and up to 2.09 / 2.16 / 2.03 / 2.10 V for about
* 1 ns after p1d rises (kickback of the larger input pair as the latch resets; the first cut's nodes stayed
* within 0.62 to 1.14 V). OPEN: that kick
* reaches res2's comparator copy; res2_imp, which loads res2 with this comparator, reads its radius with it (res2 header).
* Crossed corners (signoff/crossed.toml, cmp_check once at each, this schematic): all 13 decisions right at
* every crossing; decision time at 0.5 uA 1.11 ns at ff_hot_lowv, 1.27 ss_cold_highv, 1.23 sf_cold, 1.19 sf_hot,
* 1.19 fs_cold, 1.24 fs_hot, 1.32 ss_hot_rclow, 1.12 ff_hot_rchigh; ip from 0.30 V (sf_hot, -50 uA) to 2.18 V
* (ss_cold_highv, the kick). cmp_offset was not run at the crossings.
*
.subckt cmp ip in p1d q qb vbp vbpc vbn vbnc vdd vss
* --- input: a bridge of two equal halves from ip and from in to a centre node c; the common mode is set at c
XPa   pa   vbp  vdd  vdd sky130_fd_pr__pfet_01v8     w=4 l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit PMOS, 20 uA into c
XPac  c    vbpc pa   vdd sky130_fd_pr__pfet_01v8     w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ its cascode
XLc   c    c    vss  vss sky130_fd_pr__nfet_01v8     w=2 l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58 $ common-mode load at c: 20 uA at about 0.87 V
XRna  ip   vdd  c    vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half bridge ip-c
XRpa  ip   vss  c    vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.42 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRnb  in   vdd  c    vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half bridge in-c
XRpb  in   vss  c    vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.42 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- clock: ck = not p1d
XCn   ck   p1d  vss  vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCp   ck   p1d  vdd  vdd sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- StrongARM latch
XT    t    ck   vss  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail
XI1   d1   ip   t    vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ input pair, lvt: 0.85 V gates; W=16 L=1 for matching (offset, header)
XI2   d2   in   t    vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XN1   oa   ob   d1   vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled NMOS, L=0.5 for matching
XN2   ob   oa   d2   vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1   oa   ob   vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled PMOS
XP2   ob   oa   vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
