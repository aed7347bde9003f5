* res_step: large-signal settling of res1's P1 write cell (writes of +-270 uA, P1's peak at -3 dBFS) and of its
* Q1 write cell (Q1's real steps at -3 dBFS: the largest and the one that reaches Q1's peak)
* An input sequence into ip/in (per side, +u into ip, -u into in; u set at 5 ns into each clock, while the
* bus is on its dump) drives the loop so that A_P1 writes +-a (a = 270 uA: P1's peak at -3 dBFS, 0.96 IDAC =
* 269 uA, the architecture's peak state) on alternate clocks: u = -a/2, +a/2 in clocks 2 and 3 (P1 = -a/2,
* then +a with Q1 = -a/2), then -a, +a, ... so that P1 = -a, +a, -a ... and Q1 = +-a/2. Every write from
* clock 4 on is a step of 2a. For the first cut's P1 (I_P = 300 uA) a was 0.9 I_P; stage 2 biases P1 at
* I_P = 24 units, 492 uA at tt (res1's header), so the same writes are +-0.55 I_P: the bench writes P1's real
* peak, and its error stays divided by 300 uA (0.05 % is 0.15 uA, tighter than 0.05 % of 492 uA). Writes of
* +-0.9 of the new I_P would exceed any state the loop reaches below overload (docs/noise.md has that probe).
* Phases: sd_logic itself makes them from the bench's phi1 and phi2 (benches/phases_logic.inc), so each corner
* drives its own edges: with tt's edges the first cut read 0.72 % at ss_cold and 0.52 % with ss_cold's own
* (docs/corners.md).
* A_P1's memory current is read at the cell's nets, so that the drawn res1 (extracted, its devices renumbered)
* reads as the schematic does: per side a replica of the memory device and its cascode (nfet_01v8_lvt W = 96,
* L = 0.5, 48 fingers each, as res1's P1) has its gate on A_P1's held gate (gap1p, gap1n) and its drain on P1's
* node X (xp1p, xp1n) through ideal voltage copies, so it carries what the memory device carries at those
* voltages; its cascode's gate is on vbnc. The replica takes the same model at the corner and no mismatch.
* The differential current of A_P1's memory devices is read at 199.9 ns and 224.9 ns, 0.1 ns before phi2's
* 50 % fall (p2 falls 0.20 to 0.36 ns after phi2 over the corners, sd_logic's header), in clock 7 (write from
* -a to +a) and clock 8 (from +a to -a).
* The settled values come from the same runs with that write held on for 100 ns (phi2 held high and phi1 low
* from 14 ns into the clock, so p2, p2d stay high; input held).
* settle_err_pct = 100 * max |written - settled| / 300 uA. The signed errors (written - settled, in the
* direction of the step: positive is an overshoot, negative a write short of its value) and the clock-8 error
* left 2 and 10 ns after the write window's end (from the held run) separate an overshoot from a slow tail.
* Q1 (design review, Review of stage 3, D4): A_Q1 writes Q1's real steps, taken from the model's state record:
* the ideal loop (model/loop.py, Loop with its defaults) at -3 dBFS, 2^15 clocks, the tone of the model's SNDR
* (coherent_tone: the bin nearest fs/4 + 25 kHz, amplitude 10^(-3/20) IDAC), states in IDAC units, 1 IDAC =
* 280 uA per side. Q1's peak in that record is 0.6247 IDAC (clock 6, in the start; 0.6038 after clock 1000), its
* largest write |Q1(n) - Q1(n-1)| = |k2 P1(n-1)| 0.9479 IDAC (P1's peak, clock 28097):
*   write 1, the largest: Q1 -0.42753 -> +0.52036 (-119.71 -> +145.70 uA), step 265.41 uA (clock 28097; Q1 two
*            clocks before -0.20664, P1 before the write -0.22090 and +0.94789)
*   write 2, to the peak: Q1 -0.19674 -> +0.62473 (-55.09 -> +174.92 uA), step 230.01 uA (clock 6; Q1 two clocks
*            before -0.28317, P1 before the write +0.08643 and +0.82147)
* res1's own equations (its header): phi1(m): Q1 <- Q1 + k2 P1 (A_Q1 writes); phi2(m): P1 <- P1 + u - k1 Q1, u
* the input on ip/in, so u(m) = P1(m) - P1(m-1) + k1 Q1(m) sets P1 at will each clock. From reset the input (set
* 5 ns into each clock, as above; IDAC) u = -0.20664, -0.42753, +0.31373, -0.71070, +0.32362, +0.34156 in clocks 2
* to 7 makes P1 = -0.20664, -0.22090, +0.94789, -0.80353, +0.08643, +0.82147 and Q1 (A_Q1's writes in clocks 3 to
* 8) = -0.20664, -0.42753, +0.52036, -0.28317, -0.19674, +0.62473: each test write comes after the record's own
* two writes before it (the previous state and the step), and |u| stays below 0.72 IDAC. Write 1 is A_Q1's write
* in clock 5, write 2 in clock 8; A_Q1's current is read as A_P1's, by per-side replicas (W = 48, L = 0.5, 24
* fingers, as res1's Q1) on gaq1p, gaq1n and xq1p, xq1n, 0.1 ns before phi1's 50 % fall (137.4 ns, 212.4 ns), and
* its previous writes at 112.4 ns and 187.4 ns. The settled values come from the same input with that write held
* on for 100 ns (benches/phases_logic.inc's frz1: phi1 held high and phi2 low from tfrz1 = 134 ns or 209 ns, 8 ns
* into the write; the input held at its value then). The states are the circuit's (its copy ratios, not exactly
* the model's): each error is against the settled value of the same write.
* settle_q_err_pct = 100 * max over both writes |written - settled| / |step| (265.41 and 230.01 uA). The signed
* errors over_q1_pct, over_q2_pct (written - settled, in the direction of the step: positive is an overshoot)
* and what is left 2 and 10 ns after each write's window (from the held runs, left_q1_2ns_pct ...) in the same
* units, in the direction of each step (from the circuit's previous write of A_Q1); drift_q1_pct, drift_q2_pct:
* the held value's change over the hold's last 50 ns, in the same units (the reference's own drift: while phi1
* is held, A_P1 holds for 100 ns and the k2 copy reads its gate). k2in_q1_pct, k2in_q2_pct: the change of the k2
* copy's differential NMOS current (A_Q1's input, read by replicas of the copy on A_P1's gates and Q1's X) from
* the write's end to the settled read, in the same units and direction, and own_q1_pct, own_q2_pct = over - k2in:
* what is left of the error once the input's own change is taken out (an estimate: the copy's PMOS bias and the
* steering switch are left out). On the present res1 A_P1's held gates keep moving for about 20 ns after its switch opens, so
* the 100 ns reference carries a change of A_Q1's input that a 12 ns hold in the loop does not (design run, tt).
* Numerical floor: the replicas change no node of the cell but do change the time steps; adding the four of the k2
* copy moved settle_q_err_pct by 0.008 % at tt and 0.031 % at ss_hot, and settle_err_pct by 0.006 % at tt
* (design runs on the schematic res1, this maximum step). The P1 runs drive sgn (qs = 0),
* the Q1 runs uq alone (qsel = 1).
Vdd vdd 0 {vdd}
.include $ROOT/benches/phases_logic.inc
Xdut ip in op on p1 p2 p1d p2d p1db p2db vbp vbpc vbn vbnc vdd 0 res1
Vop op 0 0.6
Von on 0 0.6
Vsgn sgn 0 PWL(0 0 55n 0 55.1n -0.5 80n -0.5 80.1n 0.5 105n 0.5 105.1n -1 130n -1 130.1n 1 155n 1 155.1n -1
+ 180n -1 180.1n 1 205n 1 205.1n -1)
* h7 holds the input at clock 7's value (+a) from th7 on, for clock 7's settling reference
.param th7=1
Vh7 h7 0 PWL(0 0 {th7} 0 {th7+0.1n} 1)
* Q1's input sequence (IDAC), its corners at the same instants as sgn's; qs selects it (Q1 runs), hq holds it
* at uhq from thq on (Q1's settling references)
Vuq uq 0 PWL(0 0 55n 0 55.1n -0.20663543 80n -0.20663543 80.1n -0.42753328 105n -0.42753328 105.1n 0.31372548
+ 130n 0.31372548 130.1n -0.71070118 155n -0.71070118 155.1n 0.32361873 180n 0.32361873 180.1n 0.34156313)
Vqs qs 0 DC {qsel}
.param qsel=0 thq=1 uhq=0
Vhq hq 0 PWL(0 0 {thq} 0 {thq+0.1n} 1)
Bip 0 ip I=v(qs) > 0.5 ? 280u*(v(hq) > 0.5 ? {uhq} : v(uq)) : 270u*(v(h7) > 0.5 ? 1 : v(sgn))
Bin 0 in I=v(qs) > 0.5 ? -280u*(v(hq) > 0.5 ? {uhq} : v(uq)) : -270u*(v(h7) > 0.5 ? 1 : v(sgn))
* replicas of A_P1's memory device with its cascode, one per side, read through ammeters Vrp, Vrn
Brgp rgp 0 V = v(xdut.gap1p)
Brgn rgn 0 V = v(xdut.gap1n)
Brxp rxp 0 V = v(xdut.xp1p)
Brxn rxn 0 V = v(xdut.xp1n)
Vrp  rxp rxpm 0
Vrn  rxn rxnm 0
XRMp rdp  rgp  0 0 sky130_fd_pr__nfet_01v8_lvt w=96 l=0.5 nf=48 ad=14.4 as=14.4 pd=96 ps=96
XRCp rxpm vbnc rdp 0 sky130_fd_pr__nfet_01v8_lvt w=96 l=0.5 nf=48 ad=14.4 as=14.4 pd=96 ps=96
XRMn rdn  rgn  0 0 sky130_fd_pr__nfet_01v8_lvt w=96 l=0.5 nf=48 ad=14.4 as=14.4 pd=96 ps=96
XRCn rxnm vbnc rdn 0 sky130_fd_pr__nfet_01v8_lvt w=96 l=0.5 nf=48 ad=14.4 as=14.4 pd=96 ps=96
* replicas of A_Q1's memory device with its cascode (W=48, 24 fingers), read through Vqp, Vqn
Bqgp qgp 0 V = v(xdut.gaq1p)
Bqgn qgn 0 V = v(xdut.gaq1n)
Bqxp qxp 0 V = v(xdut.xq1p)
Bqxn qxn 0 V = v(xdut.xq1n)
Vqp  qxp qxpm 0
Vqn  qxn qxnm 0
XQMp qdp  qgp  0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=24 ad=7.2 as=7.2 pd=48 ps=48
XQCp qxpm vbnc qdp 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=24 ad=7.2 as=7.2 pd=48 ps=48
XQMn qdn  qgn  0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=24 ad=7.2 as=7.2 pd=48 ps=48
XQCn qxnm vbnc qdn 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=24 ad=7.2 as=7.2 pd=48 ps=48
* replicas of the k2 copy's NMOS device with its cascode (W=96.48 in 48 fingers, as res1's XK2), gate on A_P1's
* held gate, drain on Q1's node X of the other side (the copy's outputs are crossed), read through Vkp, Vkn: the
* copy's input to A_Q1's write, for the split below
Bkxp kxp 0 V = v(xdut.xq1n)
Bkxn kxn 0 V = v(xdut.xq1p)
Vkp  kxp kxpm 0
Vkn  kxn kxnm 0
XKMp kdp  rgp  0 0 sky130_fd_pr__nfet_01v8_lvt w=96.48 l=0.5 nf=48 ad=14.472 as=14.472 pd=96.48 ps=96.48
XKCp kxpm vbnc kdp 0 sky130_fd_pr__nfet_01v8_lvt w=96.48 l=0.5 nf=48 ad=14.472 as=14.472 pd=96.48 ps=96.48
XKMn kdn  rgn  0 0 sky130_fd_pr__nfet_01v8_lvt w=96.48 l=0.5 nf=48 ad=14.472 as=14.472 pd=96.48 ps=96.48
XKCn kxnm vbnc kdn 0 sky130_fd_pr__nfet_01v8_lvt w=96.48 l=0.5 nf=48 ad=14.472 as=14.472 pd=96.48 ps=96.48
.control
set num_threads=1
* maximum step 0.05 ns: against 0.02 ns the settle_err_pct figures agree within 0.0005 % at every corner (0.0949 /
* 0.2289 / 0.0861 / 0.0206 against 0.095 / 0.229 / 0.086 / 0.021 %, extracted res1; design runs of this stage
* and the CI run on 46aa495), 3 to 4 minutes a run beside five to seven other runs, where 0.02 ns took 11 to 12
* minutes a run in that CI run
save i(Vrp) i(Vrn)
tran 0.02n 230n 0 0.05n
let ia = (i(Vrp) - i(Vrn)) / 2
meas tran w7 find ia at=199.9n
meas tran w8 find ia at=224.9n
alterparam tfrz=214n
reset
save i(Vrp) i(Vrn)
tran 0.02n 314n 0 0.05n
let ia = (i(Vrp) - i(Vrn)) / 2
meas tran s8 find ia at=313.8n
meas tran h8a find ia at=227.2n
meas tran h8b find ia at=235.2n
alterparam tfrz=189n
alterparam th7=189n
reset
save i(Vrp) i(Vrn)
tran 0.02n 289n 0 0.05n
let ia = (i(Vrp) - i(Vrn)) / 2
meas tran s7 find ia at=288.8n
let e7 = abs(tran1.w7 - s7)
let e8 = abs(tran1.w8 - tran2.s8)
let emax = (e7 + e8 + abs(e7 - e8)) / 2
let write_up_ua = 1e6 * tran1.w7
let write_down_ua = 1e6 * tran1.w8
let err_up_pct = 100 * e7 / 300u
let err_down_pct = 100 * e8 / 300u
let over_up_pct = 100 * (tran1.w7 - s7) / 300u
let over_down_pct = -100 * (tran1.w8 - tran2.s8) / 300u
let left8_2ns_pct = -100 * (tran2.h8a - tran2.s8) / 300u
let left8_10ns_pct = -100 * (tran2.h8b - tran2.s8) / 300u
let settle_err_pct = 100 * emax / 300u
print write_up_ua write_down_ua err_up_pct err_down_pct over_up_pct over_down_pct left8_2ns_pct left8_10ns_pct settle_err_pct
* --- Q1: the written run (both writes), then each write held on
alterparam tfrz=1
alterparam th7=1
alterparam qsel=1
reset
save i(Vqp) i(Vqn) i(Vkp) i(Vkn)
tran 0.02n 213n 0 0.05n
let iq = (i(Vqp) - i(Vqn)) / 2
let ik = (i(Vkp) - i(Vkn)) / 2
meas tran q1a find iq at=112.4n
meas tran q1w find iq at=137.4n
meas tran p1w find ik at=137.4n
meas tran q2a find iq at=187.4n
meas tran q2w find iq at=212.4n
meas tran p2w find ik at=212.4n
alterparam tfrz1=134n
alterparam thq=134n
alterparam uhq=-0.71070118
reset
save i(Vqp) i(Vqn) i(Vkp) i(Vkn)
tran 0.02n 234n 0 0.05n
let iq = (i(Vqp) - i(Vqn)) / 2
let ik = (i(Vkp) - i(Vkn)) / 2
meas tran q1s find iq at=233.8n
meas tran p1s find ik at=233.8n
meas tran q1h2 find iq at=139.7n
meas tran q1h10 find iq at=147.7n
meas tran q1m find iq at=183.8n
alterparam tfrz1=209n
alterparam thq=209n
alterparam uhq=0.34156313
reset
save i(Vqp) i(Vqn) i(Vkp) i(Vkn)
tran 0.02n 309n 0 0.05n
let iq = (i(Vqp) - i(Vqn)) / 2
let ik = (i(Vkp) - i(Vkn)) / 2
meas tran q2s find iq at=308.8n
meas tran p2s find ik at=308.8n
meas tran q2h2 find iq at=214.7n
meas tran q2h10 find iq at=222.7n
meas tran q2m find iq at=258.8n
let sq1 = 265.41u
let sq2 = 230.01u
let eq1 = abs(tran4.q1w - tran5.q1s)
let eq2 = abs(tran4.q2w - q2s)
let eqmax = (eq1 / sq1 + eq2 / sq2 + abs(eq1 / sq1 - eq2 / sq2)) / 2
let q1_from_ua = 1e6 * tran4.q1a
let q1_write_ua = 1e6 * tran4.q1w
let q2_from_ua = 1e6 * tran4.q2a
let q2_write_ua = 1e6 * tran4.q2w
let err_q1_pct = 100 * eq1 / sq1
let err_q2_pct = 100 * eq2 / sq2
* the direction of each step, from the circuit's own previous write
let d1 = (tran4.q1w - tran4.q1a) / abs(tran4.q1w - tran4.q1a)
let d2 = (tran4.q2w - tran4.q2a) / abs(tran4.q2w - tran4.q2a)
let over_q1_pct = 100 * d1 * (tran4.q1w - tran5.q1s) / sq1
let over_q2_pct = 100 * d2 * (tran4.q2w - q2s) / sq2
let left_q1_2ns_pct = 100 * d1 * (tran5.q1h2 - tran5.q1s) / sq1
let left_q1_10ns_pct = 100 * d1 * (tran5.q1h10 - tran5.q1s) / sq1
let left_q2_2ns_pct = 100 * d2 * (q2h2 - q2s) / sq2
let left_q2_10ns_pct = 100 * d2 * (q2h10 - q2s) / sq2
let drift_q1_pct = 100 * d1 * (tran5.q1s - tran5.q1m) / sq1
let drift_q2_pct = 100 * d2 * (q2s - q2m) / sq2
let k2in_q1_pct = 100 * d1 * (tran4.p1w - tran5.p1s) / sq1
let k2in_q2_pct = 100 * d2 * (tran4.p2w - p2s) / sq2
let own_q1_pct = over_q1_pct - k2in_q1_pct
let own_q2_pct = over_q2_pct - k2in_q2_pct
let settle_q_err_pct = 100 * eqmax
print q1_from_ua q1_write_ua q2_from_ua q2_write_ua err_q1_pct err_q2_pct over_q1_pct over_q2_pct left_q1_2ns_pct left_q1_10ns_pct left_q2_2ns_pct left_q2_10ns_pct drift_q1_pct drift_q2_pct k2in_q1_pct k2in_q2_pct own_q1_pct own_q2_pct settle_q_err_pct
.endc
.end
