* res1_imp: impulse response of res1; pole, radius and common-mode decay
* A differential impulse of 0.1 IDAC (28 uA per side, +28 uA into ip, -28 uA into in) for one write of P1
* (clock 2, phi2); the output a2 Q1(n-1) into op/on is sampled once a clock at 12.0 ns + n T (end of phi1,
* where B_Q1 holds and op/on are valid) over 100 clocks. A second run puts the same impulse into ip and in
* with the same sign (common mode). benches/res_imp.py fits and prints pole_err_pct, radius, cm_decay.
* op/on are loaded by voltage sources at 0.6 V, near res2's memory gate voltage (res2's input bus).
.param vdd=1.8
Vdd vdd 0 {vdd}
.include $ROOT/benches/res_ideal.inc
Xdut ip in op on p1 p2 p1d p2d p1db p2db vbp vbpc vbn vbnc vdd 0 res1
Vop op 0 0.6
Von on 0 0.6
* impulse shape: on from 63.0 ns to 75.2 ns (covers p2d of clock 2: 63.8 to 75.4 ns; p2 falls at 75.0 ns)
Vimp imp 0 PWL(0 0 62.9n 0 63.0n 1 75.1n 1 75.2n 0)
Vmode mode 0 DC -1
Bip 0 ip I=28u*v(imp)
Bin 0 in I=28u*v(imp)*v(mode)
.control
set num_threads=1
save vop#branch von#branch
tran 0.02n 2640n 0 0.02n
wrdata imp_diff.txt vop#branch von#branch
alter vmode dc=1
tran 0.02n 1000n 0 0.02n
wrdata imp_cm.txt vop#branch von#branch
.endc
.end
