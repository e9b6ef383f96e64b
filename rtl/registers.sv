// Register map

module registers #(
    parameter logic [15:0] ID = 16'h7258,
    parameter logic [4:0]  TAP_RESET = 5'd16,
    parameter logic [3:0]  DELAY_RESET = 4'd7,
    parameter logic [2:0]  DEGEN_RESET = 3'd0,
    parameter logic [1:0]  BAND_RESET = 2'd2,
    parameter logic [3:0]  PROPORTIONAL_RESET = 4'd2,
    parameter logic [3:0]  INTEGRAL_RESET = 4'd5,
    parameter logic [15:0] ACQUIRE_RESET = 16'd4000,
    parameter logic [15:0] TAP_LIMIT_RESET = 16'd20000,
    parameter logic [7:0]  EYE_MIN_RESET = 8'd25,
    parameter logic [7:0]  SIGNAL_MIN_RESET = 8'd15
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  address,
    input  logic [15:0] write_data,
    input  logic        write,
    output logic [15:0] read_data,

    input  logic [3:0]  state,
    input  logic        busy,
    input  logic        done,
    input  logic        failed,
    input  logic [2:0]  fail_code,
    input  logic        reading_invalid,
    input  logic        locked,
    input  logic [4:0]  live_tap,
    input  logic [6:0]  live_trim_d0,
    input  logic [6:0]  live_trim_d1,
    input  logic [6:0]  live_trim_e0,
    input  logic [6:0]  live_trim_e1,
    input  logic [5:0]  live_code,
    input  logic [15:0] error_words,
    input  logic [15:0] checked_words,
    input  logic [7:0]  eye_height,
    input  logic [4:0]  eye_tap,
    input  logic [5:0]  live_gain,

    output logic        start,
    output logic        soft_reset,
    output logic        manual,
    output logic        loop_enable,
    output logic        manual_cal,
    output logic        manual_calstep,
    output logic        manual_calneg,
    output logic        gain_keep,
    output logic        gain_load,
    output logic [5:0]  gain_load_code,
    output logic [4:0]  manual_tap,
    output logic [3:0]  delay,
    output logic [2:0]  degen,
    output logic [6:0]  manual_trim_d0,
    output logic [6:0]  manual_trim_d1,
    output logic [6:0]  manual_trim_e0,
    output logic [6:0]  manual_trim_e1,
    output logic        phase_write,
    output logic [5:0]  phase_target,
    output logic [1:0]  band,
    output logic [3:0]  proportional_gain,
    output logic [3:0]  integral_gain,
    output logic [15:0] acquire_limit,
    output logic [15:0] tap_limit,
    output logic [7:0]  eye_min,
    output logic [7:0]  signal_min,
    output logic        clear_counts
);

    localparam logic [3:0] ADDRESS_ID = 4'h0;
    localparam logic [3:0] ADDRESS_CONTROL = 4'h1;
    localparam logic [3:0] ADDRESS_STATUS = 4'h2;
    localparam logic [3:0] ADDRESS_EQUALIZER = 4'h3;
    localparam logic [3:0] ADDRESS_OFFSET_D0 = 4'h4;
    localparam logic [3:0] ADDRESS_OFFSET_D1 = 4'h5;
    localparam logic [3:0] ADDRESS_OFFSET_E0 = 4'h6;
    localparam logic [3:0] ADDRESS_OFFSET_E1 = 4'h7;
    localparam logic [3:0] ADDRESS_PHASE = 4'h8;
    localparam logic [3:0] ADDRESS_LOOP = 4'h9;
    localparam logic [3:0] ADDRESS_ACQUIRE_LIMIT = 4'hA;
    localparam logic [3:0] ADDRESS_TAP_LIMIT = 4'hB;
    localparam logic [3:0] ADDRESS_LIMITS = 4'hC;
    localparam logic [3:0] ADDRESS_PRBS_ERRORS = 4'hD;
    localparam logic [3:0] ADDRESS_PRBS_WORDS = 4'hE;
    localparam logic [3:0] ADDRESS_EYE = 4'hF;

    // Writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start <= 1'b0;
            soft_reset <= 1'b0;
            manual <= 1'b0;
            loop_enable <= 1'b0;
            manual_cal <= 1'b0;
            manual_calstep <= 1'b0;
            manual_calneg <= 1'b0;
            gain_keep <= 1'b0;
            gain_load <= 1'b0;
            gain_load_code <= '0;
            manual_tap <= TAP_RESET;
            delay <= DELAY_RESET;
            degen <= DEGEN_RESET;
            manual_trim_d0 <= '0;
            manual_trim_d1 <= '0;
            manual_trim_e0 <= '0;
            manual_trim_e1 <= '0;
            phase_write <= 1'b0;
            phase_target <= '0;
            band <= BAND_RESET;
            proportional_gain <= PROPORTIONAL_RESET;
            integral_gain <= INTEGRAL_RESET;
            acquire_limit <= ACQUIRE_RESET;
            tap_limit <= TAP_LIMIT_RESET;
            eye_min <= EYE_MIN_RESET;
            signal_min <= SIGNAL_MIN_RESET;
            clear_counts <= 1'b0;
        end else begin
            start <= 1'b0;
            soft_reset <= 1'b0;
            phase_write <= 1'b0;
            clear_counts <= 1'b0;
            gain_load <= 1'b0;

            if (write) begin
                case (address)
                    ADDRESS_CONTROL: begin
                        start <= write_data[0];
                        soft_reset <= write_data[1];
                        manual <= write_data[2];
                        loop_enable <= write_data[3];
                        manual_cal <= write_data[4];
                        manual_calstep <= write_data[5];
                        manual_calneg <= write_data[6];
                        gain_keep <= write_data[7];

                        // A gain code is loaded only with GAIN_LOAD and MANUAL set in the same write
                        gain_load <= write_data[14] && write_data[2];
                        gain_load_code <= write_data[13:8];
                    end
                    ADDRESS_EQUALIZER: begin
                        manual_tap <= write_data[4:0];
                        delay <= write_data[8:5];
                        degen <= write_data[11:9];
                    end
                    ADDRESS_OFFSET_D0: manual_trim_d0 <= write_data[6:0];
                    ADDRESS_OFFSET_D1: manual_trim_d1 <= write_data[6:0];
                    ADDRESS_OFFSET_E0: manual_trim_e0 <= write_data[6:0];
                    ADDRESS_OFFSET_E1: manual_trim_e1 <= write_data[6:0];
                    ADDRESS_PHASE: begin
                        phase_write <= 1'b1;
                        phase_target <= write_data[5:0];
                        band <= write_data[7:6];
                    end
                    ADDRESS_LOOP: begin
                        proportional_gain <= write_data[3:0];
                        integral_gain <= write_data[7:4];
                    end
                    ADDRESS_ACQUIRE_LIMIT: acquire_limit <= write_data;
                    ADDRESS_TAP_LIMIT: tap_limit <= write_data;
                    ADDRESS_LIMITS: begin
                        eye_min <= write_data[7:0];
                        signal_min <= write_data[15:8];
                    end
                    ADDRESS_PRBS_ERRORS, ADDRESS_PRBS_WORDS: clear_counts <= 1'b1;
                    default: ;
                endcase
            end
        end
    end

    // Reads, registered
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_data <= '0;
        end else begin
            case (address)
                ADDRESS_ID: read_data <= ID;
                ADDRESS_CONTROL: read_data <= {2'b0, live_gain, gain_keep, manual_calneg, manual_calstep, manual_cal,
                                               loop_enable, manual, 2'b00};
                ADDRESS_STATUS: read_data <= {4'b0, reading_invalid, busy, locked, fail_code, failed, done, state};
                ADDRESS_EQUALIZER: read_data <= {4'b0, degen, delay, live_tap};
                ADDRESS_OFFSET_D0: read_data <= {9'b0, live_trim_d0};
                ADDRESS_OFFSET_D1: read_data <= {9'b0, live_trim_d1};
                ADDRESS_OFFSET_E0: read_data <= {9'b0, live_trim_e0};
                ADDRESS_OFFSET_E1: read_data <= {9'b0, live_trim_e1};
                ADDRESS_PHASE: read_data <= {8'b0, band, live_code};
                ADDRESS_LOOP: read_data <= {8'b0, integral_gain, proportional_gain};
                ADDRESS_ACQUIRE_LIMIT: read_data <= acquire_limit;
                ADDRESS_TAP_LIMIT: read_data <= tap_limit;
                ADDRESS_LIMITS: read_data <= {signal_min, eye_min};
                ADDRESS_PRBS_ERRORS: read_data <= error_words;
                ADDRESS_PRBS_WORDS: read_data <= checked_words;
                ADDRESS_EYE: read_data <= {3'b0, eye_tap, eye_height};
                default: read_data <= '0;
            endcase
        end
    end

endmodule
