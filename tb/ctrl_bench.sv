`timescale 1ps/1ps

module ctrl_bench;

    `include "core_thresholds.svh"

    localparam int HALF_PERIOD = 5000;
    localparam int READY_EDGES = 64;
    localparam int EDGE_LIMIT = 200;
    localparam int NEVER = 16;
    localparam logic [15:0] PATTERN_A = 16'h5555;
    localparam logic [15:0] PATTERN_B = 16'hAAAA;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        cs, we;
    logic [3:0]  addr;
    logic [15:0] din;
    logic [15:0] core_dout;
    logic        core_cs, core_we;
    logic [3:0]  core_addr;
    logic [15:0] core_din;
    logic [3:0]  code, cal_code;
    logic        ready, cal_fail;
    logic [4:0]  threshold_a = 5'd0;
    logic [4:0]  threshold_b = 5'd0;

    always #(HALF_PERIOD) clk = ~clk;

    // an edge at time zero, as in the reset test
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

    // check counts
    int    checks = 0;
    int    failures = 0;
    string set_name = "power-up";

    task automatic check(input bit ok, input string name, input string detail);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s at %0t ps: %s", set_name, name, $time, detail);
        end
    endtask

    // expectations of the set under test
    bit         expected_fail;
    logic [3:0] expected_code;
    string      expected_search;
    logic [15:0] shadow [16];
    int         seed = 1;

    // core inputs move only at a falling edge, during calibration, around a reset and in use
    bit       armed = 1'b0;
    time      fell_at = 0;
    logic [40:0] core_inputs_before;
    wire  [40:0] core_inputs = {core_cs, core_we, core_addr, core_din, code};

    always @(negedge clk) fell_at = $time;

    always @(core_inputs) begin
        if (armed) begin
            if (clk === 1'b1)
                check(1'b0, "no core input change in the high phase",
                      $sformatf("%h to %h", core_inputs_before, core_inputs));
            else
                check($time == fell_at, "core inputs move only at a falling edge",
                      $sformatf("%h to %h", core_inputs_before, core_inputs));
        end
        core_inputs_before = core_inputs;
    end

    // cal_fail only where no code passes, and with ready
    time ready_rose_at, cal_fail_rose_at;

    always @(posedge ready) ready_rose_at = $time;

    always @(posedge cal_fail) begin
        cal_fail_rose_at = $time;
        check(expected_fail, "cal_fail stays low when a code passes", "cal_fail rose");
    end

    // user before ready: accesses to words 1 to 14 with other data, changed at odd moments
    bit scrambling = 1'b1;

    always begin
        #(700 + {$random(seed)} % 1600);
        if (scrambling && $time % HALF_PERIOD != 0) begin
            cs = $random(seed);
            we = $random(seed);
            addr = 4'(1 + {$random(seed)} % 14);
            din = $random(seed);
            if (din == PATTERN_A || din == PATTERN_B) din = din ^ 16'h0100;
        end
    end

    // accesses that reach the core from reset to ready, one queue a field
    int          access_edge [$];
    logic        access_we [$];
    logic [3:0]  access_addr [$];
    logic [3:0]  access_code [$];
    logic [15:0] access_word15 [$];
    bit          recording = 1'b0;
    int          recorded_edges;

    always @(posedge clk) begin
        if (recording) begin
            recorded_edges++;
            if (core_cs === 1'b1) begin
                access_edge.push_back(recorded_edges);
                access_we.push_back(core_we);
                access_addr.push_back(core_addr);
                access_code.push_back(code);
                access_word15.push_back(core.memory[15]);
            end
            check(core_cs === 1'b0
                  || (core_we === 1'b0 && (core_addr === 4'd0 || core_addr === 4'd15))
                  || (core_we === 1'b1 && (core_addr === 4'd0 || core_addr === 4'd15)
                      && (core_din === PATTERN_A || core_din === PATTERN_B)),
                  "no user access reaches the core before ready",
                  $sformatf("cs %b we %b addr %0d din %h", core_cs, core_we, core_addr, core_din));
        end
    end

    function automatic bit reads_word15(input int index);
        return access_we[index] === 1'b0 && access_addr[index] === 4'd15;
    endfunction

    // reads of word 15 in order, as pattern and code (A0 A1 ... B3)
    function automatic string search_seen();
        string seen = "";
        string pattern;
        for (int index = 0; index < access_edge.size(); index++) begin
            if (reads_word15(index)) begin
                if (access_word15[index] === PATTERN_A) pattern = "A";
                else if (access_word15[index] === PATTERN_B) pattern = "B";
                else pattern = "?";
                seen = {seen, $sformatf(" %s%0d", pattern, access_code[index])};
            end
        end
        return seen;
    endfunction

    task automatic check_dummy_reads();
        for (int index = 0; index < access_edge.size(); index++) begin
            if (reads_word15(index) && index == 0) begin
                check(1'b0, "dummy read of word 0 before each read of word 15", "first access reads word 15");
            end else if (reads_word15(index)) begin
                check(access_edge[index - 1] == access_edge[index] - 1 && access_we[index - 1] === 1'b0
                      && access_addr[index - 1] === 4'd0 && access_code[index - 1] === access_code[index],
                      "dummy read of word 0 before each read of word 15",
                      $sformatf("edge %0d reads word 15 at code %0d after we %b addr %0d code %0d at edge %0d",
                                access_edge[index], access_code[index], access_we[index - 1],
                                access_addr[index - 1], access_code[index - 1], access_edge[index - 1]));
            end
        end
    endtask

    // expected search, code and flag for thresholds a and b
    task automatic expect_thresholds(input int pattern_a, input int pattern_b);
        int both;
        both = pattern_a > pattern_b ? pattern_a : pattern_b;
        expected_fail = both >= NEVER;
        expected_code = expected_fail ? 4'd15 : 4'(both + 2 > 15 ? 15 : both + 2);
        expected_search = "";
        for (int code_a = 0; code_a <= (pattern_a < NEVER ? pattern_a : 15); code_a++)
            expected_search = {expected_search, $sformatf(" A%0d", code_a)};
        if (pattern_a < NEVER)
            for (int code_b = pattern_a; code_b <= (both < NEVER ? both : 15); code_b++)
                expected_search = {expected_search, $sformatf(" B%0d", code_b)};
    endtask

    // from the release of rst_n to ready
    int last_edges;

    task automatic calibrate();
        int edges;
        string seen;

        access_edge.delete();
        access_we.delete();
        access_addr.delete();
        access_code.delete();
        access_word15.delete();
        recorded_edges = 0;
        edges = 0;
        forever begin
            @(posedge clk or posedge ready);
            if (ready === 1'b1 || edges >= EDGE_LIMIT) break;
            edges++;
        end
        recording = 1'b0;
        scrambling = 1'b0;
        last_edges = edges;
        #1;

        check(ready === 1'b1 && edges <= READY_EDGES, "ready within 64 rising edges of reset release",
              $sformatf("ready %b after %0d edges", ready, edges));
        seen = search_seen();
        check(seen == expected_search, "search from code 0 in steps of one, both patterns",
              $sformatf("expected%s, seen%s", expected_search, seen));
        check_dummy_reads();
        check(code === expected_code && cal_code === code, "held code is the first passing code plus two",
              $sformatf("expected %0d, code %0d, cal_code %0d", expected_code, code, cal_code));
        check(cal_fail === expected_fail && (!expected_fail || cal_fail_rose_at == ready_rose_at),
              "cal_fail rises with ready when no code passes",
              $sformatf("expected %b, cal_fail %b", expected_fail, cal_fail));
        check_words_kept();
        $display("calibration %s: ready after %0d rising edges, code %0d, cal_fail %b, reads of word 15%s",
                 set_name, edges, code, cal_fail, seen);
    endtask

    task automatic check_words_kept();
        int changed = 0;
        for (int word = 1; word < 15; word++)
            if (core.memory[word] !== shadow[word]) changed++;
        check(changed == 0, "words 1 to 14 keep their data", $sformatf("%0d words changed", changed));
    endtask

    // reset asserted now; ready and cal_fail fall at once, the port and code at the next falling edge
    task automatic assert_reset();
        logic [40:0] held;

        held = core_inputs;
        rst_n = 1'b0;
        #1;
        check(ready === 1'b0 && cal_fail === 1'b0, "ready and cal_fail drop at once on reset",
              $sformatf("ready %b cal_fail %b", ready, cal_fail));
        @(negedge clk);
        check(core_inputs === held, "port mux and code wait for the falling edge",
              $sformatf("%h to %h", held, core_inputs));
        #1;
        check(core_cs === 1'b0 && code === 4'd0, "port mux and code reset at the falling edge",
              $sformatf("core_cs %b code %0d", core_cs, code));
        recording = 1'b1;
        scrambling = 1'b1;
    endtask

    // a random moment after a rising edge that falls on neither edge, so that no
    // reset races the controller's own edge
    function automatic int cycle_offset();
        int offset;
        offset = 1 + {$random(seed)} % (2 * HALF_PERIOD - 1);
        return offset == HALF_PERIOD ? offset + 1 : offset;
    endfunction

    task automatic release_reset();
        repeat (2) @(posedge clk);
        #(cycle_offset());
        rst_n = 1'b1;
    endtask

    // user accesses after ready: new data in words 1 to 14, then read back
    task automatic user_access(input bit write, input int word, input logic [15:0] data);
        @(negedge clk);
        cs <= 1'b1;
        we <= write;
        addr <= 4'(word);
        if (write) din <= data;
        @(posedge clk);
        check({core_cs, core_we, core_addr, core_din} === {cs, we, addr, din}, "port passes user accesses after ready",
              $sformatf("core %b %b %0d %h, user %b %b %0d %h", core_cs, core_we, core_addr, core_din,
                        cs, we, addr, din));
        check(code === expected_code, "code held after ready", $sformatf("code %0d", code));
        if (write) begin
            shadow[word] = data;
        end else if (!expected_fail) begin
            #(HALF_PERIOD / 2);
            check(core_dout === shadow[word], "user reads back at the held code",
                  $sformatf("word %0d read %h, written %h", word, core_dout, shadow[word]));
        end
    endtask

    task automatic user_accesses();
        for (int word = 1; word < 15; word++) user_access(1'b1, word, 16'($random(seed)));
        for (int word = 1; word < 15; word++) user_access(1'b0, word, 16'h0000);
        @(negedge clk);
        cs <= 1'b0;
        we <= 1'b0;
    endtask

    task automatic run_set(input string name, input int pattern_a, input int pattern_b);
        int cut;

        // reset from the previous set, anywhere in the cycle
        set_name = name;
        if (rst_n === 1'b1) begin
            @(posedge clk);
            #(cycle_offset());
            assert_reset();
        end
        threshold_a = 5'(pattern_a);
        threshold_b = 5'(pattern_b);
        expect_thresholds(pattern_a, pattern_b);
        release_reset();
        calibrate();
        user_accesses();

        // reset in mid-calibration
        set_name = {name, ", reset in mid-calibration"};
        @(posedge clk);
        #(cycle_offset());
        assert_reset();
        release_reset();
        cut = 3 + {$random(seed)} % (last_edges > 8 ? last_edges - 6 : 2);
        repeat (cut) @(posedge clk);
        #(cycle_offset());
        assert_reset();
        release_reset();
        calibrate();
        user_accesses();

        // reset 250 ps into a write of word 3
        set_name = {name, ", reset in mid-access"};
        @(negedge clk);
        cs <= 1'b1;
        we <= 1'b1;
        addr <= 4'd3;
        din <= ~shadow[3];
        @(posedge clk);
        shadow[3] = din;
        #250;
        assert_reset();
        release_reset();
        calibrate();
        user_accesses();
    endtask

    initial begin
        string name;
        int pattern_a, pattern_b;

        {cs, we, addr, din} = '0;
        @(negedge clk);
        #1;
        armed = 1'b1;
        recording = 1'b1;

        for (int corner = 0; corner < CORNERS; corner++) begin
            corner_thresholds(corner, name, pattern_a, pattern_b);
            run_set(name, pattern_a, pattern_b);
        end
        run_set("threshold 0", 0, 0);
        run_set("threshold 1", 1, 1);
        run_set("threshold 13", 13, 13);
        run_set("threshold 14", 14, 14);
        run_set("threshold 15", 15, 15);
        run_set("thresholds 2 and 6", 2, 6);
        run_set("thresholds 6 and 2", 6, 2);
        run_set("thresholds 13 and 15", 13, 15);
        run_set("thresholds 15 and 13", 15, 13);
        run_set("never passes", NEVER, NEVER);
        run_set("pattern B never passes", 5, NEVER);
        run_set("pattern A never passes", NEVER, 5);

        $display("checks = %0d failures = %0d", checks, failures);
        $finish;
    end

endmodule
