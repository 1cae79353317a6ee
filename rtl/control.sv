// ============================================================================
// control.sv  access registers and sequencing of sram16x16
// ============================================================================

module control (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cs,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    input  logic        done,
    input  logic        rwl,
    output logic        en,
    output logic        wen,
    output logic        we_q,
    output logic        pch_b,
    output logic [3:0]  addr_q,
    output logic [15:0] din_q
);

    // ------------------------------------------------------------------------
    // Clock gates
    // ------------------------------------------------------------------------
    logic clk_access;
    logic clk_data;
    logic data_enable;

    assign data_enable = cs & we;

    sky130_fd_sc_hd__dlclkp_1 gate_access (
        .CLK  (clk),
        .GATE (cs),
        .GCLK (clk_access)
    );

    sky130_fd_sc_hd__dlclkp_1 gate_data (
        .CLK  (clk),
        .GATE (data_enable),
        .GCLK (clk_data)
    );

    // ------------------------------------------------------------------------
    // Address and write-enable registers
    // ------------------------------------------------------------------------
    always_ff @(posedge clk_access or negedge rst_n) begin
        if (!rst_n) begin
            we_q   <= 1'b0;
            addr_q <= 4'b0;
        end else begin
            we_q   <= we;
            addr_q <= addr;
        end
    end

    // ------------------------------------------------------------------------
    // Access flag
    // ------------------------------------------------------------------------
    // The flag shares the gated clock of addr_q so that en and addr_q leave
    // identical registers on the same edge. The short delay of the
    // decoder's access enable behind en is built on that alignment.
    logic flag;
    logic flag_clear_n;

    assign flag_clear_n = rst_n & ~done;

    always_ff @(posedge clk_access or negedge flag_clear_n) begin
        if (!flag_clear_n)
            flag <= 1'b0;
        else
            flag <= cs;
    end

    // ------------------------------------------------------------------------
    // Write data registers
    // ------------------------------------------------------------------------
    always_ff @(posedge clk_data or negedge rst_n) begin
        if (!rst_n)
            din_q <= 16'b0;
        else
            din_q <= din;
    end

    // ------------------------------------------------------------------------
    // Enables
    // ------------------------------------------------------------------------
    // Precharge and write drivers stay released until the flag is clear and
    // the replica wordline has fallen, so the row is isolated first.
    assign en    = flag;
    assign pch_b = flag | rwl;
    assign wen   = we_q & (flag | rwl);

endmodule
