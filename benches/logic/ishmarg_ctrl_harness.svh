// ishmarg control logic harness

localparam real PERIOD = 10.0;
localparam real SETUP = 1.0;
localparam real HOLD = 0.3;
localparam int REPORTED_MISMATCHES = 40;

// Inputs and outputs
logic        clk;
logic        ce;
logic        we;
logic [3:0]  a;
logic [15:0] d;
logic        rst_n;

wire [3:0]  ra;
wire        wle_rd;
wire        wle_wr;
wire        pre_n;
wire        rdf;
wire [15:0] wd;

// Design under test
// Yosys splits the netlist's buses into one escaped port a bit.
`ifdef NETLIST
ishmarg_ctrl dut (
    .CLK (clk), .CE (ce), .WE (we), .RST_N (rst_n),
    .\A[0] (a[0]), .\A[1] (a[1]), .\A[2] (a[2]), .\A[3] (a[3]),
    .\D[0] (d[0]), .\D[1] (d[1]), .\D[2] (d[2]), .\D[3] (d[3]),
    .\D[4] (d[4]), .\D[5] (d[5]), .\D[6] (d[6]), .\D[7] (d[7]),
    .\D[8] (d[8]), .\D[9] (d[9]), .\D[10] (d[10]), .\D[11] (d[11]),
    .\D[12] (d[12]), .\D[13] (d[13]), .\D[14] (d[14]), .\D[15] (d[15]),
    .\RA[0] (ra[0]), .\RA[1] (ra[1]), .\RA[2] (ra[2]), .\RA[3] (ra[3]),
    .WLE_RD (wle_rd), .WLE_WR (wle_wr), .PRE_N (pre_n), .RDF (rdf),
    .\WD[0] (wd[0]), .\WD[1] (wd[1]), .\WD[2] (wd[2]), .\WD[3] (wd[3]),
    .\WD[4] (wd[4]), .\WD[5] (wd[5]), .\WD[6] (wd[6]), .\WD[7] (wd[7]),
    .\WD[8] (wd[8]), .\WD[9] (wd[9]), .\WD[10] (wd[10]), .\WD[11] (wd[11]),
    .\WD[12] (wd[12]), .\WD[13] (wd[13]), .\WD[14] (wd[14]), .\WD[15] (wd[15])
);
localparam string DESIGN = "netlist";
`else
ishmarg_ctrl dut (
    .CLK (clk), .CE (ce), .WE (we), .A (a), .D (d), .RST_N (rst_n),
    .RA (ra), .WLE_RD (wle_rd), .WLE_WR (wle_wr), .PRE_N (pre_n), .RDF (rdf),
    .WD (wd)
);
localparam string DESIGN = "rtl";
`endif

// Expected outputs, set by the reference of each testbench
logic [3:0]  expect_ra;
logic        expect_wle_rd;
logic        expect_wle_wr;
logic        expect_pre_n;
logic        expect_rdf;
logic [15:0] expect_wd;

int mismatches = 0;
int unknowns = 0;

// Compare one output
// The comparison is four-state, so an X or Z output never matches.
task automatic compare(input string where, input string name, input logic [15:0] seen,
                       input logic [15:0] wanted, input int width);
    if (seen !== wanted) begin
        mismatches++;
        if ($isunknown(seen & ((1 << width) - 1)))
            unknowns++;
        if (mismatches <= REPORTED_MISMATCHES)
            $display("mismatch at %0.1f ns, %s: %s is %0h, expected %0h", $realtime, where, name,
                     seen & ((1 << width) - 1), wanted & ((1 << width) - 1));
        else if (mismatches == REPORTED_MISMATCHES + 1)
            $display("further mismatches are counted, not listed");
    end
endtask

// Compare every output
task automatic check_outputs(input string where);
    compare(where, "RA", 16'(ra), 16'(expect_ra), 4);
    compare(where, "WLE_RD", 16'(wle_rd), 16'(expect_wle_rd), 1);
    compare(where, "WLE_WR", 16'(wle_wr), 16'(expect_wle_wr), 1);
    compare(where, "PRE_N", 16'(pre_n), 16'(expect_pre_n), 1);
    compare(where, "RDF", 16'(rdf), 16'(expect_rdf), 1);
    compare(where, "WD", wd, expect_wd, 16);
endtask

// Reference of the cycle
typedef enum {IDLE, READ, WRITE} access_kind;

int          seed;
logic [3:0]  latched_a;
logic        latched_request;
logic        latched_we;
logic        reference_rdf;
logic [15:0] reference_wd;

function automatic string kind_name(input access_kind kind);
    case (kind)
        READ:    return "read";
        WRITE:   return "write";
        default: return "idle";
    endcase
endfunction

// Wait for an absolute time in ns
task automatic wait_until(input real time_ns);
    #(time_ns - $realtime);
endtask

// Drive random inputs outside the valid window
task automatic drive_random();
    a = 4'($random(seed));
    ce = 1'($random(seed));
    we = 1'($random(seed));
    d = 16'($random(seed));
endtask

// Drive the inputs of one access
task automatic drive_access(input access_kind kind);
    a = 4'($random(seed));
    d = 16'($random(seed));
    ce = kind != IDLE;
    we = kind == WRITE || (kind == IDLE && 1'($random(seed)));
endtask

// Choose an access, two reads and two writes in five
function automatic access_kind random_kind();
    int draw;
    draw = {$random(seed)} % 5;
    return draw < 2 ? READ : draw < 4 ? WRITE : IDLE;
endfunction

// Raise CLK and advance the reference
// The latches close on the edge whatever RST_N is, but the request is
// latched as CE and RST_N, and the flip-flops stay clear in reset.
task automatic rise();
    clk = 1;
    latched_a = a;
    latched_request = ce & rst_n;
    latched_we = we;
    if (rst_n) begin
        reference_rdf = ce & ~we;
        if (ce & we)
            reference_wd = d;
    end
endtask

task automatic fall();
    clk = 0;
endtask

task automatic assert_reset();
    rst_n = 0;
    reference_rdf = 0;
    reference_wd = '0;
endtask

task automatic release_reset();
    rst_n = 1;
endtask

// Set the outputs that the reference expects now
// RA has no reset: it follows A while CLK is low and holds the address
// latched at the edge while CLK is high, in reset or not.
task automatic set_expected();
    expect_rdf = reference_rdf;
    expect_wd = reference_wd;
    if (clk) begin
        expect_ra = latched_a;
        expect_wle_rd = latched_request & rst_n & ~latched_we;
        expect_wle_wr = latched_request & rst_n & latched_we;
        expect_pre_n = latched_request & rst_n;
    end else begin
        expect_ra = a;
        expect_wle_rd = 0;
        expect_wle_wr = 0;
        expect_pre_n = 0;
    end
endtask

task automatic check(input string where);
    set_expected();
    check_outputs(where);
endtask
