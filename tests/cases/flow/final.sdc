create_clock -name wclk -period 10.0000 [get_ports {wclk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
