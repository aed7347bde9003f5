# Thermal noise of res1

res1's sampled thermal noise is the design's principal risk (design review, "Review of the first cut", C1). This
note writes down the bound, where the design sits against it, and the attempts made in stage 2, each with the run
that measured it. Every figure names its run; "schematic" means the hand-written netlists with the bias block, no
extraction. Design runs were made in the clone's build/ folder: where a run says "probe", the bench deck's own text
was run by ngspice with the same kit header as signoff's run at that corner and the candidate netlist in place of
cells/res1.sp; a figure of the circuit kept comes from `signoff sim` itself.

## What res1_noise counts

benches/res1_noise.sp sets each phase as DC levels, so that each of the four memory cells (A_P1, B_P1, A_Q1, B_Q1)
is in turn the writing cell with everything that feeds its node X: J, the held cell, the copies into its bus (k1
into P1, k2 into Q1), the common-mode feedback (since stage 4 the feedforward), the memory switch and, since stage 2,
its gate capacitor. .noise of the differential gate voltage from 100 kHz to 50 GHz, times gm^2 / 4, is the figure
per side (A^2 a write): half of one side's sampled current noise, since each side's gate holds half of the
differential voltage's noise power (design review, Review of stage 3, D2). The weights below are applied to this
figure as the bench does.
Referred to the modulator input (architecture, Budgets, Noise): P cells by 1/a1 (power x 25), Q cells by
sqrt 2 / (k2 a1) (power x 50); white sampled noise puts 200 kHz / 20 MHz = 1/100 in band; the -6 dBFS tone is
(140 uA)^2 / 2 = 9.8e-9 A^2 per side. The front end, the DAC, res2 and the bench's Rs are not in this count: the
whole-loop bench (`noise`) counts them.

## The bound

Per cell and side, a diode-connected cell tracking with time constant tau = C_track / gm samples F kT gm / tau;
the bench's per-side figure (gm^2 S / 4 of the differential gate voltage) is half of that (design review, Review of
stage 3, D2, which corrected this note's first statement of the bound by that factor of two):

    N = F kT gm / (2 tau)    (A^2 a write, the bench's figure)

where F = gamma (1 + sum of gm_k / gm over every other device that puts channel noise into X, the held cell
included) plus the switch's share. The weights give

    in band = (25 (N_AP1 + N_BP1) + 50 (N_AQ1 + N_BQ1)) / 100 = 0.5 N_P + N_Q   (cells of an integrator alike)
    SNR = 9.8e-9 A^2 / (0.5 N_P + N_Q)

For 58.5 dB the in-band sum must be 1.39e-14 A^2, so

    F (0.5 gm_P + gm_Q) / (2 tau0) <= 1.39e-14 / kT = 3.4e6 S/s   (kT = 4.14e-21 J at 27 C)

With tau0 at the large-signal limit of review R4 (0.8 ns at ss_hot) and F = 1.5 (the architecture's figure), that is
0.5 gm_P + gm_Q <= 3.6 mS; with the design's currents (P 492, Q 246 uA per side, below) it asks gm/ID <= 7.3 for
every memory device; with the F measured below (about 5 to 7) it asks gm/ID near 2. The design's memory devices run
at gm/ID 12.5 (P and Q) at tt: gm_P = 6.14 mS, gm_Q = 3.07 mS (res1_noise, tt). At gm/ID 12.5 the bound with
F = 1.5 and tau0 = 0.8 ns is 56.2 dB; with F = 6, 50.2 dB. A device at gm/ID near 7 needs VGS - VT near 0.2 V, and
near 4 about 0.35 V:
the memory gate (and X) would sit near 1.0 V at ss_cold 1.7 V, where the lvt memory switch has no overdrive left
(review R3: 0.16 V of overdrive now at X's peak). So 58.5 dB from res1 alone is out of reach of this architecture's
class-A cells without a boosted memory-switch drive, which is not in res1 (the phases come from sd_logic).

Why F is about 5 to 7 and not 1.5: the held cell of the same integrator is a full memory device on X (its channel
noise counts as much as the writing cell's), J (50 or 26 PMOS units in strong inversion, VSG 1.37 V at 20 uA) and its
cascodes add about as much again, and the k1 copy into P1's bus (ratio 2 of A_Q1, with its PMOS bias) adds more.
The design review's split of B_P1's noise at tt (Review of stage 3, D2, per device from .noise): writing cell 34 %,
held partner 34 %, J's cascodes 14 % (W=8 L=1 units put about 2.5 pF on J's source), J's units 11 %, memory
cascodes 4 %, common-mode sinks 2 %, switch 2 %. The two cells are intrinsic to the two-cell integrator; J's
cascodes are a lever (stage 4, a smaller size once nothing kicks a write).

## Where the design sits

Circuit kept (cells/res1.sp, stage 2): res1_noise, schematic, `signoff sim signoff/sinbpsi.toml res1_noise --corner
tt,ss_hot,ss_cold,ff_hot`:

| corner | gm_P mS | gm_Q mS | A_P1 | B_P1 | A_Q1 | B_Q1 (A^2 a write) | in band A^2 | thermal_snr_db |
|---|---|---|---|---|---|---|---|---|
| tt | 6.14 | 3.07 | 1.93e-13 | 1.63e-13 | 8.13e-14 | 5.55e-14 | 1.57e-13 | 47.9 |
| ss_hot | 5.46 | 2.73 | 1.60e-13 | 1.35e-13 | 6.76e-14 | 4.63e-14 | 1.31e-13 | 48.7 |
| ss_cold | 6.68 | 3.39 | 1.44e-13 | 1.20e-13 | 6.25e-14 | 4.16e-14 | 1.18e-13 | 49.2 |
| ff_hot | 5.80 | 2.87 | 2.24e-13 | 1.86e-13 | 9.13e-14 | 6.34e-14 | 1.80e-13 | 47.4 |

First cut: 41.0 / 41.6 / 41.7 / 41.1 dB (same bench, tt / ss_hot / ss_cold / ff_hot, review C1). res1 alone is
now 47.4 dB at the worst corner (ff_hot), 11.1 dB short of 58.5 dB: the row res1_snr stays unmet and no limit is
eased. The best figure measured with res_step met at every corner is this one; the best at all (attempt 4, with
res_step unmet at three corners) was 48.4 dB at ff_hot.

Small-signal tau of the tracking loop, kept circuit before the k2 copy's +0.5 % trim (AC probe of the res1_noise
deck, design run: differential current into X,
-3 dB of gm times the gate's response, tau = 1 / (2 pi f)): P1 0.38 / 0.44 / 0.36 / 0.38 ns, Q1 0.53 / 0.66 / 0.52 /
0.53 ns (tt / ss_hot / ss_cold / ff_hot). At tt, kT gm / (2 tau) is 3.36e-14 A^2 for a P1 cell and 1.19e-14 A^2
for a Q1 cell, so the measured cells have F = 5.8 (A_P1), 4.9 (B_P1), 6.8 (A_Q1), 4.7 (B_Q1) (design review, D2;
this note first read them as 2.88 / 2.43 / 3.41 / 2.33 against kT gm / tau). With F = 1.5 at the same gm and tau
the count would read 53.6 dB; with F = 1.5 at R4's 0.8 ns, 56.2 dB: the design sits about 6 dB below the bound at
its own tau (its F), and P1's tau0 (0.44 ns at ss_hot) was set by res_step, not by R4's 0.8 ns.

## Attempts

Each attempt changed res1 only; noise by res1_noise at tt (schematic), settling by res_step, pole and radius by
res1_imp (both at the corners named). "1 pF" etc. is the MIM capacitor on every memory gate (sky130_fd_pr__cap_mim_m3_1,
w = l = 22, 27, 32 um: about 1.0, 1.5, 2.1 pF).

1. **Gate capacitance alone, first-cut bias** (P 308, Q 205 uA per side). MIM on every memory gate, memory switch
   widened (W=1 to 8 or 16, half-W dummy) so that Ron C stays small.
   - 1 pF, switch W=8: 48.4 dB (res1_noise, tt, `signoff sim`; switch W=1, 2, 4: 48.6, 48.5, 48.5 dB).
   - 2.1 pF, switch W=16: 51.2 dB (res1_noise, tt, `signoff sim`); 2.6 pF on P and 1.8 pF on Q: 51.3 dB; 2.1 pF on
     P and 1.5 pF on Q (switch W=12 on Q): 50.5 dB (both `signoff sim`, tt).
   - Not kept: res_step broke at tt, where it had been met: 0.26 % (1 pF), 0.30 % (2 pF), and 0.28 % with only
     0.5 pF and the W=1 switch (probe, tt). At the write's trough (0.1 I_P, 30 uA) the memory device is in weak
     inversion, its gm about a fifth of the bias point's, and tau there is 5 times tau0; the common-mode feedback,
     kicked by the step, then rang against the slower X node. Small-signal tau (AC probe of the tracking loop,
     ss_hot): 0.21 ns (first cut), 0.38 ns (1 pF), 0.72 ns (2 pF) for P1.
2. **Lower peak Mi plus gate capacitance.** P1 and Q1 bias raised to 19 and 12 units (390 and 246 uA per side;
   peaks at -3 dBFS 269 and 176 uA: Mi 0.69 and 0.72 instead of 0.88 and 0.86), memory W 76 and 48 (same 5 uA/um),
   copies and J scaled; res1 from 3.90 to about 4.7 mA.
   - No capacitor: 40.1 dB (probe, tt): gm rises with the current (4.86 and 3.07 mS), so without added capacitance
     the noise rises.
   - 1 pF, switch W=8: 46.9 dB (probe, tt); res_step 0.047 % tt, 0.12 % ss_hot (probe), 0.011 % ss_hot with the
     common-mode loop's compensation cut from W=4 to W=1 (probe), 0.083 % ss_cold.
   - 1.5 pF, switch W=16: 48.3 dB (probe, tt); res_step 0.059 % ss_hot.
   - 2 pF, switch W=16: 49.5 dB (probe, tt); with a faster common-mode loop (sense W=4, mirror x 2) res_step
     0.0007 % ss_hot and 0.020 % ss_cold (1 pF) / 0.039 % ss_cold (2 pF), but pole error 0.49 % and radius 0.987 at
     tt (res1_imp probe): a fast common-mode loop moved the pole; a mirror gain of 2 alone gave 0.92 %, 0.980.
3. **Lower memory gm/ID.** As 2 with 2 pF, memory W halved (P W=38, Q W=24 in 1 um fingers, sense W=1): gm 3.29 and
   2.07 mS (gm/ID about 8.4), 52.2 dB (probe, tt). Not kept: at ss_cold the cell could not write: res_step's writes
   reached +163 / -200 uA of +-270 uA (settle_err 2.7 %, probe, ss_cold): the memory gate and X sit higher, and the
   memory switches and cascodes run out of room at 1.7 V (review R3). This is the lever the bound asks for; it needs a
   boosted memory-switch drive (sd_logic's), listed in the report.
4. **Attempt 2 at 2.1 pF on P1 and 1.6 pF on Q1** (P1 at 19 units), switch W=8 with a dummy of 0.6 W, J's
   cascodes W=8 L=1, the common-mode loop's compensation W=0.5 (its first-cut sense and mirror). Q1's capacitor is
   sized so that Q1's tau stays near P1's (AC probe at ss_hot: 0.57 ns for both with 2.1 and 1.37 pF; 1.6 pF gives
   0.66 ns), within the 0.8 ns of review R4, since no bench writes Q1 at its full swing. With Q1 at 2.1 pF as well it
   read 49.4 dB (probe, tt), but Q1's tau at ss_hot was then 0.85 ns, past R4. `signoff sim` runs (schematic, tt /
   ss_hot / ss_cold / ff_hot): res1_noise 48.9 / 49.7 / 50.2 / 48.4 dB; res1_imp pole 0.234 / 0.319 / 0.241 /
   0.295 %, radius 0.9996 / 0.9957 / 0.9991 / 0.9936 (met); res_step 0.014 / 0.068 / 0.110 / 0.068 % (unmet at
   three corners); 4.63 mA at tt. Not kept for res_step: its errors are overshoots that follow the common-mode
   current after the step's common-mode kick, turned differential by the gate capacitance at the two sides' very
   different gm (held runs at ff_hot: about 0.1 of the common-mode error).
5. **Kept: attempt 4 with P1 at 24 units** (492 uA per side, Mi 0.55 at P1's peak; memory W=96, J 50 units, k2
   copy W=96 and 24 units) and the common-mode compensation at W=0.42: the larger trough current makes the write's
   two sides less unequal. res_step at ss_cold (probe): 0.0498 % with 23 units and W=0.5, 0.0479 % with 23 units and
   W=0.42, 0.0407 % with 24 units and W=0.42; 0.042 % with 23 units and Q1 at 2.1 pF (past R4, not kept).
   The k2 copy is then trimmed by +0.5 % (W=96.48), since every corner's pole sat low. `signoff sim` runs
   (schematic, tt / ss_hot / ss_cold / ff_hot): res1_noise 47.9 / 48.7 / 49.2 / 47.4 dB (table above); res_step
   0.0039 / 0.025 / 0.042 / 0.0003 % (met); res1_imp pole 0.084 / 0.043 / 0.056 / 0.001 %, radius 0.9994 / 0.9956 /
   0.9991 / 0.9935 (met), 5.23 mA at tt. It costs 1 dB of noise against attempt
   4 (P's gm rises with its current at the same capacitance) and 0.6 mA.

Levers not taken here:
- k1 = 1, k2 = 2 (Q's weight 50 -> 12.5 for twice Q's swing): from the kept circuit's figures at tt, P's share is
  25 x 3.56e-13 = 8.9e-12 and Q's 50 x 1.37e-13 = 6.8e-12 A^2; halving Q's share gives about 1.0 dB. It changes
  the loop's coefficients (the top, the model and res1_noise's weights), so it was not made; not measured.
- A boosted memory-switch gate drive (R3): it would let the memory devices run at gm/ID near 6 to 8 (attempt 3),
  worth about 2 to 4 dB at the same tau; the phases are sd_logic's.
- More power: at fixed tau0 the noise scales with gm, so more current at the same Mi only helps through a lower Mi
  (attempts 2 and 5) and costs as much as it gives; res1 now takes 1.33 mA of the 1.9 mA margin.

## The whole loop (bench `noise`, row thermal_snr)

benches/noise.sp holds the loop's analog blocks as the top joins them (bias, fe_sh, res1, res2, dac, the
comparator's inputs as 0.85 V) with the bench's Rs and Cs, sets each phase as DC levels in turn, and runs .noise
on the differential gate voltage of every writing cell: fe_sh in phi1; res1's B_P1, A_Q1 and res2's A_P2, B_Q2 in
phi1; res1's A_P1, B_Q1 and res2's B_P2, A_Q2 in phi2. Everything that feeds a cell is in the deck: the front end's
held output and DAC1 on P1's bus, res1's a2 copy and DAC2 on P2's bus, Rs on the front end, the shared bias lines.
Both DAC codes run and each cell's sampled noise is their mean (a code moves a cell's figure by up to 25 %, the
total by about 0.2 dB). Each cell is referred to the input by the loop's in-band weight of the state it writes
(model/loop.py, input_weights, from the clock equations with the comparator linearised; tests/test_noise_weights.py):

| state written | weight (mean over 200 kHz of |error-to-output / input-to-output|^2) |
|---|---|
| x (fe_sh's sample) | 1 |
| P1 | 25 = 1/a1^2 |
| Q1 | 50 = 2/(k2 a1)^2 at fs/4 |
| P2 | 0.53 (behind res1's gain: |1 + z^-2|^2 / (k2 a1 a2)^2 over the band) |
| Q2 | 1.06 |

then 2 x 200 kHz / 40 MHz of each into the band, against (140 uA)^2 / 2 per side.

This stage's circuits, `signoff sim signoff/sinbpsi.toml noise --corner tt,ss_hot,ss_cold,ff_hot` (schematic):

| corner | fe_sh part | res1 part | res2 part | thermal_snr_db |
|---|---|---|---|---|
| tt | 65.2 | 47.7 | 71.0 | 47.6 |
| ss_hot | 65.9 | 48.5 | 71.7 | 48.4 |
| ss_cold | 65.6 | 49.0 | 72.1 | 48.8 |
| ff_hot | 65.5 | 47.2 | 70.3 | 47.1 |

(each part as the SNR it alone would give). The first cut, same bench, tt: fe_sh 62.7, res1 41.0, res2 64.2, whole
loop 40.96 dB. res1 decides the row; fe_sh and res2 together would still allow about 64 dB, so the whole loop
reaches 58.5 dB only if res1 alone gives about 60 dB, above the class-A bound written above (56 dB at F = 1.5 and
tau0 = 0.8 ns at these currents, D2's corrected figure). thermal_snr stays unmet, best 47.1 dB at ff_hot (worst corner), 11.4 dB short;
no limit is eased. Where the noise comes from, by .noise's device contributions (scratch decks from the noise
bench's run at tt, first cut): in fe_sh the memory switch's channel noise on the 60 fF gate was about two thirds;
in res1's B_P1 the held cell A and the writing cell B each about 30 %, the switch 12 %, J 10 %; in res2's A_P2
the k1 copy of Q2 on its bus about 25 %. This stage's gate capacitors (fe_sh's larger split, MIM on res1's and
res2's gates) took the switch's share down.

Levers left, each with its cost: a boosted memory-switch drive in sd_logic, so that the memory devices can run at
gm/ID 6 to 8 (attempt 3 above, 2 to 4 dB); k1 = 1, k2 = 2 (about 1 dB, changes the loop's coefficients); class-AB
or rescaled cells with a larger a1 (a new architecture). None is inside 14 mW and this stage.

## Stage 4: the common mode fed forward

The common-mode feedback of each integrator (its sense on X, mirror, correction sinks) gave way to feedforward
(design review, Review of stage 3, D1; cells/res1.sp): J per side is now I_b units on vbp plus I_b lvt units on
the integrator's mirror node cm, each under a cascode of its own, and the senses sit on the memory gates. The
sense and mirror noise is common to both sides; the units on cm add channel noise per side as J's did, at a
higher gm per unit (lvt W=1.4 L=0.35 against J's W=4 L=1), and the correction sinks are gone. This was not one of
the noise levers; its effect, on the same benches as before (res1 extracted, design runs at tt of this stage):
res1_noise 49.12 dB (48.73 in the CI run on ce866cb), noise 48.74 dB (48.39), so no worse; the README's results
table has the four corners from the CI run of this stage. The noise levers that the feedforward frees (P1's tau0,
J's cascodes, gm/ID, the power left) are stage 4's second issue.
