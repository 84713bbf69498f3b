`timescale 1ps/1ps

module yerlatch_ctrl (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        cs,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,

    input  logic [15:0] core_dout,

    output logic        core_cs,
    output logic        core_we,
    output logic [3:0]  core_addr,
    output logic [15:0] core_din,
    output logic [3:0]  code,

    output logic        ready,
    output logic        cal_fail,
    output logic [3:0]  cal_code
);

    localparam logic [15:0] PATTERN_A = 16'h5555;
    localparam logic [15:0] PATTERN_B = 16'hAAAA;
    localparam logic [3:0]  CAL_WORD = 4'd15;
    localparam logic [3:0]  DUMMY_WORD = 4'd0;
    localparam logic [3:0]  GUARD = 4'd2;

    typedef enum logic [2:0] {
        SYNC,
        WRITE,
        WRITE_DUMMY,
        READ_DUMMY,
        READ_CAL,
        DECIDE,
        HOLD
    } state_t;

    // reset synchroniser, asserted at once, released on two falling edges
    logic [1:0] reset_sync;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    wire released = reset_sync[1];

    // readback compare, one rising edge after the read of the calibration word
    logic [15:0] expected;
    logic        match;

    always_ff @(posedge clk) begin
        match <= (core_dout == expected);
    end

    // calibration engine: moves only on the falling edge, so the core's
    // inputs settle during precharge and never change inside an access
    state_t      state;
    logic        second_pattern;
    logic [3:0]  trial;
    logic        engine_cs;
    logic        engine_we;
    logic [3:0]  engine_addr;
    logic        engine_invert;
    logic        user_port;

    always_ff @(negedge clk) begin
        if (!released) begin
            state          <= SYNC;
            second_pattern <= 1'b0;
            trial          <= 4'd0;
            code           <= 4'd0;
            expected       <= PATTERN_A;
            engine_cs      <= 1'b0;
            engine_we      <= 1'b0;
            engine_addr    <= 4'd0;
            engine_invert  <= 1'b0;
            user_port      <= 1'b0;
        end else begin
            case (state)
                SYNC: begin
                    state       <= WRITE;
                    engine_cs   <= 1'b1;
                    engine_we   <= 1'b1;
                    engine_addr <= CAL_WORD;
                end

                // The dummy word takes the inverse pattern, written last. A read with no
                // split then finds the bitlines' history against the pattern and fails,
                // whatever the precharge leaves behind.
                WRITE: begin
                    state         <= WRITE_DUMMY;
                    engine_addr   <= DUMMY_WORD;
                    engine_invert <= 1'b1;
                end

                WRITE_DUMMY: begin
                    state         <= READ_DUMMY;
                    engine_we     <= 1'b0;
                    engine_invert <= 1'b0;
                    code          <= trial;
                end

                READ_DUMMY: begin
                    state       <= READ_CAL;
                    engine_addr <= CAL_WORD;
                end

                // the dummy read of the next trial goes out before this
                // trial's result is known; its code does not matter
                READ_CAL: begin
                    state       <= DECIDE;
                    engine_addr <= DUMMY_WORD;
                    if (trial != 4'd15) code <= trial + 4'd1;
                end

                DECIDE: begin
                    if (match && !second_pattern) begin
                        state          <= WRITE;
                        second_pattern <= 1'b1;
                        expected       <= PATTERN_B;
                        engine_we      <= 1'b1;
                        engine_addr    <= CAL_WORD;
                        code           <= trial;
                    end else if (match) begin
                        state     <= HOLD;
                        engine_cs <= 1'b0;
                        code      <= (trial > 4'd15 - GUARD) ? 4'd15 : trial + GUARD;
                        user_port <= 1'b1;
                    end else if (trial == 4'd15) begin
                        state     <= HOLD;
                        engine_cs <= 1'b0;
                        code      <= 4'd15;
                        user_port <= 1'b1;
                    end else begin
                        state       <= READ_CAL;
                        trial       <= trial + 4'd1;
                        engine_addr <= CAL_WORD;
                    end
                end

                default: begin
                    state <= HOLD;
                end
            endcase
        end
    end

    // status flags drop at once on reset and rise on a falling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ready    <= 1'b0;
            cal_fail <= 1'b0;
        end else if (!released) begin
            ready    <= 1'b0;
            cal_fail <= 1'b0;
        end else if (state == DECIDE && match && second_pattern) begin
            ready <= 1'b1;
        end else if (state == DECIDE && !match && trial == 4'd15) begin
            ready    <= 1'b1;
            cal_fail <= 1'b1;
        end
    end

    // port mux
    wire [15:0] engine_pattern = second_pattern ? PATTERN_B : PATTERN_A;
    wire [15:0] engine_din = engine_invert ? ~engine_pattern : engine_pattern;

    assign core_cs   = user_port ? cs   : engine_cs;
    assign core_we   = user_port ? we   : engine_we;
    assign core_addr = user_port ? addr : engine_addr;
    assign core_din  = user_port ? din  : engine_din;
    assign cal_code  = code;

endmodule
