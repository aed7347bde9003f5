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
  instant for each delay stage (top, tt, 4-clock timing runs). Fix: see the lean sd_logic below.

## dac
- **Both steering switches off at the crossing.** With rail-to-rail complementary drive both PMOS steering
  switches were off for a moment; the shared node rose 0.2 V, kicked vbpc by 10 mV and settling to 0.01 % took
  4.7 ns (dac_check, tt). Fix: skewed drivers so that the switch turning on leads; 1.6 ns at tt.
- **Numerical chatter read as settling error.** With ngspice's default reltol (1e-3) the output chattered by
  +-8 nA and the ff_hot settling figure was wrong. Fix: the modulator's simulator options (reltol 1e-5).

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
