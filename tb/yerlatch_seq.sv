`timescale 1ps/1ps

// user side of the macro bench: waits for ready, then writes and reads a
// pattern, checks every read bit, and checks that dout holds through writes
module yerlatch_seq #(
    parameter bit WALK = 1'b0
) (
    input  logic        clk,
    input  logic        ready,
    input  logic [15:0] dout,

    output logic        cs,
    output logic        we,
    output logic [3:0]  addr,
    output logic [15:0] din,

    output logic        strobe,
    output logic        done,
    output logic [9:0]  errors,
    output logic [9:0]  compared
);

    localparam int STEPS = 65;
    localparam int PRIME_STEP = 16;

    // four passes over the 16 words: write, read, write inverse, read
    function automatic logic [15:0] word_data(input int pass, input int word);
        logic [15:0] data;
        if (WALK) data = 16'h0001 << word;
        else      data = word[0] ? 16'hAAAA : 16'h5555;
        return (pass >= 2) ? ~data : data;
    endfunction

    // Icarus 13 miscounts $countones on a vector expression, so count by hand
    function automatic int ones(input logic [15:0] value);
        int count;
        count = 0;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            if (value[bit_index] !== 1'b0) count++;
        return count;
    endfunction

    // the second read pass runs from word 15 down, so that every read
    // differs from the one before it in every bit
    function automatic int step_word(input int step);
        return (step / 16 == 3) ? 15 - step % 16 : step % 16;
    endfunction

    int          step;
    int          pattern_step;
    int          pass;
    int          word;
    logic        running;

    logic        issued_read, issued_write;
    logic [15:0] issued_expected;
    logic        accessed_read, accessed_write;
    logic [15:0] accessed_expected;
    logic        seen_read;
    logic [15:0] last_read;
    int          read_miss;
    int          hold_miss;

    initial begin
        {cs, we, addr, din} = '0;
        {strobe, done, errors, compared} = '0;
        step = 0;
        running = 1'b0;
        {issued_read, issued_write, issued_expected} = '0;
        {accessed_read, accessed_write, accessed_expected} = '0;
        seen_read = 1'b0;
        last_read = '0;
    end

    // issue on the falling edge, as a user who sets up before the rising edge
    always @(negedge clk) begin
        if (ready) running = 1'b1;

        if (running && step == PRIME_STEP) begin
            // an unchecked read of word 1 leaves dout opposite to word 0, so the first
            // checked read toggles every bit whatever calibration read last
            cs <= 1'b1;
            we <= 1'b0;
            addr <= 4'd1;
            strobe <= 1'b0;
            issued_read <= 1'b0;
            issued_write <= 1'b0;
            step <= step + 1;
        end else if (running && step < STEPS) begin
            // the pattern's own step count, with the priming read left out
            pattern_step = step > PRIME_STEP ? step - 1 : step;
            pass = pattern_step / 16;
            word = step_word(pattern_step);
            cs <= 1'b1;
            we <= pass % 2 == 0;
            addr <= word[3:0];
            // write data changes only for writes, as a user's bus would
            if (pass % 2 == 0) din <= word_data(pass, word);
            strobe <= pass % 2 == 1;
            issued_read <= pass % 2 == 1;
            issued_write <= pass % 2 == 0;
            issued_expected <= word_data(pass, word);
            step <= step + 1;
        end else begin
            cs <= 1'b0;
            we <= 1'b0;
            strobe <= 1'b0;
            issued_read <= 1'b0;
            issued_write <= 1'b0;
        end
    end

    // an access happens on a rising edge and is checked on the next one
    always @(posedge clk) begin
        read_miss = 0;
        hold_miss = 0;

        if (accessed_read) begin
            read_miss = ones(dout ^ accessed_expected);
            compared <= compared + 10'd16;
            last_read = accessed_expected;
            seen_read = 1'b1;
        end
        if (accessed_write && seen_read) begin
            hold_miss = ones(dout ^ last_read);
        end
        errors <= errors + 10'(read_miss + hold_miss);
        if (read_miss + hold_miss > 0)
            $display("yerlatch_seq: %0t ps: %0d read and %0d hold misses", $time, read_miss, hold_miss);

        if (running && step == STEPS && !accessed_read && !accessed_write && !issued_read && !issued_write)
            done <= 1'b1;

        accessed_read <= issued_read;
        accessed_write <= issued_write;
        accessed_expected <= issued_expected;
    end

endmodule
