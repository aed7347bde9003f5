fe_step: front-end held-current settling after a step of Ibias/2 per side
* A differential step of 140 uA per side (+ into inp, - into inn) arrives at 98 ns, 3 ns before phi1 rises
* (101 ns). The held output is read in the hold phase near its end (24.9 ns into each clock, before phi2
* falls) as the current into op and on from the replica load: held(0) before the step (clock 3),
* held(1) after the first sampling phase (clock 4), held(40) after 40 stationary clocks (clock 43).
* settle_err_pct = 100 |held(1) - held(40)| / (a1 step): the error referred to the input by 1/a1.
* a1 = 1/5. Differential output d = (i(op) - i(on)) / 2, common mode (i(op) + i(on)) / 2, per side.
.include $ROOT/benches/phases.inc
.include $ROOT/benches/fe_bench.inc

Vdd vdd 0 {vdd}
Vss vss 0 0
Xdut inp inn op on p1 p1d p1db vbp vbpc vbn vbnc vdd vss fe_sh

Xlp up vbp vbpc vbnc vdd fe_rep
Xln un vbp vbpc vbnc vdd fe_rep
.include $ROOT/benches/fe_step_meas.inc
.end
