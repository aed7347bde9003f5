* sd_logic: phase buffers and delays, DAC1 latch, DAC2 register and output of sinbpsi, from
* sky130_fd_sc_hd kit standard cells only.
*
* Ports: phi1 phi2 d rst p1 p2 p1d p2d p1db p2db y1 y1b y2 y2b dout vdd vss
*   phi1, phi2  the bench's non-overlapping phases (through 100 ohm); each sees one buf_2 input.
*   d           the comparator's decision q (1: current into cmp's ip exceeds that into in).
*   rst         high: p1 = p2 = 1, p1d = p2d = 0, p1db = p2db = 1, register and latch cleared (y1 = y2 = dout = 0).
*   p1, p2      buffered phases (two buf_16 each): memory switches only.
*   p1d, p2d    the phases delayed by about 0.4 ns on both edges (buf_16): steering switches, comparator latch.
*   p1db, p2db  complements of p1d, p2d for the dump switches, made make-before-break: p1db falls about 0.09 ns
*               after p1d rises and rises about 0.1 ns before p1d falls (it is low only while the taps one
*               stage before and one stage after p1d's tap are both high), and it rises only after p1 has fallen.
*   y2, y2b     register (dfrbp) that takes d at the fall of p2d; DAC2 drive. dout = y2.
*   y1, y1b     latch (dlrbp) transparent while phi1 is high and shut in phi2, fed from the register; DAC1 drive.
* Signs: y = 1 when the comparator saw the current into its ip larger than that into in.
*
* Edge order of review finding R6, in one clock (50 % points):
*   p1 rises; p1d rises about 0.4 ns later and p1db falls about 0.09 ns after p1d (dumps open after the
*   steering closes); p1 falls and the phi1 memory switches open; p1db rises and the dumps close; p1d falls
*   about 0.1 ns after that (steering opens, the comparator regenerates); p2 rises 1.0 ns after p1 falls
*   (bench phases); the same for phase 2. The register takes d at the fall of p2d, 0.6 ns before p1 rises;
*   y2 moves 0.25 ns later (tt). The latch opens when phi1 rises and y1 follows within 0.1 ns (tt), in phi1,
*   where DAC1's current goes to res1's dump.
* Margins (bench logic_edges; a switch counts as open below 0.5 V on its gate, a steering gate as moving once
* it leaves 90 % of vdd; r6_margin_min is the least of: memory switch open to steering moving, memory switch
* open to dump closing, each for both phases, and one phase's steering open to the other phase's memory
* switches closing):
*   corner    p1d delay rise/fall   p1db overlap rise/fall   memory open to dump closing   r6_margin_min
*   tt        0.38 / 0.32 ns        0.09 / 0.10 ns           0.14 ns                       0.14 ns
*   ff_hot    0.29 / 0.24 ns        0.06 / 0.07 ns           0.10 ns                       0.10 ns
*   ss_cold   0.55 / 0.45 ns        0.11 / 0.13 ns           0.21 ns                       0.21 ns
*   ff_hot is the short corner: 0.10 ns between the memory switches being open and the dumps starting to close.
*
* Current drawn: 0.19 mA at tt with all switch drive into the bench's loads (0.4 pF on p1, p2, 0.25 pF on each
* delayed phase and complement); 0.21 mA at ff_hot (bench logic_edges, figure idd_ua).
* Switches: none (logic only; the switches driven from here state their own overdrive).
*
* Kit cells used: buf_1, buf_2, buf_4, buf_16, inv_2, or2_4, and2_4, nand3_4, dlygate4sd1_1, dfrbp_1, dlrbp_1.
*
.subckt sd_logic phi1 phi2 d rst p1 p2 p1d p2d p1db p2db y1 y1b y2 y2b dout vdd vss
* --- input receivers and reset
Xin1  phi1 vss vss vdd vdd n1   sky130_fd_sc_hd__buf_2  $ small input load on the bench's 100 ohm
Xin2  phi2 vss vss vdd vdd n2   sky130_fd_sc_hd__buf_2
Xrin  rst  vss vss vdd vdd rstb sky130_fd_sc_hd__inv_2  $ rstb = not rst, to the gates and the clears
* --- phase 1: p1 = phi1 or rst, strong buffer
Xo1   n1 rst vss vss vdd vdd o1 sky130_fd_sc_hd__or2_4
Xb1   o1 vss vss vdd vdd p1      sky130_fd_sc_hd__buf_16 $ two buf_16 in parallel on 0.4 pF of switch gates: fast edges
Xb1x  o1 vss vss vdd vdd p1      sky130_fd_sc_hd__buf_16
* --- phase 1 delay taps t11 to t14, about 0.15 ns apart; p1d from t13, p1db from t12 and t14
Xd11  n1  vss vss vdd vdd t11 sky130_fd_sc_hd__dlygate4sd1_1 $ about 0.15 ns a stage at tt
Xd12  t11 vss vss vdd vdd t12 sky130_fd_sc_hd__dlygate4sd1_1
Xd13  t12 vss vss vdd vdd t13 sky130_fd_sc_hd__dlygate4sd1_1
Xd14  t13 vss vss vdd vdd t14 sky130_fd_sc_hd__dlygate4sd1_1
Xdx1  t12 vss vss vdd vdd t12x sky130_fd_sc_hd__buf_1 $ small extra delay: p1db rises later after p1 falls; light load on t12
Xa1   t13 rstb vss vss vdd vdd a1 sky130_fd_sc_hd__and2_4  $ p1d = tap t13 and not rst: 0.4 ns after p1 at tt
Xb1d  a1 vss vss vdd vdd p1d   sky130_fd_sc_hd__buf_16     $ same output stage as p1
Xn1b  t12x t14 rstb vss vss vdd vdd nb1 sky130_fd_sc_hd__nand3_4 $ p1db low only while t12 (via buf_1) and t14 are both high
Xb1b  nb1 vss vss vdd vdd p1db  sky130_fd_sc_hd__buf_16
* --- phase 2, the same
Xo2   n2 rst vss vss vdd vdd o2 sky130_fd_sc_hd__or2_4
Xb2   o2 vss vss vdd vdd p2      sky130_fd_sc_hd__buf_16
Xb2x  o2 vss vss vdd vdd p2      sky130_fd_sc_hd__buf_16
Xd21  n2  vss vss vdd vdd t21 sky130_fd_sc_hd__dlygate4sd1_1
Xd22  t21 vss vss vdd vdd t22 sky130_fd_sc_hd__dlygate4sd1_1
Xd23  t22 vss vss vdd vdd t23 sky130_fd_sc_hd__dlygate4sd1_1
Xd24  t23 vss vss vdd vdd t24 sky130_fd_sc_hd__dlygate4sd1_1
Xdx2  t22 vss vss vdd vdd t22x sky130_fd_sc_hd__buf_1
Xa2   t23 rstb vss vss vdd vdd a2 sky130_fd_sc_hd__and2_4
Xb2d  a2 vss vss vdd vdd p2d   sky130_fd_sc_hd__buf_16
Xn2b  t22x t24 rstb vss vss vdd vdd nb2 sky130_fd_sc_hd__nand3_4
Xb2b  nb2 vss vss vdd vdd p2db  sky130_fd_sc_hd__buf_16
* --- register: takes d at the fall of p2d (clock = not a2, the input of p2d's buffer)
Xck   a2 vss vss vdd vdd ck     sky130_fd_sc_hd__inv_2
Xreg  ck d rstb vss vss vdd vdd q2 q2b sky130_fd_sc_hd__dfrbp_1
Xy2   q2  vss vss vdd vdd y2    sky130_fd_sc_hd__buf_4 $ a few DAC steering gates
Xy2b  q2b vss vss vdd vdd y2b   sky130_fd_sc_hd__buf_4
Xdo   q2  vss vss vdd vdd dout  sky130_fd_sc_hd__buf_4 $ output pin
* --- latch: transparent while phi1 is high, shut in phi2, fed from the register
Xlat  q2 n1 rstb vss vss vdd vdd q1 q1b sky130_fd_sc_hd__dlrbp_1
Xy1   q1  vss vss vdd vdd y1    sky130_fd_sc_hd__buf_4
Xy1b  q1b vss vss vdd vdd y1b   sky130_fd_sc_hd__buf_4
.ends sd_logic
