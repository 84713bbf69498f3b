`timescale 1ps/1ps

// behavioural core around the macro bench's digital side: reads below code
// +threshold fail, +flip_read corrupts bit 3 of that read, +disturb_write makes
// dout follow written data, +history makes a failing read return the last
// written word, +stop_ns cuts the run short
module seq_counts_tb;
    logic clk = 1'b0, rst_n = 1'b0;
    logic [15:0] dout = 16'h0000;
    wire  [25:0] to_core;
    wire  [11:0] to_flags;
    wire  [19:0] to_counts;

    yerlatch_bench dut (.from_analog({clk, rst_n, dout}), .to_core, .to_flags, .to_counts);

    wire        core_cs = to_core[25];
    wire        core_we = to_core[24];
    wire [3:0]  core_addr = to_core[23:20];
    wire [15:0] core_din = to_core[19:4];
    wire [3:0]  code = to_core[3:0];
    wire        ready = to_flags[11];
    wire        done = to_flags[8];
    wire [9:0]  errors = to_counts[19:10];
    wire [9:0]  compared = to_counts[9:0];

    always #5000 clk = ~clk;

    int threshold = 4, flip_read = -1, disturb_write = 0, history = 0, stop_ns = 1500;
    int reads = 0;
    logic [15:0] memory [16];
    logic [15:0] next_dout;
    logic [15:0] last_written = 16'h0000;

    initial begin
        void'($value$plusargs("threshold=%d", threshold));
        void'($value$plusargs("flip_read=%d", flip_read));
        void'($value$plusargs("disturb_write=%d", disturb_write));
        void'($value$plusargs("history=%d", history));
        void'($value$plusargs("stop_ns=%d", stop_ns));
        for (int word = 0; word < 16; word++) memory[word] = word[0] ? 16'h5555 : 16'hAAAA;
    end

    always @(posedge clk) begin
        if (core_cs && core_we) begin
            memory[core_addr] <= core_din;
            last_written <= core_din;
            if (disturb_write) next_dout <= core_din;
        end else if (core_cs) begin
            if (code >= threshold) next_dout <= memory[core_addr];
            else next_dout <= history ? last_written : 16'h0000;
            if (ready) begin
                if (reads == flip_read) next_dout <= memory[core_addr] ^ 16'h0008;
                reads <= reads + 1;
            end
        end
    end

    always @(next_dout) #2000 dout = next_dout;

    initial begin
        #23000 rst_n = 1'b1;
        #(stop_ns * 1000 - 23000);
        $display("counts: done=%0d errors=%0d compared=%0d code=%0d", done, errors, compared, code);
        $finish;
    end
endmodule
