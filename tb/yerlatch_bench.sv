`timescale 1ps/1ps

// digital side of the macro bench, run by ngspice's d_cosim: the controller
// and the sequencer. The Icarus shim of d_cosim handles ports of at most 32 bits
// (a wider one hangs ngspice in an endless loop), so the outputs are split.
module yerlatch_bench (
    input  logic [17:0] from_analog,
    output logic [25:0] to_core,
    output logic [11:0] to_flags,
    output logic [19:0] to_counts
);

`ifdef WALK
    localparam bit WALK = 1'b1;
`else
    localparam bit WALK = 1'b0;
`endif

    wire        clk = from_analog[17];
    wire        rst_n = from_analog[16];
    wire [15:0] dout = from_analog[15:0];

    logic        cs, we;
    logic [3:0]  addr;
    logic [15:0] din;
    logic        core_cs, core_we;
    logic [3:0]  core_addr;
    logic [15:0] core_din;
    logic [3:0]  code, cal_code;
    logic        ready, cal_fail;
    logic        strobe, done;
    logic [9:0]  errors, compared;

    yerlatch_ctrl controller (
        .clk, .rst_n, .cs, .we, .addr, .din,
        .core_dout(dout),
        .core_cs, .core_we, .core_addr, .core_din, .code,
        .ready, .cal_fail, .cal_code
    );

    yerlatch_seq #(.WALK(WALK)) sequencer (
        .clk, .ready, .dout,
        .cs, .we, .addr, .din,
        .strobe, .done, .errors, .compared
    );

    // first passing codes of the two searches, for the report
    logic [3:0] first_pass_a, first_pass_b;

    initial begin
        first_pass_a = 4'd0;
        first_pass_b = 4'd0;
    end

    always @(posedge controller.second_pattern) first_pass_a = controller.trial;
    always @(posedge ready) first_pass_b = controller.trial;

    assign to_core = {core_cs, core_we, core_addr, core_din, code};
    assign to_flags = {ready, cal_fail, strobe, done, first_pass_a, first_pass_b};
    assign to_counts = {errors, compared};

endmodule
