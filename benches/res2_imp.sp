* res2_imp: impulse response of res2; pole, radius and common-mode decay
* A differential impulse of IDAC/20 (14 uA per side, +14 uA into ip, -14 uA into in: the size of DAC2's
* step, which is what res2's input carries, and 0.05 IDAC rather than res1's 0.1 IDAC) for one write of P2
* (clock 2, phi1); the comparator copy -Q2 into op/on is sampled once a clock at 12.0 ns + n T (end of
* phi1, where A_Q2 holds and op/on are valid) over 100 clocks. A second run puts the same impulse into ip
* and in with the same sign (common mode). benches/res_imp.py fits and prints pole_err_pct, radius, cm_decay.
* op/on are loaded by voltage sources at 0.6 V, near the comparator's input.
.param vdd=1.8
Vdd vdd 0 {vdd}
.include $ROOT/benches/res_ideal.inc
Xdut ip in op on p1 p2 p1d p2d p1db p2db vbp vbpc vbn vbnc vdd 0 res2
Vop op 0 0.6
Von on 0 0.6
* impulse shape: on from 50.5 ns to 62.7 ns (covers p1d of clock 2: 51.4 to 62.9 ns; p1 falls at 62.5 ns)
Vimp imp 0 PWL(0 0 50.4n 0 50.5n 1 62.6n 1 62.7n 0)
Vmode mode 0 DC -1
Bip 0 ip I=14u*v(imp)
Bin 0 in I=14u*v(imp)*v(mode)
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
