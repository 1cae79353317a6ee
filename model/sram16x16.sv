// ============================================================================
// sram16x16.sv  real-number model of sram16x16 around its control
// ============================================================================
// The control is rtl/control.sv itself. The decoder, array, replica timing
// and sense path are delays, read at time 0 from the file named by
// +params=PATH: one "name value" pair a line, value in ns, '#' starts a
// comment.

`timescale 1ns/1ps

module sram16x16 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cs,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [15:0] dout
);

    // ------------------------------------------------------------------------
    // Delays, ns
    // ------------------------------------------------------------------------
    real t_clk_wl, t_wl_sae, t_sae_dout_rise, t_sae_dout_fall;
    real t_wl_done_write, t_done_wl, t_pch_done;

    // (a string case statement is unreliable in Icarus, so names are looked
    // up in a list)
    string names [7] = '{"t_clk_wl", "t_wl_sae", "t_sae_dout_rise", "t_sae_dout_fall",
                         "t_wl_done_write", "t_done_wl", "t_pch_done"};
    real   delay [7] = '{-1.0, -1.0, -1.0, -1.0, -1.0, -1.0, -1.0};

    initial begin : read_params
        string path, line, name, extra;
        real value;
        int fd, count, i, k, number;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "sram16x16: no +params=PATH");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "sram16x16: cannot read %s", path);
        while ($fgets(line, fd)) begin
            number++;
            for (i = 0; i < line.len() && line[i] != "#"; i++) ;
            count = $sscanf(line.substr(0, i - 1), "%s %f %s", name, value, extra);
            if (count <= 0)
                continue;
            if (count != 2 || !(value >= 0.0 && value < 1.0e6))
                $fatal(1, "%s:%0d: not 'name value', 0 to 1e6 ns: %s", path, number, line);
            for (k = 0; k < 7 && names[k] != name; k++) ;
            if (k == 7)
                $fatal(1, "%s:%0d: unknown delay %s", path, number, name);
            if (delay[k] >= 0.0)
                $fatal(1, "%s:%0d: %s given twice", path, number, name);
            delay[k] = value;
        end
        $fclose(fd);
        for (k = 0; k < 7; k++)
            if (delay[k] < 0.0)
                $fatal(1, "%s: lacks %s", path, names[k]);
        t_clk_wl        = delay[0];
        t_wl_sae        = delay[1];
        t_sae_dout_rise = delay[2];
        t_sae_dout_fall = delay[3];
        t_wl_done_write = delay[4];
        t_done_wl       = delay[5];
        t_pch_done      = delay[6];
    end

    // ------------------------------------------------------------------------
    // Control
    // ------------------------------------------------------------------------
    wire        en, wen, we_q, pch_b, rwl;
    wire [3:0]  addr_q;
    wire [15:0] din_q;
    logic       done, sae;

    control ctl (.clk, .rst_n, .cs, .we, .addr, .din, .done, .rwl,
                 .en, .wen, .we_q, .pch_b, .addr_q, .din_q);

    // ------------------------------------------------------------------------
    // Decoder: wle is en delayed on its rise alone and stopped by done; the
    // row's wordline and the replica wordline rwl follow wle, and fall
    // t_done_wl after it. An en fall before the delayed rise cancels it.
    // ------------------------------------------------------------------------
    wire        en_late, wle;
    wire [15:0] wl;
    logic [3:0] row;          // the accessed row, taken as its wordline rises
    logic       writing;      // a write's wordline is up and done has not risen

    assign #(t_clk_wl, 0)  en_late = en;
    assign                 wle     = en_late & ~done;
    assign #(0, t_done_wl) rwl     = wle;
    assign                 wl      = rwl ? 16'b1 << row : 16'b0;

    always @(posedge rwl) {row, writing} = {addr_q, we_q};

    // ------------------------------------------------------------------------
    // Replica and write timer: done rises after the wordline, with sae in a
    // read; the precharge pulls it down t_pch_done after pch_b falls.
    // ------------------------------------------------------------------------
    wire read_timer, write_timer;

    assign #(t_wl_sae, 0)        read_timer  = rwl & ~we_q;
    assign #(t_wl_done_write, 0) write_timer = rwl & we_q;

    always @(posedge read_timer)  {sae, done} <= 2'b11;
    always @(posedge write_timer) done <= 1'b1;
    always @(negedge pch_b)       {sae, done} <= #(t_pch_done) 2'b00;

    // ------------------------------------------------------------------------
    // Array: every word starts unknown and is not reset. A write stores
    // din_q as done rises. The precharge turning on or the write drivers
    // letting go while the row's wordline is high, or a write whose
    // wordline falls before done rose, leaves the word unknown. When rwl's
    // own fall releases pch_b and wen, rwl is already low as they fall, so
    // the equal times of the correct order are no violation.
    // ------------------------------------------------------------------------
    logic [15:0] mem [16];

    always @(posedge write_timer) {mem[row], writing} = {din_q, 1'b0};
    always @(negedge pch_b)       if (rwl === 1'b1) mem[row] = 'x;
    always @(negedge wen)         if (rwl === 1'b1) mem[row] = 'x;
    always @(negedge rwl)         if (writing === 1'b1) mem[row] = 'x;

    // ------------------------------------------------------------------------
    // Sense latches: sampled as sae rises, cleared by rst_n; each dout bit
    // follows t_sae_dout_rise or t_sae_dout_fall later, and a reset clears
    // dout at once (a reset shorter than t_sae_dout_fall is not modelled).
    // ------------------------------------------------------------------------
    logic [15:0] sensed;
    wire  [15:0] dout_late;

    always @(posedge sae or negedge rst_n)
        sensed <= rst_n ? mem[row] : 16'b0;

    for (genvar b = 0; b < 16; b++) begin : sense
        assign #(t_sae_dout_rise, t_sae_dout_fall) dout_late[b] = sensed[b];
    end

    assign dout = dout_late & {16{rst_n}};

endmodule
