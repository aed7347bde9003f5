* res1_imp: impulse response of res1; pole, radius and common-mode decay
* A differential impulse of 0.1 IDAC (28 uA per side, +28 uA into ip, -28 uA into in) for one write of P1
* (clock 2, phi2); the output a2 Q1(n-1) into op/on is sampled once a clock at 12.0 ns + n T (end of phi1,
* where B_Q1 holds and op/on are valid) over 100 clocks. A second run puts the same impulse into ip and in
* with the same sign (common mode), and a third the same run with no impulse, whose
* output the post script subtracts: the start-up from reset is not over by clock 2 and would otherwise read as
* a slow common-mode response. benches/res_imp.py fits and prints pole_err_pct, radius, cm_decay. The block's
* supply current, averaged over clocks 40 to 80 of the first run, is printed in mA.
* op/on are loaded by voltage sources at 0.6 V, near res2's memory gate voltage (res2's input bus).
Vdd vdd 0 {vdd}
.include $ROOT/benches/phases.inc
.include $ROOT/benches/phases2.inc
* The block has its own supply branch (Vsup, 0 V), so its current is read apart from the bench's bias.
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
alter vamp dc=0
tran 0.05n 700n 0 0.05n
wrdata imp_cm0.txt vop#branch von#branch
.endc
.end
