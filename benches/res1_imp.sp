* res1_imp: impulse response of res1; pole, radius and the writing cells' common mode
* A differential impulse of 0.1 IDAC (28 uA per side, +28 uA into ip, -28 uA into in) for one write of P1
* (clock 2, phi2); the output a2 Q1(n-1) into op/on is sampled once a clock at 12.0 ns + n T (end of phi1,
* where B_Q1 holds and op/on are valid) over 100 clocks. A third run runs the 100 clocks with no impulse: the
* post script subtracts its output from the response, sample by sample, so that it is the response to the
* impulse alone. The idle output is not constant: the start-up from reset is not over by clock 2, and the drawn
* cell on ideal bias lines wanders by about 0.5 uA differential at ss_cold (docs/failures.md, The impulse
* benches' baseline). benches/res_imp.py fits and prints pole_err_pct, radius and first_amp_ua.
* Common mode (design review, Review of stage 3, D3): every memory cell's drain current per side is read by a
* replica at the cell's nets (benches/res1_imp_meas.inc), in the idle run and in a second run that puts 20 uA per
* side into ip and in with the same sign (current into the bus) during the same write of P1. benches/res_imp.py
* reads each cell's common mode at the end of each of its writes (both phases) and prints cm_alt_ua, the two-phase
* alternation of each integrator's writes in the idle run, and cm_left_pct, what the common-mode impulse leaves
* in any cell's write one clock or more after it, in % of 20 uA.
* The block's supply current, averaged over clocks 40 to 80 of the first run, is printed in mA.
* op/on are loaded by voltage sources at 0.6 V, near res2's memory gate voltage (res2's input bus).
Vdd vdd 0 {vdd}
.include $ROOT/benches/phases.inc
.include $ROOT/benches/phases2.inc
* The block has its own supply branch (Vsup, 0 V), so its current is read apart from the bench's bias.
.include $ROOT/benches/res1_imp_meas.inc
.end
