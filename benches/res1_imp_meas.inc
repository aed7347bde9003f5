* res1_imp_meas.inc: res1_imp's cell, stimulus and read-out, shared by res1_imp (res1 with the bias block) and
* res1_imp_alone (res1 alone, ideal bias); benches/res1_imp.sp says what it measures.
Vsup vdd vddb 0
Xdut ip in op on p1 p2 p1d p2d p1db p2db vbp vbpc vbn vbnc vddb 0 res1
Vop op 0 0.6
Von on 0 0.6
* impulse shape: on from 63.0 ns to 76.0 ns, a steady current through the whole write of P1 in clock 2 (50 % points
* of benches/phases.inc, sd_logic's timing at tt: p2d joins the bus to X at 64.22 ns, p2 opens the memory
* switches at 75.26 ns, p2db takes the bus to the dump at 75.75 ns), off while the bus is on its dump and
* before p1 rises at 76.23 ns.
Vimp imp 0 PWL(0 0 62.9n 0 63.0n 1 75.9n 1 76.0n 0)
Vmode mode 0 DC -1
Vamp amp 0 DC 1
Bip 0 ip I=28u*v(imp)*v(amp)
Bin 0 in I=28u*v(imp)*v(mode)*v(amp)
.control
set num_threads=1
save vop#branch von#branch vsup#branch
tran 0.05n 2640n 0 0.05n
wrdata imp_diff.txt vop#branch von#branch
meas tran isup avg vsup#branch from=1000n to=2000n
let i_res1_ma = 1e3 * isup
print i_res1_ma
alter vmode dc=1
tran 0.05n 700n 0 0.05n
wrdata imp_cm.txt vop#branch von#branch
* the run without impulse, as long as the first: the post script subtracts it from both responses. Its first
* step is half the others' (tstep 0.025 ns): with 0.05 ns it stopped on 'timestep too small' at p2d's edge
* 66 clocks in on res1 alone at tt (res1_imp_alone, design run), where the runs with an impulse pass.
alter vamp dc=0
tran 0.025n 2640n 0 0.05n
wrdata imp_none.txt vop#branch von#branch
.endc
