* res_step: large-signal settling of res1's P1 write cell (writes of +-270 uA, P1's peak at -3 dBFS)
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
Bip 0 ip I=270u*(v(h7) > 0.5 ? 1 : v(sgn))
Bin 0 in I=-270u*(v(h7) > 0.5 ? 1 : v(sgn))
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
.endc
.end
