# sinbpsi review table

One row for each finding of the plan's design review (R1 to R7, the design-review notes of the specification)
and for each case of the second review of the plan (S1 to S3). Each row names the finding, the test or run
that shows it closed, and its status now. A run is named as bench, corner and configuration; "first cut" is
the state of this repository at the stage-1 sign-off run recorded in the README.

| id | finding | shown by | status |
|---|---|---|---|
| R1 | The front-end tau left out the capacitance on the tracking node (Cs, junctions, switch). | fe_sh header: tau_total = (C_mem + Cs + C_node)/gm + Ron C_mem from the operating point, 0.224 ns tt, 0.236 ns ss_hot, 0.203 ns ss_cold (schematic); Cs = 0.5 pF sits on the tracking node in fe_step, fe_hd and top. | pending: holds on the schematic; the budget is on the extracted cell, which is stage 2 (layout). |
| R2 | The paper's HD3 kernel is several dB optimistic at gm/ID 12, Mi = 0.5. | fe_hd: hd3_dbc of the transistor-level cell with the bench's Rs and Cs (the time-domain solution with the device's own id(v)): -62.7 tt, -60.6 ss_hot, -61.2 ss_cold, -63.2 ff_hot dBc on the schematic (corner runs of this stage), floor_dbc -116 dBc or lower. The model's id(v) sampler is stage 3. | pending: fe_hd3 is met on the schematic by 0.6 dB at ss_hot and must hold extracted (stage 2); model_hd3 needs the model (stage 3). |
| R3 | Switches cannot turn on at 1.7 V ss_cold on the planned memory nodes. | Each cell file's header states every switch's overdrive at ss_cold 1.7 V with body effect: fe_sh 0.15 to 0.22 V, res1/res2 about 0.17 V on the memory and steering switches, dac 0.44 to 0.54 V, cmp bridge stated. | open: 0.25 V is not reached by lvt switches on 0.7 V nodes; listed in signoff/pending (R3 row). |
| R4 | Resonator settling was budgeted at the bias point, but the cells swing to Mi 0.9. | res_step (writes of +-0.9 of I_P into res1's P cell, error at the end of the write against a 100 ns write): project row res_settle, max 0.05 %: 0.011 % at tt, 0.32 % ff_hot, 0.49 % ss_hot, 0.78 % ss_cold (corner runs of this stage). | open at the corners: the common-mode loop's tail and tau0; listed. |
| R5 | Thermal noise was undercounted. | res1_noise: .noise of each writing cell of res1 with everything that feeds it, referred to the input: project row res1_snr (min 58.5 dB): 41.0 dB at tt. The model's noise at every corner is stage 3. | open, listed (res1_snr, mod_sndr): the memory gates are too small for kT/C. |
| R6 | Samples and decision changes shared clock edges with no ordering. | sd_logic header and bench logic_edges: memory switches open on p1/p2, steering and dumps on delayed phases, make-before-break by a set-reset stage, register at the fall of p2d, latch open in phi1; margins at tt, ff_hot, ss_cold, ss_hot all positive. top at tt converts with that logic. | closed for the first cut at the schematic level; a gate-level logic bench of the RTL is stage 3. |
| R7 | The resonators' common mode diverges if the negative coefficient is made by crossing wires. | A common-mode feedback per integrator (design.md, Integrator); res1_imp and res2_imp print cm_decay after a common-mode impulse, less a run without it; res1's header: 0.0094 uA of a 28 uA common-mode impulse reaches the output, 0.16 a clock after it, then the numerical floor. The top converts at every corner without a common-mode runaway. | closed for the first cut; cm_decay is floor-limited and reads 0.35 at tt (res1_imp). |
| S1 | res1 cannot reach the thermal noise target within its planned current and supply (R5's rule at 85 C: 55.3 dB thermal, 54.6 dB SNDR). | res1_noise at tt: 41.0 dB from res1 alone at 3.9 mA, by .noise. | holds, and is worse at the first cut's sizes; still open, listed (res1_snr, mod_sndr). The cure (more sampled capacitance at the same gm, class-AB or rescaled cells within 14 mW) waits for the model. |
| S2 | fe_step can understate front-end settling error five times (difference divided by the input step instead of a1 times it). | fe_step: settle_err_pct = 100 abs(held(1) - held(40)) / (a1 step), the held output referred to the input by 1/a1 (deck header). | fixed in the measurement. |
| S3 | tau0 of 0.8 ns misses the resonator settling budget by about ten times. | `python3 tools/large_signal_settling.py` (C dv/dt = I - id(v), a write from +0.9 to -0.9 in 10 ns): 0.49 % at tau0 0.8 ns (square law), 0.045 % at 0.5 ns, 0.19 % at 0.5 ns and 0.06 % at 0.4 ns with a gm/ID 8 device; res_step on the transistors: 0.011 % at tt, 0.3 to 0.8 % at the other corners. | holds; res1's cells sit near tau0 0.35 ns at tt (estimate); res_settle open at the corners, listed. |
