// Two kit cells' Verilog headers, for the netlist writer's tests

module sg13g2_buf_2 (X, A);
	output X;
	input A;
	buf (X, A);
endmodule

module sg13g2_dfrbp_1 (Q, Q_N, CLK, D, RESET_B);
	output Q, Q_N; // both outputs on one line
	input CLK, D, RESET_B;
	reg notifier;
endmodule
