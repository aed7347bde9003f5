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
two fully differential SI integrators, each integrator two memory cells writing on alternate phases; every cell
removes its input's common mode within its write phase (review R7). The front end tracks the continuous input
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
RESULTS_TABLE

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

Generators: `python3 tools/plot_datasheet.py build/signoff/sinbpsi/spec/model docs` (HD3, SNDR; from the model
bench's parameter files of the run above), `python3 tools/plot_top.py build/signoff/sinbpsi/spec/top/tt`
(spectrum), `make layout-png` (layout).

## What was simulated and what was not
- Transistor rows: ngspice on the kit's models at the four locked corners (tt 1.8 V 27 C; ss 1.7 V 85 C and
  -40 C with resistors and capacitors high; ff 1.9 V 85 C with them low); fe_hd2 and cmp_offset over 30 fixed-seed
  mismatch samples at each. fe_sh and res1 are simulated extracted (capacitance only, Magic; each device's
  parallel fingers merged into one multi-finger device); res2, cmp, dac, bias are schematic; sd_logic is the
  OpenROAD flow's routed gate netlist of kit cells, without its wiring.
- The crossings of the specification's ranges (ff 85 C 1.7 V, ss -40 C 1.9 V, sf and fs at -40 and 85 C,
  passives against transistors) ran once per block outside CI, on the schematic (docs/corners.md); fe_hd at sf_hot
  also on the extracted front end.
- Noise: sampled thermal noise from .noise of each writing cell, referred to the input by the loop's weights (bench
  noise): an estimate, not a transient noise simulation. The model's SNDR draws each cell's noise as a seeded
  sequence of that size. Flicker noise is not counted.
- The model rows (SNDR, IM3, the model against the extracted front end) come from the time-domain SI model with
  each cell's id(v), capacitance, tau, leak and noise swept per corner on the extracted cells; it leaves out charge
  injection, mismatch, the common-mode loops and the hold-phase output path (model/si.py).
- Not drawn: res2, cmp, dac, bias and sd_logic's placement in the core; no top-level layout, no wiring between
  blocks, no pads, no ESD; no silicon.
