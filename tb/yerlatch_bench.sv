`timescale 1ps/1ps

// digital side of the macro bench, run by ngspice's d_cosim: the controller
// and the sequencer, with one input and one output vector
module yerlatch_bench (
    input  logic [17:0] from_analog,
    output logic [57:0] to_analog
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
    logic       searching_b;

    initial begin
        first_pass_a = 4'd0;
        first_pass_b = 4'd0;
        searching_b = 1'b0;
    end

    always @(negedge clk) begin
        #1;
        if (!rst_n) begin
            searching_b = 1'b0;
        end else if (!searching_b && controller.second_pattern) begin
            first_pass_a = controller.trial;
            searching_b = 1'b1;
        end
    end

    always @(posedge ready) first_pass_b = controller.trial;

    assign to_analog = {core_cs, core_we, core_addr, core_din, code,
                        ready, cal_fail, strobe, done, errors, compared,
                        first_pass_a, first_pass_b};

endmodule
