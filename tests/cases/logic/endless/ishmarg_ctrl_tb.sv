// Testbench that never ends

module ishmarg_ctrl_tb;
    logic clock = 0;
    initial forever #1 clock = ~clock;
endmodule
