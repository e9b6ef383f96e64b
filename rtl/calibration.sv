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
    parameter logic [4:0] MIDDLE_TAP = 5'd16,
    parameter int GAIN_WAIT_LONG = 300,
    parameter int GAIN_WAIT_MEDIUM = 150,
    parameter int GAIN_WAIT_SHORT = 100,
    parameter int GAIN_STEP_MIN = 80,
    parameter int GAIN_RATIO = 34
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
    input  logic [5:0]  gain_code,
    output logic        done,
    output logic        signal_present,
    output logic        searching,
    output logic [4:0]  tap,
    output logic [6:0]  trim_d0,
    output logic [6:0]  trim_d1,
    output logic [6:0]  trim_e0,
    output logic [6:0]  trim_e1,
    output logic [7:0]  eye_height,
    output logic [4:0]  eye_tap,
    output logic [5:0]  gain,
    output logic        calneg,
    output logic        stepping,
    output logic        gain_failed,
    output logic        gain_invalid
);

    localparam logic [2:0] COMMAND_OFFSETS = 3'd1;
    localparam logic [2:0] COMMAND_EDGE_OFFSETS = 3'd2;
    localparam logic [2:0] COMMAND_SIGNAL = 3'd3;
    localparam logic [2:0] COMMAND_TAPS = 3'd4;
    localparam logic [2:0] COMMAND_GAIN = 3'd5;

    typedef enum logic [3:0] {
        IDLE,
        OFFSET,
        SIGNAL_HIGH,
        SIGNAL_LOW,
        TAP_SETTLE,
        TAP_SYNC,
        EYE,
        EYE_RESYNC,
        TAP_RESULT,
        GAIN_MOVE,
        GAIN_SETTLE,
        GAIN_READ,
        GAIN_PAIR,
        GAIN_ERROR,
        GAIN_DECIDE
    } mode_t;

    typedef enum logic [1:0] {
        READ_STEP,
        TRIAL,
        TRIAL_ZERO,
        FINAL
    } gain_phase_t;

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

    // Gain search: one code a trial, each read as d0's balanced trims with the step positive and negative
    logic               gain_search;
    gain_phase_t        gain_phase;
    logic [2:0]         gain_bit;
    logic [5:0]         gain_last;
    logic [8:0]         gain_wait;
    logic signed [10:0] positive_mv;
    logic               positive_high;
    logic               positive_low;
    logic signed [17:0] step_scaled;
    logic signed [11:0] tap_step;
    logic               tap_step_upper;
    logic               tap_step_lower;
    logic               have_kept;
    logic               have_rejected;
    logic [5:0]         kept_code;
    logic [5:0]         rejected_code;
    logic [20:0]        kept_error;
    logic [20:0]        rejected_error;
    logic signed [20:0] trial_error;
    logic [20:0]        trial_magnitude;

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

    // Slicer threshold of a trim magnitude in quarter millivolts, round(12.4 n / (1 + n / 160))
    function automatic logic [9:0] trim_mv(input logic [5:0] magnitude);
        case (magnitude)
            6'd0: trim_mv = 10'd0; 6'd1: trim_mv = 10'd12; 6'd2: trim_mv = 10'd24; 6'd3: trim_mv = 10'd37;
            6'd4: trim_mv = 10'd48; 6'd5: trim_mv = 10'd60; 6'd6: trim_mv = 10'd72; 6'd7: trim_mv = 10'd83;
            6'd8: trim_mv = 10'd94; 6'd9: trim_mv = 10'd106; 6'd10: trim_mv = 10'd117; 6'd11: trim_mv = 10'd128;
            6'd12: trim_mv = 10'd138; 6'd13: trim_mv = 10'd149; 6'd14: trim_mv = 10'd160; 6'd15: trim_mv = 10'd170;
            6'd16: trim_mv = 10'd180; 6'd17: trim_mv = 10'd191; 6'd18: trim_mv = 10'd201; 6'd19: trim_mv = 10'd211;
            6'd20: trim_mv = 10'd220; 6'd21: trim_mv = 10'd230; 6'd22: trim_mv = 10'd240; 6'd23: trim_mv = 10'd249;
            6'd24: trim_mv = 10'd259; 6'd25: trim_mv = 10'd268; 6'd26: trim_mv = 10'd277; 6'd27: trim_mv = 10'd286;
            6'd28: trim_mv = 10'd295; 6'd29: trim_mv = 10'd304; 6'd30: trim_mv = 10'd313; 6'd31: trim_mv = 10'd322;
            6'd32: trim_mv = 10'd331; 6'd33: trim_mv = 10'd339; 6'd34: trim_mv = 10'd348; 6'd35: trim_mv = 10'd356;
            6'd36: trim_mv = 10'd364; 6'd37: trim_mv = 10'd373; 6'd38: trim_mv = 10'd381; 6'd39: trim_mv = 10'd389;
            6'd40: trim_mv = 10'd397; 6'd41: trim_mv = 10'd405; 6'd42: trim_mv = 10'd413; 6'd43: trim_mv = 10'd420;
            6'd44: trim_mv = 10'd428; 6'd45: trim_mv = 10'd436; 6'd46: trim_mv = 10'd443; 6'd47: trim_mv = 10'd450;
            6'd48: trim_mv = 10'd458; 6'd49: trim_mv = 10'd465; 6'd50: trim_mv = 10'd472; 6'd51: trim_mv = 10'd480;
            6'd52: trim_mv = 10'd487; 6'd53: trim_mv = 10'd494; 6'd54: trim_mv = 10'd501; 6'd55: trim_mv = 10'd508;
            6'd56: trim_mv = 10'd514; 6'd57: trim_mv = 10'd521; 6'd58: trim_mv = 10'd528; 6'd59: trim_mv = 10'd535;
            6'd60: trim_mv = 10'd541; 6'd61: trim_mv = 10'd548; 6'd62: trim_mv = 10'd554; 6'd63: trim_mv = 10'd561;
            default: trim_mv = 10'd0;
        endcase
    endfunction

    function automatic logic signed [10:0] signed_mv(input logic [6:0] value);
        signed_mv = value[6] ? -$signed({1'b0, trim_mv(-value[5:0])}) : $signed({1'b0, trim_mv(value[5:0])});
    endfunction

    // Wait after a gain-code move, longer for larger moves, before the chain's lock is read
    function automatic logic [8:0] gain_settle(input logic [5:0] next_code, input logic [5:0] last_code);
        logic [5:0] move;
        move = next_code > last_code ? next_code - last_code : last_code - next_code;
        if (move >= 6'd16) gain_settle = 9'(GAIN_WAIT_LONG);
        else if (move >= 6'd8) gain_settle = 9'(GAIN_WAIT_MEDIUM);
        else gain_settle = 9'(GAIN_WAIT_SHORT);
    endfunction

    // Step readings: the pair's difference, and whether a trim at the end of its range bounds it
    logic signed [10:0] reading_mv;
    logic               reading_high;
    logic               reading_low;
    logic signed [11:0] pair_step;
    logic               pair_upper;
    logic               pair_lower;

    assign reading_mv = signed_mv(trim[0]);
    assign reading_high = trim[0] == 7'sd63;
    assign reading_low = trim[0] == -7'sd63;
    assign pair_step = 12'(positive_mv) - 12'(reading_mv);
    assign pair_upper = positive_low || reading_high;
    assign pair_lower = positive_high || reading_low;

    // Trial decision: b/a at tap code 31 over the target when GAIN_RATIO m0 / 256 exceeds m31.
    // The error and its magnitude are registered a word apart, which keeps each word's adders to one.
    logic               trial_valid;
    logic               trial_under;
    logic               trial_certain;
    logic               trial_bounded;
    logic [5:0]         trial_base;
    logic               kept_now;
    logic               rejected_now;
    logic [5:0]         kept_code_now;
    logic [5:0]         rejected_code_now;
    logic [20:0]        kept_error_now;
    logic [20:0]        rejected_error_now;
    logic [5:0]         nearest_code;

    always_comb begin
        trial_valid = !tap_step_upper && !tap_step_lower;
        trial_bounded = tap_step_upper != tap_step_lower;

        // A bounded reading still orders the code when its bound lies on one side of the target
        if (trial_valid) begin
            trial_under = trial_error < 0;
            trial_certain = 1'b1;
        end else begin
            trial_under = tap_step_lower;
            trial_certain = trial_bounded && (tap_step_upper ? trial_error > 0 : trial_error < 0);
        end

        trial_base = trial_under ? gain : gain & ~(6'd1 << gain_bit);
        kept_now = have_kept || trial_under;
        rejected_now = have_rejected || !trial_under;
        kept_code_now = trial_under ? gain : kept_code;
        kept_error_now = trial_under ? trial_magnitude : kept_error;
        rejected_code_now = trial_under ? rejected_code : gain;
        rejected_error_now = trial_under ? rejected_error : trial_magnitude;
        nearest_code = kept_error_now <= rejected_error_now ? kept_code_now : rejected_code_now;
    end

    assign searching = mode == EYE;
    assign stepping = gain_search;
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
            gain_search <= 1'b0;
            gain_phase <= READ_STEP;
            gain_bit <= '0;
            gain_last <= '0;
            gain_wait <= '0;
            gain <= 6'd32;
            calneg <= 1'b0;
            gain_failed <= 1'b0;
            gain_invalid <= 1'b0;
            positive_mv <= '0;
            positive_high <= 1'b0;
            positive_low <= 1'b0;
            step_scaled <= '0;
            tap_step <= '0;
            tap_step_upper <= 1'b0;
            tap_step_lower <= 1'b0;
            have_kept <= 1'b0;
            have_rejected <= 1'b0;
            kept_code <= '0;
            rejected_code <= '0;
            kept_error <= '0;
            rejected_error <= '0;
            trial_error <= '0;
            trial_magnitude <= '0;
        end else if (restart) begin
            mode <= IDLE;
            words <= '0;
            trim <= '0;
            signal_present <= 1'b0;
            tap <= MIDDLE_TAP;
            best_eye <= '0;
            best_tap <= MIDDLE_TAP;
            done <= 1'b0;
            gain_search <= 1'b0;
            gain <= gain_code;
            calneg <= 1'b0;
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

                    if (command == COMMAND_GAIN) begin
                        // Read the step at tap code 0 first, at the middle gain code
                        mode <= GAIN_SETTLE;
                        gain_search <= 1'b1;
                        gain_phase <= READ_STEP;
                        gain_bit <= 3'd5;
                        gain <= 6'd32;
                        gain_wait <= gain_settle(6'd32, gain_code);
                        gain_failed <= 1'b0;
                        gain_invalid <= 1'b0;
                        have_kept <= 1'b0;
                        have_rejected <= 1'b0;
                        tap <= 5'd0;
                        calneg <= 1'b0;
                        trim[0] <= '0;
                    end else if (command == COMMAND_OFFSETS || command == COMMAND_EDGE_OFFSETS) begin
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
                            if (gain_search) begin
                                mode <= GAIN_READ;
                            end else begin
                                mode <= IDLE;
                                done <= 1'b1;
                            end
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

                // Wait for the chain's lock, then search d0 with the step positive
                GAIN_SETTLE: begin
                    words <= '0;
                    if (gain_wait != '0) begin
                        gain_wait <= gain_wait - 9'd1;
                    end else if (gain_phase == FINAL) begin
                        mode <= IDLE;
                        done <= 1'b1;
                        gain_search <= 1'b0;
                        tap <= MIDDLE_TAP;
                        calneg <= 1'b0;
                        trim[0] <= '0;
                    end else begin
                        mode <= OFFSET;
                        ones <= '0;
                        sar_mask <= 4'b0001;
                        sar_code <= '0;
                        sar_bit <= 3'd6;
                        trim[0] <= '0;
                    end
                end

                // Keep the positive reading and search again with the step negative, or take the pair
                GAIN_READ: begin
                    words <= '0;
                    ones <= '0;
                    if (!calneg) begin
                        positive_mv <= reading_mv;
                        positive_high <= reading_high;
                        positive_low <= reading_low;
                        calneg <= 1'b1;
                        mode <= OFFSET;
                        sar_code <= '0;
                        sar_bit <= 3'd6;
                        trim[0] <= '0;
                    end else begin
                        tap_step <= pair_step;
                        tap_step_upper <= pair_upper;
                        tap_step_lower <= pair_lower;
                        calneg <= 1'b0;
                        trim[0] <= '0;
                        mode <= GAIN_PAIR;
                    end
                end

                // Keep m0 and start the first trial, or form the trial's error
                GAIN_PAIR: begin
                    words <= '0;
                    if (gain_phase != READ_STEP) begin
                        trial_error <= 21'(step_scaled) - (21'(tap_step) <<< 8);
                        mode <= GAIN_ERROR;
                    end else if (tap_step_upper || tap_step_lower || tap_step < $signed(12'(GAIN_STEP_MIN))) begin
                        // The ratio needs m0 as a number
                        mode <= IDLE;
                        done <= 1'b1;
                        gain_failed <= 1'b1;
                        gain_invalid <= 1'b1;
                        gain_search <= 1'b0;
                        tap <= MIDDLE_TAP;
                    end else begin
                        // First trial at the same gain code, so no wait beyond the search's own
                        step_scaled <= 18'(tap_step) * 18'(GAIN_RATIO);
                        gain_phase <= TRIAL;
                        tap <= 5'd31;
                        mode <= OFFSET;
                        ones <= '0;
                        sar_code <= '0;
                        sar_bit <= 3'd6;
                        trim[0] <= '0;
                    end
                end

                GAIN_ERROR: begin
                    words <= '0;
                    if (!trial_valid) trial_magnitude <= '1;
                    else trial_magnitude <= trial_error < 0 ? 21'(-trial_error) : 21'(trial_error);
                    mode <= GAIN_DECIDE;
                end

                // Wait by the size of the last move
                GAIN_MOVE: begin
                    words <= '0;
                    gain_wait <= gain_settle(gain, gain_last);
                    mode <= GAIN_SETTLE;
                end

                // Successive approximation from the MSB, then the nearer of the two codes either side
                GAIN_DECIDE: begin
                    words <= '0;
                    if (!trial_certain) begin
                        mode <= IDLE;
                        done <= 1'b1;
                        gain_failed <= 1'b1;
                        gain_invalid <= 1'b1;
                        gain_search <= 1'b0;
                        tap <= MIDDLE_TAP;
                    end else if (gain_phase == TRIAL_ZERO) begin
                        if (trial_under || (trial_valid && trial_error == 21'sd0)) begin
                            gain_phase <= FINAL;
                            gain <= trial_magnitude <= rejected_error ? 6'd0 : rejected_code;
                            gain_last <= gain;
                            mode <= GAIN_MOVE;
                        end else begin
                            mode <= IDLE;
                            done <= 1'b1;
                            gain_failed <= 1'b1;
                            gain_search <= 1'b0;
                            tap <= MIDDLE_TAP;
                        end
                    end else begin
                        have_kept <= kept_now;
                        have_rejected <= rejected_now;
                        kept_code <= kept_code_now;
                        kept_error <= kept_error_now;
                        rejected_code <= rejected_code_now;
                        rejected_error <= rejected_error_now;
                        gain_last <= gain;
                        mode <= GAIN_MOVE;
                        if (gain_bit != 3'd0) begin
                            gain_bit <= gain_bit - 3'd1;
                            gain <= trial_base | (6'd1 << (gain_bit - 3'd1));
                        end else if (!rejected_now) begin
                            // Under the target at code 63
                            mode <= IDLE;
                            done <= 1'b1;
                            gain_failed <= 1'b1;
                            gain_search <= 1'b0;
                            tap <= MIDDLE_TAP;
                        end else if (!kept_now) begin
                            // Over the target down to code 1, so code 0 is read as well
                            gain_phase <= TRIAL_ZERO;
                            gain <= 6'd0;
                        end else begin
                            gain_phase <= FINAL;
                            gain <= nearest_code;
                        end
                    end
                end

                default: mode <= IDLE;
            endcase
        end
    end

endmodule
