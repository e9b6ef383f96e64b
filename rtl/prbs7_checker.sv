// PRBS7 checker

module prbs7_checker #(
    parameter int SYNC_WORDS = 8,
    parameter int LOSS_WORDS = 32,
    parameter int MIN_TRANSITIONS = 56,
    parameter int MAX_TRANSITIONS = 72
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] data_word,
    input  logic        clear,
    output logic        in_sync,
    output logic        even_error,
    output logic        odd_error,
    output logic [15:0] error_words,
    output logic [15:0] checked_words
);

    localparam logic [15:0] EVEN_BITS = 16'h5555;

    logic [6:0]  history;
    logic [6:0]  reference;
    logic [22:0] received;
    logic [22:0] expected;
    logic [15:0] self_mismatch;
    logic [15:0] mismatch;
    logic [4:0]  transitions;
    logic [3:0]  clean_words;
    logic [7:0]  transition_sum;
    logic [7:0]  transition_total;
    logic [5:0]  bad_words;
    logic        word_even_error;
    logic        word_odd_error;
    logic        word_clean;

    // Extend the word with the seven bits before it
    assign received = {data_word, history};

    always_comb begin
        expected = {16'b0, reference};
        self_mismatch = '0;
        mismatch = '0;
        transitions = '0;

        // Check each bit against x^7 + x^6 + 1 twice: from the bits received and from the local generator
        for (int i = 0; i < 16; i++) begin
            expected[i+7] = expected[i] ^ expected[i+1];
            self_mismatch[i] = received[i+7] ^ received[i] ^ received[i+1];
            mismatch[i] = data_word[i] ^ expected[i+7];
            transitions = transitions + {4'b0, received[i+7] ^ received[i+6]};
        end
    end

    assign transition_total = transition_sum + {3'b0, transitions};
    assign word_clean = self_mismatch == '0 && data_word[15:9] != '0;
    assign word_even_error = !in_sync || (mismatch & EVEN_BITS) != '0;
    assign word_odd_error = !in_sync || (mismatch & ~EVEN_BITS) != '0;

    // Sync and error flags
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= '0;
            reference <= '0;
            in_sync <= 1'b0;
            clean_words <= '0;
            transition_sum <= '0;
            bad_words <= '0;
            even_error <= 1'b1;
            odd_error <= 1'b1;
        end else begin
            history <= data_word[15:9];
            even_error <= word_even_error;
            odd_error <= word_odd_error;

            if (!in_sync) begin
                // Declare sync after clean words from a non-zero state with PRBS7's transition density
                if (!word_clean) begin
                    clean_words <= '0;
                    transition_sum <= '0;
                end else if (clean_words == 4'(SYNC_WORDS - 1)) begin
                    clean_words <= '0;
                    transition_sum <= '0;
                    if (transition_total >= 8'(MIN_TRANSITIONS) && transition_total <= 8'(MAX_TRANSITIONS)) begin
                        in_sync <= 1'b1;
                        reference <= data_word[15:9];
                        bad_words <= '0;
                    end
                end else begin
                    clean_words <= clean_words + 4'd1;
                    transition_sum <= transition_total;
                end
            end else begin
                reference <= expected[22:16];

                // Drop sync only when both slicers' bits fail for a run of words, because a
                // calibration search drives one slicer into errors on purpose
                if (word_even_error && word_odd_error) begin
                    if (bad_words == 6'(LOSS_WORDS - 1)) begin
                        in_sync <= 1'b0;
                        bad_words <= '0;
                    end else begin
                        bad_words <= bad_words + 6'd1;
                    end
                end else begin
                    bad_words <= '0;
                end
            end
        end
    end

    // Saturating word counts
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            error_words <= '0;
            checked_words <= '0;
        end else if (clear) begin
            error_words <= '0;
            checked_words <= '0;
        end else begin
            if (checked_words != 16'hFFFF) checked_words <= checked_words + 16'd1;
            if ((word_even_error || word_odd_error) && error_words != 16'hFFFF)
                error_words <= error_words + 16'd1;
        end
    end

endmodule
