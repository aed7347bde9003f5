* res2_imp: impulse response of res2; pole, radius and common-mode decay
* A differential impulse of IDAC/20 (14 uA per side, +14 uA into ip, -14 uA into in: the size of DAC2's
* step, which is what res2's input carries, and 0.05 IDAC rather than res1's 0.1 IDAC) for one write of P2
* (clock 2, phi1); the comparator copy -Q2 into op/on is sampled once a clock at 12.0 ns + n T (end of
* phi1, where A_Q2 holds and op/on are valid) over 100 clocks. A second run puts the same impulse into ip
* and in with the same sign (common mode), and a third runs the 100 clocks with no impulse: the post script
* subtracts its output from both responses, sample by sample (benches/res1_imp.sp says why). benches/res_imp.py
* fits and prints pole_err_pct, radius, cm_decay. The block's supply current, averaged over clocks 40 to 80 of the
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
* before p2 rises at 63.73 ns.
Vimp imp 0 PWL(0 0 50.4n 0 50.5n 1 63.4n 1 63.5n 0)
Vmode mode 0 DC -1
Vamp amp 0 DC 1
Bip 0 ip I=14u*v(imp)*v(amp)
Bin 0 in I=14u*v(imp)*v(mode)*v(amp)
.control
set num_threads=1
save vop#branch von#branch vsup#branch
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
alter vmode dc=1
tran 0.05n 700n 0 0.1n
wrdata imp_cm.txt vop#branch von#branch
* the run without impulse, as long as the first: the post script subtracts it from both responses. Its first
* step is half the others' (tstep 0.025 ns), as in benches/res1_imp_meas.inc, whose idle run stopped on
* 'timestep too small' with 0.05 ns (res1 alone at tt).
alter vamp dc=0
tran 0.025n 2640n 0 0.1n
wrdata imp_none.txt vop#branch von#branch
.endc
.end
