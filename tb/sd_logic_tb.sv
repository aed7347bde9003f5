// sd_logic_tb: logic bench of sd_logic (rtl/sd_logic.sv, or the flow's routed netlist) in Verilator, with the
// kit cells' functional Verilog models (zero delay). Run by tools/logic_tb.sh, which prints the figure
// logic_failures (row logic_failures, max 0).
//
// Phases as benches/top.sp gives them: T = 25 ns, phi1 high 1.0 to 12.5 ns, phi2 high 13.5 to 25 ns of each
// clock. d is a fixed-seed pseudo-random decision that changes 2 ns after phi1 falls, as the comparator's.
// rst is high for the first clock, then again for two spells: one asserted and released in the gap before
// phi1, one asserted in phi2 and released in phi1.
// A reference model, written from cells/sd_logic.sp's header and independent of the RTL, gives every output:
//   p1 = phi1 or rst, p2 = phi2 or rst; p1d = phi1 and not rst, p1db = not p1d (p2d, p2db the same);
//   register: takes d at each fall of p2d, cleared while rst is high; y2 = dout = register, y2b = its complement;
//   latch: follows the register while phi1 is high, holds in phi2, cleared while rst is high; y1, y1b from it.
// Every output is compared 0.25 ns after each event of the stimulus (the models have no delay), and each
// register capture is checked against d just before it. Analog timing (edge order, review R6) is not here:
// bench logic_edges holds it in transistors.
`timescale 1ns / 1ps

module sd_logic_tb;
    localparam int NCLK = 400;
    localparam real T = 25.0;

    logic phi1 = 0, phi2 = 0, d = 0, rst = 0;
    wire p1, p2, p1d, p2d, p1db, p2db, y1, y1b, y2, y2b, dout;

    sd_logic dut (.phi1, .phi2, .d, .rst, .p1, .p2, .p1d, .p2d, .p1db, .p2db, .y1, .y1b, .y2, .y2b, .dout);

    // reference model
    logic m_reg = 0, m_lat = 0, m_p2d_prev = 0;
    int failures = 0, checks = 0, captures = 0;

    task automatic expect_bit(input string name, input logic got, input logic want);
        checks++;
        if (got !== want) begin
            failures++;
            if (failures <= 20) $display("FAIL t=%0.2f ns %s = %b, expected %b", $realtime, name, got, want);
        end
    endtask

    // model state follows the inputs; called after each change of stimulus
    task automatic model_step();
        logic m_p2d;
        m_p2d = phi2 & ~rst;
        if (rst) m_reg = 0;
        else if (m_p2d_prev && !m_p2d) begin
            m_reg = d;
            captures++;
        end
        m_p2d_prev = m_p2d;
        if (rst) m_lat = 0;
        else if (phi1) m_lat = m_reg;
    endtask

    task automatic check_all();
        expect_bit("p1", p1, phi1 | rst);
        expect_bit("p2", p2, phi2 | rst);
        expect_bit("p1d", p1d, phi1 & ~rst);
        expect_bit("p2d", p2d, phi2 & ~rst);
        expect_bit("p1db", p1db, ~(phi1 & ~rst));
        expect_bit("p2db", p2db, ~(phi2 & ~rst));
        expect_bit("y2", y2, m_reg);
        expect_bit("y2b", y2b, ~m_reg);
        expect_bit("dout", dout, m_reg);
        expect_bit("y1", y1, m_lat);
        expect_bit("y1b", y1b, ~m_lat);
        // the dumps' make-before-break in logic terms: p1d and p1db never low together
        expect_bit("p1d|p1db", p1d | p1db, 1'b1);
        expect_bit("p2d|p2db", p2d | p2db, 1'b1);
    endtask

    // stimulus: one event at a time, the model stepped and every output checked 0.25 ns later
    task automatic event_at(input real t_abs);
        #(t_abs - $realtime);
    endtask

    logic [15:0] lfsr = 16'hACE1;   // fixed seed
    logic d_before;

    initial begin
        int k;
        real t0;
        // rst rises 0.1 ns in, as at power-up: an edge-triggered clear in Verilog sees no edge from a signal
        // that starts high
        #0.1 rst = 1; model_step();
        for (k = 0; k < NCLK; k++) begin
            t0 = k * T;
            // rst: released 0.5 ns into clock 1 (gap before phi1), asserted in the gap of clock 100 and
            // released in the gap of clock 103; asserted in phi2 of clock 200 and released in phi1 of clock 203
            if (k == 1 || k == 103) begin event_at(t0 + 0.5); rst = 0; #0.25; model_step(); check_all(); end
            if (k == 100) begin event_at(t0 + 0.5); rst = 1; #0.25; model_step(); check_all(); end
            // phi1 rises
            event_at(t0 + 1.0); phi1 = 1; #0.25; model_step(); check_all();
            if (k == 203) begin event_at(t0 + 6.0); rst = 0; #0.25; model_step(); check_all(); end
            // phi1 falls; the comparator decides 2 ns later
            event_at(t0 + 12.5); phi1 = 0; #0.25; model_step(); check_all();
            // phi2 rises
            event_at(t0 + 13.5); phi2 = 1; #0.25; model_step(); check_all();
            event_at(t0 + 14.5);
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            d = lfsr[0]; #0.25; model_step(); check_all();
            if (k == 200) begin event_at(t0 + 19.0); rst = 1; #0.25; model_step(); check_all(); end
            // phi2 falls at the end of the clock: the register takes d
            event_at(t0 + 25.0 - 0.01);
            d_before = d;
            phi2 = 0; #0.25; model_step(); check_all();
            if (!rst) expect_bit("capture", y2, d_before);
        end
        $display("sd_logic_tb: %0d clocks, %0d checks, %0d register captures", NCLK, checks, captures);
        $display("logic_failures = %0d", failures);
        $finish;
    end
endmodule
