// ============================================================================
// read_access_tb.sv  read sequence of the model bench
// ============================================================================
`timescale 1ns/1ps

module read_access_tb;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic        cs    = 1'b0;
    logic        we    = 1'b0;
    logic [3:0]  addr  = 4'd0;
    logic [15:0] din   = 16'd0;
    logic [15:0] dout;

    real address_time;
    real dout_time;

    sram16x16 memory (.clk, .rst_n, .cs, .we, .addr, .din, .dout);

    always @(dout) dout_time = $realtime;

    // ------------------------------------------------------------------------
    // Accesses
    // ------------------------------------------------------------------------
    // Inputs change 0.5 ns ahead of the rising edge, as in the transistor
    // benches, and the access time runs from that change.
    task automatic cycle(input real start, input logic select, input logic write,
                         input logic [3:0] address, input logic [15:0] word);
        #(start - 0.5 - $realtime);
        cs   = select;
        we   = write;
        addr = address;
        din  = word;
        address_time = $realtime;
        #0.5 clk = 1'b1;
        #5.0 clk = 1'b0;
    endtask

    task automatic read(input real start, input logic [3:0] address, input logic [15:0] word);
        cycle(start, 1'b1, 1'b0, address, 16'd0);
        #(start + 9.0 - $realtime);
        if (dout !== word)
            $fatal(1, "read of address %0d gave %h, not %h", address, dout, word);
        if (dout_time <= address_time)
            $fatal(1, "dout did not change in the read of address %0d", address);
        $display("access_ns = %.4f", dout_time - address_time);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // The words are written first, since the model's array starts unknown.
    // A second reset then clears dout, and the reads follow it with the
    // read_access bench's timing: ones over the reset's zeros, then zeros.
    initial begin
        #0.1 rst_n = 1'b0;
        #1.4 rst_n = 1'b1;
        cycle(4.0, 1'b1, 1'b1, 4'd5, 16'hffff);
        cycle(14.0, 1'b1, 1'b1, 4'd10, 16'h0000);
        cycle(24.0, 1'b0, 1'b0, 4'd0, 16'h0000);

        #(30.0 - $realtime) rst_n = 1'b0;
        #1.5 rst_n = 1'b1;
        read(34.0, 4'd5, 16'hffff);
        read(44.0, 4'd10, 16'h0000);
        $finish;
    end

endmodule
