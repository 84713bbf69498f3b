`timescale 1ps/1ps

module ctrl_reset;

    `include "core_thresholds.svh"

    localparam int HALF_PERIOD = 5000;
    localparam int SAMPLE_PS = 100;
    localparam int EDGE_LIMIT = 200;
    localparam int OUTPUTS = 32;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        cs = 1'bx;
    logic        we = 1'bx;
    logic [3:0]  addr = 'x;
    logic [15:0] din = 'x;
    logic [15:0] core_dout;
    logic        core_cs, core_we;
    logic [3:0]  core_addr;
    logic [15:0] core_din;
    logic [3:0]  code, cal_code;
    logic        ready, cal_fail;
    logic [4:0]  threshold_a, threshold_b;

    always #(HALF_PERIOD) clk = ~clk;

    // rst_n falls from X at time zero, once every process waits on its edges, so the
    // asynchronous clears see a reset as at power-up. Held at 0 with no edge, the
    // synchroniser would stay X until the first falling clock edge and the engine until
    // the second.
    initial #0 rst_n = 1'b0;

    yerlatch_ctrl controller (
        .clk, .rst_n, .cs, .we, .addr, .din,
        .core_dout,
        .core_cs, .core_we, .core_addr, .core_din, .code,
        .ready, .cal_fail, .cal_code
    );

    core_model core (
        .clk, .cs(core_cs), .we(core_we), .addr(core_addr), .din(core_din), .code,
        .threshold_a, .threshold_b, .dout(core_dout)
    );

    wire [OUTPUTS-1:0] outputs = {core_cs, core_we, core_addr, core_din, code, ready, cal_fail, cal_code};

    function automatic string output_name(input int index);
        if (index == 31) return "core_cs";
        if (index == 30) return "core_we";
        if (index >= 26) return $sformatf("core_addr[%0d]", index - 26);
        if (index >= 10) return $sformatf("core_din[%0d]", index - 10);
        if (index >= 6) return $sformatf("code[%0d]", index - 6);
        if (index == 5) return "ready";
        if (index == 4) return "cal_fail";
        return $sformatf("cal_code[%0d]", index);
    endfunction

    // Every output bit is sampled every 100 ps, from 1 ps after the first falling clock
    // edge with rst_n low to the end of the run. A bit that is X or Z at any sample
    // counts once.
    bit [OUTPUTS-1:0] unknown = '0;
    int unknown_outputs = 0;
    int samples = 0;

    initial begin
        @(negedge clk);
        #1;
        forever begin
            for (int index = 0; index < OUTPUTS; index++) begin
                if ((outputs[index] === 1'bx || outputs[index] === 1'bz) && !unknown[index]) begin
                    unknown[index] = 1'b1;
                    unknown_outputs++;
                    $display("unknown output %s at %0t ps", output_name(index), $time);
                end
            end
            samples++;
            #(SAMPLE_PS);
        end
    end

    // user inputs stay unknown until ready, then a few defined accesses
    task automatic user_access(input bit write, input int word, input logic [15:0] data);
        @(negedge clk);
        cs <= 1'b1;
        we <= write;
        addr <= 4'(word);
        din <= data;
    endtask

    initial begin
        string name;
        int pattern_a, pattern_b, edges;

        corner_thresholds(0, name, pattern_a, pattern_b);
        threshold_a = 5'(pattern_a);
        threshold_b = 5'(pattern_b);

        repeat (4) @(posedge clk);
        #2000 rst_n = 1'b1;

        edges = 0;
        while (ready !== 1'b1 && edges < EDGE_LIMIT) begin
            @(posedge clk or posedge ready);
            if (ready !== 1'b1) edges++;
        end
        if (ready !== 1'b1) begin
            $display("reset test: ready never rose in %0d rising edges", edges);
            $finish;
        end
        {cs, we, addr, din} = '0;

        user_access(1'b1, 5, 16'h3c5a);
        user_access(1'b1, 9, 16'hc3a5);
        user_access(1'b0, 5, 16'h0000);
        user_access(1'b0, 9, 16'h0000);
        @(negedge clk);
        cs <= 1'b0;
        we <= 1'b0;
        repeat (2) @(posedge clk);

        $display("samples = %0d unknown_outputs = %0d", samples, unknown_outputs);
        $finish;
    end

endmodule
