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

`.ci/run` installs what it uses and calls `make test`. While designing, `make sim BENCH=top CORNER=tt` runs one
bench at one corner, and `make gmid` regenerates the gm/ID table `docs/gmid.md`.

The sign-off tool `signoff` (kind `models`, kit `sky130`) is a tool this project needs; it is not part of the
repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. At this stage it ends
`SIGNOFF OPEN`: every miss is on the pending list.

## Results

RESULTS_TABLE

## Repository

| path | what |
|---|---|
| `cells/` | one block a file, hand-written SPICE: `fe_sh`, `res1`, `res2`, `cmp`, `dac`, `bias`, `sd_logic` (kit standard cells), and the top `sinbpsi.sp` |
| `benches/` | plain ngspice decks, one a bench, with Python post scripts for the FFTs and fits; `phases.inc`, `phases2.inc` drive a block bench's phases with sd_logic's timing |
| `signoff/` | `sinbpsi.toml` (cells, benches, the project's rows), the locked `sinbpsi.limits.toml`, the open list `pending` |
| `model/`, `tests/` | the loop equations in numpy and the project's pytest cases (loop figures, the top bench's post script) |
| `tools/` | the gm/ID sweep's table writer and the large-signal settling solution |
| `docs/` | `design.md` (cell topology, interfaces, phases, bias contract), `review.md` (review table), `failures.md`, `gmid.md` |
