# dahtex_ctrl constraints (asap7: ps and fF)
current_design dahtex_ctrl

# clocks
set pclk_period 10000
set ref_period 4000
# DIV at its fastest in service: the band search's top band, 13 GHz at ff, divided by the least N of 20
set div_period 1500

create_clock -name PCLK -period $pclk_period [get_ports PCLK]
create_clock -name REF -period $ref_period [get_ports REF]
create_clock -name DIV -period $div_period [get_ports DIV]
set_clock_uncertainty -setup 50 [all_clocks]
set_clock_uncertainty -hold 20 [all_clocks]

# The timing script's 5% derate, given here as well so that the flow repairs against it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
# DIV comes from the counters' 10-fin lvt inverter, which at tt drives as much current as the 12 rvt fins of BUFx4's output stage
set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [get_ports DIV]
set_load 4 [all_outputs]

# APB, and IRQ, which comes from PCLK registers
set apb_inputs [get_ports {PSEL PENABLE PWRITE PADDR[*] PWDATA[*]}]
set apb_outputs [get_ports {PRDATA[*] PREADY PSLVERR IRQ}]
set_input_delay -clock PCLK -max [expr {0.2 * $pclk_period}] $apb_inputs
set_input_delay -clock PCLK -min 0 $apb_inputs
set_output_delay -clock PCLK -max [expr {0.2 * $pclk_period}] $apb_outputs
set_output_delay -clock PCLK -min 0 $apb_outputs

# Reset assertion is asynchronous and each domain releases it through its own synchroniser.
# The bound only keeps the reset net short.
set_max_delay $ref_period -from [get_ports PRESETn]
set_false_path -hold -from [get_ports PRESETn]

# The analog side and the LOCKED pin's reader take these as levels and clock none of them, so
# they carry a bound from the REF (and for HOLD and LOCKED also DIV) edge that launches them:
# a quarter of the REF period.
set analog_outputs [get_ports {EN SETTLE HOLD STEP[*] BAND[*] ICP[*] PSEL_DIV S[*] LOCKED}]
set_max_delay [expr {0.25 * $ref_period}] -to $analog_outputs
set_false_path -hold -to $analog_outputs

# crossings
# OpenSTA has no -datapath_only, so the bounds ignore clock latency and drop the hold check.
proc crossing_bound {delay from to} {
    set_max_delay -ignore_clock_latency $delay -from $from -to $to
    set_false_path -hold -from $from -to $to
}

# Data inputs of the first stages of the two-flop synchronisers
set_false_path -to [get_pins *_sync.meta*/D]

# Handshake words are taken two destination edges after the request flips, so a bound of one
# destination period leaves the other for skew and setup.
crossing_bound $ref_period [get_cells config_crossing.held*] [get_pins config_crossing.dst_data*/D]
crossing_bound $pclk_period [get_cells status_crossing.held*] [get_pins status_crossing.dst_data*/D]

# A Gray count read on another clock is right while its bits arrive within one source period of
# each other. Synthesis merges the top Gray bit with the binary one, so these start at the clock.
crossing_bound $div_period [get_clocks DIV] [get_pins {counter.sample[*/D}]
crossing_bound $ref_period [get_clocks REF] [get_pins {watchdog.meta[*/D}]
