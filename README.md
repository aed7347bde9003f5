# sinbpsi

sinbpsi is transistor-level IP on SKY130 (sky130A, 1.8 V devices): a fourth-order bandpass sigma-delta
modulator for the IF digitiser of a narrowband receiver. It is built from fully differential
second-generation switched-current (SI) memory cells, clocked at fs = 40 MHz by two non-overlapping phases,
with its noise-transfer notch at fs/4 = 10 MHz, a 1-bit output, and a specification of at least 56 dB SNDR in
200 kHz at -6 dBFS within 14 mW. Full scale is IDAC = 280 uA per side of differential input current. The loop
is the z^-1 -> -z^-2 image of a second-order lowpass loop: two LDI-loop resonators (k1 = 2, k2 = 1), a front-end
sample-and-hold (a1 = 1/5), a coupling a2 = 1/8, a current-mode comparator and a 1-bit SI DAC;
NTF = (1 + z^-2)^2, STF = z^-3.

This is stage 4 of the architecture, its first part (the resonators' common mode), built on stage 3: every block in
transistors, every transistor row of the specification benched at the four locked corners and under mismatch, the
whole loop's thermal noise counted by one bench, the crossings of the specification's ranges run once outside CI
(docs/corners.md); fe_sh and res1 drawn (layout/core.py), checked by signoff's drc, lvs and pex, and their rows
judged on the extracted netlists; the time-domain SI model of the modulator with its rows (model/); the logic as
RTL through an OpenROAD flow on sky130hd, whose routed netlist the benches simulate (rtl/, flow/); and the
datasheet (docs/datasheet.md). Stage 4 replaced the resonators' common-mode feedback by feedforward (design review,
Review of stage 3, D1): each memory cell's sense pair on its own gates feeds one mirror per integrator that reads
the cell that holds, J falls to I_b per side and the mirror supplies the held partner's common mode into X, and the
coefficient copies take their PMOS halves from the same mirror (cells/res1.sp, cells/res2.sp). What
is not met or not built yet is listed, with its reason, in `signoff/pending`.

```
 iinp,iinn --> fe_sh --a1--> (+) --> res1 --a2--> (+) --> res2 --> cmp --> sd_logic --> dout
 (Rs||Cs)      p1 track       ^      P1: phi2      ^     P2: phi1        p1d latch   register at p2d fall -> DAC2
               p2 hold        |      Q1: phi1      |     Q2: phi2                    latch open in phi1  -> DAC1
                              +---- dac: -a1 y ----+---- +2 k2 a1 a2 y <----------------- y
 iref --> bias --> vbp vbpc vbn vbnc to every block       sd_logic --> p1 p2 p1d p2d p1db p2db to every block
```

## Commands

Two commands do everything on a fresh machine of this kind (Debian, with signoff, ngspice and the SKY130 kit
under `$PDK_ROOT`); each installs the pinned Python packages of `requirements.txt` first:

    make signoff     # the main job: the sign-off of the modulator and of the drawn cells
    make test        # the tests: the sign-off, the open list (signoff/pending) and the project's pytest cases

Both first draw the core (`make gds`: layout/core.py writes build/gds/fe_sh.gds and res1.gds), extract it
(`make extract`: `signoff extract signoff/drawn.toml`, then layout/merge_fingers.py merges each device's parallel
fingers) and run the logic's flow (`make logic-netlist`: flow/sd_logic on sky130hd, its routed netlist written
as SPICE), then run `signoff run` on signoff/sinbpsi.toml (the modulator's rows, kind `models`) and, beside it,
on signoff/fe_sh.toml and signoff/res1.toml (kind `analog`: drc, lvs, pex and one row on each drawn cell alone).
`.ci/run` installs what it uses and calls `make test`: on a clean clone of commit 69667a9 with an empty HOME it
exited 0 in 60 minutes on 8 cores (`make test` 3587 s), at the 60 the project allows (pending ci_time: the run on
bb8c6d8 ran past them). The top bench starts first (the lock's first row is power; 33 minutes at tt), the
modulator's sign-off took 2452 s, and the drawn cells' runs, which wait in the idle scheduling class for the cores
it leaves idle (Makefile), ended about 14 minutes after it. The run on a clean clone of commit 4ef233e (documents
and comments changed only; the same figures) exited 0 with `make test` 1513 s on a machine of the same kind (top
11 minutes at tt, the modulator's sign-off 1103 s); the run on 69667a9 took 2.4 times as long on the same benches,
for reasons not known (machine or load), so ci_time stays open.
While designing, `make sim BENCH=top CORNER=tt` runs one bench at one corner,
`signoff sim signoff/crossed.toml BENCH --corner NAME` runs one at a crossing of the specification's ranges,
`make logic-tb` and `make logic-gl` run the logic's Verilator bench on the RTL and on the routed netlist,
`make layout-png` redraws docs/layout_*.png, `python3 tools/plot_datasheet.py build/signoff/sinbpsi/spec/model docs`
the datasheet's model curves, and `make gmid` regenerates the gm/ID table `docs/gmid.md`.

The sign-off tool `signoff` (kind `models`, kit `sky130`) is a tool this project needs; it is not part of the
repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. At this stage it ends
`SIGNOFF OPEN`: every miss is on the pending list.

## Known issues

Misses of the kit's rules or of the project's limits that signoff's run does not show stand here, under the
names they were filed by, each with its figure. None stands at present. `fe_sh:drc:fe_sh/licon.15` and
`res1:drc:res1/licon.15` (npc at least 0.1 um around each licon on poly) are met on the cells as drawn now:
tests/test_kit_rules.py, which `make test` runs, finds none on either cell (`.ci/run` on a clean clone of
2d0854e: exit 0, pytest 56 passed). signoff's drc does not report that rule (pending drc_licon15).

## Results

Every figure below comes from one run unless it says otherwise: `.ci/run` on a clean clone of commit 69667a9
with an empty HOME (`make test`, 3587 s), whose modulator sign-off (`signoff run signoff/sinbpsi.toml`, kind
`models`) simulated fe_sh and res1 as extracted (capacitance, fingers merged) and the other blocks as schematic;
signoff marks such rows "on the schematic", since bias, res2, cmp and dac have no layout. It ended `SIGNOFF OPEN`
(every miss on the pending list); signoff/fe_sh.toml and signoff/res1.toml ended `SIGNOFF PASS`.
Corners: tt 1.8 V 27 C, ss_hot 1.7 V 85 C, ss_cold 1.7 V -40 C,
ff_hot 1.9 V 85 C. Rows with samples give the worst of 30 fixed-seed mismatch samples at each corner.

| row | figure (bench) | limit | tt | ss_hot | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| power | top.power_mw | <= 14 mW (tt) | 13.04 |  |  |  | met, fe_sh and res1 extracted, sd_logic from the flow |
| fe_settle | fe_step.settle_err_pct | <= 0.1 % | 0.0012 | 0.0045 | 0.0004 | 0.0031 | met, fe_sh extracted, bias block alone on the bias lines |
| fe_hd3 | fe_hd.hd3_dbc | <= -60 dBc | -62.29 | -60.23 | -61.48 | -61.78 | met, fe_sh extracted |
| fe_hd2 | fe_hd.hd2_dbc, worst of 30 samples | <= -55 dBc | -64.46 | -67.06 | -59.73 | -70.34 | met, fe_sh extracted |
| res1_pole | res1_imp.pole_err_pct | <= 0.5 % | 0.002 | 0.178 | 0.000 | 0.057 | met, res1 extracted |
| res1_radius | res1_imp.radius | >= 0.99 | 1.0014 | 0.9984 | 1.0026 | 0.9990 | met, res1 extracted |
| res2_pole | res2_imp.pole_err_pct | <= 0.5 % | 0.192 | 0.159 | 0.057 | 0.311 | met (schematic res2) |
| res2_radius | res2_imp.radius | >= 0.99 | 1.0012 | 0.9964 | 1.0002 | 0.9987 | met (schematic res2) |
| mod_sndr | model.sndr_db | >= 56 dB | 47.98 | 49.01 | 49.15 | 47.35 | open: thermal noise; out_of_reach in the lock |
| mod_im3 | model.im3_dbc | <= -56 dBc | -67.36 | -66.26 | -67.78 | -66.16 | met (model) |
| model_hd3 | model.hd3_err_db | <= 3 dB | 2.73 | 3.39 | 3.20 | 1.83 | open at ss_hot, ss_cold after three recorded attempts |
| thermal_snr (project, C1) | noise.thermal_snr_db | >= 58.5 dB | 48.75 | 49.88 | 50.02 | 48.23 | open |
| res1_snr (project, R5) | res1_noise.thermal_snr_db | >= 58.5 dB | 49.12 | 50.27 | 50.42 | 48.59 | open |
| res_settle (project, R4) | res_step.settle_err_pct | <= 0.05 % | 0.0077 | 0.0113 | 0.0117 | 0.0037 | met, res1 extracted |
| res_settle_q (project, D4) | res_step.settle_q_err_pct | <= 0.05 % | 0.264 | 0.181 | 0.263 | 0.225 | open: the settled reference's input moves (pending) |
| cm_cycle_alt (project, D3) | res1_imp.cm_alt_ua | <= 1 uA | 2.12 | 3.94 | 5.39 | 7.27 | open: the copies' common-mode error (pending) |
| cm_cycle_left (project, D3) | res1_imp.cm_left_pct | <= 10 % | 3.11 | 7.87 | 5.36 | 3.11 | met, res1 extracted |
| res2_cm_cycle_alt (project, D3) | res2_imp.cm_alt_ua | <= 1 uA | 0.31 | 0.60 | 0.87 | 1.57 | open at ff_hot (pending) |
| res2_cm_cycle_left (project, D3) | res2_imp.cm_left_pct | <= 10 % | 2.44 | 1.59 | 3.29 | 1.48 | met |
| fe_floor (project) | fe_hd.floor_dbc | <= -90 dBc | -116.2 | -115.0 | -117.1 | -107.6 | met |
| fe_num (project, C5) | fe_num.hd3_diff_db | <= 0.5 dB | 0.031 | 0.010 | 0.005 | 0.179 | met, fe_sh extracted |
| top_notch (project) | top.notch_db | >= 30 dB (tt) | 47.19 |  |  |  | met |
| top_sndr (stretch, indicative) | top.sndr_indicative_db | >= 56 dB (tt) | 63.47 |  |  |  | printed, not binding |
| r6_margin (project, R6) | logic_edges.r6_margin_min_ns | >= 0.05 ns |  |  |  |  | open: measured with the first cut's switch loads; on the present loads it fails 0.05 ns at tt and ff_hot (pending r6_loads) |
| cmp_decision (project) | cmp_check.decision_small_max_ns | <= 2 ns | 1.18 | 1.32 | 1.30 | 1.12 | met |
| cmp_offset (project) | cmp_offset.offset_hyst_q2_ua, worst of 30 samples | <= 1.4 uA | 0.82 | 0.51 | 0.35 | 1.05 | met |
| dac_settle (project) | dac_check.settle_max_ns | <= 3 ns | 0.57 | 1.08 | 0.66 | 0.38 | met |
| logic rows (project) | logic_rtl.logic_failures; logic_flow slack slow / fast, drc_count | 0; >= 0 ns; 0 | 0 failures; setup 5.814 / 8.197 ns, hold 0.659 / 1.676 ns; 0 DRC | | | | met (one run: the flow's own slow and fast corners) |
| fe_sh drawn (signoff/fe_sh.toml) | drc, lvs, pex; fe_step_alone.settle_err_pct | clean; <= 0.1 % | clean; 0.0000 | 0.0000 | 0.0000 | 0.0000 | `SIGNOFF PASS` |
| res1 drawn (signoff/res1.toml) | drc, lvs, pex; res1_imp_alone.pole_err_pct | clean; <= 0.5 % | clean; 0.092 | 0.130 | 0.031 | 0.242 | `SIGNOFF PASS` |

Thermal noise, the design's principal risk: the whole loop's count (bench noise) gives 48.2 dB at ff_hot, the worst
corner, against the 58.5 dB that the SNDR row needs from it; res1 decides it (48.6 to 50.4 dB alone). docs/noise.md
writes the bound (56 dB at F 1.5 and tau0 0.8 ns, design review D2) and the recorded attempts; the row stays open
with its best figure, and mod_sndr carries out_of_reach in the lock. The model's SNDR takes its thermal part from
the same cells' .noise, labelled an estimate, and reads 47.4 to 49.2 dB.
The resonators' common mode is fed forward (design review, Review of stage 3, D1; cells/res1.sp): each write's
common mode is its bias plus its bus's, so no loop rides a write. The rows cm_cycle_left (a 20 uA impulse leaves
3.1 to 7.9 % a clock later) and res_settle (0.004 to 0.012 % on the drawn res1, 0.095 to 0.229 % with the
feedback) are met; cm_cycle_alt misses (2.1 to 7.3 uA against 1 uA: what the copies' PMOS halves miss of their
NMOS halves' common mode is written into one cell of each integrator and not the other), and so does res_settle_q
(0.18 to 0.26 %: most of it is the settled reference's input moving over its 100 ns), both listed with their
attempts. The crossings of the specification's ranges (ff 85 C 1.7 V, ss -40 C 1.9 V, sf and fs, passives against
transistors) were run once per block outside CI: docs/corners.md. The drawn res1 with the feedforward works and
meets pole and radius at every crossing (it stopped at fs_cold with the feedback); its impulse residue passes 10 %
at two crossings (listed).

The top bench converts a -6 dBFS tone at fs/4 + 39 kHz in transistors (fe_sh, res1, res2, cmp, dac, bias and
sd_logic's kit-cell transistors) and its bitstream shows the notch at 10 MHz, close to the ideal loop's
(model/loop.py on the same tone):

![bitstream spectrum](docs/top_spectrum.png)

(`python3 tools/plot_top.py build/signoff/sinbpsi/spec/top/tt`, from the run above.) Its notch and indicative
SNDR rest on the two in-band bins beside the tone in a 1024-point record, so they scatter by several dB between
runs that differ only numerically (benches/top.sp); the tone's HD3 folds outside the band there.

Block currents at tt (the run above): res1 5.20 mA (res1_imp), res2 1.07 mA (res2_imp), dac 0.19 mA and cmp
0.03 mA (their headers); the whole modulator, sd_logic and Iref included, draws 7.24 mA (top: 13.04 mW at 1.8 V).
What is not met, with its reason, is in `signoff/pending`; the review table is `docs/review.md`.

## Repository

| path | what |
|---|---|
| `cells/` | one block a file, hand-written SPICE: `fe_sh`, `res1`, `res2`, `cmp`, `dac`, `bias`, `sd_logic` (the hand netlist of kit cells the RTL was written from; the benches simulate the flow's netlist), and the top `sinbpsi.sp` |
| `benches/` | plain ngspice decks, one a bench, with Python post scripts for the FFTs and fits; `phases.inc`, `phases2.inc` drive a block bench's phases with sd_logic's timing; `*_alone.sp` hold a drawn cell alone; `model.py` is the model's command bench |
| `layout/` | `core.py` (gdstk: fe_sh and res1, memory arrays in two-dimensional common centroid with dummies, guard rings, ports labelled on metal 3) and `merge_fingers.py` (the extracted netlist's parallel fingers merged) |
| `rtl/`, `tb/`, `flow/` | sd_logic in SystemVerilog, its Verilator bench, and its OpenROAD flow on sky130hd |
| `signoff/` | `sinbpsi.toml` (the project's rows; includes the locked `sinbpsi.limits.toml` and `design.toml`: cells, simulator settings, benches), `fe_sh.toml` and `res1.toml` (the drawn cells), `drawn.toml` (the drawn cells for `signoff extract`), `crossed.toml` (the crossings, outside CI), the open list `pending` |
| `model/`, `tests/` | the loop equations and the time-domain SI model (`si.py`, parameters one file a corner: `params.py`), and the project's pytest cases (`tests/cases/` holds the model's parameter file from a tt run and the deliberate test bug `npc_gates_only.patch`, which `test_kit_rules.py` applies to a copy of layout/core.py) |
| `tools/` | the gm/ID table writer, the large-signal settling solution, the logic's bench and flow scripts and netlist converter, the layout and datasheet plots |
| `docs/` | `datasheet.md`, `design.md` (cell topology, interfaces, phases, bias contract), `review.md` (review table), `failures.md`, `noise.md`, `corners.md`, `gmid.md`, and the PNGs from their generators (`tools/layout_png.py`, `tools/plot_datasheet.py`, `tools/plot_top.py`) |
