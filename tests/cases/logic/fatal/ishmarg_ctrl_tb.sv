// Testbench that stops on a fatal error

module ishmarg_ctrl_tb;
    initial begin
        $fatal(1, "reference out of step");
        $display("failures = 0");
        $display("end of ishmarg_ctrl_tb");
    end
endmodule
