// first passing codes, both patterns, that the macro bench's calibration found with the drawn column on 2026-12-25
localparam int CORNERS = 5;

task automatic corner_thresholds(input int corner, output string name, output int pattern_a, output int pattern_b);
    case (corner)
        0: begin name = "tt";      pattern_a = 3; pattern_b = 3; end
        1: begin name = "ss_cold"; pattern_a = 1; pattern_b = 1; end
        2: begin name = "ff_hot";  pattern_a = 4; pattern_b = 4; end
        3: begin name = "sf_cold"; pattern_a = 0; pattern_b = 0; end
        4: begin name = "fs_hot";  pattern_a = 4; pattern_b = 4; end
        default: $fatal(1, "no corner %0d", corner);
    endcase
endtask
