# sinbpsi

sinbpsi is transistor-level IP on SKY130 (sky130A, 1.8 V devices): a fourth-order bandpass sigma-delta
modulator for the IF digitiser of a narrowband receiver. It is built from fully differential
second-generation switched-current (SI) memory cells, clocked at fs = 40 MHz by two non-overlapping phases,
with its noise-transfer notch at fs/4 = 10 MHz, a 1-bit output, and a specification of at least 56 dB SNDR in
200 kHz at -6 dBFS within 14 mW. Full scale is IDAC = 280 uA per side of differential input current. The loop
is the z^-1 -> -z^-2 image of a second-order lowpass loop: two LDI-loop resonators (k1 = 2, k2 = 1), a front-end
sample-and-hold (a1 = 1/5), a coupling a2 = 1/8, a current-mode comparator and a 1-bit SI DAC;
NTF = (1 + z^-2)^2, STF = z^-3.

This is the first cut (stage 1 of the architecture): every block in transistors, working at the typical corner,
every transistor row of the specification benched and run at every corner, met or not. What is not met or not
built yet is listed, with its reason, in `signoff/pending`.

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

    make signoff     # the main job: the sign-off of the modulator (signoff run signoff/sinbpsi.toml)
    make test        # the tests: the sign-off, the open list (signoff/pending) and the project's pytest cases

`.ci/run` installs what it uses and calls `make test`; the whole run takes about 78 minutes on 8 cores (the
top bench alone about 60 minutes a corner), over the 45 minutes aimed at (pending item `ci_time`). While designing, `make sim BENCH=top CORNER=tt` runs one
bench at one corner, and `make gmid` regenerates the gm/ID table `docs/gmid.md`.

The sign-off tool `signoff` (kind `models`, kit `sky130`) is a tool this project needs; it is not part of the
repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. At this stage it ends
`SIGNOFF OPEN`: every miss is on the pending list.

## Results

Every figure below comes from one run: `.ci/run` on a clean clone of this stage (`make test`, which runs
`signoff run signoff/sinbpsi.toml`, kind `models`; 4695 s on 8 cores), except res1_snr, whose bench joined
after it (`signoff sim signoff/sinbpsi.toml res1_noise --corner C`, each corner). All are on the schematic:
kind `models` simulates the SPICE netlists, and no layout is drawn yet, so the rows the specification wants
extracted are not yet signed off on an extracted netlist (pending item `layout`). Corners: tt 1.8 V 27 C,
ss_hot 1.7 V 85 C, ss_cold 1.7 V -40 C, ff_hot 1.9 V 85 C.

| row | figure (bench) | limit | tt | ss_hot | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| power | top.power_mw | <= 14 mW (tt) | 10.57 | | | | met |
| top_notch (project) | top.notch_db | >= 30 dB (tt) | 37.8 | 31.1 | 37.1 | 37.5 | met (row at tt) |
| top_sndr (stretch, indicative) | top.sndr_db | >= 56 dB | 55.3 | 48.8 | 54.2 | 55.1 | printed, not binding |
| fe_settle | fe_step.settle_err_pct | <= 0.1 % | 0.0030 | 0.0037 | 0.0021 | 0.0041 | met (schematic) |
| fe_hd3 | fe_hd.hd3_dbc | <= -60 dBc | -62.7 | -60.6 | -61.2 | -63.2 | met (schematic) |
| fe_hd2 | fe_hd.hd2_dbc, worst of 30 samples | <= -55 dBc | -46.5 | -47.2 | -45.0 | -47.7 | open |
| fe_floor (project) | fe_hd.floor_dbc | <= -90 dBc | -137.7 | -132.6 | -116.2 | -139.9 | met |
| res1_pole | res1_imp.pole_err_pct | <= 0.5 % | 0.205 | 0.335 | 0.258 | 0.386 | met (schematic) |
| res1_radius | res1_imp.radius | >= 0.99 | 0.987 | 0.983 | 0.987 | 0.978 | open |
| res2_pole | res2_imp.pole_err_pct | <= 0.5 % | 0.009 | 0.004 | 0.095 | 0.191 | met |
| res2_radius | res2_imp.radius | >= 0.99 | 0.981 | 0.976 | 0.979 | 0.969 | open |
| res_settle (project, R4) | res_step.settle_err_pct | <= 0.05 % | 0.011 | 0.487 | 0.779 | 0.319 | open |
| res1_snr (project, R5) | res1_noise.thermal_snr_db | >= 58.5 dB | 41.0 | 41.6 | 41.7 | 41.1 | open |
| r6_margin (project, R6) | logic_edges.r6_margin_min_ns | >= 0.05 ns | 0.187 | 0.103 | 0.127 | 0.302 | met |
| cmp_decision (project) | cmp_check.decision_small_max_ns | <= 2 ns | 0.41 | 0.48 | 0.43 | 0.37 | met |
| dac_settle (project) | dac_check.settle_max_ns | <= 3 ns | 2.96 | 5.16 | 2.94 | 3.87 | open |
| mod_sndr, mod_im3, model_hd3 | model.* | 56 dB, -56 dBc, 3 dB | | | | | not built (model, stage 3) |

The top bench converts a -6 dBFS tone at fs/4 + 39 kHz in transistors (fe_sh, res1, res2, cmp, dac, bias and
sd_logic's 166 kit-cell transistors) and its bitstream shows the notch at 10 MHz, close to the ideal loop's
(model/loop.py on the same tone):

![bitstream spectrum](docs/top_spectrum.png)

(`python3 tools/plot_top.py build/signoff/sinbpsi/spec/top/tt`, from the sign-off run above.)

Block currents at tt: res1 3.90 mA (res1_imp), res2 1.02 mA (res2_imp), fe_sh about 0.6 mA (its header),
dac 0.19 mA (dac_check), bias 0.06 mA (bias_check), cmp 0.04 mA (cmp_check); the whole modulator, sd_logic
and Iref included, draws 5.87 mA (top, tt).
What is not met, with its reason, is in `signoff/pending`; the review table is `docs/review.md`.

## Repository

| path | what |
|---|---|
| `cells/` | one block a file, hand-written SPICE: `fe_sh`, `res1`, `res2`, `cmp`, `dac`, `bias`, `sd_logic` (kit standard cells), and the top `sinbpsi.sp` |
| `benches/` | plain ngspice decks, one a bench, with Python post scripts for the FFTs and fits; `phases.inc`, `phases2.inc` drive a block bench's phases with sd_logic's timing |
| `signoff/` | `sinbpsi.toml` (cells, benches, the project's rows), the locked `sinbpsi.limits.toml`, the open list `pending` |
| `model/`, `tests/` | the loop equations in numpy and the project's pytest cases (loop figures, the top bench's post script) |
| `tools/` | the gm/ID sweep's table writer and the large-signal settling solution |
| `docs/` | `design.md` (cell topology, interfaces, phases, bias contract), `review.md` (review table), `failures.md`, `gmid.md` |
