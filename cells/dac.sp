* dac: 1-bit switched-current DAC of sinbpsi, DAC1 into res1's input bus, DAC2 into res2's.
*
* Ports: y1 y1b y2 y2b o1p o1n o2p o2n vbp vbpc vbn vbnc vdd vss
* Signs (current counted into the pin that receives it, i.e. into the resonator's bus):
*   DAC1  y1 = 1: -56 uA into o1p, +56 uA into o1n (o1p sinks 56 uA);  y1 = 0: +56 uA into o1p, -56 uA into o1n.
*   DAC2  y2 = 1: +14 uA into o2p, -14 uA into o2n;                      y2 = 0: -14 uA into o2p, +14 uA into o2n.
* Each side has a cascoded NMOS sink of I that never switches; a cascoded PMOS source of 2 I is steered to one
* side by a pair of PMOS switches: net +I into the side that gets it and -I into the other, zero common mode.
* The outputs are continuous: the resonators steer them to their buses or dumps (both 0.6 to 1.0 V).
*
* Current unit: 56 and 14 uA are 2.8 and 0.7 bias units of 20 uA, not whole numbers of units, so the DAC makes
* its own unit of 14 uA = 20 uA x 7/10 from unit devices: one unit NMOS sink at vbn (20 uA) feeds a PMOS
* diode of 10 unit PMOS (vz, 2 uA a unit), 7 unit PMOS at vz give 14 uA into a diode of one unit NMOS (vx,
* 14 uA a unit NMOS) and one unit NMOS at vx (uncascoded: vy is low) feeds a diode of one unit PMOS (vy, 14 uA a
* unit PMOS). Every device of those branches and of the outputs is a unit device of the bias contract (nfet_01v8 W=2 L=1,
* pfet_01v8 W=4 L=1), each under its cascode (nfet_01v8_lvt W=4 L=0.5 at vbnc, pfet_01v8 W=4 L=0.5 at vbpcl, the filtered vbpc),
* so every unit sits at the same drain voltage as its diode (but XNy). DAC1: 4 NMOS units a side and 8 PMOS units;
* DAC2: 1 NMOS unit a side and 2 PMOS units: DAC1 / DAC2 = 4 exactly.
* Current drawn from vdd: 112 + 28 uA steered, plus 20 + 14 + 14 uA of unit generation: 192 uA at tt
* (bench dac_check, stage-2 run), against about 0.15 mA budgeted: the local 14 uA unit costs 48 uA.
*
* Switches (R3: overdrive at ss_cold 1.7 V at the node's peak, body effect included):
*   XS1p, XS1n (DAC1) and XS2p, XS2n (DAC2): pfet_01v8_lvt, bulk at vdd, gate driven to 0 V. The conducting
*   switch carries the whole 2 I and its source is the common node s1 / s2, which sits highest with the outputs
*   at their peak of 1.0 V: s1 = 1.22 V, s2 = 1.11 V at ss_cold; |vgs| - |vth| (vth of the model at that bias,
*   body effect included) = 0.54 V for DAC1 and 0.44 V for DAC2 (operating point at ss_cold, outputs at 1.0 V).
*   The off switch has its gate at vdd: vgs = s - vdd < 0.
* Switch drivers: inverters skewed (strong pull-down, least-width pull-up) so that the switch turning on
*   leads the one turning off: s1, s2 always have a path, dip by about 0.1 V instead of rising 0.2 V, and the
*   bias lines are kicked less (settling to 0.01 % went from 4.7 ns to 1.6 ns at tt with this change, first cut).
* Own cascode bias (stage 2): every PMOS cascode sits on vbpcl, the shared vbpc filtered by XRf and XCf. The
*   first cut's cascodes sat on the shared vbpc itself, which comes from one 20 uA diode of least width: the
*   switching of s1, s2 kicked it through the cascodes' Cgd, and it recovered slowly (dac_check, 1 ps steps:
*   4.52 ns at ss_hot, 2.89 ns at ss_cold; with vbpc held ideal inside the DAC 1.1 ns). The filter also keeps
*   the other blocks' phase kicks on the shared line out of the DAC currents.
* Figures (bench dac_check, outputs at 0.8 V, stage-2 run of this schematic, tt / ss_hot / ss_cold / ff_hot):
*   settling to 0.01 % (worst of both DACs and both directions) 0.57 / 1.08 / 0.66 / 0.38 ns against 3 ns;
*   DAC1 -55.93 / +58.79 uA at tt, DAC2 +14.71 / -13.98 uA, so a common-mode current of +1.43 uA (DAC1) and
*   +0.37 uA (DAC2) a side at tt (+2.55 / +0.64 uA at ff_hot, -0.55 / -0.11 uA at ss_cold): the PMOS copy of
*   the local unit runs high (XNy sits at vy, 0.45 V, against 0.33 V under the diode XNx);
*   DAC1 / DAC2 = 3.998 / 3.987 / 3.993 / 3.999; supply 192 / 189 / 186 / 195 uA (budget 0.15 mA: NOT MET,
*   the local 14 uA unit costs 48 uA).
* Crossed corners (signoff/crossed.toml, dac_check once at each, this schematic): settling 0.61 ns at
*   ff_hot_lowv, 0.49 ss_cold_highv, 0.69 sf_cold, 1.07 sf_hot, 0.38 fs_cold, 0.59 fs_hot, 1.08 ss_hot_rclow,
*   0.38 ff_hot_rchigh; DAC1 / DAC2 3.986 to 3.999.
*
.subckt dac y1 y1b y2 y2b o1p o1n o2p o2n vbp vbpc vbn vbnc vdd vss
* --- own cascode bias: the shared vbpc through a series MOS resistor onto a local node with a large gate
*     capacitor to vdd. No DC current flows in the resistor, so vbpcl equals vbpc; the switching of s1 and s2
*     kicks vbpcl through the cascodes' Cgd, and the capacitor holds it (about 1 pF against 13 fF of Cgd),
*     while the resistor keeps those kicks off the shared line and the other blocks' kicks off the DAC.
XRf   vbpc vdd  vbpcl vss sky130_fd_pr__nfet_01v8     w=0.42 l=2  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ series resistor, about 13 kohm by hand estimate (gate at vdd, channel at 0.1 to 0.25 V): RC about 13 ns
XCf   vdd  vbpcl vdd  vdd sky130_fd_pr__pfet_01v8     w=10 l=10  ad=0 as=0 pd=0 ps=0 $ gate capacitor, about 1 pF by hand estimate (100 um2, VSG 1.5 to 1.7 V: inverted)
* --- local unit of 14 uA
XNa   na   vbn  vss  vss sky130_fd_pr__nfet_01v8     w=2 l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit sink at vbn: 20 uA
XNac  vz   vbnc na   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ its cascode
XPzc  vz   vbpcl pz   vdd sky130_fd_pr__pfet_01v8     w=4 l=0.5 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascodes of the 10-unit diode
XPz   pz   vz   vdd  vdd sky130_fd_pr__pfet_01v8     w=4 l=1   m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 unit PMOS, wide-swing diode: 2 uA a unit
XP7   p7   vz   vdd  vdd sky130_fd_pr__pfet_01v8     w=4 l=1   m=7  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 7 unit PMOS at vz: 14 uA
XP7c  vx   vbpcl p7   vdd sky130_fd_pr__pfet_01v8     w=4 l=0.5 m=7  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ their cascodes
XNxc  vx   vbnc nx   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode of the NMOS diode
XNx   nx   vx   vss  vss sky130_fd_pr__nfet_01v8     w=2 l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit NMOS, wide-swing diode: vx = 14 uA a unit
XNy   vy   vx   vss  vss sky130_fd_pr__nfet_01v8     w=2 l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit NMOS at vx: 14 uA; no cascode, vy is only 0.25 to 0.6 V
XPyc  vy   vbpcl py   vdd sky130_fd_pr__pfet_01v8     w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode of the PMOS diode
XPy   py   vy   vdd  vdd sky130_fd_pr__pfet_01v8     w=4 l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit PMOS, wide-swing diode: vy = 14 uA a unit
* --- DAC1: PMOS 2 I = 112 uA (8 units at vy) steered; NMOS I = 56 uA (4 units at vx) on each side
XP1   p1s  vy   vdd  vdd sky130_fd_pr__pfet_01v8     w=4 l=1   m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 units: 112 uA
XP1c  s1   vbpcl p1s  vdd sky130_fd_pr__pfet_01v8     w=4 l=0.5 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascodes
XS1n  o1n  g1n  s1   vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ on for y1 = 1; lvt, wide: s1 stays below the cascode's limit
XS1p  o1p  g1p  s1   vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ on for y1 = 0
XN1p  n1p  vx   vss  vss sky130_fd_pr__nfet_01v8     w=2 l=1   m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 units: 56 uA
XN1pc o1p  vbnc n1p  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascodes
XN1n  n1n  vx   vss  vss sky130_fd_pr__nfet_01v8     w=2 l=1   m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1nc o1n  vbnc n1n  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* --- DAC2: PMOS 2 I = 28 uA (2 units at vy) steered; NMOS I = 14 uA (1 unit at vx) on each side
XP2   p2s  vy   vdd  vdd sky130_fd_pr__pfet_01v8     w=4 l=1   m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 units: 28 uA
XP2c  s2   vbpcl p2s  vdd sky130_fd_pr__pfet_01v8     w=4 l=0.5 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2p  o2p  g2p  s2   vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ on for y2 = 1; a quarter of DAC1's current
XS2n  o2n  g2n  s2   vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ on for y2 = 0
XN2p  n2p  vx   vss  vss sky130_fd_pr__nfet_01v8     w=2 l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit: 14 uA
XN2pc o2p  vbnc n2p  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2n  n2n  vx   vss  vss sky130_fd_pr__nfet_01v8     w=2 l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2nc o2n  vbnc n2n  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* --- switch drivers, skewed: fast pull-down, slow pull-up, so the switch that turns on does so before the other
*     turns off and s1, s2 never lose their path (make-before-break: no spike on s1, s2 to kick the bias lines)
XG1nn g1n  y1   vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ g1n = not y1: strong pull-down
XG1np g1n  y1   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weaker pull-up (least W): the turning-off switch lags the other by about 0.1 ns
XG1pn g1p  y1b  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ g1p = not y1b
XG1pp g1p  y1b  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG2pn g2p  y2   vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ g2p = not y2
XG2pp g2p  y2   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG2nn g2n  y2b  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ g2n = not y2b
XG2np g2n  y2b  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends dac
