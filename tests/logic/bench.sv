// ============================================================================
// bench.sv  self-checking bench around the model of sram16x16
// ============================================================================
// Directed and seeded random reads and writes every 10 ns clock period, with
// cycles of cs low, and resets before a wordline rises and in the middle of
// a write and of a read. Inputs change 0.5 ns before each rising edge, as in
// the transistor benches, and dout is checked against a scoreboard just
// before the next inputs change, after every cycle. A word never written, or
// lost to a reset in the middle of its write, is expected unknown, and dout
// 0 from the reset on. Prints "failures = N".

`timescale 1ns/1ps

module logic_bench;

    localparam real PERIOD = 10.0;     // ns
    localparam real SETUP  = 0.5;      // ns, inputs ahead of the edge
    localparam real SAMPLE = 9.4;      // ns after the edge, dout checked
    localparam int  RANDOM_CYCLES = 4000;
    localparam int  SEED   = 1;
    localparam int  SHOWN  = 20;       // failures printed in full

    logic        clk = 1'b0, rst_n = 1'b1, cs = 1'b0, we = 1'b0;
    logic [3:0]  addr = 4'd0;
    logic [15:0] din = 16'd0;
    wire  [15:0] dout;

    sram16x16 dut (.clk, .rst_n, .cs, .we, .addr, .din, .dout);

    // rising edges at 10, 20, 30 ... ns
    always begin
        #(PERIOD / 2) clk = 1'b0;
        #(PERIOD / 2) clk = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Scoreboard
    // ------------------------------------------------------------------------
    logic [15:0] stored [16];          // unknown until written
    logic [15:0] expected = 16'd0;     // dout, held until the next read
    int failures, checks, seed = SEED;

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL at %0.1f ns: %s", $realtime, what);
    endtask

    task automatic check(input string what);
        checks++;
        if (dout !== expected)
            fail($sformatf("%s: dout %h, expected %h", what, dout, expected));
    endtask

    // One cycle from 0.5 ns before its edge to 0.5 ns before the next.
    task automatic cycle(input logic c, input logic w, input logic [3:0] a, input logic [15:0] d);
        string what;
        what = !c ? "idle" : w ? "write" : "read";
        {cs, we, addr, din} = {c, w, a, d};
        #(SETUP);
        if (c && w)
            stored[a] = d;
        if (c && !w)
            expected = stored[a];
        #(SAMPLE);
        check($sformatf("%s %0d", what, a));
        #(PERIOD - SETUP - SAMPLE);
    endtask

    // An access with rst_n falling before its wordline rises (early) or
    // once it is up and before done rises, dout cleared at once, a cycle
    // with cs low in reset, and one more after rst_n rises. An early reset
    // leaves no wordline pulse and the word as it was.
    int wordline_rises;
    always @(posedge dut.rwl) wordline_rises++;

    task automatic reset_during(input logic w, input logic [3:0] a, input logic [15:0] d, input logic early);
        real after;
        int rises;
        after = early ? 0.5 * dut.t_clk_wl : dut.t_clk_wl + 0.5 * (w ? dut.t_wl_done_write : dut.t_wl_sae);
        {cs, we, addr, din} = {1'b1, w, a, d};
        #(SETUP + after);
        if (dut.rwl !== !early || dut.done !== 1'b0)
            fail($sformatf("reset at %0.2f ns into the access found rwl %b, done %b", after, dut.rwl, dut.done));
        rst_n = 1'b0;
        rises = wordline_rises;
        if (w && !early)
            stored[a] = 'x;
        expected = 16'd0;
        #0.01;
        check("dout 10 ps into the reset");
        #(SAMPLE - after - 0.01);
        check($sformatf("reset %s %s %0d", early ? "before the wordline of" : "during", w ? "write" : "read", a));
        #(PERIOD - SETUP - SAMPLE);
        cycle(1'b0, 1'b0, a, 16'd0);
        if (wordline_rises != rises)
            fail("a wordline rose after the reset");
        rst_n = 1'b1;
        cycle(1'b0, 1'b0, a, 16'd0);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    int kind;

    initial begin
        // reset: rst_n falls at 1 ns and rises 0.5 ns before the third edge
        #1 rst_n = 1'b0;
        #(PERIOD - SETUP - 1);
        cycle(1'b0, 1'b0, 4'd0, 16'd0);
        cycle(1'b0, 1'b0, 4'd0, 16'd0);
        rst_n = 1'b1;

        // never written words read unknown
        cycle(1'b1, 1'b0, 4'd7, 16'd0);
        cycle(1'b1, 1'b0, 4'd3, 16'd0);

        // the transistor benches' pattern, read back in both orders
        cycle(1'b1, 1'b1, 4'd0,  16'h5A5A);
        cycle(1'b1, 1'b1, 4'd5,  16'hA5A5);
        cycle(1'b1, 1'b1, 4'd10, 16'hFFFF);
        cycle(1'b1, 1'b1, 4'd15, 16'h0000);
        foreach (stored[a]) if (a % 5 == 0) cycle(1'b1, 1'b0, 4'(a), 16'd0);
        foreach (stored[a]) if (a % 5 == 0) cycle(1'b1, 1'b0, 4'(15 - a), 16'd0);

        // every word but 7, then reads after writes of other words
        foreach (stored[a]) if (a != 7) cycle(1'b1, 1'b1, 4'(a), {4'(a), ~4'(a), 4'(a), ~4'(a)});
        foreach (stored[a]) cycle(1'b1, 1'b0, 4'(a), 16'd0);
        foreach (stored[a]) if (a != 8) begin
            cycle(1'b1, 1'b1, 4'(15 - a), ~stored[15 - a]);
            cycle(1'b1, 1'b0, 4'(15 - a), 16'd0);
            cycle(1'b1, 1'b0, 4'(a), 16'd0);
        end

        // cs low with we high writes nothing, and dout holds
        cycle(1'b0, 1'b1, 4'd10, 16'h1234);
        cycle(1'b0, 1'b1, 4'd10, 16'h4321);
        cycle(1'b0, 1'b0, 4'd10, 16'h0000);
        cycle(1'b1, 1'b0, 4'd10, 16'd0);

        // reset before the wordline rises writes nothing
        reset_during(1'b1, 4'd10, 16'h0F0F, 1'b1);
        cycle(1'b1, 1'b0, 4'd10, 16'd0);

        // reset in the middle of a write leaves the word unknown, and the
        // others as they were
        reset_during(1'b1, 4'd5, 16'h0F0F, 1'b0);
        cycle(1'b1, 1'b0, 4'd5, 16'd0);
        cycle(1'b1, 1'b0, 4'd10, 16'd0);
        cycle(1'b1, 1'b1, 4'd5, 16'hC3C3);
        cycle(1'b1, 1'b0, 4'd5, 16'd0);

        // reset in the middle of a read keeps the word
        reset_during(1'b0, 4'd10, 16'd0, 1'b0);
        cycle(1'b1, 1'b0, 4'd10, 16'd0);

        // seeded random accesses back to back, some with a reset
        repeat (RANDOM_CYCLES) begin
            kind = $unsigned($random(seed)) % 100;
            if (kind < 1)
                reset_during($random(seed), $random(seed), $random(seed), $random(seed));
            else if (kind < 45)
                cycle(1'b1, 1'b0, $random(seed), $random(seed));
            else if (kind < 80)
                cycle(1'b1, 1'b1, $random(seed), $random(seed));
            else
                cycle(1'b0, $random(seed), $random(seed), $random(seed));
        end

        $display("dout checked %0d times", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
