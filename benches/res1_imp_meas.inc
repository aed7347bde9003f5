* res1_imp_meas.inc: res1_imp's cell, stimulus and read-out, shared by res1_imp (res1 with the bias block) and
* res1_imp_alone (res1 alone, ideal bias); benches/res1_imp.sp says what it measures.
Vsup vdd vddb 0
Xdut ip in op on p1 p2 p1d p2d p1db p2db vbp vbpc vbn vbnc vddb 0 res1
Vop op 0 0.6
Von on 0 0.6
* impulse shape: on from 63.0 ns to 76.0 ns, a steady current through the whole write of P1 in clock 2 (50 % points
* of benches/phases.inc, sd_logic's timing at tt: p2d joins the bus to X at 64.22 ns, p2 opens the memory
* switches at 75.26 ns, p2db takes the bus to the dump at 75.75 ns), off while the bus is on its dump and
* before p1 rises at 76.23 ns. Vamp is the per-side amplitude in uA: 28 (differential run), 20 (common-mode run),
* 0 (idle run).
Vimp imp 0 PWL(0 0 62.9n 0 63.0n 1 75.9n 1 76.0n 0)
Vmode mode 0 DC -1
Vamp amp 0 DC 28
Bip 0 ip I=1u*v(imp)*v(amp)
Bin 0 in I=1u*v(imp)*v(mode)*v(amp)
* Common-mode read-out: each memory cell's current at the cell's nets, so that the drawn res1 reads as the
* schematic does (as benches/res_step.sp reads A_P1). Per cell and side a replica of the memory device and its
* cascode (nfet_01v8_lvt L=0.5 in 2 um fingers, the cascode of the same W at vbnc: P1 W=96 nf=48, Q1 W=48 nf=24)
* has its gate on the cell's memory gate and its drain on the integrator's node X through ideal voltage copies,
* so it carries what the memory device carries at those voltages; read by the ammeters Vc<cell><side>.
Bgap1p gap1p 0 V = v(xdut.gap1p)
Bgap1n gap1n 0 V = v(xdut.gap1n)
Bgbp1p gbp1p 0 V = v(xdut.gbp1p)
Bgbp1n gbp1n 0 V = v(xdut.gbp1n)
Bgaq1p gaq1p 0 V = v(xdut.gaq1p)
Bgaq1n gaq1n 0 V = v(xdut.gaq1n)
Bgbq1p gbq1p 0 V = v(xdut.gbq1p)
Bgbq1n gbq1n 0 V = v(xdut.gbq1n)
Bxp1p xp1p 0 V = v(xdut.xp1p)
Bxp1n xp1n 0 V = v(xdut.xp1n)
Bxq1p xq1p 0 V = v(xdut.xq1p)
Bxq1n xq1n 0 V = v(xdut.xq1n)
Vcap1p xp1p dap1p 0
Vcap1n xp1n dap1n 0
Vcbp1p xp1p dbp1p 0
Vcbp1n xp1n dbp1n 0
Vcaq1p xq1p daq1p 0
Vcaq1n xq1n daq1n 0
Vcbq1p xq1p dbq1p 0
Vcbq1n xq1n dbq1n 0
XRCap1p dap1p vbnc sap1p 0 sky130_fd_pr__nfet_01v8_lvt w=96 l=0.5 nf=48 ad=14.4 as=14.4 pd=96 ps=96
XRMap1p sap1p gap1p  0   0 sky130_fd_pr__nfet_01v8_lvt w=96 l=0.5 nf=48 ad=14.4 as=14.4 pd=96 ps=96
XRCap1n dap1n vbnc sap1n 0 sky130_fd_pr__nfet_01v8_lvt w=96 l=0.5 nf=48 ad=14.4 as=14.4 pd=96 ps=96
XRMap1n sap1n gap1n  0   0 sky130_fd_pr__nfet_01v8_lvt w=96 l=0.5 nf=48 ad=14.4 as=14.4 pd=96 ps=96
XRCbp1p dbp1p vbnc sbp1p 0 sky130_fd_pr__nfet_01v8_lvt w=96 l=0.5 nf=48 ad=14.4 as=14.4 pd=96 ps=96
XRMbp1p sbp1p gbp1p  0   0 sky130_fd_pr__nfet_01v8_lvt w=96 l=0.5 nf=48 ad=14.4 as=14.4 pd=96 ps=96
XRCbp1n dbp1n vbnc sbp1n 0 sky130_fd_pr__nfet_01v8_lvt w=96 l=0.5 nf=48 ad=14.4 as=14.4 pd=96 ps=96
XRMbp1n sbp1n gbp1n  0   0 sky130_fd_pr__nfet_01v8_lvt w=96 l=0.5 nf=48 ad=14.4 as=14.4 pd=96 ps=96
XRCaq1p daq1p vbnc saq1p 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=24 ad=7.2 as=7.2 pd=48 ps=48
XRMaq1p saq1p gaq1p  0   0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=24 ad=7.2 as=7.2 pd=48 ps=48
XRCaq1n daq1n vbnc saq1n 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=24 ad=7.2 as=7.2 pd=48 ps=48
XRMaq1n saq1n gaq1n  0   0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=24 ad=7.2 as=7.2 pd=48 ps=48
XRCbq1p dbq1p vbnc sbq1p 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=24 ad=7.2 as=7.2 pd=48 ps=48
XRMbq1p sbq1p gbq1p  0   0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=24 ad=7.2 as=7.2 pd=48 ps=48
XRCbq1n dbq1n vbnc sbq1n 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=24 ad=7.2 as=7.2 pd=48 ps=48
XRMbq1n sbq1n gbq1n  0   0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=24 ad=7.2 as=7.2 pd=48 ps=48
.control
set num_threads=1
save vop#branch von#branch vsup#branch vcap1p#branch vcap1n#branch vcbp1p#branch vcbp1n#branch vcaq1p#branch vcaq1n#branch vcbq1p#branch vcbq1n#branch
tran 0.05n 2640n 0 0.05n
wrdata imp_diff.txt vop#branch von#branch
meas tran isup avg vsup#branch from=1000n to=2000n
let i_res1_ma = 1e3 * isup
print i_res1_ma
* common-mode run: 20 uA per side into ip and in, the same sign, in the same write of P1; the cells' currents
alter vmode dc=1
alter vamp dc=20
tran 0.05n 700n 0 0.05n
wrdata cm_res1_imp.txt vcap1p#branch vcap1n#branch vcbp1p#branch vcbp1n#branch vcaq1p#branch vcaq1n#branch vcbq1p#branch vcbq1n#branch
* the run without impulse, as long as the first: the post script subtracts it from the responses. Its first
* step is half the others' (tstep 0.025 ns): with 0.05 ns it stopped on 'timestep too small' at p2d's edge
* 66 clocks in on res1 alone at tt (res1_imp_alone, design run), where the runs with an impulse pass.
alter vamp dc=0
tran 0.025n 2640n 0 0.05n
wrdata imp_none.txt vop#branch von#branch
wrdata cm_res1_none.txt vcap1p#branch vcap1n#branch vcbp1p#branch vcbp1n#branch vcaq1p#branch vcaq1n#branch vcbq1p#branch vcbq1n#branch
.endc
