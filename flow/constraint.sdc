# munco_cal at 5 MHz (architecture: clk 5 MHz). Read by the OpenROAD flow (flow/config.mk) at
# every step, at the slow and fast corners (CORNERS = slow fast).
current_design munco_cal

set period 200.0
create_clock -name clk -period $period [get_ports clk]
# the clock comes from the transmitter's 5 MHz source through a buffer
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net, early and late, on top of each corner's Liberty
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Inputs. q comes from munco_cmp, which decides on cmp_clk (a register of this block, cycle 7)
# and holds its decision until the next cmp_clk; the FSM reads it one period later. rst_n and
# en are asynchronous and pass the two-flop synchronisers. Each gets 40 ns (a fifth of the
# period) late and 0 ns early against the clock port, and a buffer's drive.
set inputs [get_ports {q rst_n en}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk q rst_n en}]
set_input_delay -clock clk -max 40.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs

# rst_n and en are asynchronous: their release or change can land anywhere in the period.
# en reaches only the synchroniser's first stage (en_s1), whose metastability the second
# stage absorbs; rst_n's release reaches the first stage, and the other registers' clear
# pins, whose D equals their cleared value until the first stage has released (rtl/munco_cal.sv).
# So hold and removal against the clock bind nothing on these two; setup and recovery keep
# the 40 ns bound above.
set_false_path -hold -from [get_ports {rst_n en}]

# Outputs. d[4:0] switch munco_dac's units: d4 drives 16 nfet_01v8 gates of 4/0.15 um, about
# 0.1 pF with the wire, the others less. det_rst, cmp_clk and det_en drive the detector's and
# comparator's gates, done and fail the chip's logic: 0.02 pF each. The analog side settles
# for six cycles after a new code, so 40 ns late is a loose budget; 0 ns early.
set_load 0.1 [get_ports {d[*]}]
set_load 0.02 [get_ports {det_rst cmp_clk det_en done fail}]
set_output_delay -clock clk -max 40.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
