# rx_logic constraints on word_clk

current_design rx_logic

# word_clk from the clock divider, 100 MHz
create_clock -name word_clk -period 10.0 [get_ports clk]
# One interpolator step a word moves each word_clk edge by up to 30 ps, so 0.1 ns covers it with room
set_clock_uncertainty 0.1 [get_clocks word_clk]
set_clock_transition 0.3 [get_clocks word_clk]

# Derate of 5 % on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_input_transition 0.3 [all_inputs]
set_load 0.03 [all_outputs]

# Deserializer words
# The parallel register loads on the data clock edge at which word_clk falls, and holds the word
# for the whole word, so the words are launched by the falling edge. The hand-off bench measured
# them changing 0.2 ns before that edge, and 1 ns either side leaves room for the wiring.
set word_inputs [get_ports {data_word[*] edge_word[*]}]
set_input_delay -clock word_clk -clock_fall -max 1.0 $word_inputs
set_input_delay -clock word_clk -clock_fall -min -1.0 $word_inputs

# Register port and reset
# The module's logic drives them from its own flops on word_clk, whose tree arrives with this
# block's, so they count from the mean clock arrival at the registers. They settle within half a
# word and may change right at the edge.
source /opt/signoff/sdc.tcl
set host_inputs [get_ports {reg_address[*] reg_write_data[*] reg_write rst_n}]
set host_clock [at_mean_arrival word_clk]
set_input_delay {*}$host_clock -max 5.0 $host_inputs
set_input_delay {*}$host_clock -min 0.0 $host_inputs

# Codes to the interpolators, equaliser and slicers
# Each output settles within 5 ns of word_clk at the pin. The interpolators take their Gray code
# through their own synchronisers, and the lane model's two words of analog latency hold while
# the longest code-to-edge delay, 14.35 ns with the word, and this settling stay under 20 ns.
# The equaliser and slicer codes change at most once a word and are judged several words later.
set_output_delay -clock word_clk -max 5.0 [all_outputs]
set_output_delay -clock word_clk -min 0.0 [all_outputs]
