// Bang-bang phase detector

module phase_detector (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] data_word,
    input  logic [15:0] edge_word,
    output logic [4:0]  early,
    output logic [4:0]  late,
    output logic        vote_up,
    output logic        vote_down
);

    logic       last_data;
    logic       last_edge;
    logic       last_valid;
    logic [4:0] early_sum;
    logic [4:0] late_sum;

    always_comb begin
        early_sum = '0;
        late_sum = '0;

        // Vote the carried transition, last word's bit 15 against bit 0
        if (last_valid && last_data != data_word[0]) begin
            if (last_edge == last_data) early_sum = early_sum + 5'd1;
            else late_sum = late_sum + 5'd1;
        end

        // Vote the transitions inside the word
        for (int i = 0; i < 15; i++) begin
            if (data_word[i] != data_word[i+1]) begin
                if (edge_word[i] == data_word[i]) early_sum = early_sum + 5'd1;
                else late_sum = late_sum + 5'd1;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            early <= '0;
            late <= '0;
            vote_up <= 1'b0;
            vote_down <= 1'b0;
            last_data <= 1'b0;
            last_edge <= 1'b0;
            last_valid <= 1'b0;
        end else begin
            early <= early_sum;
            late <= late_sum;
            vote_up <= early_sum > late_sum;
            vote_down <= late_sum > early_sum;
            last_data <= data_word[15];
            last_edge <= edge_word[15];
            last_valid <= 1'b1;
        end
    end

endmodule
