// ishmarg control logic reset test

`timescale 1ns / 1ps

module ishmarg_ctrl_reset_tb;

`include "ishmarg_ctrl_harness.svh"

localparam int SEED = 8191;
localparam int POWER_UP_CYCLES = 3;
localparam int RECOVERY_CYCLES = 4;
localparam real RELEASE = 0.7 * PERIOD;
localparam real REACTION = 0.05;

typedef enum {NONE, BEFORE_EDGE, AFTER_RISE, HIGH_PHASE, AFTER_FALL} reset_point;

real next_edge_ns = PERIOD;
int cases = 0;

function automatic string point_name(input reset_point point);
    case (point)
        BEFORE_EDGE: return "CLK low before the edge";
        AFTER_RISE:  return "just after the rising edge";
        HIGH_PHASE:  return "high phase";
        AFTER_FALL:  return "just after the falling edge";
        default:     return "no reset";
    endcase
endfunction

task automatic cut(input string name);
    $display("%s: RST_N falls at %0.2f ns", name, $realtime);
    assert_reset();
endtask

// One cycle, with RST_N asserted at a point and released in the low phase
// RST_N falls REACTION before the check of its point, so that the check
// reads the outputs at once after reset and apart from any clock edge.
task automatic run_cycle(input access_kind kind, input reset_point point, input bit release_after,
                         input string name);
    real edge_ns;

    edge_ns = next_edge_ns;
    next_edge_ns += PERIOD;

    // Valid inputs from the setup time
    wait_until(edge_ns - SETUP);
    drive_access(kind);
    if (point == BEFORE_EDGE) begin
        wait_until(edge_ns - SETUP / 2 - REACTION);
        cut(name);
    end
    wait_until(edge_ns - SETUP / 2);
    check({name, ", before rising edge"});

    // High phase, inputs random after the hold time
    wait_until(edge_ns);
    rise();
    if (point == AFTER_RISE) begin
        wait_until(edge_ns + REACTION);
        cut(name);
    end
    wait_until(edge_ns + 2 * REACTION);
    check({name, ", after rising edge"});
    wait_until(edge_ns + HOLD);
    drive_random();
    if (point == HIGH_PHASE) begin
        wait_until(edge_ns + PERIOD / 4 - REACTION);
        cut(name);
    end
    wait_until(edge_ns + PERIOD / 4);
    check({name, ", high phase"});

    // Low phase
    wait_until(edge_ns + PERIOD / 2);
    fall();
    if (point == AFTER_FALL) begin
        wait_until(edge_ns + PERIOD / 2 + REACTION);
        cut(name);
    end
    wait_until(edge_ns + PERIOD / 2 + 2 * REACTION);
    check({name, ", after falling edge"});

    // Release in the low phase
    if (release_after) begin
        wait_until(edge_ns + RELEASE);
        release_reset();
        #REACTION;
        check({name, ", after release"});
    end
endtask

// Normal cycles after a release, a write and a read first
task automatic recover(input string name);
    access_kind kind;

    for (int cycle = 0; cycle < RECOVERY_CYCLES; cycle++) begin
        kind = access_kind'(cycle == 0 ? WRITE : cycle == 1 ? READ : random_kind());
        run_cycle(kind, NONE, 0, $sformatf("%s, recovery cycle %0d (%s)", name, cycle, kind_name(kind)));
    end
endtask

task automatic report(input string name);
    cases++;
    $display("%s: %0d outputs wrong so far, %0d of them X or Z", name, mismatches, unknowns);
endtask

initial begin
    access_kind kind;
    reset_point point;
    string name;

    $display("ishmarg_ctrl_reset_tb on the %s: seed %0d", DESIGN, SEED);
    seed = SEED;

    // Power up in reset with CLK low and accesses requested
    clk = 0;
    assert_reset();
    drive_random();
    #REACTION;
    check("power-up, at time zero");
    for (int cycle = 0; cycle < POWER_UP_CYCLES; cycle++) begin
        kind = access_kind'(cycle % 2 ? WRITE : READ);
        run_cycle(kind, NONE, cycle == POWER_UP_CYCLES - 1,
                  $sformatf("power-up, cycle %0d (%s, in reset)", cycle, kind_name(kind)));
    end
    recover("power-up");
    report("power-up");

    // RST_N asserted at each point of each kind of cycle
    for (int kind_index = 0; kind_index < 3; kind_index++) begin
        kind = access_kind'(kind_index == 0 ? READ : kind_index == 1 ? WRITE : IDLE);
        for (int point_index = 0; point_index < 4; point_index++) begin
            point = reset_point'(point_index + 1);
            name = $sformatf("%s cycle, reset %s", kind_name(kind), point_name(point));

            // A reset asserted before the edge is held through it
            run_cycle(kind, point, 1, name);
            recover(name);
            report(name);
        end
    end

    $display("%0d reset cases, %0d outputs X or Z", cases, unknowns);
    $display("unknown_outputs = %0d", mismatches);
    $display("end of ishmarg_ctrl_reset_tb");
    $finish;
end

endmodule
