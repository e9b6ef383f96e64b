// Slicer offset, signal and eye calibration

module calibration #(
    parameter int SETTLE = 6,
    parameter int OFFSET_WORDS = 16,
    parameter int SIGNAL_WORDS = 32,
    parameter int SIGNAL_COUNT = 16,
    parameter int SETTLE_TAP_WORDS = 32,
    parameter int SYNC_WAIT = 32,
    parameter int EYE_WORDS = 6,
    parameter int COARSE_STEP = 4,
    parameter logic [4:0] MIDDLE_TAP = 5'd16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic [2:0]  command,
    input  logic [7:0]  signal_min,
    input  logic [15:0] data_word,
    input  logic [15:0] edge_word,
    input  logic        in_sync,
    input  logic        even_error,
    input  logic        odd_error,
    output logic        done,
    output logic        signal_present,
    output logic        searching,
    output logic [4:0]  tap,
    output logic [6:0]  trim_d0,
    output logic [6:0]  trim_d1,
    output logic [6:0]  trim_e0,
    output logic [6:0]  trim_e1,
    output logic [7:0]  eye_height,
    output logic [4:0]  eye_tap
);

    localparam logic [2:0] COMMAND_OFFSETS = 3'd1;
    localparam logic [2:0] COMMAND_EDGE_OFFSETS = 3'd2;
    localparam logic [2:0] COMMAND_SIGNAL = 3'd3;
    localparam logic [2:0] COMMAND_TAPS = 3'd4;

    typedef enum logic [3:0] {
        IDLE,
        OFFSET,
        SIGNAL_HIGH,
        SIGNAL_LOW,
        TAP_SETTLE,
        TAP_SYNC,
        EYE,
        EYE_RESYNC,
        TAP_RESULT
    } mode_t;

    mode_t            mode;
    logic [6:0]       words;
    logic [3:0][6:0]  trim;
    logic [3:0][6:0]  sar_code;
    logic [2:0]       sar_bit;
    logic [3:0]       sar_mask;
    logic [3:0][7:0]  ones;
    logic [10:0]      signal_count;
    logic [3:0][6:0]  signal_centre;
    logic             signal_high;
    logic [1:0][6:0]  centre;
    logic [1:0][6:0]  limit;
    logic [4:0]       tap_index;
    logic             downward;
    logic [1:0][6:0]  step;
    logic [1:0][6:0]  clean;
    logic [1:0][6:0]  up_edge;
    logic [1:0][6:0]  down_edge;
    logic [1:0]       fine;
    logic [1:0]       active;
    logic [1:0]       seen;
    logic [7:0]       best_eye;
    logic [4:0]       best_tap;
    logic [1:0][6:0]  best_centre;

    // Sample counts of each slicer in the word: d0 even data bits, d1 odd, e0 even edge bits, e1 odd
    logic [3:0][7:0] samples;
    logic [3:0][3:0] sample_ones;
    logic [5:0]      word_ones;
    logic [3:0][3:0] sample_ones_last;
    logic [5:0]      word_ones_last;

    function automatic logic [3:0] count8(input logic [7:0] bits);
        logic [3:0] total;
        total = '0;
        for (int i = 0; i < 8; i++) total = total + {3'b0, bits[i]};
        count8 = total;
    endfunction

    // Limit a signed trim to the code range, -63 to 63
    function automatic logic [6:0] clamp_trim(input logic signed [9:0] value);
        if (value > 10'sd63) clamp_trim = 7'sd63;
        else if (value < -10'sd63) clamp_trim = -7'sd63;
        else clamp_trim = value[6:0];
    endfunction

    function automatic logic signed [9:0] widen(input logic [6:0] value);
        widen = {{3{value[6]}}, value};
    endfunction

    // Sweep order: middle code up to the top, then down to zero
    function automatic logic [4:0] tap_order(input logic [4:0] index);
        tap_order = index[4] ? 5'd31 - index : MIDDLE_TAP + index;
    endfunction

    // Room from the centre to the end of the trim range
    function automatic logic [6:0] room(input logic [6:0] centre_trim, input logic down);
        room = down ? 7'd63 + centre_trim : 7'd63 - centre_trim;
    endfunction

    function automatic logic [6:0] displaced(input logic [6:0] centre_trim, input logic [6:0] distance,
                                             input logic down);
        displaced = down ? centre_trim - distance : centre_trim + distance;
    endfunction

    always_comb begin
        for (int i = 0; i < 8; i++) begin
            samples[0][i] = data_word[2*i];
            samples[1][i] = data_word[2*i+1];
            samples[2][i] = edge_word[2*i];
            samples[3][i] = edge_word[2*i+1];
        end
        for (int s = 0; s < 4; s++) sample_ones[s] = count8(samples[s]);
        word_ones = {2'b0, sample_ones[0]} + {2'b0, sample_ones[1]} + {2'b0, sample_ones[2]} + {2'b0, sample_ones[3]};
    end

    // Register the counts
    // The counts lag the word by one more word, which the settling words before each measurement cover.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sample_ones_last <= '0;
            word_ones_last <= '0;
        end else begin
            sample_ones_last <= sample_ones;
            word_ones_last <= word_ones;
        end
    end

    // Offset search: successive approximation on the trim, one bit a count
    logic [3:0][7:0] ones_total;
    logic [3:0][6:0] sar_next;
    logic            measuring;

    assign measuring = words >= 7'(SETTLE);

    always_comb begin
        for (int s = 0; s < 4; s++) begin
            ones_total[s] = ones[s] + {4'b0, sample_ones_last[s]};
            sar_next[s] = sar_code[s];
            if (ones_total[s] > 8'(OFFSET_WORDS * 4)) sar_next[s] = sar_code[s] | (7'd1 << sar_bit);
        end
    end

    // Signal detect counts all four slicers, because one pair may sample on the crossings
    logic [10:0] signal_total;

    assign signal_total = signal_count + (mode == SIGNAL_HIGH ? {5'b0, word_ones_last} : 11'd32 - {5'b0, word_ones_last});

    // Eye search decisions at the end of a point
    logic [1:0]      point_error;
    logic [1:0][6:0] next_step;
    logic [1:0][6:0] next_clean;
    logic [1:0][6:0] next_edge;
    logic [1:0]      next_fine;
    logic [1:0]      next_active;
    logic [1:0][6:0] start_step;
    logic [1:0][6:0] start_limit;
    logic [1:0][7:0] height;
    logic [7:0]      tap_eye;
    logic [1:0][9:0] skew;
    logic [1:0][6:0] middle;

    always_comb begin
        for (int x = 0; x < 2; x++) begin
            point_error[x] = seen[x] || (x == 0 ? even_error : odd_error);
            next_step[x] = step[x];
            next_clean[x] = clean[x];
            next_edge[x] = downward ? down_edge[x] : up_edge[x];
            next_fine[x] = fine[x];
            next_active[x] = active[x];

            if (active[x]) begin
                if (point_error[x]) begin
                    // Errors: end on a fine step, else go back to one past the last clean point
                    if (fine[x] || step[x] == clean[x] + 7'd1) begin
                        next_active[x] = 1'b0;
                        next_edge[x] = clean[x];
                    end else begin
                        next_fine[x] = 1'b1;
                        next_step[x] = clean[x] + 7'd1;
                    end
                end else begin
                    next_clean[x] = step[x];
                    if (step[x] == limit[x]) begin
                        next_active[x] = 1'b0;
                        next_edge[x] = step[x];
                    end else if (fine[x]) begin
                        next_step[x] = step[x] + 7'd1;
                    end else if (limit[x] - step[x] > 7'(COARSE_STEP)) begin
                        next_step[x] = step[x] + 7'(COARSE_STEP);
                    end else begin
                        next_step[x] = limit[x];
                    end
                end
            end

            // First point of a search in the other direction
            start_limit[x] = room(centre[x], mode == EYE_RESYNC);
            start_step[x] = start_limit[x] > 7'(COARSE_STEP) ? 7'(COARSE_STEP) : start_limit[x];

            height[x] = {1'b0, up_edge[x]} + {1'b0, down_edge[x]};
            skew[x] = $signed({3'b0, up_edge[x]}) - $signed({3'b0, down_edge[x]});
            middle[x] = clamp_trim(widen(centre[x]) + ($signed(skew[x]) >>> 1));
        end
        tap_eye = height[0] < height[1] ? height[0] : height[1];
    end

    assign searching = mode == EYE;
    assign trim_d0 = trim[0];
    assign trim_d1 = trim[1];
    assign trim_e0 = trim[2];
    assign trim_e1 = trim[3];
    assign eye_height = best_eye;
    assign eye_tap = best_tap;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode <= IDLE;
            words <= '0;
            trim <= '0;
            sar_code <= '0;
            sar_bit <= '0;
            sar_mask <= '0;
            ones <= '0;
            signal_count <= '0;
            signal_centre <= '0;
            signal_high <= 1'b0;
            signal_present <= 1'b0;
            centre <= '0;
            limit <= '0;
            tap <= MIDDLE_TAP;
            tap_index <= '0;
            downward <= 1'b0;
            step <= '0;
            clean <= '0;
            up_edge <= '0;
            down_edge <= '0;
            fine <= '0;
            active <= '0;
            seen <= '0;
            best_eye <= '0;
            best_tap <= MIDDLE_TAP;
            best_centre <= '0;
            done <= 1'b0;
        end else if (restart) begin
            mode <= IDLE;
            words <= '0;
            trim <= '0;
            signal_present <= 1'b0;
            tap <= MIDDLE_TAP;
            best_eye <= '0;
            best_tap <= MIDDLE_TAP;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            words <= words + 7'd1;

            // Room to the end of the trim range in the search direction
            // Centre and direction hold through a search point, so this copy is a word behind them.
            for (int x = 0; x < 2; x++) limit[x] <= room(centre[x], downward);

            case (mode)
                IDLE: begin
                    words <= '0;
                    ones <= '0;
                    signal_count <= '0;
                    seen <= '0;

                    if (command == COMMAND_OFFSETS || command == COMMAND_EDGE_OFFSETS) begin
                        // Start every selected slicer at trial code 64, trim 0
                        mode <= OFFSET;
                        sar_mask <= command == COMMAND_OFFSETS ? 4'b1111 : 4'b1100;
                        sar_code <= '0;
                        sar_bit <= 3'd6;
                        for (int s = 0; s < 4; s++)
                            if (command == COMMAND_OFFSETS || s >= 2) trim[s] <= '0;
                    end else if (command == COMMAND_SIGNAL) begin
                        mode <= SIGNAL_HIGH;
                        signal_centre <= trim;
                        for (int s = 0; s < 4; s++) trim[s] <= clamp_trim(widen(trim[s]) + {2'b0, signal_min});
                    end else if (command == COMMAND_TAPS) begin
                        mode <= TAP_SETTLE;
                        centre <= {trim[1], trim[0]};
                        best_centre <= {trim[1], trim[0]};
                        best_eye <= '0;
                        best_tap <= MIDDLE_TAP;
                        tap_index <= '0;
                        tap <= tap_order(5'd0);
                    end
                end

                OFFSET: begin
                    if (measuring) ones <= ones_total;
                    if (words == 7'(SETTLE + OFFSET_WORDS - 1)) begin
                        words <= '0;
                        ones <= '0;
                        for (int s = 0; s < 4; s++) begin
                            if (sar_mask[s]) begin
                                sar_code[s] <= sar_next[s];
                                // Finish between the last code found low and the next one up
                                if (sar_bit == 3'd0)
                                    trim[s] <= clamp_trim({3'b0, sar_next[s]} - 10'sd63);
                                else
                                    trim[s] <= (sar_next[s] | (7'd1 << (sar_bit - 3'd1))) - 7'd64;
                            end
                        end
                        if (sar_bit == 3'd0) begin
                            mode <= IDLE;
                            done <= 1'b1;
                        end else begin
                            sar_bit <= sar_bit - 3'd1;
                        end
                    end
                end

                SIGNAL_HIGH: begin
                    if (measuring) signal_count <= signal_total;
                    if (words == 7'(SETTLE + SIGNAL_WORDS - 1)) begin
                        mode <= SIGNAL_LOW;
                        words <= '0;
                        signal_count <= '0;
                        signal_high <= signal_total >= 11'(SIGNAL_COUNT);
                        for (int s = 0; s < 4; s++)
                            trim[s] <= clamp_trim(widen(signal_centre[s]) - {2'b0, signal_min});
                    end
                end

                SIGNAL_LOW: begin
                    if (measuring) signal_count <= signal_total;
                    if (words == 7'(SETTLE + SIGNAL_WORDS - 1)) begin
                        mode <= IDLE;
                        done <= 1'b1;
                        signal_present <= signal_high && signal_total >= 11'(SIGNAL_COUNT);
                        trim <= signal_centre;
                    end
                end

                TAP_SETTLE: begin
                    if (words == 7'(SETTLE_TAP_WORDS - 1)) begin
                        mode <= TAP_SYNC;
                        words <= '0;
                    end
                end

                TAP_SYNC, EYE_RESYNC: begin
                    seen <= '0;
                    if ((in_sync && words >= 7'(SETTLE)) || words == 7'(SYNC_WAIT - 1)) begin
                        words <= '0;
                        if (mode == TAP_SYNC && !in_sync) begin
                            // No sync at the centre: no eye at this code
                            if (tap_index == 5'd31) begin
                                mode <= IDLE;
                                done <= 1'b1;
                                tap <= best_tap;
                                trim[0] <= best_centre[0];
                                trim[1] <= best_centre[1];
                            end else begin
                                mode <= TAP_SETTLE;
                                tap_index <= tap_index + 5'd1;
                                tap <= tap_order(tap_index + 5'd1);
                            end
                        end else begin
                            // Search up first, then down
                            mode <= EYE;
                            downward <= mode == EYE_RESYNC;
                            for (int x = 0; x < 2; x++) begin
                                step[x] <= start_step[x];
                                clean[x] <= '0;
                                fine[x] <= 1'b0;
                                active[x] <= start_step[x] != '0;
                                if (mode == EYE_RESYNC) down_edge[x] <= '0;
                                else up_edge[x] <= '0;
                                trim[x] <= displaced(centre[x], start_step[x], mode == EYE_RESYNC);
                            end
                        end
                    end
                end

                EYE: begin
                    if (measuring) seen <= seen | {odd_error, even_error};
                    if (words == 7'(SETTLE + EYE_WORDS - 1)) begin
                        words <= '0;
                        seen <= '0;
                        step <= next_step;
                        clean <= next_clean;
                        fine <= next_fine;
                        active <= next_active;
                        for (int x = 0; x < 2; x++) begin
                            trim[x] <= next_active[x] ? displaced(centre[x], next_step[x], downward) : centre[x];
                            if (downward) down_edge[x] <= next_edge[x];
                            else up_edge[x] <= next_edge[x];
                        end

                        if (next_active == '0) begin
                            if (downward) mode <= TAP_RESULT;
                            else mode <= EYE_RESYNC;
                        end
                    end
                end

                // Keep the tallest eye and the middle of its error edges
                TAP_RESULT: begin
                    words <= '0;
                    if (tap_eye > best_eye) begin
                        best_eye <= tap_eye;
                        best_tap <= tap;
                        best_centre <= middle;
                    end

                    if (tap_index == 5'd31) begin
                        mode <= IDLE;
                        done <= 1'b1;
                        tap <= tap_eye > best_eye ? tap : best_tap;
                        trim[0] <= tap_eye > best_eye ? middle[0] : best_centre[0];
                        trim[1] <= tap_eye > best_eye ? middle[1] : best_centre[1];
                    end else begin
                        mode <= TAP_SETTLE;
                        tap_index <= tap_index + 5'd1;
                        tap <= tap_order(tap_index + 5'd1);
                    end
                end

                default: mode <= IDLE;
            endcase
        end
    end

endmodule
