// ============================================================================
// reset_test.sv  unknown outputs of sram16x16 after reset
// ============================================================================
// After each reset (from power-up with every input unknown, while idle after
// dout read an unknown word, in the middle of a write and of a read), rst_n
// is released and every bit of dout, of the control's outputs and of the
// model's done, rwl, sae and wordlines is sampled every 0.1 ns for three
// cycles with cs low. Prints "unknown_outputs = N", the bits that were X or
// Z at any sample, summed over the resets.

`timescale 1ns/1ps

module reset_test;

    localparam real PERIOD  = 10.0;    // ns
    localparam real SETUP   = 0.5;     // ns, inputs ahead of the edge
    localparam int  SAMPLES = 300;     // after each release, 0.1 ns apart

    logic        clk = 1'b0, rst_n, cs, we;
    logic [3:0]  addr;
    logic [15:0] din;
    wire  [15:0] dout;

    sram16x16 dut (.clk, .rst_n, .cs, .we, .addr, .din, .dout);

    always begin
        #(PERIOD / 2) clk = 1'b0;
        #(PERIOD / 2) clk = 1'b1;
    end

    wire [58:0] outputs = {dout, dut.en, dut.wen, dut.we_q, dut.pch_b, dut.addr_q, dut.din_q,
                           dut.done, dut.rwl, dut.sae, dut.wl};
    int unknown_outputs;

    // From a point 0.5 ns before an edge: rst_n rises, cs stays low.
    task automatic release_and_watch(input string what);
        logic [58:0] unknown = '0;
        {rst_n, cs, we} = 3'b100;
        repeat (SAMPLES) begin
            foreach (outputs[i])
                if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                    unknown[i] = 1'b1;
            #0.1;
        end
        unknown_outputs += $countones(unknown);
        if (unknown != '0)
            $display("after reset %s, unknown {dout, en, wen, we_q, pch_b, addr_q, din_q, done, rwl, sae, wl}: %b",
                     what, unknown);
    endtask

    // One access or idle cycle, from 0.5 ns before its edge.
    task automatic cycle(input logic c, input logic w, input logic [3:0] a, input logic [15:0] d);
        {cs, we, addr, din} = {c, w, a, d};
        #(PERIOD);
    endtask

    // An access with rst_n falling at the given time after its edge, held
    // to 0.5 ns before the next edge.
    task automatic reset_during(input logic w, input logic [3:0] a, input real after);
        {cs, we, addr, din} = {1'b1, w, a, 16'hFFFF};
        #(SETUP + after) rst_n = 1'b0;
        #(PERIOD - SETUP - after);
        cycle(1'b0, 1'b0, 4'd0, 16'd0);
    endtask

    initial begin
        // power-up: every input unknown, rst_n falls at 1 ns
        #1 rst_n = 1'b0;
        #(PERIOD - SETUP - 1);
        cycle(1'bx, 1'bx, 4'bx, 16'bx);
        release_and_watch("from power-up");

        // dout unknown from a word never written, reset while idle
        cycle(1'b1, 1'b1, 4'd2, 16'hFFFF);
        cycle(1'b1, 1'b0, 4'd9, 16'd0);
        cycle(1'b0, 1'b0, 4'd0, 16'd0);
        if (dout !== 16'bx)
            $fatal(1, "the word never written read %h, not unknown", dout);
        rst_n = 1'b0;
        cycle(1'b0, 1'b0, 4'd0, 16'd0);
        release_and_watch("while idle");

        // in the middle of a write, and of a read
        reset_during(1'b1, 4'd4, dut.t_clk_wl + 0.5 * dut.t_wl_done_write);
        release_and_watch("in a write");
        reset_during(1'b0, 4'd2, dut.t_clk_wl + 0.5 * dut.t_wl_sae);
        release_and_watch("in a read");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
