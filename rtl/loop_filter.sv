// Second-order loop filter and lock detector

module loop_filter #(
    parameter int FRACTION = 21,
    parameter int LOCK_WINDOW = 64,
    parameter int LOCK_VOTES = 64,
    parameter int LOCK_WINDOWS = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] early,
    input  logic [4:0] late,
    input  logic       vote_up,
    input  logic       vote_down,
    input  logic       run,
    input  logic       hold,
    input  logic [3:0] proportional_gain,
    input  logic [3:0] integral_gain,
    input  logic       clear_frequency,
    input  logic       clear_lock,
    input  logic       ramp,
    input  logic [5:0] ramp_target,
    output logic [5:0] code,
    output logic [5:0] data_code_gray,
    output logic [5:0] edge_code_gray,
    output logic       locked,
    output logic       quiet,
    output logic       dense
);

    localparam int PHASE_BITS = 6 + FRACTION;
    localparam int FREQUENCY_BITS = FRACTION + 3;
    localparam logic signed [FREQUENCY_BITS:0] FREQUENCY_LIMIT = (FREQUENCY_BITS + 1)'(3 << (FRACTION - 2));

    logic [PHASE_BITS-1:0]            phase;
    logic [PHASE_BITS-1:0]            phase_next;
    logic signed [FREQUENCY_BITS-1:0] frequency;
    logic signed [FREQUENCY_BITS-1:0] frequency_next;
    logic signed [FREQUENCY_BITS-1:0] proportional_step;
    logic signed [FREQUENCY_BITS-1:0] integral_step;
    logic [5:0]                       target;
    logic [5:0]                       code_next;
    logic [5:0]                       distance;
    logic                             tracking;
    logic                             ramping;

    function automatic logic [5:0] gray(input logic [5:0] value);
        gray = value ^ (value >> 1);
    endfunction

    assign tracking = run && !ramping && !ramp;
    assign distance = target - code;

    // Gains: proportional 2^-(p+1) code a word, integral 2^-(i+6) code a word per word, 0 turns a path off
    always_comb begin
        proportional_step = '0;
        integral_step = '0;
        if (proportional_gain != 4'd0)
            proportional_step = {{(FREQUENCY_BITS - 1){1'b0}}, 1'b1} << (5'(FRACTION - 1) - {1'b0, proportional_gain});
        if (integral_gain != 4'd0)
            integral_step = {{(FREQUENCY_BITS - 1){1'b0}}, 1'b1} << (5'(FRACTION - 6) - {1'b0, integral_gain});
    end

    // Frequency register, clamped so that one word never moves the code more than one step
    // The register is always within the clamp, so a step up can only pass the upper limit and a
    // step down the lower one.
    logic signed [FREQUENCY_BITS:0]   frequency_up_sum;
    logic signed [FREQUENCY_BITS:0]   frequency_down_sum;
    logic signed [FREQUENCY_BITS-1:0] frequency_up;
    logic signed [FREQUENCY_BITS-1:0] frequency_down;

    always_comb begin
        frequency_up_sum = $signed({frequency[FREQUENCY_BITS-1], frequency})
                           + $signed({integral_step[FREQUENCY_BITS-1], integral_step});
        frequency_down_sum = $signed({frequency[FREQUENCY_BITS-1], frequency})
                             - $signed({integral_step[FREQUENCY_BITS-1], integral_step});
        frequency_up = frequency_up_sum > FREQUENCY_LIMIT ? FREQUENCY_LIMIT[FREQUENCY_BITS-1:0]
                                                          : frequency_up_sum[FREQUENCY_BITS-1:0];
        frequency_down = frequency_down_sum < -FREQUENCY_LIMIT ? -FREQUENCY_LIMIT[FREQUENCY_BITS-1:0]
                                                               : frequency_down_sum[FREQUENCY_BITS-1:0];

        frequency_next = frequency;
        if (tracking && !hold && vote_up) frequency_next = frequency_up;
        else if (tracking && !hold && vote_down) frequency_next = frequency_down;
    end

    // Phase accumulator
    // The three sums are formed before the vote selects one, so the vote's path is a multiplexer.
    logic [PHASE_BITS-1:0] phase_drift;
    logic [PHASE_BITS-1:0] phase_up;
    logic [PHASE_BITS-1:0] phase_down;

    function automatic logic [PHASE_BITS-1:0] extend(input logic signed [FREQUENCY_BITS-1:0] value);
        extend = {{(PHASE_BITS - FREQUENCY_BITS){value[FREQUENCY_BITS-1]}}, value};
    endfunction

    always_comb begin
        phase_drift = phase + extend(frequency);
        phase_up = phase + extend(frequency) + extend(proportional_step);
        phase_down = phase + extend(frequency) - extend(proportional_step);

        phase_next = phase;
        if (ramping && !ramp) begin
            // Step the code toward the target the short way round
            if (distance != 6'd0)
                phase_next[PHASE_BITS-1:FRACTION] = distance[5] ? code - 6'd1 : code + 6'd1;
        end else if (tracking) begin
            if (!hold && vote_up) phase_next = phase_up;
            else if (!hold && vote_down) phase_next = phase_down;
            else phase_next = phase_drift;
        end
        code_next = phase_next[PHASE_BITS-1:FRACTION];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= '0;
            frequency <= '0;
            target <= '0;
            ramping <= 1'b0;
            data_code_gray <= gray(6'd0);
            edge_code_gray <= gray(6'd16);
        end else begin
            phase <= phase_next;
            data_code_gray <= gray(code_next);
            edge_code_gray <= gray(code_next + 6'd16);

            if (clear_frequency) frequency <= '0;
            else if (tracking) frequency <= frequency_next;

            if (ramp) begin
                target <= ramp_target;
                ramping <= 1'b1;
            end else if (ramping && distance == 6'd0) begin
                ramping <= 1'b0;
            end
        end
    end

    assign code = phase[PHASE_BITS-1:FRACTION];

    // Lock detector: vote balance over a window and over each quarter of it, with a least vote count.
    // A loop that slips about a UI a window can still balance the window's votes, but each quarter's votes
    // then fall nearly all one way. On the analytic lane a held loop kept each quarter under a third.
    localparam int QUARTER_WORDS = LOCK_WINDOW / 4;
    localparam int WINDOW_BITS = $clog2(LOCK_WINDOW);
    localparam int QUARTER_BITS = $clog2(QUARTER_WORDS);

    logic [WINDOW_BITS-1:0]  window_words;
    logic [10:0]             early_total;
    logic [10:0]             late_total;
    logic [11:0]             vote_total;
    logic [11:0]             imbalance;
    logic [8:0]              quarter_early;
    logic [8:0]              quarter_late;
    logic [9:0]              quarter_total;
    logic [9:0]              quarter_imbalance;
    logic                    quarter_end;
    logic                    quarter_balanced;
    logic                    quarters_balanced;
    logic                    window_balanced;
    logic                    window_judge;
    logic                    quarter_judge;
    logic [1:0]              balanced_windows;

    // Judge a window or quarter on the word after its last, from the stored totals
    assign vote_total = {1'b0, early_total} + {1'b0, late_total};
    assign imbalance = early_total > late_total ? {1'b0, early_total - late_total} : {1'b0, late_total - early_total};
    assign window_balanced = {imbalance, 2'b00} <= {2'b00, vote_total};

    assign quarter_total = {1'b0, quarter_early} + {1'b0, quarter_late};
    assign quarter_imbalance = quarter_early > quarter_late ? {1'b0, quarter_early - quarter_late}
                                                            : {1'b0, quarter_late - quarter_early};
    assign quarter_end = window_words[QUARTER_BITS-1:0] == QUARTER_BITS'(QUARTER_WORDS - 1);
    assign quarter_balanced = {quarter_imbalance, 1'b0} <= {1'b0, quarter_total};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_words <= '0;
            early_total <= '0;
            late_total <= '0;
            quarter_early <= '0;
            quarter_late <= '0;
            quarters_balanced <= 1'b1;
            window_judge <= 1'b0;
            quarter_judge <= 1'b0;
            balanced_windows <= '0;
            locked <= 1'b0;
            quiet <= 1'b0;
            dense <= 1'b0;
        end else if (clear_lock) begin
            window_words <= '0;
            early_total <= '0;
            late_total <= '0;
            quarter_early <= '0;
            quarter_late <= '0;
            quarters_balanced <= 1'b1;
            window_judge <= 1'b0;
            quarter_judge <= 1'b0;
            balanced_windows <= '0;
            locked <= 1'b0;
            quiet <= 1'b0;
            dense <= 1'b0;
        end else if (tracking && !hold) begin
            window_words <= window_words + 1'b1;
            window_judge <= window_words == WINDOW_BITS'(LOCK_WINDOW - 1);
            quarter_judge <= quarter_end;

            // Count this word's votes, into fresh totals after a judged window or quarter
            if (window_judge) begin
                early_total <= 11'(early);
                late_total <= 11'(late);
            end else begin
                early_total <= early_total + 11'(early);
                late_total <= late_total + 11'(late);
            end
            if (quarter_judge) begin
                quarter_early <= 9'(early);
                quarter_late <= 9'(late);
            end else begin
                quarter_early <= quarter_early + 9'(early);
                quarter_late <= quarter_late + 9'(late);
            end

            // Each quarter: imbalance within half of its votes
            if (quarter_judge && !window_judge && !quarter_balanced) quarters_balanced <= 1'b0;

            // Each window: toggle density, vote count, balance of the whole and of each quarter
            if (window_judge) begin
                quarters_balanced <= 1'b1;
                dense <= {vote_total, 2'b00} > 14'(LOCK_WINDOW * 16 * 3);
                if (vote_total < 12'(LOCK_VOTES)) begin
                    quiet <= 1'b1;
                    balanced_windows <= '0;
                    locked <= 1'b0;
                end else if (window_balanced && quarters_balanced && quarter_balanced) begin
                    quiet <= 1'b0;
                    if (balanced_windows != 2'(LOCK_WINDOWS - 1)) balanced_windows <= balanced_windows + 2'd1;
                    else locked <= 1'b1;
                end else begin
                    quiet <= 1'b0;
                    balanced_windows <= '0;
                    locked <= 1'b0;
                end
            end
        end
    end

endmodule
