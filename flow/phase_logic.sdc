# ==============================================================================
# phase_logic.sdc  taps, port budgets and derates of the phase logic
# ==============================================================================

source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------ clocks
# D1 and D3 are taps of the delay line, a few nanoseconds apart.
create_clock -name tap1 -period 1000 -waveform {0 500} [get_ports D1]
create_clock -name tap3 -period 1000 -waveform {6 506} [get_ports D3]

# The phase outputs are the taps passed through gates, so OpenSTA times them as
# clock network, and no repair can delay such a path. They are judged pin to
# pin against this virtual clock instead.
create_clock -name board -period 1000

# ------------------------------------------------------------------ derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------ drive and load
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {D1 D2 D3 D4 RST_N DEC}]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------ inputs
# D2 lies between the clocked taps and D4 follows D3. Neither clocks a
# register.
set_input_delay {*}[at_mean_arrival tap1] -max 4  [get_ports D2]
set_input_delay {*}[at_mean_arrival tap1] -min 2  [get_ports D2]
set_input_delay {*}[at_mean_arrival tap1] -max 10 [get_ports D4]
set_input_delay {*}[at_mean_arrival tap1] -min 8  [get_ports D4]

# DEC settles within 100 ns of the falling tap and holds through phase A.
set_input_delay {*}[at_mean_arrival tap1] -max 600 [get_ports DEC]
set_input_delay {*}[at_mean_arrival tap1] -min 500 [get_ports DEC]

# RST_N is asynchronous. Its release reaches only the synchroniser's reset
# pin, so it keeps a recovery bound and no removal check.
set_input_delay -clock board 0 [get_ports RST_N]
set_max_delay 20 -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# ------------------------------------------------------------------ outputs
set_output_delay -clock board -max 20 [get_ports {RST CLP STM SMP HLD RFS INIT}]
set_output_delay -clock board -min 0  [get_ports {RST CLP STM SMP HLD RFS INIT}]
set_output_delay {*}[at_mean_arrival tap1] -max 20 [get_ports BITS]
set_output_delay {*}[at_mean_arrival tap1] -min 0  [get_ports BITS]
