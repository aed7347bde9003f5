# Design failures met, their causes and fixes

Each entry: what failed, in which run, why, and what the design does now. Newest blocks last.

## bias
- **NMOS cascode starved the unit sink.** With vbnc at 1.0 V and an nfet_01v8 W=4 L=0.5 cascode, the unit sink
  kept 0.2 V and gave 16.7 uA (bias_check, tt). Cause: the regular-VT cascode's VGS. Fix: nfet_01v8_lvt W=4 L=0.5
  cascode on every unit sink; the sink keeps 0.33 V.
- **Cascoded reference sink died at ss_cold.** Under vbp = 0.22 V (ss_cold) the cascoded sink of the PMOS
  reference left the unit PMOS at 18.2 uA (bias_check, ss_cold). Fix: an uncascoded unit sink; 19.0 uA at
  ss_cold, 5 % low, still open.

## sd_logic
- **Dump closed before the memory switch had opened.** The dump's gate passed 0.5 V 0.04 ns before p1 fell
  through 0.5 V (logic_edges, tt). Cause: the complement of p1d was taken from the same delay tap. Fix: a buf_1
  on the tap that raises the dump and stronger p1/p2 drivers; the margin is 0.14 ns at tt and 0.10 ns at ff_hot.
- **The edge bench counted reset edges.** `rise=2` counted the edges of the reset clock. Fix: measurement
  windows by time (`td=`).
- **The whole modulator's transient ran at about 17 s a clock.** The kit cells are flattened finger by finger
  (buf_16 is 44 transistors) and sd_logic held about 550 of the top's 950 transistors, with a distinct edge
  instant for each delay stage (top, tt, 4-clock timing runs). Fix: sd_logic rebuilt from 166 transistors (one
  delay cell and a set-reset stage a phase, inverters sized to the counted switch loads); 10 clocks of the top
  went from 247 s to 55 s.
- **p1db from p1 AND p1d rose after p1d fell** (-0.025 ns at tt): the and2_1 was weak and its rise slow.
- **A matched-delay p1db failed at ss_cold:** p1db rose 0.14 ns after p1d fell, because the delay cell speeds up
  at ss_cold while the gates slow down (logic_edges, ss_cold). Fix: a set-reset stage drives p1d and p1db, so
  steering is make-before-break by the order of its gates at every corner.
- **clkdlybuf4s50_1 as the delay cell** left the R6 margin at -0.003 ns at ss_cold (slow there); rejected.
- **dlygate4sd3_1 failed the crossed corner sf_cold.** With slow NMOS and fast PMOS at -40 C and 1.7 V, p1d fell
  0.87 ns after p1 (its fall runs through the set-reset stage's NMOS pull-downs and inv_4's NMOS), so p1d was still
  above 0.5 V when p2 rose past it: r6_margin_min -0.053 ns at sf_cold and 0.041 ns at sf_hot (logic_edges on
  signoff/crossed.toml, issue 5); the four locked corners kept 0.10 ns or more. Fix: dlygate4sd2_1, about
  0.25 ns shorter, which met the row's 0.05 ns at every locked and crossed corner on the bench's loads (ff_hot
  least, memory switch open to dump closing, the margin the shorter delay gives up). The block benches' phases
  (benches/phases.inc) took the new tt edges.
- **The edge bench kept the first cut's switch loads.** logic_edges loads the phases with the switch gates of
  the first cut, while fe_sh's and res1's switches have grown since (memory switches at W = 8): on the present
  loads r6_margin_min fails 0.05 ns at tt and ff_hot (issue 21, a run outside the repository's benches), and
  the margins the bench gave at the four locked corners are withdrawn. Cause: the loads were counted once, in
  the first cut, and not recounted when the cells changed. Not fixed yet (pending r6_loads).

## dac
- **Both steering switches off at the crossing.** With rail-to-rail complementary drive both PMOS steering
  switches were off for a moment; the shared node rose 0.2 V, kicked vbpc by 10 mV and settling to 0.01 % took
  4.7 ns (dac_check, tt). Fix: skewed drivers so that the switch turning on leads; 1.6 ns at tt.
- **Numerical chatter read as settling error.** With ngspice's default reltol (1e-3) the output chattered by
  +-8 nA and the ff_hot settling figure was wrong. Fix: the modulator's simulator options (reltol 1e-5).

- **Settling read ringing, not settling (stage 2).** With a 5 ps maximum step the trapezoidal rule rang by 5 to 20
  nA in the currents into the bench's ideal output sources, and dac_check read 3.87 ns at ff_hot; with 1 ps steps,
  or Gear integration, the first cut read 0.60 ns there and 4.52 ns at ss_hot. Fix: dac_check at 1 ps steps.
- **Kicks on the shared cascode bias (stage 2).** vbpc comes from one 20 uA diode of least width and was kicked
  through the steered cascodes' gate-drain capacitance (5.16 ns at ss_hot, dac_check). Fix: inside the DAC, its
  cascodes sit on a copy of vbpc filtered by a MOS resistor (about 13 kohm) onto about 1 pF of gate capacitance
  (hand estimates); 0.38 to 1.08 ns at the four corners. The other blocks still share the unfiltered line.

## res1, res2
- **Common mode ran away.** The cells pinned (A_P1 near zero current, A_Q1 at 440 uA; res1_imp, tt). Cause:
  crossed copies give the common-mode loop z^2 - 4z + 1; with a per-write common-mode transfer t above about 0.52
  it has a real pole above one. Fix (first cut): common-mode loads at g_cm = 2.3 gm, t = 0.30.
- **The dump node collapsed to 0.25 V.** The copies sank more common-mode current than their PMOS sources gave.
  Fix: J trimmed so that the memory current matches the copies' bias, dump bias raised to 100 uA.
- **Memory switch charge cost 2 % a write.** A W=4 memory switch lost 5.6 uA of common mode at each opening, and
  the sides' gm difference turned it into about 2 % signal loss a write (res1_imp, tt). Fix: W=1 switch plus a
  half-width dummy on the complement of the delayed phase; 0.27 uA of common mode left.
- **Short cascodes let X's swing reach the held gate.** L=0.15 cascodes (gm/gds 13) lost 1.8 % a write. Fix:
  L=0.5 cascodes, about 0.5 % a write.
- **The first common-mode feedback latched up.** A 2 um sense device against 10 um memory fingers read 18 % low,
  so the correction sinks went to zero and the common-mode loop diverged (res1_imp design runs, tt). Fix: memory
  devices and copies on 2 um fingers and one finger as the sense device, an exact scaled copy.
- **The common-mode loop rang at about 3 GHz.** X's impedance rises above the memory switch's Ron C corner.
  Fix: a gate capacitor on the loop's high-impedance node (its dominant pole).
- **res_step read 0.34 %** while the sense device misread the common mode at the extremes of the swing and drove
  the loop to its rail. Fix: the exact-finger sense; 0.011 % at tt (res_step), still 0.3 to 0.8 % at the other
  corners (open).
- **res1's noise was overstated by its hand count.** The hand count put X's junctions into the sampled
  capacitance and gave 51 dB of thermal SNR; .noise of each writing cell (res1_noise, tt) gives 41.0 dB, the
  switch's kT/C on the memory gates dominating. Open: the cells need more sampled capacitance at the same gm.

- **res2's leak was its memory switches' charge (stage 2).** Channel charge and overlap on gates of about 60 fF
  gave radius 0.969 to 0.981 (res2_imp). Fix: a 200 fF MIM capacitor on every memory gate and dummies at 0.65 of the
  switch's W; radius 0.994 to 1.0006 at the four corners. Dummies at 0.62 W gave 0.487 / 0.502 % of pole error at
  sf_cold / sf_hot but cut sf_hot's radius to 0.9916, so 0.65 W stays and sf's pole error (0.505 / 0.516 %) is
  listed.
- **Hand-run decks without signoff's .spiceinit (stage 2).** A deck copied from a run folder and run by ngspice
  alone lacks `ngbehavior=hsa` and read res2's radius 1.005 at ss_cold; its trailing `.param vdd` also overrode
  the corner's supply. Probes run outside signoff sim carry both.

- **Gate capacitors broke res1's settling (stage 2).** 1 to 2 pF of MIM on every memory gate at the first cut's
  bias lifted res1's thermal SNR from 41.0 to 48.4 to 51.2 dB (res1_noise, tt) but res_step, met at tt before,
  read 0.26 to 0.30 %: at the write's trough the memory device is in weak inversion and settles about five times
  slower, and the common-mode loop, kicked by the step, rang against the slower X node. Fix: a lower peak Mi (P1
  at 24 units, 492 uA, Mi 0.55 at P1's peak; Q1 at 12 units), the common-mode compensation at W=0.42; res_step met
  at every corner, 1 dB of noise given back against the best capacitor-only figure.
- **A faster common-mode loop moved res1's pole (stage 2).** Doubled sense devices or a mirror gain of 2 gave pole
  errors of 0.49 and 0.92 % and radius 0.987 and 0.980 at tt (res1_imp probes); the cause was not separated. Fix:
  the first cut's sense and mirror, with only the compensation made smaller.
- **Half-width dummies left a leak under the large gate capacitor (stage 2).** Most of the switch's channel charge
  then goes to the gate: radius 0.986 at ff_hot; a 0.8 W dummy overshot to 1.012. Fix: dummies at 0.6 W.
- **res1's pole sat low at every corner (stage 2),** -0.26 to -0.48 %. Fix: the k2 copy trimmed +0.5 % (W=96.48).
- **Lower memory gm/ID could not write at ss_cold (stage 2).** Memory widths halved (gm/ID about 8.4) gave 52.2 dB
  of res1 thermal SNR (probe, tt) but the cell reached +163 / -200 uA of +-270 uA at ss_cold: the memory gate and X
  sit higher and the switches and cascodes run out of room at 1.7 V (review R3). Not kept; it needs a boosted
  memory-switch drive.
- **res1's common-mode loops cycle at the slow corners (open).** At ss_cold P1's co swings 0.18 to 0.91 V every
  clock (schematic res1 on ideal bias lines, diagnosis runs of 300 ns; 0.27 to 0.81 V at ss_hot, 0.66 to 0.82 V
  at tt, 0.79 to 0.96 V at ff_hot): its writes alternate between 409 uA (A, phi2) and 477 uA (B, phi1) of common
  mode per side, against about 434 uA asked, and the correction sinks are off through each phi2. Cause: in phi2
  P1's bus carries k1's common-mode error (the copy draws 14 to 18 uA per side more than its PMOS units give at
  ss_cold, where Q1 holds 3 to 4 % over its share; 24 uA the other way at ff_hot, 1 to 4 uA at tt), and the
  loop corrects little of an error within a phase: the sense devices pass 1/48 of it to co, which slews. Each
  phase starts from the last one's error with the other sign, so a small step each phi2 keeps a large alternating
  error. Probes (schematic, ss_cold): correction sinks of W = 4 or 8 (the same cycle: co 0.17 to 0.86 and 0.16
  to 0.81 V); J two units larger in each integrator (Q1's loop settles, co 0.82 to 1.10 V; P1's still cycles, 0.30
  to 0.87 V); 1 pF on the loops' reference vbr, which moves up to 10 mV with the cycle on the drawn cell
  (extracted, on the old read below): res1_imp_alone 0.342 % at ss_cold and 0.673 % at ss_hot against 2.233 and
  0.561 % without, one better and one worse. On the drawn cell the held gates' couplings to nets that carry this
  common mode (X, the other cells' drains, the dump) differ between the p and n sides by up to 3 fF, which turns the
  cycle into the idle output's differential wander (The impulse benches' baseline, below). res1's rows meet; open as
  res1_cm_cycle: a loop that settles within a phase is the mend.
- **The drawn res1 stops at fs_cold (open).** res1_imp on the extracted res1 at the crossings (crossed.toml, the
  decks of 9f6fea8 with the run without impulse) gives no response at fs_cold, pole 0.507 % with a common-mode
  decay of 0.997 a clock at fs_hot and radius 0.9899 at sf_hot, where the schematic meets at all three
  (docs/corners.md). Cause (hand runs of the fs_cold deck, drawn against schematic): the cycle above grows to the
  rails on the drawn cell, P1's co swinging 1.50 to 0.004 V each clock, and P1's node X and memory gate fall to
  0.16 and 0.17 V, so the cell is off for part of each clock; the drawn co's wiring is the difference, as in
  res_settle. Open as res1_drawn_crossings, with the same mend.
- **res1_imp's radius moves with the step (open question).** On the extracted res1 with the bias block the
  radius reads 0.9877 / 0.9904 / 0.9940 at ff_hot and - / 0.9969 / 0.9978 at tt for maximum steps of 0.1 / 0.05 /
  0.025 ns (pole 0.197 / 0.271 / 0.201 % at ff_hot, 0.134 % at tt for the last two; design runs of the signed-off
  deck with only the step changed, about 14 minutes a run at 0.025 ns). The figure rises as the step falls and
  has not settled at 0.025 ns, so the integration damps the resonance a little: the signed-off 0.05 ns reads the
  radius low, on the safe side of the row, and the crossings' radii (sf_hot 0.9899) carry the same error.

## fe_sh
- **The bias stand-in set the PMOS unit 5 % low** (a diode-connected vbp reference at 1.37 V of VSD against
  0.4 V in the cell). Fix: the reference unit under its own cascode; the benches now use the bias block.
- **Short NMOS cascodes cost 0.6 % of a1.** L = 0.15 cascodes let the X and Y steps at the start of the hold
  reach the held gate through Cgd (fe_step, tt). Fix: L = 0.35.
- **The output switch was nearly off at ss_cold.** A res1 replica at 0.84 V left the output switch VGS 0.85 V
  against VT 0.81 V; J15 was starved and a1 fell 22 % (fe_step, ss_cold). Fix: the replica at res1's real bus
  voltage (0.6 V tt, 0.69 V ss_cold); res1's bus must stay at or below about 0.7 V at ss_cold.
- **HD2 under mismatch (stage 2, mended).** The first cut's 1/5 : 4/5 split of W=50 L=0.25 bent its ratio with
  current when its parts differed in VT in moderate inversion, so the sides' even terms stopped cancelling: worst
  of 30 samples -45.0 dBc at ss_cold (fe_hd, first-cut sign-off). Fix: about 3.6 times the area, deeper into weak
  inversion (W=300 L=0.2, 60 fingers of 5 um); -56.7 dBc at ss_cold, the worst corner (fe_hd, 30 samples, stage 2).
  The kit's lvt mismatch is a VT term only (5.456 mV um / sqrt(WL)); W=300 is the smallest split that brings the
  worst sample below -55 dBc.
- **The first cut's memory cascode cost HD3 (stage 2).** W=50 L=0.35 put its pole and drain capacitance inside
  the tracking loop; a bigger split raised HD3 further (W=300 L=0.2: +1.5 dB at ss_hot, scratch runs). Fix:
  W=25 L=0.2 cascodes, about 2 dB back (ss_hot -61.2 dBc). C3's -61.5 dBc is still 0.3 dB away there (listed).
- **The fine-settings run stopped at ss_cold (stage 2).** fe_num's run at a tenth of the reltol (1e-6) and half
  the step stops on 'timestep too small' at node vbpc during p1's falling edge, also with a 25 ps print step,
  trtol=1, every tolerance at a tenth, rshunt, a larger gmin, trap or maxord 2; it completes only with chgtol
  1e-16, looser than the first run's 1e-17 (and then agrees within 0.004 dB), so the charge tolerance at reltol
  1e-6 is what stalls on vbp. Fix (stage 3): fe_hd's own settings moved to reltol 3e-4 (Benches and the whole
  modulator, below), so fe_num's fine run is at 3e-5, which completes at every corner: 0.031 / 0.010 / 0.005 /
  0.179 dB (tt / ss_hot / ss_cold / ff_hot; CI runs on 4b16f80, 46aa495 and ce866cb alike).
- **A breakpoint stopped fe_hd.** With the phi2 phases in the deck, the end of p2's fall at 75.36 ns ended the
  transient on 'timestep too small' at any maximum step (fe_hd, tt). fe_sh uses no phi2 phase: its benches now
  leave those sources out (benches/phases.inc without phases2.inc).

## cmp
- **Offset from per-side loads (stage 2).** A separate source and cross-coupled common-mode load on each side made
  their mismatch a differential input current: 6.31 uA referred to Q2, worst of 19 samples at tt (cmp_offset).
  Fix: one common-mode load at the bridge's centre tap, a longer bridge and larger latch devices; 0.35 to 1.05 uA,
  worst of 30 samples at each corner, against 1.4 uA. A W=32 input pair with an L=1 latch took the decision to
  2.09 ns at ss_cold and was dropped.

## Benches and the whole modulator
- **The top transient was too slow for the sign-off.** 1088 clocks at the configuration's reltol 1e-5 and a
  0.1 ns step ran at about 5 s a clock (four-clock timing runs, tt). Fixes: the lean sd_logic, a 1 ns maximum
  step and reltol 1e-4 in the top deck; the block benches drive their phases directly (benches/phases.inc)
  instead of running sd_logic, whose kit cells cost more than the blocks.
- **reltol 1e-3 read as a shallow notch.** With reltol 1e-3 the first-cut modulator showed a 24.2 dB notch and a
  flat floor from 0.1 to 0.7 MHz off fs/4, the shape of a white error of about 0.01 IDAC a clock at P1 (loop
  model); the same circuit at reltol 1e-4 gave 37.8 dB (top, tt, both runs with the resonators' common-mode feedback and the lean sd_logic).
  Fix: reltol 1e-4 in the top deck.
- **The whole `.ci/run` took over 90 minutes once fe_sh and res1 were drawn.** With the flow's sd_logic (178
  transistors) and the extracted res1, the top transient at reltol 1e-4 took about 5 s a clock (12,369 time
  points over 40 clocks, most within 2.5 ns of a phase edge), about 100 minutes for 1088 clocks, and signoff
  started it only after fe_hd's 124 runs of about 2 minutes each (stage-3 CI run on 4b6f960). Fixes: the top
  deck at reltol 3e-4, trtol 25 with device bypass (34.5 minutes, 13.02 mW, notch 46.5 dB at tt, against 45.9
  minutes, 13.01 mW and 47.9 dB at reltol 2e-4, trtol 14); fe_hd at reltol 3e-4, trtol 14 and a 200 ps step
  (161 thousand Newton iterations against 571 thousand, hd3 within 0.04 dB; bypass moved fe_hd's hd3 by
  0.56 dB, so fe_hd runs without it), checked by fe_num against a tenth of the reltol.
- **res_step's device probe on the drawn res1.** res_step read A_P1's drain current as @m...[id], which the
  extracted netlist (devices renumbered) lacks: every corner stopped on 'vector not available'. Fix: a replica
  of the memory device and its cascode on A_P1's gate and node X (benches/res_step.sp): 0.0155 % at tt on the
  schematic (0.020 % by the probe). On the drawn res1 it reads 0.095 % at tt, a write overshoot with a tail of a
  few ns: open (pending res_settle).
- **Block benches read past the switch's opening.** With phases that did not carry sd_logic's 0.26 ns buffer
  delay, res_step read the written current after p2 had begun to fall and saw the hold step (1.0 % at tt).
  Fix: benches/phases.inc carries sd_logic's timing, and res_step reads 0.1 ns before phi2 falls.
- **The run past 60 minutes again.** With the impulse benches' run without impulse (below) each resonator run
  grew from about 8 to 13 to 19 minutes and the drawn res1's own four with it, and the model bench's hold-step
  transients added about 2 minutes a corner. A CI run on 2162afb, with design runs beside it, had top start 30
  minutes in and was stopped at 38 minutes. Giving the modulator's run one job more than the cores (Makefile
  MAIN_JOBS, so that top takes a slot beside the eight resonator runs) started top 18 minutes in, but among ten
  jobs and the drawn cells' niced runs it ran 51 minutes, against 31 to 34 on its own, and the drawn res1's runs
  ended 71 minutes in: `.ci/run` on 46aa495 took 4371 s, exit 0. With nine jobs on eight cores one core holds
  two runs, and a pair stays together until one of them ends, so top could share a core for long stretches.
  Fixes: the modulator's run at the cores' count, and the drawn cells' runs in the idle scheduling class
  (chrt --idle), where they take only idle cores and give them back at once (a probe of busy loops beside six
  ngspice runs: the idle-class loops got under 1 % of a core each, the others 85 to 99 %); res_step at a 0.05 ns
  maximum step (3 to 4 minutes a run, figures within 0.0005 % of 0.02 ns at every corner) and res2_imp at 0.1 ns
  (within 0.003 % and 0.0001; res1_imp keeps 0.05 ns, as its ff_hot radius fell from 0.9904 to 0.9877 at 0.1 ns;
  design runs). `.ci/run` on ce866cb: `make test` 2858 s, exit 0; fe_hd's 124 runs took 38 s each rather than 62,
  top started 18.5 minutes in and ran 28.9 minutes, the drawn cells' runs ended 41 minutes in. Probes of the top
  deck's own settings, not taken (40 clocks and whole runs at tt, design runs): trtol 50 cut its time by about a
  tenth and read notch 44.7 dB (46.5) and indicative SNDR 60.8 dB (62.7); reltol 5e-4 with trtol 50 about a
  third, 40.3 dB and 56.9 dB, power 13.03 mW: a numerical floor rising in the band, as reltol 1e-3 showed.
- **The impulse benches' baseline.** res1_imp, res1_imp_alone and res2_imp took each response as the run's
  output less the mean of its two samples before the impulse. On the drawn res1 alone on ideal bias lines the idle
  output is not constant: at ss_cold it settles about 0.5 uA (differential) away from those samples and wanders by
  about 0.1 uA from clock to clock (a run without impulse over the same 100 clocks, on the deck of the CI run on
  7fe275a), and the fit y(n) = c1 y(n-1) + c2 y(n-2), which has no constant term, read that offset as a pole
  shift: res1_pole 0.131 / 0.561 / 2.233 / 0.172 % and radius 0.9966 / 0.9688 / 0.9663 / 0.9908 (tt / ss_hot /
  ss_cold / ff_hot, res1.toml in that CI run), where the response less the idle run reads 0.127 / 0.156 / 0.053 /
  0.236 % and 0.9969 / 0.9718 / 0.9920 / 0.9884. Fix: the third run (no impulse) covers all 100 clocks and
  benches/res_imp.py subtracts it from both responses, sample by sample. Its first step is half the others'
  (tstep 0.025 ns): at 0.05 ns it stopped on 'timestep too small' at a p2d edge 66 clocks in, res1 alone at tt.
  The subtraction moves the pole figure by up to 0.12 % with the idle run's step (0.05 against 0.025 ns), the
  numerical part of the wander; KLU in place of the default solver moves res1_imp by as much (tt / ff_hot: pole
  0.134 / 0.271 % to 0.157 / 0.192 %, radius 0.9969 / 0.9904 to 0.9964 / 0.9923; design runs on the CI run's decks),
  so the figures carry about that much numerical spread, and res1_radius at ff_hot (0.9904) sits inside it. With the bias block (res1_imp) the figures move less: 0.304 / 0.372 / 0.090 /
  0.323 % to 0.134 / 0.338 / 0.033 / 0.271 %, radius 0.9962 / 0.9929 / 0.9994 / 0.9915 to 0.9969 / 0.9930 /
  1.0004 / 0.9904; res2_imp's by under 0.001 %. (Runs of each deck's idle transient on copies of the run folders
  of signoff sim at this commit; the CI run confirms them.) A faster common-mode loop was judged on the old read
  in stage 2 (A faster common-mode loop moved res1's pole, above): that judgement may have read the same offset.

## Layout (stage 2: fe_sh drawn)
- **Every finger an instance.** Magic extracts each finger as its own transistor: fe_sh's 31 devices became 220,
  and fe_hd on that netlist ran about four to seven times longer than on the schematic (ss_hot, signoff sim), too
  slow for fe_hd's 124 runs in CI. Fix: layout/merge_fingers.py merges parallel fingers of one device (same nets,
  model, finger width and length) into one nf-finger device with summed junctions, as the schematic writes them;
  the modulator's rows run on it (`extracted` key, which signoff holds to the schematic and the capacitance), and
  fe_sh's own row in signoff/fe_sh.toml on signoff's finger-by-finger extraction.
- **A drawn cell's own row needs the cell alone.** fe_settle in signoff/fe_sh.toml on fe_step failed with "bias has
  no layout yet; met on the schematic": the bench held the bias block and res1's replica, kit devices in no layout.
  Fix: fe_step_alone, fe_step's read-out on fe_sh alone with ideal bias lines at the bias block's voltages at
  each corner (benches/bias_ideal.inc) and an ideal load at res1's input level.
- **Drain straps on node A.** The first draw ran a metal-1 strap over the whole length of every memory drain,
  beside the source straps on vss: 88 fF of wiring on a45p (extraction of that draw). Fix: the drains meet metal 1
  at their lower end only (59 fF).
- **One side's nets crossed the rows.** With every spine at the left edge the n side's tracks ran across each row:
  inn 47 fF against inp 34 fF, gn 58 against 52 fF, and fe_hd read hd2_dbc -72 dBc at ss_hot with no mismatch
  (extracted). Fix: the n side's spines mirrored at the right edge, each row centred on one axis, each p net's
  track beside its n net's: -84 / -82 / -86 / -82 dBc (tt / ss_hot / ss_cold / ff_hot, extracted, no mismatch).
- **The order of the tracks moves HD2.** vss between the gp and gn gate tracks (their coupling 19 fF to 5 fF),
  with gp moved beside the row in the switch row's channel, read hd2_dbc -68 dBc at tt and ss_hot with no
  mismatch, and HD3 within 0.25 dB; reversing the second memory row's drain tracks did not restore it, and
  the cause was not isolated. Fix: the earlier order, which reads -84 dBc (fe_hd, extracted, design runs).

## Layout (stage 2: res1 drawn)
- **Held gates beside other cells' gates.** The first draw ran the eight memory gates on adjacent tracks in the
  arrays' gate channels and on neighbouring spines from the arrays up to the MIM capacitors: 27 to 34 fF between
  the gates of A and B and of P1 and Q1 (extraction of that draw). A held gate floats on its 2 pF MIM, so each fF
  leaks about 0.05 % of the other gate's swing into the held state every clock: res1_imp read a pole error of
  2.32 % and a radius of 0.955 at tt, and no fit at ss_hot and ss_cold (extracted, real bias). Moving every
  coupling of that draw to ground (a diagnosis, not a netlist of the sign-off) gave 0.158 % and 0.9998: the
  devices as drawn were sound. Fix: each cell's two gates (p and n, one cell) on their own pair of tracks with
  vss tracks between cells, and their spines in columns of their own between vss spines (2 to 5 fF left).
- **The common-mode loop's nodes beside X.** The same draw coupled P1's co (the common-mode loop's
  high-impedance node) 5 fF to X-, co to ca 9 fF, and P1's ca to Q1's 7 fF. With the gates shielded alone res1_imp
  read 3.19 % and 0.951 at tt. Fix: co and ca of each integrator on tracks and spines of their own between vss
  (vdd in the PMOS row): under 1 fF to any signal net; 0.05 % and 0.969 at tt, still no fit at ss_hot.
- **Unit devices drawn in wider fingers.** The first draw drew J and the copies' sources as 8 um fingers, the
  cascodes as 8 um fingers and the switches in two fingers: lvs compares only the total W and L, so it passed,
  while res1 drew 4 % less supply current (5.01 against 5.23 mA at tt, res1_imp). Fix: every device in the
  schematic's finger (W = 4, L = 1 units as the bias block's; 2 um cascode fingers; single-finger switches).
- **The drawn cell's radius at ff_hot.** With the gates and the common-mode nodes shielded and every device in
  its schematic finger, res1_imp read radius 0.9953 / 0.9901 / 0.9976 / 0.9898 (tt / ss_hot / ss_cold / ff_hot,
  extracted): below 0.99 at ff_hot. The wiring left on each held gate (2 to 5 fF to X, to the other cell's gate
  and to the copies' drains) leaks a little of the other cell's swing into it. Fix: the switch dummies at 0.63 of
  the switch (0.6 on the schematic), which return about that much: 0.9962 / 0.9929 / 0.9994 / 0.9915, pole
  error 0.30 / 0.37 / 0.09 / 0.32 % (res1_imp, extracted, design runs).
- **The common-mode loop's node co slowed by its wiring (open).** On the drawn res1 res_step reads 0.095 /
  0.229 / 0.086 / 0.021 % (tt / ss_hot / ss_cold / ff_hot; CI run on 4b16f80) against 0.05 %, 0.0155 % on the
  schematic at tt. Diagnosis at tt on copies of the extracted netlist (not sign-off netlists): without any
  wiring capacitor 0.016 %; with coupling moved to ground 0.073 %; without P1's X-node wiring 0.101 %, its
  gates' 0.085 %, its memory drains' 0.098 %, its J nodes' 0.097 %, its common-mode loop's nodes' 0.025 %;
  without co's alone 0.030 %, ca's alone 0.088 %, the loop's other nodes' 0.082 %. co carries 28 fF of wiring
  (18 fF to its vss shields) against about 25 fF in all on the schematic, so the loop recovers more slowly
  from each write's common-mode kick, and the sides' unequal gm turn that into a differential error.
  Attempt 1, reverted: the mirror at 1:2 with a two-unit reference, to speed the loop: 0.074 / 0.100 / 0.067 /
  0.078 % and res1_radius 0.989 at ff_hot (design runs). Attempt 2, reverted: an empty track beside co on
  each side instead of adjacent shields (co's wiring 28 to 22 fF): res_step 0.091 / 0.227 / 0.058 / 0.085 %,
  and res1_imp broke (radius 0.944 at ss_cold, 0.984 at ff_hot) as the channels' other tracks moved: the
  drawn res1's held gates and X nodes are that sensitive to the order of its tracks. Attempt 3, on a copy of
  the extracted netlist only: co's gate capacitor left out (about 8 fF less on co): 0.085 / 0.220 / 0.074 %
  (tt / ss_hot / ff_hot). A faster loop helps ss_hot and hurts ff_hot, so no loop speed alone meets both.
  Open after three recorded attempts (pending res_settle).

## Layout rules (both drawn cells)
- **npc short of a lone gate's licon (licon.15).** The nitride cut over each gate bar reached 0.1 um past the
  outer gates only. A lone 0.15 um gate's 0.17 um licon stands 0.01 um past its poly on each side, so it sat
  0.09 um inside the cut: 12 licons on fe_sh, 64 on res1 (issue 25; the rule measured in KLayout on the GDS of
  677484c). signoff's drc passed both cells: its KLayout deck has no licon.15 and Magic's drc did not report it.
  Fix: the cut reaches 0.1 um past every gate licon as well (layout/core.py); the extracted netlists unchanged
  byte for byte. tests/test_kit_rules.py holds both cells to the rule and finds none (the CI run on a clean
  clone of 2d0854e); pending drc_licon15.

## Common mode fed forward (stage 4, issue 13)
Design runs on the schematic unless said, each `signoff sim` at the corner named.
- **The planned mirror sat at vbp.** A wide-swing diode of the bias contract's PMOS unit (W=4 L=1) puts its gate
  near vbp: 0.22 V at ss_cold (bias_check), below the sense cascodes' knee (about 0.45 V); PMOS steering switches
  with their gates at 0 V then had no drive and res2's supply fell to 0.37 mA at tt, 0.25 mA at ss_cold (the
  senses had no path). Fix: lvt mirror units (res1 W=1.4 L=0.35, res2 W=4 L=0.75): cm at 0.71 / 0.96 / 1.24 V
  (res1, ss_cold / tt / ff_hot), and NMOS steering switches on the dumps' phases (wdb, odb), which tie cm and the
  dummy in the non-overlap gaps as the planned switches would have.
- **The mirror was slow.** With 99 units on res1's P1 cm, W=4 L=1 lvt units gave 11.7 ns and W=2 L=0.5 3.7 ns at
  ss_cold (AC, phases held). Fix: W=1.4 L=0.35 units, 2.2 ns (P1) and 1.6 ns (Q1).
- **Units under J's shared cascodes ran off the diode.** The feedforward units sharing J's cascodes read 0.75 %
  low at ss_cold (res1; their VSD 2.5 mV off, near triode), and in res2 the mirror's gain rose above one (10 % of
  a common-mode impulse left in B_P2 at tt). Fix: every unit on cm under its own cascode of the diode's kind (W=8
  L=1 a unit); the copies' PMOS halves too (with W=4 L=0.5 cascodes they ran 8 % above the diode, an alternation
  of 39 / 32 uA at tt).
- **A common-mode impulse kicked vbpc.** The cascodes whose current follows the common mode kicked the shared
  vbpc through their Cgs: 15.7 to 16.4 % of a 20 uA impulse left a clock later at ss_cold (res1). With vbpc ideal
  3.3 %. Fix: a 10 pF MOS capacitor on vbpc in res1 (7.2 %).
- **Two-phase alternation above 1 uA (open).** By construction the writing cell A writes I_b plus its bus's common
  mode and B writes I_b, so the alternation equals the bus's common mode: each copy's PMOS half (from cm) less its
  NMOS half. About 500 uA flow in k1 and k2, so 1 uA asks 0.2 %. res1 read 1.0 to 8.7 uA (P1 / Q1: +1.88 / -1.01
  at tt, -4.22 / -7.61 at ss_cold, +8.75 / +6.13 at ff_hot; a probe deck of the writing cells' replicas), res2
  0.3 to 1.56 uA (P2 +1.56 at ff_hot). Causes found: the kit's model wrapper scales the corner threshold shift
  with an instance's total w (`0.017*7/w + 0.983` in nfet_01v8_lvt's delvto), so a 3-finger sense reads its
  48-finger cell 1.1 % low per um at ss_cold and 1.07 % high at ff_hot (0 at tt); the copies' PMOS units near
  triode see the bus's voltage against the diode's (+0.3 % at tt, +0.8 % at ff_hot); k2's +0.5 % NMOS trim that its
  PMOS half lacks (-2.4 uA on Q1). Recorded attempts, res1 schematic, a probe deck of the same read-out as
  res1_imp's (P1 / Q1 in uA per side):
  1. the committed cut: +1.88 / -1.01 (tt), -2.63 / -5.60 (ss_hot), -4.22 / -7.61 (ss_cold), +8.75 / +6.13 (ff_hot);
  2. k2's PMOS half trimmed +0.5 % as its NMOS half, and every cascode under a unit on cm at W=32 L=2 (nearer
     saturation): -3.61 / +1.98, -5.45 / -8.00, +5.67 / +6.43 (tt / ss_cold / ff_hot), and the slower cascodes
     left 25 % of the impulse a clock later (ss_cold): dropped. The lvt unit's saturation voltage is 0.42 to
     0.53 V, and at ff_hot it has 0.69 V of VSG: no cascode on vbpc takes it out of triode at every corner;
  3. the matched devices (memory, senses, copies' NMOS halves and their cascodes) written as single 2 um fingers
     (w=2, nf=1, m=N, every W from a parameter: a literal w and a parameter w gave different corner currents in
     the kit's wrapper), so that the wrapper's total-w term is the same for all, with k2's trim in both halves:
     +1.64 / +1.47, +0.81 / +0.69, +0.04 / -0.44, +4.26 / +4.30, pole, radius, res_step and the impulse's residue
     kept (3.6 to 6.9 %). Not taken: the extraction merges each device's fingers into one w again
     (layout/merge_fingers.py), which restores the term on the drawn cell that the rows judge, and tt and ff_hot
     still miss;
  4. W=16 L=2 cascodes on every unit on cm: 2.18 / 0.59, 0.19 / -0.68, 1.97 / 2.62, residue 11.9 to 16.4 %; on the
     diode, the dummy and the copies only: 3.68 / 0.60 (tt), supply 5.32 mA against 5.17: dropped.
  What is left after 3 (static check of the k1 path, tt / ss_cold / ff_hot): the copy's PMOS half against the
  diode +0.28 / +0.03 / +0.82 %, the sense against its cell +0.07 / -0.02 / +0.16 %, both growing with cm's
  voltage above X's. Open: pending cm_cycle_alt and res2_cm_cycle_alt.
- **Two runs of one bench shared a folder.** `signoff sim` empties its output folder first; two corners of one
  bench run at once clobbered each other. Fix: `--out` a folder per run.
