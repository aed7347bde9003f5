* res2_imp: impulse response of res2; pole, radius and the writing cells' common mode
* A differential impulse of IDAC/20 (14 uA per side, +14 uA into ip, -14 uA into in: the size of DAC2's
* step, which is what res2's input carries, and 0.05 IDAC rather than res1's 0.1 IDAC) for one write of P2
* (clock 2, phi1); the comparator copy -Q2 into op/on is sampled once a clock at 12.0 ns + n T (end of
* phi1, where A_Q2 holds and op/on are valid) over 100 clocks. A third run runs the 100 clocks with no impulse:
* the post script subtracts its output from the response, sample by sample (benches/res1_imp.sp says why).
* benches/res_imp.py fits and prints pole_err_pct, radius and first_amp_ua.
* Common mode (design review, Review of stage 3, D3), as in res1_imp: every memory cell's drain current per side
* is read by a replica at the cell's nets (below), in the idle run and in a second run that puts 20 uA per side
* into ip and in with the same sign (current into the bus) during the same write of P2; benches/res_imp.py prints
* cm_alt_ua and cm_left_pct (its header). The block's supply current, averaged over clocks 40 to 80 of the
* first run, is printed in mA.
* op/on are loaded by the comparator itself, as in the top (res2's op into cmp's in, on into ip), through
* 0 V sources that read the currents: the copy's drains sit where the comparator's inputs sit at each corner
* (about 0.85 V at tt, 0.92 V at ss_cold; cmp's header) and see its bridge and its kickback (review C5: the first
* cut held them at 0.6 V).
Vdd vdd 0 {vdd}
.include $ROOT/benches/phases.inc
.include $ROOT/benches/phases2.inc
* The block has its own supply branch (Vsup, 0 V), so its current is read apart from the bench's bias.
Vsup vdd vddb 0
Xdut ip in op on p1 p2 p1d p2d p1db p2db vbp vbpc vbn vbnc vddb 0 res2
Vop op cn 0
Von on cp 0
Xcmp cp cn p1d q qb vbp vbpc vbn vbnc vdd 0 cmp
* impulse shape: on from 50.5 ns to 63.5 ns, a steady current through the whole write of P2 in clock 2 (50 % points
* of benches/phases.inc, sd_logic's timing at tt: p1d joins the bus to X at 51.72 ns, p1 opens the memory
* switches at 62.76 ns, p1db takes the bus to the dump at 63.25 ns), off while the bus is on its dump and
* before p2 rises at 63.73 ns. Vamp is the per-side amplitude in uA: 14 (differential run), 20 (common-mode run),
* 0 (idle run).
Vimp imp 0 PWL(0 0 50.4n 0 50.5n 1 63.4n 1 63.5n 0)
Vmode mode 0 DC -1
Vamp amp 0 DC 14
Bip 0 ip I=1u*v(imp)*v(amp)
Bin 0 in I=1u*v(imp)*v(mode)*v(amp)
* Common-mode read-out: each memory cell's current at the cell's nets (as benches/res_step.sp reads res1's A_P1).
* Per cell and side a replica of the memory device and its cascode (nfet_01v8_lvt L=0.5 in 2 um fingers, the
* cascode of the same W at vbnc: P2 W=12 nf=6, Q2 W=10 nf=5, as cells/res2.sp) has its gate on the cell's memory
* gate and its drain on the integrator's node X through ideal voltage copies; read by the ammeters Vc<cell><side>.
Bgap2p gap2p 0 V = v(xdut.gap2p)
Bgap2n gap2n 0 V = v(xdut.gap2n)
Bgbp2p gbp2p 0 V = v(xdut.gbp2p)
Bgbp2n gbp2n 0 V = v(xdut.gbp2n)
Bgaq2p gaq2p 0 V = v(xdut.gaq2p)
Bgaq2n gaq2n 0 V = v(xdut.gaq2n)
Bgbq2p gbq2p 0 V = v(xdut.gbq2p)
Bgbq2n gbq2n 0 V = v(xdut.gbq2n)
Bxp2p xp2p 0 V = v(xdut.xp2p)
Bxp2n xp2n 0 V = v(xdut.xp2n)
Bxq2p xq2p 0 V = v(xdut.xq2p)
Bxq2n xq2n 0 V = v(xdut.xq2n)
Vcap2p xp2p dap2p 0
Vcap2n xp2n dap2n 0
Vcbp2p xp2p dbp2p 0
Vcbp2n xp2n dbp2n 0
Vcaq2p xq2p daq2p 0
Vcaq2n xq2n daq2n 0
Vcbq2p xq2p dbq2p 0
Vcbq2n xq2n dbq2n 0
XRCap2p dap2p vbnc sap2p 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=6 ad=1.8 as=1.8 pd=12 ps=12
XRMap2p sap2p gap2p  0   0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=6 ad=1.8 as=1.8 pd=12 ps=12
XRCap2n dap2n vbnc sap2n 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=6 ad=1.8 as=1.8 pd=12 ps=12
XRMap2n sap2n gap2n  0   0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=6 ad=1.8 as=1.8 pd=12 ps=12
XRCbp2p dbp2p vbnc sbp2p 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=6 ad=1.8 as=1.8 pd=12 ps=12
XRMbp2p sbp2p gbp2p  0   0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=6 ad=1.8 as=1.8 pd=12 ps=12
XRCbp2n dbp2n vbnc sbp2n 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=6 ad=1.8 as=1.8 pd=12 ps=12
XRMbp2n sbp2n gbp2n  0   0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=6 ad=1.8 as=1.8 pd=12 ps=12
XRCaq2p daq2p vbnc saq2p 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=5 ad=1.5 as=1.5 pd=10 ps=10
XRMaq2p saq2p gaq2p  0   0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=5 ad=1.5 as=1.5 pd=10 ps=10
XRCaq2n daq2n vbnc saq2n 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=5 ad=1.5 as=1.5 pd=10 ps=10
XRMaq2n saq2n gaq2n  0   0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=5 ad=1.5 as=1.5 pd=10 ps=10
XRCbq2p dbq2p vbnc sbq2p 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=5 ad=1.5 as=1.5 pd=10 ps=10
XRMbq2p sbq2p gbq2p  0   0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=5 ad=1.5 as=1.5 pd=10 ps=10
XRCbq2n dbq2n vbnc sbq2n 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=5 ad=1.5 as=1.5 pd=10 ps=10
XRMbq2n sbq2n gbq2n  0   0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=5 ad=1.5 as=1.5 pd=10 ps=10
.control
set num_threads=1
save vop#branch von#branch vsup#branch vcap2p#branch vcap2n#branch vcbp2p#branch vcbp2n#branch vcaq2p#branch vcaq2n#branch vcbq2p#branch vcbq2n#branch
* maximum step 0.1 ns: against 0.05 ns pole_err_pct and radius agree within 0.003 % and 0.0001 at every corner
* (0.2278 / 0.2258 / 0.1711 / 0.3426 % and 1.0005 / 0.9942 / 0.9975 / 0.9987 against the CI run on 46aa495's
* 0.227 / 0.226 / 0.171 / 0.340 % and 1.0006 / 0.9943 / 0.9975 / 0.9988; design runs of this stage), 5 to 6
* minutes a run beside five to seven other runs. res1_imp keeps 0.05 ns: its radius at ff_hot fell from
* 0.9904 to 0.9877 at 0.1 ns (design run), so its step still moves it.
tran 0.05n 2640n 0 0.1n
wrdata imp_diff.txt vop#branch von#branch
meas tran isup avg vsup#branch from=1000n to=2000n
let i_res2_ma = 1e3 * isup
print i_res2_ma
* common-mode run: 20 uA per side into ip and in, the same sign, in the same write of P2; the cells' currents
alter vmode dc=1
alter vamp dc=20
tran 0.05n 700n 0 0.1n
wrdata cm_res2_imp.txt vcap2p#branch vcap2n#branch vcbp2p#branch vcbp2n#branch vcaq2p#branch vcaq2n#branch vcbq2p#branch vcbq2n#branch
* the run without impulse, as long as the first: the post script subtracts it from the responses. Its first
* step is half the others' (tstep 0.025 ns), as in benches/res1_imp_meas.inc, whose idle run stopped on
* 'timestep too small' with 0.05 ns (res1 alone at tt).
alter vamp dc=0
tran 0.025n 2640n 0 0.1n
wrdata imp_none.txt vop#branch von#branch
wrdata cm_res2_none.txt vcap2p#branch vcap2n#branch vcbp2p#branch vcbp2n#branch vcaq2p#branch vcaq2n#branch vcbq2p#branch vcbq2n#branch
.endc
.end
