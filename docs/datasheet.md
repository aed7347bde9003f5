# sinbpsi datasheet

Fourth-order bandpass sigma-delta modulator IP on SKY130 (sky130A, 1.8 V devices only), built from fully
differential second-generation switched-current (SI) memory cells. fs = 40 MHz, noise-transfer notch at
fs/4 = 10 MHz, 1-bit output, signal band 200 kHz around fs/4 (OSR 100). This is a simulated design: no silicon
exists, and only fe_sh and res1 are drawn. Every figure names the run that made it and whether it is from the
schematic, the extracted netlist or the model.

## What it is
```
 iinp,iinn --> fe_sh --a1--> (+) --> res1 --a2--> (+) --> res2 --> cmp --> sd_logic --> dout
 (Rs||Cs)      phi1 track     ^      P1: phi2      ^     P2: phi1                     register at p2d fall -> DAC2
               phi2 hold      |      Q1: phi1      |     Q2: phi2                     latch open in phi1  -> DAC1
                              +---- dac: -a1 y ----+---- +2 k2 a1 a2 y <------------------ y
```
The loop is the z^-1 -> -z^-2 image of a second-order lowpass loop: NTF = (1 + z^-2)^2, STF = z^-3, with
k1 = 2, k2 = 1 (poles at fs/4 from integer mirror ratios), a1 = 1/5, a2 = 1/8. Each resonator is an LDI loop of
two fully differential SI integrators, each integrator two memory cells writing on alternate phases; each cell's
common mode is fed forward (design review, Review of stage 3, D1): the writing cell writes its bias plus its bus's
common mode whatever its partner's, with no loop inside a write (review R7's divergence cannot start). The front end tracks the continuous input
current in phi1 and holds it in phi2 (a split memory device delivers a1 of it).

## Ports (top `cells/sinbpsi.sp`)
| pin | dir | what |
|---|---|---|
| iinp, iinn | in | differential input current, +x into iinp and -x into iinn; full scale IDAC = 280 uA per side; the benches drive it through Rs = 50 kohm and Cs = 0.5 pF to 0.8 V per side |
| phi1, phi2 | in | non-overlapping clock phases, 25 ns period, each high 11.5 ns (50 % points), 1.0 ns gaps, 0.2 ns edges, into sd_logic's buffers only (through 100 ohm in the benches) |
| iref | in | 20 uA reference current pushed in |
| rst | in | high: clears every resonator state, the register and the latch (p1 = p2 = 1, p1d = p2d = 0) |
| dout | out | the bitstream, 1 = +IDAC fed back; changes at the fall of p2d |
| vdd, vss | supply | 1.8 V nominal (the corners run 1.7 to 1.9 V) |

## Supply, clocking and bias
One supply vdd, 1.7 to 1.9 V. The bias block turns iref into four lines (vbp, vbpc, vbn, vbnc) and every block
sets its currents as whole numbers of 20 uA unit devices (docs/design.md, Bias contract). sd_logic derives the
memory-switch phases p1, p2 and the delayed steering phases p1d, p2d (and complements) from phi1 and phi2; the
order of their edges (review R6) is held by kit delay cells and set-reset stages that the RTL instantiates.

## Results
All from the CI run on a clean clone of commit 69667a9 (`.ci/run`, `make test` 3587 s), unless the row says otherwise.
"extracted": fe_sh and res1 as drawn, capacitance extracted; the other blocks schematic. Limits are the
specification's; the project's own rows are marked.

| row | limit | tt | ss_hot | ss_cold | ff_hot | basis |
|---|---|---|---|---|---|---|
| power (mW) | <= 14 | 13.04 |  |  |  | transistors, top bench, with the drawn cells extracted and the flow's sd_logic |
| front-end settling error (%) | <= 0.1 | 0.0012 | 0.0045 | 0.0004 | 0.0031 | extracted, bias block alone on the bias lines |
| front-end HD3, 17fs/64, Mi 0.5 (dBc) | <= -60 | -62.29 | -60.23 | -61.48 | -61.78 | extracted |
| front-end HD2, worst of 30 samples (dBc) | <= -55 | -64.46 | -67.06 | -59.73 | -70.34 | extracted, mismatch |
| res1 pole error (%) / radius | <= 0.5 / >= 0.99 | 0.002 / 1.0014 | 0.178 / 0.9984 | 0.000 / 1.0026 | 0.057 / 0.9990 | extracted |
| res2 pole error (%) / radius | <= 0.5 / >= 0.99 | 0.192 / 1.0012 | 0.159 / 0.9964 | 0.057 / 1.0002 | 0.311 / 0.9987 | schematic |
| modulator SNDR, -6 dBFS, 200 kHz (dB) | >= 56 | 47.98 | 49.01 | 49.15 | 47.35 | model; NOT MET (thermal noise, an estimate from .noise; out_of_reach in the lock) |
| modulator IM3, 2 x 0.25 IDAC (dBc) | <= -56 | -67.36 | -66.26 | -67.78 | -66.16 | model |
| model against the extracted front end, HD3 (dB) | <= 3 | 2.73 | 3.39 | 3.20 | 1.83 | model; NOT MET at ss_hot and ss_cold (three recorded attempts) |
| whole-loop thermal SNR (dB, project) | >= 58.5 | 48.75 | 49.88 | 50.02 | 48.23 | .noise, extracted; NOT MET |
| bitstream notch (dB, project) | >= 30 | 47.19 |  |  |  | transistors, 1024 clocks, the drawn cells extracted |
| sd_logic edge margin R6 (ns, project) | >= 0.05 |  |  |  |  | the flow's routed netlist, measured with the first cut's switch loads; NOT MET: on the present loads it fails 0.05 ns at tt and ff_hot |
| comparator offset + hysteresis at Q2 (uA, project) | <= 1.4 | 0.82 | 0.51 | 0.35 | 1.05 | schematic, mismatch |
| comparator decision at 0.5 uA (ns, project) | <= 2 | 1.18 | 1.32 | 1.30 | 1.12 | schematic |
| DAC settling (ns, project) | <= 3 | 0.57 | 1.08 | 0.66 | 0.38 | schematic |
| resonator large-signal settling, P1 (%, project) | <= 0.05 | 0.0077 | 0.0113 | 0.0117 | 0.0037 | extracted |
| resonator large-signal settling, Q1 (%, project) | <= 0.05 | 0.264 | 0.181 | 0.263 | 0.225 | extracted; NOT MET (the settled reference's input moves: pending) |
| res1 common-mode alternation (uA per side, project) | <= 1 | 2.12 | 3.94 | 5.39 | 7.27 | extracted; NOT MET (the copies' common-mode error) |
| res1 common mode left a clock after 20 uA (%, project) | <= 10 | 3.11 | 7.87 | 5.36 | 3.11 | extracted |
| res2 common-mode alternation (uA per side, project) | <= 1 | 0.31 | 0.60 | 0.87 | 1.57 | schematic; NOT MET at ff_hot |
| res2 common mode left a clock after 20 uA (%, project) | <= 10 | 2.44 | 1.59 | 3.29 | 1.48 | schematic |
| front end's own numerical floor (dB, project) | <= 0.5 | 0.031 | 0.010 | 0.005 | 0.179 | extracted |

Area of the drawn cells (signoff's lvs): fe_sh 4794 um2 (69 x 70 um), res1 53774 um2 (126 x 427 um, its eight
gate MIM capacitors 8.2 pF together, and vbpc's 10 pF MOS capacitor). Supply current at tt: res1 5.20 mA
(res1_imp), res2 1.07 mA (res2_imp), the whole modulator 7.24 mA (top, 13.04 mW). The resonators' pole and radius
are fitted to the response less a run without impulse
(docs/failures.md, The impulse benches' baseline). Logic: 0 failures of the Verilator bench; the flow's setup
slack 5.81 / 8.20 ns and hold slack 0.66 / 1.68 ns at its slow and fast corners, 0 routing DRC. What is not met is listed with its reason in
`signoff/pending`.

## Curves
Front-end HD3 against amplitude at 17fs/64 and against frequency at Mi = 0.5: the model's front end at each
corner (lines), and the extracted cell's fe_hd transient at 17fs/64, Mi = 0.5 (dots; one point a corner):

![HD3](ds_hd3.png)

SNDR against input level, tone at the bin nearest fs/4 + 25 kHz, 2^15 clocks, by the model at tt and ff_hot,
with the cells' thermal noise (an estimate from .noise) and without it:

![SNDR](ds_sndr.png)

Bitstream spectrum of the whole modulator in transistors (top bench, tt, 1024 clocks, -6 dBFS at fs/4 + 39 kHz):

![spectrum](top_spectrum.png)

Layout of the drawn core, fe_sh (left) and res1 (right; its eight gate MIM capacitors above the transistor rings):

![fe_sh](layout_fe_sh.png) ![res1](layout_res1.png)

Generators: `python3 tools/plot_datasheet.py build/signoff/sinbpsi/spec/model docs` (HD3 from the model
bench's parameter files of the run above; the SNDR curve is still the one drawn from the CI run on ce866cb's, as its
model runs were not redone at this stage), `python3 tools/plot_top.py build/signoff/sinbpsi/spec/top/tt`
(spectrum), `make layout-png` (layout).

## What was simulated and what was not
- Transistor rows: ngspice on the kit's models at the four locked corners (tt 1.8 V 27 C; ss 1.7 V 85 C and
  -40 C with resistors and capacitors high; ff 1.9 V 85 C with them low); fe_hd2 and cmp_offset over 30 fixed-seed
  mismatch samples at each. fe_sh and res1 are simulated extracted (capacitance only, Magic; each device's
  parallel fingers merged into one multi-finger device); res2, cmp, dac, bias are schematic; sd_logic is the
  OpenROAD flow's routed gate netlist of kit cells, without its wiring.
- The crossings of the specification's ranges (ff 85 C 1.7 V, ss -40 C 1.9 V, sf and fs at -40 and 85 C,
  passives against transistors) ran once per block outside CI, on the schematic (docs/corners.md); fe_step (and
  fe_hd at sf_hot) also on the extracted front end, and res1_imp on the extracted res1 with the common mode fed
  forward, which meets pole and radius at every crossing (0.32 % and 0.9955 at worst; design runs of this stage),
  res2_imp on the schematic res2 (0.43 %, 0.996 at worst).
- Noise: sampled thermal noise from .noise of each writing cell, referred to the input by the loop's weights (bench
  noise): an estimate, not a transient noise simulation. The model's SNDR draws each cell's noise as a seeded
  sequence of that size. Flicker noise is not counted.
- The model rows (SNDR, IM3, the model against the extracted front end) come from the time-domain SI model with
  each cell's id(v), capacitance, tau, leak and noise swept per corner on the extracted cells, and the front end's
  hold step and its held gate's move with the input swept from the cell's own transients; it leaves out the
  resonator cells' charge injection, mismatch, the common mode, the front end's switch opening through p1's
  fall and its hold-phase output path (model/si.py).
- Layout rules on fe_sh and res1: signoff's drc (the kit's KLayout deck and Magic), and licon.15, which that
  drc does not report, by tests/test_kit_rules.py (pending drc_licon15); antenna and density rules are not run.
- Not drawn: res2, cmp, dac, bias and sd_logic's placement in the core; no top-level layout, no wiring between
  blocks, no pads, no ESD; no silicon.
