* sd_logic: phase buffers and delays, DAC1 latch, DAC2 register and output of sinbpsi, from
* sky130_fd_sc_hd kit standard cells only.
*
* Ports: phi1 phi2 d rst p1 p2 p1d p2d p1db p2db y1 y1b y2 y2b dout vdd vss
*   phi1, phi2  the bench's non-overlapping phases (through 100 ohm); each sees one nor2_1 and one delay cell
*               input (phi1 also the latch's gate), a few fF.
*   d           the comparator's decision q (1: current into cmp's ip exceeds that into in).
*   rst         high: p1 = p2 = 1, p1d = p2d = 0, p1db = p2db = 1, register and latch cleared (y1 = y2 = dout = 0).
*   p1, p2      buffered phases (nor2 with rst, inv_2): memory switches only.
*   p1d, p2d    the phases delayed by one delay cell and a set-reset stage: steering switches, comparator latch.
*   p1db, p2db  complements of p1d, p2d for the dump switches, from the same set-reset stage (below).
*   y2, y2b     register (dfrtn_1, clock on the fall of p2d itself) that takes d at the fall of p2d; DAC2 drive.
*               dout = y2 (a separate inverter).
*   y1, y1b     latch (dlrtp_1) transparent while phi1 is high and shut in phi2, fed from the register; DAC1 drive.
* Signs: y = 1 when the comparator saw the current into its ip larger than that into in.
*
* Delayed phase and complement, per phase: t = dlygate4sd2_1(phi), e = not (t and not rst), x = not e.
* u = nor(x, w) and w = nor(e, u) are a set-reset latch; p1d = not u (inv_4), p1db = not w (inv_6; inv_4 for p2db).
* u and w are never high together, so p1d and p1db are never low together: when t rises, u falls (p1d rises)
* before w can rise (p1db falls); when t falls, w falls (p1db rises) before u can rise (p1d falls). Steering
* is make-before-break by the order of the set-reset stage, not by matched delays (the two drivers follow it).
* The delay cell sets most of the distance from p1 (two gates from phi) to p1d and p1db, so the dumps close
* only after the memory switches have opened. inv_6 on p1db: inv_4 left its rise at 0.43 ns (tt) and 0.63 ns
* (ss_cold) on 109 fF.
*
* Edge order of review finding R6, in one clock (50 % points), tt, on the first cut's switch loads:
*   p1 rises; p1d rises 0.23 ns later and p1db falls 0.25 ns after p1d (dumps open after the steering closes);
*   p1 falls and the phi1 memory switches open; p1db rises 0.25 ns later and the dumps close; p1d falls 0.17 ns
*   after that (steering opens, the comparator regenerates); p2 rises 1.0 ns after p1 falls (bench phases);
*   the same for phase 2. The register takes d at the fall of p2d. The latch opens when phi1 rises and y1
*   follows, in phi1, where DAC1's current goes to res1's dump.
* Delay cell: dlygate4sd2_1. With dlygate4sd3_1 (about 0.25 ns longer) the crossed corners failed (issue 5,
* bench logic_edges on signoff/crossed.toml): at sf_cold (slow NMOS, fast PMOS, -40 C, 1.7 V) p1d fell 0.87 ns
* after p1, so p1d was still above 0.5 V when p2 rose past it (r6_margin_min -0.05 ns), and sf_hot kept 0.04 ns.
* Margins (bench logic_edges; a switch counts as open below 0.5 V on its gate, a steering gate as moving once
* it leaves 90 % of vdd; r6_margin_min is the least of: memory switch open to steering moving, memory switch
* open to dump closing, each for both phases, and one phase's steering open to the other phase's memory
* switches closing), all on the first cut's switch loads (Loads, below). On the present loads r6_margin_min
* falls below the row's 0.05 ns at tt and ff_hot; the four locked corners' margins are withdrawn (pending
* r6_loads).
* Locked corners (signoff sim signoff/sinbpsi.toml) and crossings (signoff/crossed.toml):
*   corner         p1d delay    p2d delay    p1db MBB     p2db MBB     memory open to   r6_margin_min
*                  rise/fall    rise/fall    rise/fall    rise/fall    dump closing
*   tt             0.23/0.42    0.24/0.41    0.25/0.17    0.18/0.17    withdrawn        withdrawn
*   ff_hot         0.18/0.34    0.19/0.32    0.18/0.12    0.13/0.12    withdrawn        withdrawn
*   ss_cold        0.32/0.60    0.33/0.58    0.36/0.24    0.26/0.24    withdrawn        withdrawn
*   ss_hot         0.34/0.59    0.35/0.57    0.34/0.24    0.25/0.24    withdrawn        withdrawn
*   ff_hot_lowv    0.22/0.40    0.22/0.38    0.22/0.15    0.16/0.15    0.14 ns          0.14 ns (p2 off to p2db)
*   ss_cold_highv  0.24/0.46    0.25/0.44    0.27/0.18    0.19/0.18    0.15 ns          0.15 ns (p2 off to p2db)
*   sf_cold        0.27/0.56    0.28/0.54    0.31/0.20    0.22/0.19    0.22 ns          0.22 ns (p2 off to p2db)
*   sf_hot         0.26/0.50    0.27/0.48    0.27/0.19    0.20/0.18    0.20 ns          0.20 ns (p2 off to p2db)
*   fs_cold        0.25/0.44    0.26/0.42    0.28/0.20    0.21/0.19    0.13 ns          0.13 ns (p2 off to p2db)
*   fs_hot         0.28/0.46    0.28/0.43    0.28/0.21    0.22/0.20    0.14 ns          0.14 ns (p2 off to p2db)
*   (MBB: p1db falls that long after p1d rises / rises that long before p1d falls.) The fall delay of p1d is
*   0.15 to 0.29 ns longer than its rise (the latch's nor2 pulls up through two series PMOS).
* Edges on the first cut's loads (10 to 90 %, tt): p1 0.32 up / 0.15 down, p1d 0.31 / 0.18, p1db 0.30 / 0.20,
* p2 0.26 / 0.13, p2d 0.27 / 0.17, p2db 0.29 / 0.18 ns; ss_cold up to 0.46 / 0.24 ns. The memory switches open
* on the fast (falling) edge of p1, p2.
*
* Loads (bench logic_edges), the first cut's: gate width of the nfet_01v8_lvt switches at 1.64 fF per um, counted
* in fe_sh, res1, res2 (switch widths of the first cut: memory switches W = 1 with half-W dummies, steering and
* dump W = 10 in res1, W = 4 in res2), cmp and dac. The cells' switches have grown since (fe_sh's and res1's
* memory switches at W = 8), so the top loads p1, p2, p1db and p2db more than this list:
*   p1    fe_sh SG 2 x 2 + res1 4 x 1 + res2 4 x 1                                  = 12 um, 20 fF
*   p2    res1 4 x 1 + res2 4 x 1                                                   =  8 um, 13 fF
*   p1d   fe_sh SY 2 x 2 + res1 2 x 10 + res2 2 x 4 + cmp clock inverter 1 + 2      = 35 um, 57 fF
*   p2d   res1 2 x 10 + res2 2 x 4                                                  = 28 um, 46 fF
*   p1db  fe_sh DG 2 x 1, SO 2 x 2, SD 2 x 8 + res1 2 x 10 + 4 x 0.5 + res2 2 x 4 + 4 x 0.5 = 54 um, 89 fF
*   p2db  res1 2 x 10 + 4 x 0.5 + res2 2 x 4 + 4 x 0.5                              = 32 um, 52 fF
*   y1, y1b, y2, y2b: one skewed inverter in dac each (1 + 0.42 um), 2.3 fF; dout: the output pin.
*   The bench adds 20 fF of wiring on each phase and 5 fF on each y.
*
* Current drawn: 42 uA at tt, 45 uA at ff_hot, 39 uA at ss_cold with the first cut's switch loads (bench
* logic_edges, figure idd_ua).
* Switches: none (logic only; the switches driven from here state their own overdrive).
* Size: 166 transistors (the kit cells flattened finger by finger), against 646 before; a 100 ns transient of
* bench logic_edges (10 ps step, tt) takes 20 s of CPU against 99 s before. Distinct edges a clock: six a phase
* (p1 up, p1d up, p1db down, p1 down, p1db up, p1d down), the register's and the latch's outputs, and the
* nodes of one delay cell and one set-reset stage a phase, against a four-tap delay chain a phase before.
*
* Kit cells used: inv_1, inv_2, inv_4, inv_6, nand2_1, nor2_1, dlygate4sd2_1, dfrtn_1, dlrtp_1.
*
.subckt sd_logic phi1 phi2 d rst p1 p2 p1d p2d p1db p2db y1 y1b y2 y2b dout vdd vss
Xrb   rst vss vss vdd vdd rstb sky130_fd_sc_hd__inv_1            $ rstb = not rst: gates e1, e2 and clears register and latch
* --- phase 1
Xa1   phi1 rst vss vss vdd vdd a1 sky130_fd_sc_hd__nor2_1        $ a1 = not (phi1 or rst)
Xp1   a1 vss vss vdd vdd p1 sky130_fd_sc_hd__inv_2               $ 20 fF of memory switch gates + wiring: 0.15 ns fall
Xt1   phi1 vss vss vdd vdd t1 sky130_fd_sc_hd__dlygate4sd2_1     $ the one delay cell: p1d 0.23 ns after p1 at tt; sd3 failed at sf_cold (header)
Xe1   t1 rstb vss vss vdd vdd e1 sky130_fd_sc_hd__nand2_1        $ e1 = not (t1 and not rst): rst holds p1d low, p1db high
Xx1   e1 vss vss vdd vdd x1 sky130_fd_sc_hd__inv_1               $ x1 = t1 and not rst
Xu1   x1 w1 vss vss vdd vdd u1 sky130_fd_sc_hd__nor2_1           $ set-reset latch: u1 = not p1d waits for w1 low
Xw1   e1 u1 vss vss vdd vdd w1 sky130_fd_sc_hd__nor2_1           $ w1 = not p1db waits for u1 low: never both high
Xp1d  u1 vss vss vdd vdd p1d sky130_fd_sc_hd__inv_4              $ 57 fF of steering gates + wiring
Xp1b  w1 vss vss vdd vdd p1db sky130_fd_sc_hd__inv_6             $ 89 fF + wiring, the heaviest phase
* --- phase 2, the same
Xa2   phi2 rst vss vss vdd vdd a2 sky130_fd_sc_hd__nor2_1
Xp2   a2 vss vss vdd vdd p2 sky130_fd_sc_hd__inv_2               $ 13 fF + wiring
Xt2   phi2 vss vss vdd vdd t2 sky130_fd_sc_hd__dlygate4sd2_1
Xe2   t2 rstb vss vss vdd vdd e2 sky130_fd_sc_hd__nand2_1
Xx2   e2 vss vss vdd vdd x2 sky130_fd_sc_hd__inv_1
Xu2   x2 w2 vss vss vdd vdd u2 sky130_fd_sc_hd__nor2_1
Xw2   e2 u2 vss vss vdd vdd w2 sky130_fd_sc_hd__nor2_1
Xp2d  u2 vss vss vdd vdd p2d sky130_fd_sc_hd__inv_4              $ 46 fF + wiring
Xp2b  w2 vss vss vdd vdd p2db sky130_fd_sc_hd__inv_4             $ 52 fF + wiring
* --- register: takes d at the fall of p2d (falling-edge flip-flop clocked by p2d itself)
Xreg  p2d d rstb vss vss vdd vdd q2 sky130_fd_sc_hd__dfrtn_1     $ smallest flip-flop with a clear
Xy2b  q2 vss vss vdd vdd y2b sky130_fd_sc_hd__inv_2              $ one DAC inverter (2.3 fF) and two inv_2 inputs
Xy2   y2b vss vss vdd vdd y2 sky130_fd_sc_hd__inv_2              $ one DAC inverter
Xdo   y2b vss vss vdd vdd dout sky130_fd_sc_hd__inv_2            $ output pin
* --- latch: transparent while phi1 is high, shut in phi2, fed from the register
Xlat  q2 phi1 rstb vss vss vdd vdd q1 sky130_fd_sc_hd__dlrtp_1    $ smallest latch with a clear
Xy1b  q1 vss vss vdd vdd y1b sky130_fd_sc_hd__inv_2              $ one DAC inverter and one inv_2 input
Xy1   y1b vss vss vdd vdd y1 sky130_fd_sc_hd__inv_2              $ one DAC inverter
.ends sd_logic
