// Training on a word-level lane
`timescale 1ns / 1ps

module tb_training;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [3:0]  reg_address = '0;
    logic [15:0] reg_write_data = '0;
    logic        reg_write = 1'b0;
    logic [15:0] reg_read_data;
    logic [15:0] data_word = '0;
    logic [15:0] edge_word = '0;
    logic        cal;
    logic        calstep;
    logic        calneg;
    logic [4:0]  tap;
    logic [3:0]  delay;
    logic [2:0]  degen;
    logic [5:0]  gain;
    logic [6:0]  trim_d0;
    logic [6:0]  trim_d1;
    logic [6:0]  trim_e0;
    logic [6:0]  trim_e1;
    logic [5:0]  data_code_gray;
    logic [5:0]  edge_code_gray;
    logic [1:0]  band;

    rx_logic dut (.*);

    always #5 clk = ~clk;

    // Lane: a linear eye whose first post-cursor the tap cancels at code 22, or never on an unreachable channel
    string       pattern = "prbs";
    real         ppm = 0.0;
    real         start_phase = 0.0;
    int          unreachable = 0;
    string       expect_outcome = "done";
    real         amplitude = 100.0;
    real         noise_mv = 5.0;
    real         trim_step_mv = 2.0;
    real         die = 1.0;
    real         step_mv = 65.0;
    real         extra_offset_mv = 0.0;
    real         effective_gain = 32.0;
    real         slicer_offset_mv [4] = '{10.0, -8.0, 5.0, -12.0};
    int          seed = 7;
    bit          prbs [127];
    int          errors = 0;

    function automatic real bit_value(longint index);
        if (pattern == "prbs") return prbs[int'((index + 127000) % 127)] ? 1.0 : -1.0;
        if (pattern == "one") return 1.0;
        if (pattern == "alt") return index[0] ? 1.0 : -1.0;
        return -1.0;
    endfunction

    function automatic real post_cursor(int tap_code);
        if (unreachable != 0) return amplitude * (0.95 - 0.005 * tap_code);
        return amplitude * 0.04 * (22 - tap_code);
    endfunction

    function automatic real equalizer_offset(int tap_code);
        return 4.0 + 0.4 * tap_code + extra_offset_mv;
    endfunction

    // Tap reach b/a: a ramp to 0.909 at code 31, times the chain's gain to the eleventh power
    function automatic real tap_ratio(int tap_code, real gain_code);
        return 0.02932 * tap_code * (die * (1.0 + 0.006 * (gain_code - 32.0))) ** 11;
    endfunction

    // Gain code whose b/a at tap code 31 lies nearest the calibration's target, 1 - 34/256
    function automatic int nearest_gain();
        int best;
        best = 0;
        for (int code = 1; code < 64; code++)
            if ((tap_ratio(31, code) - 0.8672) ** 2 < (tap_ratio(31, best) - 0.8672) ** 2) best = code;
        return best;
    endfunction

    // Equaliser output at a time in receiver unit intervals
    function automatic real signal_at(real time_ui, int tap_code, logic cal_on, logic step_on, logic step_negative);
        real position;
        longint index;
        real fraction;
        real main_part;
        real tail_part;
        if (cal_on && step_on)
            return equalizer_offset(tap_code) + (step_negative ? -1.0 : 1.0) * step_mv
                   * (1.0 - tap_ratio(tap_code, effective_gain));
        if (cal_on || pattern == "none") return equalizer_offset(tap_code);
        position = time_ui / (1.0 + ppm * 1.0e-6) - 0.5;
        index = longint'($floor(position));
        fraction = position - index;
        main_part = bit_value(index) * (1.0 - fraction) + bit_value(index + 1) * fraction;
        tail_part = bit_value(index - 1) * (1.0 - fraction) + bit_value(index) * fraction;
        return amplitude * main_part + post_cursor(tap_code) * tail_part + equalizer_offset(tap_code);
    endfunction

    // The slicer's trim curve, trim_step_mv a code near 0
    function automatic real trim_mv(logic [6:0] code);
        return (code[6] ? -1.0 : 1.0) * code[5:0] * trim_step_mv / (1.0 + code[5:0] / 160.0);
    endfunction

    function automatic logic [5:0] from_gray(logic [5:0] value);
        logic [5:0] binary;
        binary[5] = value[5];
        for (int i = 4; i >= 0; i--) binary[i] = binary[i+1] ^ value[i];
        return binary;
    endfunction

    // Codes seen by the lane, latency words late
    int          latency = 2;
    logic        delayed_cal [6];
    logic        delayed_calstep [6];
    logic        delayed_calneg [6];
    int          delayed_gain [6];
    int          delayed_tap [6];
    logic [6:0]  delayed_trim [6][4];
    real         delayed_phase [6];
    real         unwrapped_code = 0.0;
    logic [5:0]  last_code = 6'd0;
    logic [5:0]  last_gray = 6'd0;
    logic [5:0]  last_edge_gray = 6'd16 ^ 6'd8;
    longint      word_count = 0;
    real         noise;

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) / 1000000.0;
    endfunction

    always @(negedge clk) begin
        logic [5:0] code;
        logic [5:0] data_flips;
        logic [5:0] edge_flips;
        int data_changes;
        int edge_changes;
        real threshold;
        real sample;

        // Check the code outputs: one Gray bit and one step a word, edge 16 codes later
        code = from_gray(data_code_gray);
        if (rst_n) begin
            // Take the XOR apart from $countones, which miscounts an expression in Icarus 13
            data_flips = data_code_gray ^ last_gray;
            edge_flips = edge_code_gray ^ last_edge_gray;
            data_changes = $countones(data_flips);
            edge_changes = $countones(edge_flips);
            if (data_changes > 1 || edge_changes > 1) begin
                if (errors < 10) $display("ERROR word %0d: Gray code changed more than one bit (%b to %b, edge %b to %b)",
                                          word_count, last_gray, data_code_gray, last_edge_gray, edge_code_gray);
                errors++;
            end
            if (from_gray(edge_code_gray) != code + 6'd16) begin
                $display("ERROR word %0d: edge code %0d with data code %0d", word_count,
                         from_gray(edge_code_gray), code);
                errors++;
            end
            if (code == last_code + 6'd1) unwrapped_code += 1.0;
            else if (code == last_code - 6'd1) unwrapped_code -= 1.0;
            else if (code != last_code) begin
                $display("ERROR word %0d: code moved from %0d to %0d", word_count, last_code, code);
                errors++;
            end
        end
        last_code = code;
        last_gray = data_code_gray;
        last_edge_gray = edge_code_gray;

        for (int k = 5; k > 0; k--) begin
            delayed_cal[k] = delayed_cal[k-1];
            delayed_calstep[k] = delayed_calstep[k-1];
            delayed_calneg[k] = delayed_calneg[k-1];
            delayed_gain[k] = delayed_gain[k-1];
            delayed_tap[k] = delayed_tap[k-1];
            delayed_phase[k] = delayed_phase[k-1];
            for (int s = 0; s < 4; s++) delayed_trim[k][s] = delayed_trim[k-1][s];
        end
        delayed_cal[0] = cal;
        delayed_calstep[0] = calstep;
        delayed_calneg[0] = calneg;
        delayed_gain[0] = gain;
        delayed_tap[0] = tap;
        delayed_trim[0][0] = trim_d0;
        delayed_trim[0][1] = trim_d1;
        delayed_trim[0][2] = trim_e0;
        delayed_trim[0][3] = trim_e1;
        delayed_phase[0] = unwrapped_code / 32.0 + start_phase;

        // Chain gain follows its code through a first-order lock of 200 ns (20 words)
        effective_gain += (delayed_gain[latency] - effective_gain) * 0.0488;

        // Sample the word with the codes of latency words before
        for (int i = 0; i < 16; i++) begin
            real time_ui;
            time_ui = 16.0 * word_count + i + delayed_phase[latency];

            sample = signal_at(time_ui, delayed_tap[latency], delayed_cal[latency], delayed_calstep[latency],
                               delayed_calneg[latency]) + noise_mv * gaussian();
            threshold = slicer_offset_mv[i % 2] + trim_mv(delayed_trim[latency][i % 2]);
            data_word[i] = sample > threshold;

            sample = signal_at(time_ui + 0.5, delayed_tap[latency], delayed_cal[latency], delayed_calstep[latency],
                               delayed_calneg[latency]) + noise_mv * gaussian();
            threshold = slicer_offset_mv[2 + i % 2] + trim_mv(delayed_trim[latency][2 + i % 2]);
            edge_word[i] = sample > threshold;
        end
        word_count++;
    end

    // Report each step of the sequencer as it begins
    logic [3:0] last_step = 4'd0;

    always @(negedge clk) begin
        if (dut.state != last_step)
            $display("  step %0d begins at word %0d", dut.state, word_count);
        last_step = dut.state;
    end

    // Report each gain trial as the search decides it
    always @(negedge clk) begin
        if (rst_n && dut.calibration.mode == dut.calibration.GAIN_DECIDE)
            $display("  gain trial at code %0d: m0 %0.1f mV, m31 %0.1f mV%s, reads b/a %0.3f, model %0.3f", gain,
                     dut.calibration.step_scaled / 34.0 / 4.0, dut.calibration.tap_step / 4.0,
                     dut.calibration.trial_valid ? "" : " (bounded)",
                     1.0 - dut.calibration.tap_step * 34.0 / dut.calibration.step_scaled, tap_ratio(31, gain));
    end

    // Register port
    task automatic write_register(input logic [3:0] address, input logic [15:0] value);
        @(negedge clk);
        reg_address = address;
        reg_write_data = value;
        reg_write = 1'b1;
        @(negedge clk);
        reg_write = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [15:0] value);
        @(negedge clk);
        reg_address = address;
        @(negedge clk);
        value = reg_read_data;
    endtask

    // Sampling phase against the eye centre, in UI, over a run of words
    task automatic phase_spread(input int words, output real mean, output real peak);
        real offset;
        real low;
        real high;
        real total;
        total = 0.0;
        low = 1.0e9;
        high = -1.0e9;
        for (int n = 0; n < words; n++) begin
            @(negedge clk);
            offset = delayed_phase[latency] - ppm * 1.0e-6 * 16.0 * word_count - 0.5;
            offset = offset - $floor(offset + 0.5);
            total += offset;
            if (offset < low) low = offset;
            if (offset > high) high = offset;
        end
        mean = total / words;
        peak = (high - mean) > (mean - low) ? high - mean : mean - low;
    endtask

    logic [15:0] status;
    logic [15:0] value;
    int          started;
    real         mean;
    real         peak;
    string       outcome;
    string       names [8] = '{"done", "NO_SIGNAL", "LOCK_TIMEOUT", "TAP_UNREACHABLE", "PRBS_ERRORS", "STEP_TIMEOUT",
                                  "CLOCK_PATTERN", "GAIN_RANGE"};
    int          retrain = 0;
    int          keep = 0;
    int          soft_reset_words = 0;
    int          loaded_gain = -1;
    int          expect_invalid = 0;
    int          trained_gain;

    // Gain code on the pins and in CONTROL
    task automatic check_gain(input int want, input string when);
        logic [15:0] control;
        read_register(4'h1, control);
        if (gain != want[5:0] || control[13:8] != want[5:0]) begin
            $display("ERROR gain code %0d (CONTROL %0d) %s, expected %0d (b/a %0.3f against %0.3f)", gain,
                     control[13:8], when, want, tap_ratio(31, gain), tap_ratio(31, want));
            errors++;
        end else begin
            $display("  gain code %0d %s, b/a %0.3f at tap 31", gain, when, tap_ratio(31, gain));
        end
    endtask

    // Calibrated code: the nearest, or its neighbour when their distances from the target differ by three reading
    // steps or less. A reading step is one trim step of m31 over m0, trim_step_mv / (2 step_mv) in b/a, and each
    // reading holds up to a step of quantisation and a fraction of one of noise.
    function automatic real target_distance(int code);
        real distance;
        distance = tap_ratio(31, code) - 0.8672;
        return distance < 0.0 ? -distance : distance;
    endfunction

    task automatic check_calibrated(input string when);
        int nearest;
        nearest = nearest_gain();
        if ((gain == nearest + 1 || gain + 1 == nearest) && target_distance(gain) - target_distance(nearest) < 1.5 * trim_step_mv / step_mv)
            check_gain(gain, {when, ", within three reading steps of the nearest code"});
        else
            check_gain(nearest, when);
    endtask

    // Start the sequencer and check that the first STATUS read shows the new run, not the last result
    task automatic start_training(input logic keep_gain = 1'b0);
        write_register(4'h1, keep_gain ? 16'h0081 : 16'h0001);
        read_register(4'h2, status);
        if (!status[10] || status[4] || status[5] || status[8:6] != 3'd0) begin
            $display("ERROR STATUS %h on the first read after a start", status);
            errors++;
        end
    endtask

    // Poll STATUS every 64 words until the training ends
    task automatic await_training(output string result);
        status = '0;
        while (!status[4] && !status[5] && word_count - started < 70000) begin
            repeat (62) @(negedge clk);
            read_register(4'h2, status);
        end
        if (status[4] && status[5]) result = "done and failed";
        else if (status[4]) result = "done";
        else if (status[5]) result = names[status[8:6]];
        else result = "no end";
    endtask

    initial begin
        logic [6:0] state;
        state = 7'h7F;
        for (int i = 0; i < 127; i++) begin
            prbs[i] = state[6] ^ state[5];
            state = {state[5:0], prbs[i]};
        end

        void'($value$plusargs("pattern=%s", pattern));
        void'($value$plusargs("ppm=%f", ppm));
        void'($value$plusargs("phase=%f", start_phase));
        void'($value$plusargs("unreachable=%d", unreachable));
        void'($value$plusargs("expect=%s", expect_outcome));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("latency=%d", latency));
        void'($value$plusargs("retrain=%d", retrain));
        void'($value$plusargs("keep=%d", keep));
        void'($value$plusargs("die=%f", die));
        void'($value$plusargs("offset=%f", extra_offset_mv));
        void'($value$plusargs("softreset=%d", soft_reset_words));
        void'($value$plusargs("load=%d", loaded_gain));
        void'($value$plusargs("invalid=%d", expect_invalid));
        $display("gain: die %0.3f, step %0.1f mV, extra offset %0.1f mV, nearest gain code %0d (b/a %0.3f at tap 31)",
                 die, step_mv, extra_offset_mv, nearest_gain(), tap_ratio(31, nearest_gain()));
        $display("training: pattern %s, %0.0f ppm, start phase %0.3f UI, unreachable %0d, latency %0d, expect %s",
                 pattern, ppm, start_phase, unreachable, latency, expect_outcome);

        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);

        // Start with the reset values
        read_register(4'h0, value);
        if (value != 16'h7258) begin
            $display("ERROR ID reads %h", value);
            errors++;
        end
        // Load a gain code in manual mode, then leave manual mode
        if (loaded_gain >= 0) begin
            write_register(4'h1, 16'h4004 | 16'(loaded_gain << 8));
            write_register(4'h1, 16'h0000);
            repeat (2) @(negedge clk);
            check_gain(loaded_gain, "after a manual load");
        end

        // A soft reset during GAIN_CAL stops it and leaves the code it started from
        if (soft_reset_words > 0) begin
            start_training();
            repeat (soft_reset_words) @(negedge clk);
            read_register(4'h2, status);
            if (status[3:0] != 4'd1) begin
                $display("ERROR step %0d, not GAIN_CAL, %0d words after the start", status[3:0], soft_reset_words);
                errors++;
            end
            $display("soft reset in GAIN_CAL at gain code %0d", gain);
            write_register(4'h1, 16'h0002);
            repeat (2) @(negedge clk);
            read_register(4'h2, status);
            if (status[10] || status[5] || status[4] || status[3:0] != 4'd0) begin
                $display("ERROR STATUS %h after the soft reset", status);
                errors++;
            end
            check_gain(loaded_gain >= 0 ? loaded_gain : 32, "after a soft reset in GAIN_CAL");
        end

        started = int'(word_count);
        start_training();
        await_training(outcome);
        trained_gain = gain;
        $display("first training ended %s with gain code %0d", outcome, gain);
        if (outcome == "GAIN_RANGE") begin
            if (status[11] != (expect_invalid != 0)) begin
                $display("ERROR GAIN_INVALID %b after GAIN_RANGE", status[11]);
                errors++;
            end
            check_gain(loaded_gain >= 0 ? loaded_gain : 32, "kept after GAIN_RANGE");
        end

        // Train again on a healthy lane without a reset
        if (retrain != 0) begin
            $display("first training ended %s after %0d words; PRBS7 on a reachable channel from here on", outcome,
                     word_count - started);
            if (outcome != expect_outcome) begin
                $display("ERROR first training expected %s", expect_outcome);
                errors++;
            end
            check_calibrated("kept after the first training");
            pattern = "prbs";
            unreachable = 0;
            expect_outcome = "done";
            started = int'(word_count);
            start_training(keep != 0);
            await_training(outcome);
            if (keep != 0) check_gain(trained_gain, "kept by GAIN_KEEP");
        end
        $display("training ended %s after %0d words, state %0d", outcome, word_count - started, status[3:0]);

        read_register(4'hF, value);
        $display("  EYE %0d steps at tap %0d", value[7:0], value[12:8]);
        read_register(4'h3, value);
        $display("  tap %0d, trims d0 %0.0f d1 %0.0f e0 %0.0f e1 %0.0f mV, phase code %0d",
                 value[4:0], trim_mv(trim_d0), trim_mv(trim_d1), trim_mv(trim_e0), trim_mv(trim_e1),
                 from_gray(data_code_gray));
        $display("  threshold after trim d0 %0.1f d1 %0.1f e0 %0.1f e1 %0.1f mV (equaliser offset %0.1f mV)",
                 slicer_offset_mv[0] + trim_mv(trim_d0), slicer_offset_mv[1] + trim_mv(trim_d1),
                 slicer_offset_mv[2] + trim_mv(trim_e0), slicer_offset_mv[3] + trim_mv(trim_e1),
                 equalizer_offset(tap));
        read_register(4'hD, value);
        $display("  PRBS_ERRORS %0d", value);
        read_register(4'hE, value);
        $display("  PRBS_WORDS %0d", value);

        if (outcome == "done") begin
            check_calibrated("after training");
            phase_spread(2000, mean, peak);
            $display("  sampling phase %0.3f UI from the eye centre, peak dither %0.3f UI over 2000 words", mean, peak);
            if (peak > 0.1 || mean > 0.15 || mean < -0.15) begin
                $display("ERROR sampling phase off the eye centre");
                errors++;
            end
            read_register(4'hD, value);
            if (value != 16'd0) begin
                $display("ERROR %0d errored words after training", value);
                errors++;
            end
        end

        if (outcome != expect_outcome) begin
            $display("ERROR expected %s", expect_outcome);
            errors++;
        end
        if (errors == 0) $display("PASS");
        else $display("FAIL %0d errors", errors);
        $finish;
    end

endmodule
