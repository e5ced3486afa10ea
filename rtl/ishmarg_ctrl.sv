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
    output logic        CLKS,
    output logic        RDF,
    output logic [15:0] WD
);

    logic request;
    logic enable;
    logic write;
    logic read_access;
    logic write_access;
    logic write_clock;

    // Hold the request through the high phase
    always_latch begin
        if (!CLK) begin
            request <= CE & RST_N;
            write   <= WE;
            RA      <= A;
        end
    end

    // Clear the request in reset
    // The latch also loads a cleared request, so releasing RST_N in the
    // high phase cannot start an access partway through it.
    assign enable = request & RST_N;

    assign read_access  = enable & ~write;
    assign write_access = enable & write;

    // Gate enables and precharge with CLK
    assign WLE_RD = CLK & read_access;
    assign WLE_WR = CLK & write_access;
    assign PRE_N  = CLK & enable;

    // Retime the read flag
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            RDF <= 1'b0;
        else
            RDF <= read_access;
    end

    // Load write data in write cycles only
    sg13g2_lgcp_1 write_clock_gate (
        .CLK  (CLK),
        .GATE (write_access),
        .GCLK (write_clock)
    );

    always_ff @(posedge write_clock or negedge RST_N) begin
        if (!RST_N)
            WD <= '0;
        else
            WD <= D;
    end

    // Drive the sense slices
    // The buffer is instantiated and kept so that clock tree synthesis
    // leaves the slices' clock branch alone.
    (* keep, dont_touch = "true" *)
    sg13g2_buf_4 sense_clock_buffer (
        .A (CLK),
        .X (CLKS)
    );

endmodule
