// Testbench that does not compile

module ishmarg_ctrl_tb;
    initial begin
        $display("failures = 0")
        $display("end of ishmarg_ctrl_tb");
    end
endmodule
