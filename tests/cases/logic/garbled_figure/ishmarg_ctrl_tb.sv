// Testbench whose figure is not a count

module ishmarg_ctrl_tb;
    initial begin
        $display("failures = some");
        $display("end of ishmarg_ctrl_tb");
        $finish;
    end
endmodule
