# sinbpsi: cell topology and block interfaces

This note fixes what every block file under `cells/` shares: the memory cell, the bias contract, the phases,
the sign of each current and the ports. The loop, the budgets and the review findings are in the architecture
and design-review notes of the specification; this note says how the design builds them (stage 2).

## Memory cell (second-generation, fully differential, cascoded)
Per side: an NMOS memory device M (source at vss) under an NMOS cascode (gate `vbnc`); a cascoded PMOS bias
source J (gates `vbp`, `vbpc`) into the cell node X; the memory switch SG (nfet_01v8_lvt) from X to the gate
of M, closed in the cell's write phase. While writing, M is a diode and takes J + (current into X). While
holding, the gate is held and the current that leaves X is J - id = -(what was written), less the bias.
Stage 2 gives the sampled gate capacitance of its own (review C1): fe_sh's split memory device is W=300 L=0.2
(about 255 fF of gate), res1's and res2's memory gates each carry a MIM capacitor (sky130_fd_pr__cap_mim_m3_1:
2.1 pF on P1, 1.6 pF on Q1, 200 fF on res2's), with wider memory switches and dummies sized to the gate's share
of the switch charge (cell headers).

## Integrator (resonators)
Two memory cells A and B share one node X per side. A's switch closes in the integrator's write phase, B's in the
other phase; the inputs of the integrator are summed on a bus U per side that a pair of steering switches
joins to X in A's write phase (delayed phase) and to the block's dump otherwise (complement of the delayed
phase), so each input enters only while A writes. With 2 Ib on X (J and the common-mode feedforward, below):
- A writes: s_A(n) = u(n) + s_A(n-1)  (B holds -s_A(n-1) and returns +s_A(n-1));
- B writes: s_B = -s_A.
A coefficient (k1, k2, a2, comparator) is an output copy: an NMOS device on a memory gate, ratio r of M (same
L), cascoded, with a cascoded PMOS half of r Ib from its integrator's mirror (below), so the copy delivers -r s
into its destination bus. A copy is read only in its owner's hold phase; its destination bus is steered so that
this holds.
Common mode (R7; design review, Review of stage 3, D1): fed forward, with no loop inside any write. Each cell has
a sense pair on its own memory gates (whole fingers of the memory device, each with its own cascode, drains
joined), which carries a fixed fraction of its cell's id+ + id-. One wide-swing PMOS mirror per integrator (node
cm) reads the sense of the cell that holds: NMOS switches on the dumps' phases steer each sense to cm or to a
matched dummy diode, so cm reads A while B writes and B while A writes (both, tied to the dummy, in the
non-overlap gaps). X per side gets J = I_b on vbp plus I_b units on cm, i.e. I_b + the held partner's common mode,
so the writing cell writes I_b + its bus's common mode whatever its partner's (loop gain 0 instead of -1). The
copies take their PMOS halves from the cm of the integrator that holds their cell while they are read, so the
buses carry no common mode but the copies' mismatch to the mirror. The resonator benches read every writing
cell's common mode at the end of its write (rows cm_cycle_alt, cm_cycle_left and res2's).

## Phases (sd_logic, R6)
The bench drives `phi1`, `phi2` (T = 25 ns, each high 11.5 ns at the 50 % points, 1.0 ns gaps, 0.2 ns edges,
through 100 ohm) into sd_logic only. sd_logic gives, from its own supply:
- `p1`, `p2`: buffered phases; they drive memory switches only.
- `p1d`, `p2d`: the same delayed by about 0.23 ns rising and 0.42 ns falling at tt (one delay cell,
  dlygate4sd2_1, and a set-reset stage); input, output and DAC steering, comparator latch.
- `p1db`, `p2db`: the complements of `p1d`, `p2d` from the same set-reset stage, for the dump switches. They
  are not plain inverters of `p1d`: the stage makes p1db fall only after p1d has risen and rise before p1d
  falls (make-before-break by construction), and the dump closes only after the memory switch has opened.
- `y1`, `y1b`: DAC1 drive, a latch transparent in phi1 and shut in phi2, fed from the register.
- `y2`, `y2b`, `dout`: a register that takes the comparator's `q` at the fall of `p2d`; DAC2 drive and output.
- `rst` high forces p1 = p2 = 1 and p1d = p2d = 0: every memory cell is a diode on its own bias with every bus
  on its dump, so every state returns to zero; the register and latch clear.
Order in a clock (tt, 50 % points): p1 rises 0.23 ns after phi1; p1d rises 0.23 ns later and p1db falls 0.25 ns
after that; p1 falls (memory switches of phi1 cells open); p1db rises 0.25 ns later (dumps close) and p1d falls
0.17 ns after that (steering opens, the comparator regenerates); p2 rises 1.0 ns after phi1 falls. sd_logic's
header gives the margins at every corner and at the crossings of the specification's ranges; most block benches
drive these phases directly with this timing (`benches/phases.inc`, `benches/phases2.inc`), res_step runs
sd_logic itself (`benches/phases_logic.inc`, since its row moves with each corner's own edges; docs/corners.md),
and so does the top bench.

## Bias contract (`bias`)
The bench pushes Iref = 20 uA into pin `iref`. `bias` gives four gate voltages; a block sets a current as a
whole number of unit devices (separate instances, or nf/m where matching to each other does not matter). The
unit PMOS needs about 1.37 V of VSG at 20 uA, so under 1.7 V its cascode leaves it only 0.23 V at ss_cold (bias
header); 56 uA (a1 IDAC) and 14 uA (IDAC/20) are not whole units, so fe_sh's output part carries 3 units and
the DAC makes its own 14 uA unit. vbpc is one weak line for every block: the DAC, whose steered cascodes kicked
it, sets its cascodes on a copy filtered by a MOS resistor onto gate capacitance (dac header).

| net | unit device | unit current |
|---|---|---|
| vbp | sky130_fd_pr__pfet_01v8 W=4 L=1, source at vdd | 20 uA |
| vbpc | sky130_fd_pr__pfet_01v8 W=4 L=0.5, cascode of the above | |
| vbn | sky130_fd_pr__nfet_01v8 W=2 L=1, source at vss | 20 uA |
| vbnc | cascode gate of NMOS sinks (nfet_01v8_lvt W=4 L=0.5 cascode) and of memory devices, about 1.0 V at tt | |

## Signs and ports
A current is counted into the pin that receives it; per side, a differential signal i is +i into the p pin and
-i into the n pin. Each file states the sign of its outputs; the top crosses p and n where a sign must turn.

| block | ports |
|---|---|
| bias | iref vbp vbpc vbn vbnc vdd vss |
| sd_logic | phi1 phi2 d rst p1 p2 p1d p2d p1db p2db y1 y1b y2 y2b dout vdd vss |
| fe_sh | inp inn op on p1 p1d p1db vbp vbpc vbn vbnc vdd vss |
| res1 | ip in op on p1 p2 p1d p2d p1db p2db vbp vbpc vbn vbnc vdd vss |
| res2 | ip in op on p1 p2 p1d p2d p1db p2db vbp vbpc vbn vbnc vdd vss |
| cmp | ip in p1d q qb vbp vbpc vbn vbnc vdd vss |
| dac | y1 y1b y2 y2b o1p o1n o2p o2n vbp vbpc vbn vbnc vdd vss |
| sinbpsi | iinp iinn phi1 phi2 iref rst dout vdd vss |

`ip`/`in` of a resonator is its input bus U (the front end's output and DAC1 into res1; res1's a2 copy and DAC2
into res2); its bus sits near the memory gate voltage while joined and at the dump's voltage otherwise, so every
source into it must be cascoded and keep at least 0.3 V of headroom there.
