* phases.inc: the block benches' phi1 phases (p1, p1d, p1db), driven by the bench with sd_logic's timing at tt,
* the reset and freeze controls, and the real bias. benches/phases2.inc adds the phi2 phases (p2, p2d, p2db);
* a bench that needs no phi2 phase leaves it out, since its edges only add time points (and in fe_hd a
* breakpoint at the end of p2's fall stopped the transient on 'timestep too small').
* sd_logic itself runs in the top bench only: its kit cells cost a block bench more time than the block does.
* Timing of sd_logic at tt (its header and bench logic_edges, 50 % points): the bench's phi1 rises at 1.0 ns and
* is high 11.5 ns, phi2 rises at 13.5 ns, T = 25 ns; p1, p2 follow phi1, phi2 by 0.23 ns rising and 0.26 ns
* falling; p1d, p2d follow p1, p2 by 0.23 ns rising and 0.42 ns falling; p1db falls 0.25 ns after p1d rises
* and rises 0.17 ns before p1d falls (make-before-break), 0.25 ns after p1 has fallen; p2db likewise. Edges
* 0.2 ns. The other corners' own edges sit up to 0.18 ns from these (sd_logic's header; docs/corners.md). rst is high for the first clock: as in sd_logic, p1 = p2 = 1 and p1d = p2d = 0 (p1db = p2db = 1).
* frz (settling reference of res_step): from tfrz on, the phi2 phases stay on and the phi1 phases off, so
* the phi2 write under way at tfrz runs on; tfrz defaults to 1 s (never). Set it while phi2 is high.
* Bias: the bias block fed Iref = 20 uA from the bench's vdd.
.include $ROOT/benches/phase_sources.inc
Iref  vdd  iref 20u
Xbias iref vbp vbpc vbn vbnc vdd 0 bias
