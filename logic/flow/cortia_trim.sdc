current_design cortia_trim

set sclk_period 100.0
set cs_period 1000.0
set host_delay 20.0

# clocks
create_clock -name sclk -period $sclk_period [get_ports sclk]
create_clock -name cs_n -period $cs_period -waveform [list 0 [expr {$cs_period / 2}]] [get_ports cs_n]

# crossings between cs_n and sclk
# The host holds sclk low for at least half a period after a fall of cs_n and before its rise,
# so every crossing is bounded by half an sclk period, and none can fail hold.
set half_period [expr {$sclk_period / 2}]
set_max_delay -ignore_clock_latency $half_period -from [get_clocks sclk] -to [get_clocks cs_n]
set_max_delay -ignore_clock_latency $half_period -from [get_clocks cs_n] -to [get_clocks sclk]
set_false_path -hold -from [get_clocks sclk] -to [get_clocks cs_n]
set_false_path -hold -from [get_clocks cs_n] -to [get_clocks sclk]

# host ports, mode 0
# sdi is launched by the host on the falling edge, and sdo is sampled on the rising edge.
set_input_delay -clock sclk -clock_fall $host_delay [get_ports sdi]
set_output_delay -clock sclk $host_delay [get_ports sdo]

# static ports
# rst_n is released while the port is idle, so its recovery is not timed against either clock.
# The codes and settle bits are levels that change only between frames, so they are bounded
# loosely, to half an sclk period after the rise of cs_n.
set_false_path -from [get_ports rst_n]
set_max_delay $half_period -to [get_ports {code0[*] code1[*] code2[*] code3[*] settle0 settle1 settle2 settle3}]

# overload flags
# The comparators switch at any time, and each flag passes a two-stage synchronizer on sclk
# before it is read, so the inputs are not timed.
set_false_path -from [get_ports {over0 over1 over2 over3}]

# sign-off derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
