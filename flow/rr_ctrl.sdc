current_design rr_ctrl

# clocks
create_clock -name ref_clk -period 15.625 [get_ports ref_clk]
create_clock -name pclk -period 5.0 [get_ports pclk]

# fdiv at N = 8 from the divider's top, 1.2 times the ring's highest frequency (divck: 4695 MHz at
# ff_cold, 2237 MHz at ss_hot). The slow Liberty (1.08 V, 125 C) goes with the slow ring, so a corner
# timed alone takes its own period. The flow holds both corners in one session and takes the faster.
# Lock holds fdiv at 64 MHz and band search below 256 MHz, but acquisition can run the ring to the
# end of its range.
if { [info exists ::env(TIMING_CORNER)] && $::env(TIMING_CORNER) eq "slow" } {
  set fdiv_period 3.5
} else {
  set fdiv_period 1.7
}
create_clock -name fdiv -period $fdiv_period [get_ports fdiv]

# Every crossing between the three clocks goes through rr_sync, rr_sync_fall, a Gray count or data
# held stable until its acknowledge has crossed back, so no path between them is timed.
set_clock_groups -asynchronous -group ref_clk -group fdiv -group pclk

# cycle jitter of the ring and of the tile's clocks
set_clock_uncertainty -setup 0.05 [all_clocks]

# sign-off margin on every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Bus ports: the tile's bus logic and wires take 30 % of pclk's period on either side of the block.
set bus_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set bus_outputs [get_ports {prdata[*] pready irq}]
set_input_delay -clock pclk -max 1.5 $bus_inputs
set_input_delay -clock pclk -min 0.1 $bus_inputs
set_output_delay -clock pclk -max 1.5 $bus_outputs
set_output_delay -clock pclk -min 0.0 $bus_outputs

# Macro ports. The window comparators are latched at ref's fall and reach the pins 0.5 ns later.
# p is launched at fdiv's fall, and the first cell to read it after that is cell 3, two input cycles
# before the rise. With fdiv high for three of N = 8 input cycles, p has 3/8 of fdiv's period, less
# 0.1 ns for the wire and the cell's setup. The other outputs act on analog switches or are retimed in
# d2s, so each is held to one period of every clock that launches it.
set_input_delay -clock ref_clk -clock_fall 0.5 [get_ports {near_lo near_hi}]
set_output_delay -clock fdiv -clock_fall -max [expr {$fdiv_period * 5.0 / 8.0 + 0.1}] [get_ports {p[*]}]
set_output_delay -clock fdiv -clock_fall -min 0.0 [get_ports {p[*]}]
set_output_delay -clock ref_clk 0.0 [get_ports {band[*] en hold clk_en locked}]
set_output_delay -clock pclk 0.0 -add_delay [get_ports {en hold clk_en locked}]
set_output_delay -clock fdiv 0.0 -add_delay [get_ports {hold clk_en locked}]

# presetn comes from the tile's bus, but is asserted asynchronously and released through each
# domain's rr_reset
set_input_delay -clock pclk 0.0 [get_ports presetn]
set_false_path -from [get_ports presetn]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
