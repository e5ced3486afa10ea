// ishmarg control logic testbench

`timescale 1ns / 1ps

module ishmarg_ctrl_tb;

`include "ishmarg_ctrl_harness.svh"

localparam int SEED = 3517;
localparam int CYCLES = 600;
localparam int RESET_CYCLES = 2;
localparam int PROGRESS_EVERY = 100;

int count[3];

initial begin
    access_kind kind;
    real edge_ns;
    string cycle_name;

    $display("ishmarg_ctrl_tb on the %s: %0d cycles of %0.1f ns, seed %0d", DESIGN, CYCLES, PERIOD, SEED);
    $display("inputs valid from %0.1f ns before to %0.1f ns after each rising edge, random outside",
             SETUP, HOLD);
    seed = SEED;
    count = '{0, 0, 0};

    // Power up in reset with CLK low
    clk = 0;
    assert_reset();
    drive_random();

    for (int cycle = 0; cycle < CYCLES; cycle++) begin
        edge_ns = (cycle + 1) * PERIOD;
        kind = random_kind();
        count[kind]++;
        cycle_name = $sformatf("cycle %0d (%s%s)", cycle, kind_name(kind), rst_n ? "" : ", in reset");

        // Valid inputs from the setup time
        wait_until(edge_ns - SETUP);
        drive_access(kind);
        wait_until(edge_ns - SETUP / 2);
        check({cycle_name, ", before rising edge"});

        // High phase, inputs random after the hold time
        wait_until(edge_ns);
        rise();
        wait_until(edge_ns + HOLD / 3);
        check({cycle_name, ", after rising edge"});
        wait_until(edge_ns + HOLD);
        drive_random();
        wait_until(edge_ns + PERIOD / 4);
        check({cycle_name, ", high phase"});

        // Low phase
        wait_until(edge_ns + PERIOD / 2);
        fall();
        wait_until(edge_ns + PERIOD / 2 + HOLD / 3);
        check({cycle_name, ", after falling edge"});

        // Release reset in the low phase
        if (cycle == RESET_CYCLES - 1) begin
            wait_until(edge_ns + 0.7 * PERIOD);
            release_reset();
            $display("reset released at %0.1f ns", $realtime);
        end

        if ((cycle + 1) % PROGRESS_EVERY == 0)
            $display("cycle %0d of %0d: %0d reads, %0d writes, %0d idle, %0d mismatches so far",
                     cycle + 1, CYCLES, count[READ], count[WRITE], count[IDLE], mismatches);
    end

    $display("failures = %0d", mismatches);
    $display("end of ishmarg_ctrl_tb");
    $finish;
end

endmodule
