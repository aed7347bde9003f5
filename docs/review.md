# sinbpsi review table

One row for each finding of the plan's design review (R1 to R7, the design-review notes of the specification)
and for each case of the second review of the plan (S1 to S3). Each row names the finding, the test or run
that shows it closed, and its status now. A run is named as bench, corner and configuration; "first cut" is
the state of this repository at the stage-1 sign-off run recorded in the README.

| id | finding | shown by | status |
|---|---|---|---|
| R1 | The front-end tau left out the capacitance on the tracking node (Cs, junctions, switch). | fe_sh header: tau_total = (C_mem + Cs + C_node)/gm + Ron C_mem from the operating point, 0.224 ns tt, 0.236 ns ss_hot, 0.203 ns ss_cold (schematic); Cs = 0.5 pF sits on the tracking node in fe_step, fe_hd and top. | pending: holds on the schematic; the budget is on the extracted cell, which is stage 2 (layout). |
| R2 | The paper's HD3 kernel is several dB optimistic at gm/ID 12, Mi = 0.5. | fe_hd: hd3_dbc from the transistor-level cell with the bench's Rs and Cs, tt -67.4, ss_hot -65.6, ss_cold -68.1 dBc (dev_fe, schematic); floor_dbc below -120 dBc. The model's id(v) sampler is stage 3. | pending: fe_hd3 to be met extracted (stage 2); model_hd3 needs the model (stage 3). |
| R3 | Switches cannot turn on at 1.7 V ss_cold on the planned memory nodes. | Each cell file's header states every switch's overdrive at ss_cold 1.7 V with body effect: fe_sh 0.15 to 0.22 V, res1/res2 about 0.17 V on the memory and steering switches, dac 0.44 to 0.54 V, cmp bridge stated. | open: 0.25 V is not reached by lvt switches on 0.7 V nodes; listed in signoff/pending (R3 row). |
| R4 | Resonator settling was budgeted at the bias point, but the cells swing to Mi 0.9. | res_step (writes of +-0.9 of I_P into res1's P cell, error at the end of the write): project row res_settle, max 0.05 %. | open: see the README's table; listed. |
| R5 | Thermal noise was undercounted. | res1 header: the input-referred sampled noise count of every device feeding a sampling cell, and the thermal SNR it implies at -6 dBFS. The model's noise from .noise at every corner is stage 3. | open: the count falls short of 58.5 dB; mod_sndr pending (model). |
| R6 | Samples and decision changes shared clock edges with no ordering. | sd_logic header and bench logic_edges: memory switches open on p1/p2, steering and dumps on delayed phases, make-before-break by a set-reset stage, register at the fall of p2d, latch open in phi1; margins at tt, ff_hot, ss_cold, ss_hot all positive. top at tt converts with that logic. | closed for the first cut at the schematic level; a gate-level logic bench of the RTL is stage 3. |
| R7 | The resonators' common mode diverges if the negative coefficient is made by crossing wires. | res1_imp and res2_imp print cm_decay, the common mode's decay per clock after a common-mode impulse; each resonator file states its common-mode transfer per write. | see the README's table; the top converts at tt without a common-mode runaway. |
| S1 | res1 cannot reach the thermal noise target within its planned current and supply (R5's rule at 85 C: 55.3 dB thermal, 54.6 dB SNDR). | res1's header noise count at tt; mod_sndr (model, stage 3). | still open, listed: the count at the first cut's currents is below the case's figure, so the case holds; the cure (class-AB or rescaled cells within 14 mW) waits for the model. |
| S2 | fe_step can understate front-end settling error five times (difference divided by the input step instead of a1 times it). | fe_step: settle_err_pct = 100 abs(held(1) - held(40)) / (a1 step), the held output referred to the input by 1/a1 (deck header). | fixed in the measurement. |
| S3 | tau0 of 0.8 ns misses the resonator settling budget by about ten times. | res_step at tt (transistor level); `python3 tools/large_signal_settling.py` (C dv/dt = I - id(v), a write from +0.9 to -0.9 in 10 ns): 0.49 % at tau0 0.8 ns (square law), 0.045 % at 0.5 ns, 0.19 % at 0.5 ns and 0.06 % at 0.4 ns with a gm/ID 8 device. | holds; res1's cells are sized for tau0 near 0.35 ns at tt; res_settle still open, listed. |
