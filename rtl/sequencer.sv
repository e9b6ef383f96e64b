// Training sequencer

module sequencer #(
    parameter int OFFSET_LIMIT = 1024,
    parameter int SIGNAL_LIMIT = 512,
    parameter int EDGE_LIMIT = 1024,
    parameter int CHECK_SETTLE = 128,
    parameter int CHECK_WORDS = 1024,
    parameter int CHECK_LIMIT = 2048,
    parameter int GAIN_LIMIT = 4096
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        soft_reset,
    input  logic        manual,
    input  logic        manual_loop,
    input  logic        manual_cal,
    input  logic        manual_calstep,
    input  logic        manual_calneg,
    input  logic        gain_keep,
    input  logic [15:0] acquire_limit,
    input  logic [15:0] tap_limit,
    input  logic [7:0]  eye_min,
    input  logic        locked,
    input  logic        quiet,
    input  logic        dense,
    input  logic        calibration_done,
    input  logic        gain_failed,
    input  logic        gain_invalid,
    input  logic        search_calneg,
    input  logic        search_stepping,
    input  logic        signal_present,
    input  logic        searching,
    input  logic [7:0]  eye_height,
    input  logic        word_error,
    input  logic [15:0] error_words,
    output logic [2:0]  command,
    output logic        restart,
    output logic        cal,
    output logic        calstep,
    output logic        calneg,
    output logic        gain_search,
    output logic        gain_trained,
    output logic        loop_run,
    output logic        loop_hold,
    output logic        clear_frequency,
    output logic        clear_lock,
    output logic        clear_counts,
    output logic [3:0]  state,
    output logic        busy,
    output logic        done,
    output logic        failed,
    output logic [2:0]  fail_code,
    output logic        reading_invalid
);

    typedef enum logic [3:0] {
        IDLE = 4'd0,
        GAIN_CAL = 4'd1,
        OFFSET = 4'd2,
        SIGNAL = 4'd3,
        ACQUIRE = 4'd4,
        TAPS = 4'd5,
        REACQUIRE = 4'd6,
        EDGE_OFFSET = 4'd7,
        CHECK = 4'd8,
        DONE = 4'd9,
        FAILED = 4'd10
    } step_t;

    localparam logic [2:0] NO_SIGNAL = 3'd1;
    localparam logic [2:0] LOCK_TIMEOUT = 3'd2;
    localparam logic [2:0] TAP_UNREACHABLE = 3'd3;
    localparam logic [2:0] PRBS_ERRORS = 3'd4;
    localparam logic [2:0] STEP_TIMEOUT = 3'd5;
    localparam logic [2:0] CLOCK_PATTERN = 3'd6;
    localparam logic [2:0] GAIN_RANGE = 3'd7;

    step_t       step;
    logic        starting;
    logic        done_flag;
    logic        failed_flag;
    logic [2:0]  fail_flag_code;
    logic        invalid_flag;
    step_t       first_step;
    logic [15:0] step_words;
    logic [15:0] step_limit;
    logic        timed_out;
    logic        finish;
    logic        fail;
    logic [2:0]  fail_reason;
    step_t       next_step;

    // Status: busy from the word after a start write, so that no read after it shows the last result
    assign starting = start && !manual && !soft_reset;
    always_comb begin
        if (gain_keep) first_step = OFFSET;
        else first_step = GAIN_CAL;
    end

    assign state = starting ? first_step : step;
    assign busy = starting || (step != IDLE && step != DONE && step != FAILED);
    assign done = done_flag && !starting;
    assign failed = failed_flag && !starting;
    assign fail_code = starting ? 3'd0 : fail_flag_code;
    assign reading_invalid = invalid_flag && !starting;

    // Step time-outs
    always_comb begin
        case (step)
            GAIN_CAL: step_limit = 16'(GAIN_LIMIT);
            OFFSET: step_limit = 16'(OFFSET_LIMIT);
            SIGNAL: step_limit = 16'(SIGNAL_LIMIT);
            ACQUIRE, REACQUIRE: step_limit = acquire_limit;
            TAPS: step_limit = tap_limit;
            EDGE_OFFSET: step_limit = 16'(EDGE_LIMIT);
            CHECK: step_limit = 16'(CHECK_LIMIT);
            default: step_limit = 16'hFFFF;
        endcase
    end

    // Compare a word ahead, so a step times out on the word its count reaches the limit. A count of 0
    // is the first word of a step, where the registered comparison still belongs to the last step.
    logic expired;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) expired <= 1'b0;
        else expired <= {1'b0, step_words} + 17'd1 >= {1'b0, step_limit};
    end

    assign timed_out = expired && step_words != 16'd0 && step != IDLE && step != DONE && step != FAILED;

    // Calibration commands, one word after a step begins so that a restart has passed
    always_comb begin
        command = 3'd0;
        if (step_words == 16'd1) begin
            case (step)
                OFFSET: command = 3'd1;
                EDGE_OFFSET: command = 3'd2;
                SIGNAL: command = 3'd3;
                TAPS: command = 3'd4;
                GAIN_CAL: command = 3'd5;
                default: command = 3'd0;
            endcase
        end
    end

    assign restart = soft_reset || (start && !manual);
    assign clear_frequency = restart;
    assign clear_lock = restart || ((step == ACQUIRE || step == REACQUIRE) && step_words == 16'd0);
    assign clear_counts = step == CHECK && step_words == 16'(CHECK_SETTLE);

    // The search drives the gain code only within its own step, and its result is taken from there
    assign gain_search = step == GAIN_CAL && !manual;
    assign gain_trained = gain_search && calibration_done && !gain_failed;

    // Loop and cal controls
    always_comb begin
        if (manual) begin
            cal = manual_cal;
            calstep = manual_calstep;
            calneg = manual_calneg;
            loop_run = manual_loop;
            loop_hold = manual_cal;
        end else begin
            cal = step == GAIN_CAL || step == OFFSET || step == EDGE_OFFSET;
            // The step goes on and off with the search's own tap codes, never at the middle tap code
            calstep = step == GAIN_CAL && search_stepping;
            calneg = step == GAIN_CAL && search_calneg;
            loop_run = step == ACQUIRE || step == TAPS || step == REACQUIRE || step == EDGE_OFFSET
                       || step == CHECK || step == DONE;

            // Hold the proportional and integral paths while the detector has no valid data.
            // The frequency term keeps turning the phase, which tracks a frequency offset.
            loop_hold = step == EDGE_OFFSET || (step == TAPS && searching && word_error);
        end
    end

    // Step outcome
    always_comb begin
        next_step = step;
        finish = 1'b0;
        fail = 1'b0;
        fail_reason = 3'd0;

        case (step)
            GAIN_CAL: begin
                if (calibration_done) begin
                    if (gain_failed) begin
                        fail = 1'b1;
                        fail_reason = GAIN_RANGE;
                    end else begin
                        next_step = OFFSET;
                    end
                end
            end

            OFFSET: if (calibration_done) next_step = SIGNAL;

            SIGNAL: begin
                if (calibration_done) begin
                    if (signal_present) next_step = ACQUIRE;
                    else begin
                        fail = 1'b1;
                        fail_reason = NO_SIGNAL;
                    end
                end
            end

            ACQUIRE, REACQUIRE: begin
                if (step_words != 16'd0 && quiet) begin
                    fail = 1'b1;
                    fail_reason = NO_SIGNAL;
                end else if (step_words != 16'd0 && dense) begin
                    fail = 1'b1;
                    fail_reason = CLOCK_PATTERN;
                end else if (step_words != 16'd0 && locked) begin
                    if (step == ACQUIRE) next_step = TAPS;
                    else next_step = EDGE_OFFSET;
                end
            end

            TAPS: begin
                if (calibration_done) begin
                    if (eye_height < eye_min) begin
                        fail = 1'b1;
                        fail_reason = TAP_UNREACHABLE;
                    end else begin
                        next_step = REACQUIRE;
                    end
                end
            end

            EDGE_OFFSET: if (calibration_done) next_step = CHECK;

            CHECK: begin
                if (step_words == 16'(CHECK_SETTLE + CHECK_WORDS)) begin
                    if (error_words == 16'd0) finish = 1'b1;
                    else begin
                        fail = 1'b1;
                        fail_reason = PRBS_ERRORS;
                    end
                end
            end

            default: next_step = step;
        endcase

        if (!fail && !finish && next_step == step && timed_out) begin
            fail = 1'b1;
            fail_reason = step == ACQUIRE || step == REACQUIRE ? LOCK_TIMEOUT : STEP_TIMEOUT;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step <= IDLE;
            step_words <= '0;
            done_flag <= 1'b0;
            failed_flag <= 1'b0;
            fail_flag_code <= '0;
            invalid_flag <= 1'b0;
        end else if (soft_reset || manual) begin
            step <= IDLE;
            step_words <= '0;
            if (soft_reset) begin
                done_flag <= 1'b0;
                failed_flag <= 1'b0;
                fail_flag_code <= '0;
                invalid_flag <= 1'b0;
            end
        end else if (start) begin
            step <= first_step;
            step_words <= '0;
            done_flag <= 1'b0;
            failed_flag <= 1'b0;
            fail_flag_code <= '0;
            invalid_flag <= 1'b0;
        end else if (fail) begin
            step <= FAILED;
            step_words <= '0;
            failed_flag <= 1'b1;
            fail_flag_code <= fail_reason;
            invalid_flag <= fail_reason == GAIN_RANGE && gain_invalid;
        end else if (finish) begin
            step <= DONE;
            step_words <= '0;
            done_flag <= 1'b1;
        end else if (next_step != step) begin
            step <= next_step;
            step_words <= '0;
        end else if (step_words != 16'hFFFF) begin
            step_words <= step_words + 16'd1;
        end
    end

endmodule
