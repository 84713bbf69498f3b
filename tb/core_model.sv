`timescale 1ps/1ps

// behavioural core for the controller's own benches
module core_model (
    input  logic        clk,
    input  logic        cs,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    input  logic [3:0]  code,
    input  logic [4:0]  threshold_a,
    input  logic [4:0]  threshold_b,
    output logic [15:0] dout
);

    localparam logic [15:0] PATTERN_A = 16'h5555;

    // the input latches close on the buffered clock, so a change just after the
    // pin's rising edge still lands in the access, as in the transistor core
    localparam int LATCH_CLOSE_PS = 350;
    localparam int ACCESS_PS = 1500;

    logic [15:0] memory [16];
    logic        cs_q, we_q;
    logic [3:0]  addr_q;
    logic [15:0] din_q;
    logic [15:0] sensed;
    logic [15:0] history;

    wire clk_buffered;
    assign #(LATCH_CLOSE_PS) clk_buffered = clk;

    // input latches, open while the clock is low
    always @* begin
        if (!clk_buffered) begin
            cs_q = cs;
            we_q = we;
            addr_q = addr;
            din_q = din;
        end
    end

    // A bit sensed below its threshold takes its value from the word read before: its
    // split is too small to beat what that read left on the bitlines. The dummy word
    // holds the inverse pattern, so such a read of word 15 cannot match.
    // Pattern A senses each column in one direction and pattern B in the other, so a
    // bit takes the threshold of the pattern whose value it stores.
    always @(posedge clk_buffered) begin
        if (cs_q && we_q) begin
            memory[addr_q] <= din_q;
        end else if (cs_q) begin
            for (int index = 0; index < 16; index++) begin
                if (memory[addr_q][index] === PATTERN_A[index])
                    sensed[index] = code >= threshold_a ? memory[addr_q][index] : history[index];
                else
                    sensed[index] = code >= threshold_b ? memory[addr_q][index] : history[index];
            end
            history = memory[addr_q];
            dout <= #(ACCESS_PS - LATCH_CLOSE_PS) sensed;
        end
    end

endmodule
