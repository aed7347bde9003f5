* bias: cascode bias mirror of sinbpsi.
*
* Ports: iref vbp vbpc vbn vbnc vdd vss
*   iref  input, the bench pushes Iref = 20 uA into it (node sits at vbn, about 0.87 V at tt).
*   vbp   gate of the unit PMOS source (sky130_fd_pr__pfet_01v8 W=4 L=1, source at vdd): 20 uA.
*   vbpc  gate of its cascode (pfet_01v8 W=4 L=0.5).
*   vbn   gate of the unit NMOS sink (sky130_fd_pr__nfet_01v8 W=2 L=1, source at vss): 20 uA.
*   vbnc  cascode gate of NMOS sinks and of the memory devices, about 1.0 V at tt, from a diode replica
*         (nfet_01v8) that follows the NMOS threshold with the memory devices.
* Both reference branches are wide-swing cascode mirrors: each unit device of the reference has its own
* cascode at vbpc / vbnc, so its drain sits where the drain of every cascoded unit in the blocks sits, and the
* copies match Iref without a channel-length-modulation error.
* NMOS cascode used here and in the blocks of this group (cmp, dac) for unit sinks: nfet_01v8_lvt W=4 L=0.5
* (VGS about 0.64 V at 20 uA, so the unit sink keeps about 0.33 V of drain-source voltage under vbnc = 1.0 V).
* PMOS cascode: pfet_01v8 W=4 L=0.5 as the bias contract of the design note says. The unit PMOS needs
* VSG = 1.37 V at 20 uA (tt), so vbpc sits near 0.1 V at tt and the unit keeps only about 0.35 to 0.4 V of
* source-drain voltage (0.32 V at tt, 0.23 V at ss_cold, where vbpc is pressed to 0.08 V), against the
* 0.15 to 0.2 V above saturation that the contract asks: the contract's PMOS density (20 uA in W=4 L=1 and
* W=4 L=0.5) does not leave that room under 1.7 V. The PMOS reference's sink is an uncascoded unit at
* VDS = vbp (0.22 to 0.58 V over the corners), so the PMOS unit current is 20.5 uA at tt, 19.0 uA at ss_cold
* and 21.1 uA at ff_hot (bench bias_check); the NMOS unit is 20.0 uA at every corner.
* Current drawn: Iref (20 uA, from the bench) plus three branches of 20 uA from vdd: 60 uA at tt.
* Switches: none.
*
.subckt bias iref vbp vbpc vbn vbnc vdd vss
* --- NMOS reference: Iref into a cascoded unit sink whose gate is tied to the cascode drain (vbn = v(iref))
XMn0  na   vbn  vss  vss sky130_fd_pr__nfet_01v8     w=2 l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit sink of the contract, sets vbn
XMnc0 iref vbnc na   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same cascode as the sinks in the blocks: same drain voltage on XMn0
Rvbn  iref vbn 0.01 $ vbn is the iref node itself (wide-swing connection); the port pair needs an element
* --- PMOS reference: a unit sink draws 20 uA through the cascoded unit PMOS, gate tied to the cascode drain
XMn1  vbp  vbn  vss  vss sky130_fd_pr__nfet_01v8     w=2 l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit sink, copy of Iref; no cascode: vbp is only 0.2 to 0.6 V
XMpc0 vbp  vbpc pa   vdd sky130_fd_pr__pfet_01v8     w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS cascode of the contract
XMp0  pa   vbp  vdd  vdd sky130_fd_pr__pfet_01v8     w=4 l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit PMOS of the contract, sets vbp
* --- vbpc: diode-connected weak PMOS at 20 uA; VSG = VSG(cascode) + about 0.35 V, same L as the cascode so it follows its threshold
XMn2  vbpc vbn  vss  vss sky130_fd_pr__nfet_01v8     w=2 l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit sink, no cascode: it must pull vbpc down to about 0.1 V
XMpr  vbpc vbpc vdd  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ least W, W/L about a tenth of the cascode: VSG near 1.7 V at tt
* --- vbnc: replica of the memory gate-source voltage plus drain room, diode-connected nfet_01v8 at 20 uA
XMp3  pc   vbp  vdd  vdd sky130_fd_pr__pfet_01v8     w=4 l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit PMOS
XMpc3 vbnc vbpc pc   vdd sky130_fd_pr__pfet_01v8     w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ its cascode
XMnr  vbnc vbnc vss  vss sky130_fd_pr__nfet_01v8     w=1 l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L half the unit sink: VGS 1.01 V at 20 uA (tt), follows the NMOS threshold
.ends bias
