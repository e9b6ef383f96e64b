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
    logic signed [FREQUENCY_BITS-1:0] increment;
    logic signed [FREQUENCY_BITS:0]   frequency_sum;
    logic [5:0]                       target;
    logic [5:0]                       code_next;
    logic [5:0]                       distance;
    logic                             vote_up;
    logic                             vote_down;
    logic                             tracking;
    logic                             ramping;

    function automatic logic [5:0] gray(input logic [5:0] value);
        gray = value ^ (value >> 1);
    endfunction

    assign vote_up = early > late;
    assign vote_down = late > early;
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
    always_comb begin
        frequency_sum = $signed({frequency[FREQUENCY_BITS-1], frequency});
        if (tracking && !hold) begin
            if (vote_up) frequency_sum = frequency_sum + $signed({integral_step[FREQUENCY_BITS-1], integral_step});
            if (vote_down) frequency_sum = frequency_sum - $signed({integral_step[FREQUENCY_BITS-1], integral_step});
        end

        if (frequency_sum > FREQUENCY_LIMIT)
            frequency_next = FREQUENCY_LIMIT[FREQUENCY_BITS-1:0];
        else if (frequency_sum < -FREQUENCY_LIMIT)
            frequency_next = -FREQUENCY_LIMIT[FREQUENCY_BITS-1:0];
        else
            frequency_next = frequency_sum[FREQUENCY_BITS-1:0];
    end

    // Phase accumulator
    always_comb begin
        increment = frequency;
        if (!hold) begin
            if (vote_up) increment = increment + proportional_step;
            if (vote_down) increment = increment - proportional_step;
        end

        phase_next = phase;
        if (ramping && !ramp) begin
            // Step the code toward the target the short way round
            if (distance != 6'd0)
                phase_next[PHASE_BITS-1:FRACTION] = distance[5] ? code - 6'd1 : code + 6'd1;
        end else if (tracking) begin
            phase_next = phase + {{(PHASE_BITS - FREQUENCY_BITS){increment[FREQUENCY_BITS-1]}}, increment};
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
    logic [10:0]             early_sum;
    logic [10:0]             late_sum;
    logic [11:0]             vote_total;
    logic [11:0]             imbalance;
    logic [8:0]              quarter_early;
    logic [8:0]              quarter_late;
    logic [8:0]              quarter_early_sum;
    logic [8:0]              quarter_late_sum;
    logic [9:0]              quarter_total;
    logic [9:0]              quarter_imbalance;
    logic                    quarter_end;
    logic                    quarter_balanced;
    logic                    quarters_balanced;
    logic                    window_balanced;
    logic [1:0]              balanced_windows;

    assign early_sum = early_total + 11'(early);
    assign late_sum = late_total + 11'(late);
    assign vote_total = {1'b0, early_sum} + {1'b0, late_sum};
    assign imbalance = early_sum > late_sum ? {1'b0, early_sum - late_sum} : {1'b0, late_sum - early_sum};
    assign window_balanced = {imbalance, 2'b00} <= {2'b00, vote_total};

    assign quarter_early_sum = quarter_early + 9'(early);
    assign quarter_late_sum = quarter_late + 9'(late);
    assign quarter_total = {1'b0, quarter_early_sum} + {1'b0, quarter_late_sum};
    assign quarter_imbalance = quarter_early_sum > quarter_late_sum ? {1'b0, quarter_early_sum - quarter_late_sum}
                                                                    : {1'b0, quarter_late_sum - quarter_early_sum};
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
            balanced_windows <= '0;
            locked <= 1'b0;
            quiet <= 1'b0;
            dense <= 1'b0;
        end else if (tracking && !hold) begin
            // Judge each quarter: imbalance within half of its votes
            if (quarter_end) begin
                quarter_early <= '0;
                quarter_late <= '0;
            end else begin
                quarter_early <= quarter_early_sum;
                quarter_late <= quarter_late_sum;
            end

            if (window_words == WINDOW_BITS'(LOCK_WINDOW - 1)) begin
                window_words <= '0;
                early_total <= '0;
                late_total <= '0;
                quarters_balanced <= 1'b1;

                // Judge the window: toggle density, vote count, balance of the whole and of each quarter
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
            end else begin
                window_words <= window_words + 1'b1;
                early_total <= early_sum;
                late_total <= late_sum;
                if (quarter_end && !quarter_balanced) quarters_balanced <= 1'b0;
            end
        end
    end

endmodule
