# sinbpsi review table

One row for each finding of the plan's design review (R1 to R7, the design-review notes of the specification),
for each case of the second review of the plan (S1 to S3) and for each finding of the review of the first cut
(C1 to C6). Each row names the finding, the test or run
that shows it closed, and its status now. A run is named as bench, corner and configuration; "first cut" is
the state of this repository at the stage-1 sign-off run recorded in the README; "stage-2 runs" are
`signoff sim signoff/sinbpsi.toml BENCH --corner tt,ss_hot,ss_cold,ff_hot` on this stage's circuits (30 samples a
corner where the row has them), schematic.

| id | finding | shown by | status |
|---|---|---|---|
| R1 | The front-end tau left out the capacitance on the tracking node (Cs, junctions, switch). | fe_sh header: tau_total = (C_mem + Cs + C_node)/gm + Ron C_mem from the operating point, 0.224 ns tt, 0.236 ns ss_hot, 0.203 ns ss_cold (schematic); Cs = 0.5 pF sits on the tracking node in fe_step, fe_hd and top. | pending: holds on the schematic; the budget is on the extracted cell, which is stage 2 (layout). |
| R2 | The paper's HD3 kernel is several dB optimistic at gm/ID 12, Mi = 0.5. | fe_hd: hd3_dbc of the transistor-level cell with the bench's Rs and Cs (the time-domain solution with the device's own id(v)): -63.4 tt, -61.4 ss_hot, -62.8 ss_cold, -62.8 ff_hot dBc on the schematic (stage-2 runs; first cut -62.7 / -60.6 / -61.2 / -63.2), floor_dbc -129 dBc or lower, and the cell's own floor fe_num within 0.006 dB where it runs. The model's id(v) sampler is stage 3. The model bench (stage 3) compares its front end with that transient at every corner: hd3_err_db 2.68 / 3.01 / 3.20 / 1.59 dB (CI run on 46aa495) after the front end's hold step and its held gate's move with the input were swept from the cell (model/si.py). | pending: fe_hd3 met extracted at every corner (fe_hd3_margin lists C3's schematic margin); model_hd3 open at ss_hot and ss_cold after three recorded attempts (signoff/pending). |
| R3 | Switches cannot turn on at 1.7 V ss_cold on the planned memory nodes. | Each cell file's header states every switch's overdrive at ss_cold 1.7 V with body effect: fe_sh 0.15 to 0.22 V, res1/res2 about 0.17 V on the memory and steering switches, dac 0.44 to 0.54 V, cmp bridge stated. | open: fe_sh's memory switch (0.27 V) and dump (0.31 V) now meet it; its steering (0.24 V) and output (0.21 V) switches and res1's and res2's (about 0.16 V) do not; listed (switch_overdrive). |
| R4 | Resonator settling was budgeted at the bias point, but the cells swing to Mi 0.9. | res_step (writes of +-270 uA, P1's peak at -3 dBFS, into res1's P cell, error at the end of the write against a 100 ns write, over 300 uA), its phases made by sd_logic itself at each corner: project row res_settle, max 0.05 %: 0.020 / 0.034 / 0.012 / 0.014 % (tt / ss_hot / ss_cold / ff_hot, stage-2 runs); first cut 0.011 / 0.49 / 0.78 / 0.32 %. On the drawn res1 (read through a replica on A_P1's gate and node X, which the extracted netlist allows): 0.095 / 0.229 / 0.086 / 0.021 % (CI run on 4b16f80); the schematic reads 0.0155 % at tt with that read. | met at every corner on the schematic; open on the drawn res1 (pending res_settle: the common-mode loop's node co slowed by its wiring, docs/failures.md; three recorded attempts). Stage 2 biases P1 at 492 uA, so the same writes are +-0.55 of its bias (Mi 0.55 at P1's peak, which lets tau0 rise); writes of +-0.9 of the new bias, beyond any state the loop reaches, are listed (res_step_stimulus). |
| R5 | Thermal noise was undercounted. | The whole-loop bench noise (every writing cell of fe_sh, res1 and res2 with all that feeds it, the DACs and Rs, each referred by the loop's in-band weight): row thermal_snr 47.6 / 48.4 / 48.8 / 47.1 dB; res1_noise 47.9 / 48.7 / 49.2 / 47.4 dB (stage-2 runs). The model's noise at every corner is stage 3. | open, listed (thermal_snr, res1_snr, mod_sndr): see C1. |
| R6 | Samples and decision changes shared clock edges with no ordering. | sd_logic header and bench logic_edges: memory switches open on p1/p2, steering and dumps on delayed phases, make-before-break by a set-reset stage, register at the fall of p2d, latch open in phi1; margins at tt, ff_hot, ss_cold, ss_hot all positive. top at tt converts with that logic. | open: r6_margin was met at the four corners and the eight crossings of docs/corners.md on the bench's switch loads, which are the first cut's; on the present loads it fails 0.05 ns at tt and ff_hot (pending r6_loads); a gate-level logic bench of the RTL is stage 3. |
| R7 | The resonators' common mode diverges if the negative coefficient is made by crossing wires. | A common-mode feedback per integrator (design.md, Integrator); res1_imp and res2_imp print cm_decay after a common-mode impulse, less a run without it; res1's header: 0.0094 uA of a 28 uA common-mode impulse reaches the output, 0.16 a clock after it, then the numerical floor. The top converts at every corner without a common-mode runaway. | closed for the first cut; cm_decay is floor-limited and reads 0.35 at tt (res1_imp). |
| S1 | res1 cannot reach the thermal noise target within its planned current and supply (R5's rule at 85 C: 55.3 dB thermal, 54.6 dB SNDR). | res1_noise at tt: 41.0 dB from res1 alone at 3.9 mA, by .noise. | holds, and is worse at the first cut's sizes; still open, listed (res1_snr, mod_sndr). The cure (more sampled capacitance at the same gm, class-AB or rescaled cells within 14 mW) waits for the model. |
| S2 | fe_step can understate front-end settling error five times (difference divided by the input step instead of a1 times it). | fe_step: settle_err_pct = 100 abs(held(1) - held(40)) / (a1 step), the held output referred to the input by 1/a1 (deck header). | fixed in the measurement. |
| S3 | tau0 of 0.8 ns misses the resonator settling budget by about ten times. | `python3 tools/large_signal_settling.py` (C dv/dt = I - id(v), a write from +0.9 to -0.9 in 10 ns): 0.49 % at tau0 0.8 ns (square law), 0.045 % at 0.5 ns, 0.19 % at 0.5 ns and 0.06 % at 0.4 ns with a gm/ID 8 device; res_step on the transistors: 0.011 % at tt, 0.3 to 0.8 % at the other corners. | holds; res1's cells sit near tau0 0.35 ns at tt (estimate); res_settle open at the corners, listed. |
| C1 | Thermal noise decides the SNDR row and is about 17 dB short (res1 alone 41 dB). | Bench noise and row thermal_snr (min 58.5 dB, every corner): 47.6 / 48.4 / 48.8 / 47.1 dB, fe_sh 65.2 dB, res1 47.7 dB, res2 71.0 dB at tt (stage-2 runs; first cut 40.96 dB whole loop). docs/noise.md writes the bound (per cell F kT gm / tau with the weights: about 53 dB for res1 at F 1.5 and tau0 0.8 ns) and five recorded attempts on res1 (gate MIM capacitors, lower peak Mi, lower gm/ID, switch sizes), each with its run. | open after the recorded attempts, listed with the best figure (47.1 dB at ff_hot); no limit eased. The levers left (a boosted memory-switch drive, k1 = 1 and k2 = 2, new cells) are named there. |
| C2 | Front-end HD2 under mismatch is 10 dB short. | fe_hd2, worst of 30 fixed-seed samples: -60.8 / -63.0 / -56.8 / -64.7 dBc (stage-2 runs, all 120 samples ran; first cut -46.5 / -47.2 / -45.0 / -47.7 with one sample stopped): the split at W=300 L=0.2, deeper in weak inversion, 3.6 times the area (fe_sh header). | met at every corner on the schematic. |
| C3 | Front-end HD3 has 0.6 dB for extraction. | fe_hd3 on the schematic: -63.4 / -61.4 / -62.8 / -62.8 dBc (stage-2 runs); on the drawn, extracted fe_sh: -62.29 / -60.23 / -61.48 / -61.78 dBc (CI run on 4b16f80; -62.33 / -60.25 / -61.49 / -61.97 at reltol 1e-5 on 4b6f960), -59.95 dBc at the crossing sf_hot (fe_hd on crossed.toml, design run). | the specification's -60 dBc holds extracted at every locked corner, by 0.23 dB at ss_hot; C3's -61.5 dBc on the schematic was missed by 0.08 dB, and the crossing sf_hot misses -60 by 0.05 dB: listed (fe_hd3_margin). |
| C4 | CI time: the top bench ran past its 90 minutes on another machine; the run took 7257 s. | The top bench runs at tt only, with KLU, reltol 3e-4, trtol 25 and device bypass (benches/top.sp: 34 minutes on the drawn cells, where reltol 1e-4 took about 5 s a clock); fe_hd at reltol 3e-4, trtol 14 and 200 ps (about a third of its Newton iterations; fe_num checks it at a tenth of the reltol); top's `minutes` is twice its measured time (60 for 28.9 minutes in the run on ce866cb). `.ci/run` on a clean clone of 4b16f80: 3309 s on 8 cores, exit 0 (the stage-3 run on 4b6f960 had run past 90 minutes). After the impulse benches' run without impulse, the model's hold-step transients and one job more than the cores, `.ci/run` on a clean clone of 46aa495 took 4371 s, exit 0: top started 18 minutes in and ran 51 minutes among ten jobs. Then res_step at a 0.05 ns step and res2_imp at 0.1 ns (figures within 0.0005 % and 0.003 % of the 46aa495 run), the modulator's run at the cores' count and the drawn cells' runs in the idle scheduling class: `.ci/run` on a clean clone of ce866cb, `make test` 2858 s (48 minutes), exit 0, top 28.9 minutes from 18.5 minutes in. | closed by the CI run on ce866cb: 48 minutes against the 60 allowed; every bench's `minutes` is twice its time there. signoff starts top after the rows before power (tool row ci_order). The top's notch rests on two in-band bins, so it scatters by several dB between runs that differ numerically (top.sp). |
| C5 | Benches: the floor on the cell itself, top's SNDR label, res2_imp's load, fe_bench.inc's replica, tt edges at every corner. | fe_num (fe_hd at a tenth of the reltol, half the step and the default trtol, project row fe_num max 0.5 dB): 0.031 / 0.010 / 0.005 / 0.179 dB on the extracted fe_sh (CI run on 4b16f80; on 4b6f960 the fine run at reltol 1e-6 stopped at every corner); top prints sndr_indicative_db (its tone's HD3 folds 117 kHz from fs/4, outside the band); res2_imp loads op/on with the comparator itself; fe_bench.inc copies res1's P1 of stage 2 (W=96, 24 units); docs/corners.md runs each timing-dependent bench with each corner's own edges: only res_step moved (0.72 to 0.52 % at ss_cold), so it now runs sd_logic itself. | done: fe_num gives a value at every corner (0.031 / 0.010 / 0.005 / 0.179 dB, CI runs on 4b16f80, 46aa495 and ce866cb alike). |
| C6 | Crossings of the specification's ranges were not run. | signoff/crossed.toml holds ff 85 C 1.7 V, ss -40 C 1.9 V, sf and fs at -40 and 85 C, and ss / ff against low / high passives; each block's shortest bench ran once at each (docs/corners.md). sd_logic failed at sf_cold (r6_margin -0.053 ns) and was mended (delay cell dlygate4sd2_1); res2's pole misses at sf_cold / sf_hot (0.505 / 0.516 %), the bias unit is 8 % low at sf_cold, fe_hd3 reads -60.6 dBc at sf_hot. With the run without impulse (design runs on a clean clone of 9f6fea8): res2's pole 0.507 / 0.517 % there; the drawn res1 stops working at fs_cold (its common-mode cycle grows to the rails with co's wiring), misses its pole at fs_hot (0.507 %) and its radius at sf_hot (0.9899), where its schematic meets. | the failures are mended or listed (res2_pole_sf, bias_sf_cold, fe_hd3_margin, res1_drawn_crossings); issue 5. |

## Review of stage 3 (D1 to D7)

The findings of the design review's "Review of stage 3". "Design runs" are `signoff sim` of this stage's cells at
the corner named (extracted res1 where signoff/design.toml draws it); the CI run is named where it gave the figure.

| id | finding | shown by | status |
|---|---|---|---|
| D1 | res1's common-mode loop has no authority at the corners (the drawn res1 stopped at fs_cold; res_settle 0.229 % at ss_hot; a two-phase cycle at ss_cold). | The loop is gone from res1 and res2: each cell's cascoded sense pair on its own gates feeds one wide-swing mirror per integrator (cm), steered so that the mirror reads the cell that holds; J falls to I_b per side and I_b units on cm supply the held partner's common mode into X; the copies' PMOS halves sit on the cm of the integrator holding their cell (cells/res1.sp, cells/res2.sp headers; the departures from the review's sketch, one mirror per integrator with the senses steered instead of a mirror per cell with its output dumped, which would have cost about 1.3 mA past 14 mW, and lvt units with NMOS switches, in docs/failures.md). On the drawn, extracted res1 (design runs): res_step 0.0103 % at tt, 0.0082 % at ss_cold; res1_imp pole 0.168 / 0.013 %, radius 0.9940 / 0.9954 at tt / ss_cold; cm_cycle_left 3.7 / 4.7 %. Crossings: docs/corners.md. | the loop and its window are gone; the alternation row cm_cycle_alt misses (pending). |
| D2 | The noise bound is off by two; the SNDR row is out of reach of this architecture. | docs/noise.md, The bound: the bench's per-side figure is F kT gm / (2 tau), F 4.7 to 6.8, the bound 56 dB at F 1.5 and tau0 0.8 ns; mod_sndr carries out_of_reach in the lock. res1_noise on the drawn res1 with the feedforward: 49.12 dB at tt (48.73 before), noise 48.74 dB (48.39), design runs. | corrected; the noise levers are stage 4's second issue. |
| D3 | res1_imp's cm_decay cannot fail. | cm_decay is gone; res1_imp and res2_imp read every writing cell's common-mode current at the end of its write (replicas on its gates and X) and print cm_alt_ua (the idle run's two-phase alternation) and cm_left_pct (what is left a clock after a 20 uA common-mode impulse): rows cm_cycle_alt, cm_cycle_left, res2_cm_cycle_alt, res2_cm_cycle_left, every locked corner. On the stage-3 res1 the row reads 64.15 uA and 24.5 % at ss_cold (design run): it sees the fault. | built. |
| D4 | Q1's large-signal write is not benched. | res_step writes A_Q1 Q1's two real steps at -3 dBFS (the largest, 265 uA, and the one to Q1's peak, 230 uA, from the ideal loop's record), row res_settle_q (max 0.05 %). | built; misses (pending res_settle_q). |
| D5 | signoff judges every modulator row "on the schematic". | Stage 5 (issue 15). | open. |
| D6 | CI order: top started 13 to 18 minutes into the run. | The lock's first row is power (copied from the lock): in the CI run on bb8c6d8 top started with fe_step when the sign-off began (18:11:30) and ran 33 minutes; pending ci_order closed. That run took about 62 minutes with the heavier stage-4 benches (pending ci_time). | closed (ci_order); the run's time is open. |
| D7 | Cell headers carry run figures and stale claims; documents speak of a role. | res1.sp and res2.sp headers rewritten: function, ports, topology, bias, each size's reason beside its device, no run figures; docs/noise.md and fe_sh.sp name the bench, not a role. The other cells' headers are stage 5's. | done for res1 and res2. |
