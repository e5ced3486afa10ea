// ishmarg control logic

module ishmarg_ctrl (
    input  logic        CLK,
    input  logic        CE,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic        RST_N,
    output logic [3:0]  RA,
    output logic        WLE_RD,
    output logic        WLE_WR,
    output logic        PRE_N,
    output logic        RDF,
    output logic [15:0] WD
);

    logic request;
    logic enable;
    logic write;
    logic read_access;
    logic write_access;
    logic write_clock;
    logic latch_open;
    logic [15:0] data;
    logic precharge_off;

    // Reopen the input latches only once both enables are low
    // CLK low alone is not enough: with the macro's load on the enables,
    // RA moved before WLE_RD fell, so a word line of the next address could
    // pulse. The gate is a kept kit cell on the enable nets themselves so
    // that synthesis cannot reduce it to CLK.
    (* keep, dont_touch = "true" *)
    sg13g2_nor3_1 latch_gate (
        .A (CLK),
        .B (WLE_RD),
        .C (WLE_WR),
        .Y (latch_open)
    );

    // Hold the request and data through the access
    always_latch begin
        if (latch_open) begin
            request <= CE & RST_N;
            write   <= WE;
            RA      <= A;
            data    <= D;
        end
    end

    // Clear the request in reset
    // RA has no reset, so a reset in the high phase drops the enables
    // first and leaves the address alone; only the word being written can
    // be lost.
    assign enable = request & RST_N;

    assign read_access  = enable & ~write;
    assign write_access = enable & write;

    // Gate enables with CLK
    (* keep, dont_touch = "true" *)
    sg13g2_and2_2 read_enable_gate (
        .A (CLK),
        .B (read_access),
        .X (WLE_RD)
    );

    (* keep, dont_touch = "true" *)
    sg13g2_and2_2 write_enable_gate (
        .A (CLK),
        .B (write_access),
        .X (WLE_WR)
    );

    assign precharge_off = CLK & enable;

    // Stop precharge through the sense timer
    // The buffer is kept because precharge must stop before the word line
    // rises: left to synthesis, PRE_N came from an and3_1, and at ss_cold the
    // precharge stayed on 1.1 ns after the word line, which cost a fifth of
    // the read swing. PRE_N now reaches only the timer, which drives PREG.
    (* keep, dont_touch = "true" *)
    sg13g2_buf_4 precharge_buffer (
        .A (precharge_off),
        .X (PRE_N)
    );

    // Hold the read flag through the low phase
    // A latch open while CLK is high, not a rising-edge flip-flop: the routed
    // clock tree closes the request latches about 0.5 ns after the edge, and a
    // flip-flop on that edge missed setup at the slow corner. RDF is used only
    // from the falling edge on, so it may settle during the high phase. The
    // kit's latch is instantiated, because synthesis folds the clear of an
    // inferred latch into its enable.
    sg13g2_dlhrq_1 read_flag_latch (
        .D       (read_access),
        .GATE    (CLK),
        .RESET_B (RST_N),
        .Q       (RDF)
    );

    // Load write data in write cycles only
    // The flip-flops take D from its latch, not from the pin, because the
    // clock gate's delay adds to their hold time: at ss_cold a D that changed
    // 0.3 ns after the rising edge was written.
    sg13g2_lgcp_1 write_clock_gate (
        .CLK  (CLK),
        .GATE (write_access),
        .GCLK (write_clock)
    );

    always_ff @(posedge write_clock or negedge RST_N) begin
        if (!RST_N)
            WD <= '0;
        else
            WD <= data;
    end

endmodule
