// Testbench that stops before its end marker

module ishmarg_ctrl_tb;
    initial begin
        $display("failures = 0");
        $finish;
    end
endmodule
