// sd_logic: phase buffers and delays, DAC1 latch, DAC2 register and output of sinbpsi, on sky130_fd_sc_hd.
// RTL of cells/sd_logic.sp, with the same ports (supplies aside): the flow (flow/sd_logic) takes it to a routed
// netlist, which tools/v2spice.py writes back as the SPICE subcircuit sd_logic for the benches.
//
// Ports
//   phi1, phi2  the bench's non-overlapping phases; each feeds one nor2_1 and one delay cell (phi1 also the latch)
//   d           the comparator's decision (1: current into cmp's ip exceeds that into in)
//   rst         high: p1 = p2 = 1, p1d = p2d = 0, p1db = p2db = 1, register and latch cleared (y1 = y2 = dout = 0)
//   p1, p2      buffered phases (phi or rst): memory switches
//   p1d, p2d    delayed phases (phi and not rst) from a delay cell and a set-reset stage: steering, comparator
//   p1db, p2db  complements of p1d, p2d from the same set-reset stage: dump switches
//   y2, y2b     register that takes d at the fall of p2d: DAC2 drive; dout = y2
//   y1, y1b     latch transparent while phi1 is high, fed from the register: DAC1 drive
//
// Edge order (review R6). The phase paths are kit cells instantiated here, as in cells/sd_logic.sp, and kept
// whole by the flow (flow/sd_logic/keep.tcl: dont_touch on these instances and their nets; no port buffers):
// synthesis would merge the delay cell away and map the set-reset stage to whatever it likes, and the order
// below is one of gate delays, not of logic. Per phase, t = dlygate4sd2_1(phi), e = not (t and not rst),
// x = not e; u = nor(x, w) and w = nor(e, u) form a set-reset latch, pd = not u, pdb = not w. u and w are never
// high together, so pd and pdb are never low together (make before break of the dumps, by the latch's order).
// The delay cell keeps the dumps shut until the memory switches (p1, p2) have opened. Margins: bench
// logic_edges (row r6_margin) on the routed netlist of this RTL: met on the bench's switch loads, which are the
// first cut's; on the present loads the margin falls below 0.05 ns at tt and ff_hot (pending r6_loads). The attribute
// dont_touch = 1 reaches OpenROAD, whose Verilog reader takes it as the instance's dont_touch (a string value
// stops it).
//
// The register, reset and output drivers are behavioural: synthesis maps them (their timing is the flow's;
// no analog order rests on them). The latch is the kit's latch with a clear (below).
module sd_logic (
    input  logic phi1,
    input  logic phi2,
    input  logic d,
    input  logic rst,
    output logic p1,
    output logic p2,
    output logic p1d,
    output logic p2d,
    output logic p1db,
    output logic p2db,
    output logic y1,
    output logic y1b,
    output logic y2,
    output logic y2b,
    output logic dout
);

    logic rstb;
    assign rstb = ~rst;

    // --- phase 1: p1 = phi1 or rst (memory switches, 20 fF of gates and wiring)
    logic a1, t1, e1, x1, u1, w1;
    (* keep, dont_touch = 1 *) sky130_fd_sc_hd__nor2_1        ph1_a  (.A(phi1), .B(rst), .Y(a1));
    (* keep, dont_touch = 1 *) sky130_fd_sc_hd__inv_2         ph1_p  (.A(a1), .Y(p1));
    // the one delay cell: p1d 0.23 ns after p1 at tt (dlygate4sd3_1 failed at sf_cold, cells/sd_logic.sp)
    (* keep, dont_touch = 1 *) sky130_fd_sc_hd__dlygate4sd2_1 ph1_t  (.A(phi1), .X(t1));
    (* keep, dont_touch = 1 *) sky130_fd_sc_hd__nand2_1       ph1_e  (.A(t1), .B(rstb), .Y(e1));
    (* keep, dont_touch = 1 *) sky130_fd_sc_hd__inv_1         ph1_x  (.A(e1), .Y(x1));
    (* keep, dont_touch = 1 *) sky130_fd_sc_hd__nor2_1        ph1_u  (.A(x1), .B(w1), .Y(u1));
    (* keep, dont_touch = 1 *) sky130_fd_sc_hd__nor2_1        ph1_w  (.A(e1), .B(u1), .Y(w1));
    (* keep, dont_touch = 1 *) sky130_fd_sc_hd__inv_4         ph1_d  (.A(u1), .Y(p1d));   // 57 fF of steering gates
    (* keep, dont_touch = 1 *) sky130_fd_sc_hd__inv_6         ph1_db (.A(w1), .Y(p1db));  // 89 fF, the heaviest

    // --- phase 2, the same
    logic a2, t2, e2, x2, u2, w2;
    (* keep, dont_touch = 1 *) sky130_fd_sc_hd__nor2_1        ph2_a  (.A(phi2), .B(rst), .Y(a2));
    (* keep, dont_touch = 1 *) sky130_fd_sc_hd__inv_2         ph2_p  (.A(a2), .Y(p2));
    (* keep, dont_touch = 1 *) sky130_fd_sc_hd__dlygate4sd2_1 ph2_t  (.A(phi2), .X(t2));
    (* keep, dont_touch = 1 *) sky130_fd_sc_hd__nand2_1       ph2_e  (.A(t2), .B(rstb), .Y(e2));
    (* keep, dont_touch = 1 *) sky130_fd_sc_hd__inv_1         ph2_x  (.A(e2), .Y(x2));
    (* keep, dont_touch = 1 *) sky130_fd_sc_hd__nor2_1        ph2_u  (.A(x2), .B(w2), .Y(u2));
    (* keep, dont_touch = 1 *) sky130_fd_sc_hd__nor2_1        ph2_w  (.A(e2), .B(u2), .Y(w2));
    (* keep, dont_touch = 1 *) sky130_fd_sc_hd__inv_4         ph2_d  (.A(u2), .Y(p2d));   // 46 fF
    (* keep, dont_touch = 1 *) sky130_fd_sc_hd__inv_4         ph2_db (.A(w2), .Y(p2db));  // 52 fF

    // --- register: takes d at the fall of p2d (p2d itself is its clock), cleared by rst
    logic q2;
    always_ff @(negedge p2d or posedge rst) begin
        if (rst) q2 <= 1'b0;
        else     q2 <= d;
    end

    // --- latch: transparent while phi1 is high, shut in phi2, fed from the register, cleared by rst.
    // The kit's latch with a clear, as cells/sd_logic.sp has it: Yosys reads a latch with a clear as one whose
    // enable is (phi1 or rst) and data (q2 and not rst), which puts an or2 on phi1 that rst gates while phi1 is
    // low (a clock gating fault in timing) and makes y1's path borrow.
    logic q1;
    (* keep, dont_touch = 1 *) sky130_fd_sc_hd__dlrtp_1 lat (.D(q2), .GATE(phi1), .RESET_B(rstb), .Q(q1));

    // --- DAC drives and the output pin
    assign y2   = q2;
    assign y2b  = ~q2;
    assign dout = q2;
    assign y1   = q1;
    assign y1b  = ~q1;

endmodule
