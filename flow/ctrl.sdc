# Constraints of the control logic (times in ns, loads in pF)
current_design ctrl

# clocks
create_clock -name ref_clk -period 8.0 [get_ports ref_clk]
create_clock -name div_clk -period 7.5 [get_ports div_clk]
create_clock -name pclk -period 20.0 [get_ports pclk]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The flow sets this before it reads the constraints again on the built tree
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_max_fanout 8 [current_design]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
# code<6> switches two 19.2 um plate switches of the DTC, the heaviest of its bits
set_load 0.030 [get_ports code*]

# APB: the bench drives on the falling edge of pclk, and prdata is read through the
# combinational decode, so 5 ns are left between the inputs and the read data
set apb_inputs [get_ports {psel penable pwrite paddr* pwdata*}]
set_input_delay -max 10.0 -clock pclk $apb_inputs
set_input_delay -min 0.5 -clock pclk $apb_inputs
set_output_delay -max 5.0 -clock pclk [get_ports {prdata* pready pslverr}]
set_output_delay -min 0.0 -clock pclk [get_ports {prdata* pready pslverr}]

# Analog controls: levels the sequencer holds for many reference cycles
set levels [get_ports {bias_en vco_en pre[*] band* icp* fcnt_en fcnt_clr locked lol}]
set_output_delay -max 2.0 -clock ref_clk $levels
set_output_delay -min 0.0 -clock ref_clk $levels

# The code and the PFD enable leave on the falling edge of ref and must settle at the DTC
# and PFD before the next rising edge enters them, 4 ns with the clock tree's insertion
set falling [get_ports {code* pfd_en}]
set_output_delay -max 0.0 -clock ref_clk $falling
set_output_delay -min 0.0 -clock ref_clk $falling

# The mmd reads mod at the ck2 edge that raises div, which comes out of the divider's
# cells some 0.3 ns before div reaches us: 1 ns covers that and the cell's setup
set_output_delay -max 1.0 -clock div_clk [get_ports mod]
set_output_delay -min 0.0 -clock div_clk [get_ports mod]

# The BBPD's last change of late comes at most 2.5 ns after ref rises (the loop bench reads
# 1.58 ns or more from it to the capturing falling edge at ss), and never before the DTC delay
set_input_delay -max 2.5 -clock ref_clk [get_ports late]
set_input_delay -min 0.3 -clock ref_clk [get_ports late]

# The ck2 counter is read 8 ref cycles after its gate closes, with its bits static by then
set_input_delay -max 8.0 -clock ref_clk [get_ports fcnt_q*]
set_input_delay -min 0.0 -clock ref_clk [get_ports fcnt_q*]
set_multicycle_path -setup 8 -from [get_ports fcnt_q*]
set_multicycle_path -hold 7 -from [get_ports fcnt_q*]

# Resets assert at once and are released through reset_sync in each domain
set_max_delay -ignore_clock_latency 8.0 -from [get_ports {rst_n presetn}] -to [get_cells {*_reset.*}]
set_false_path -hold -from [get_ports {rst_n presetn}] -to [get_cells {*_reset.*}]

# Synchronisers and handshake words: data-path bounds of the faster clock's period, so each
# first stage sees a settled bit within one cycle. The handshake's held word is stable for
# two receiving cycles before dst_data takes it. Endpoints are named, because synthesis may
# merge a launching register with an equal one elsewhere.
proc crossing {bound from to} {
    set_max_delay -ignore_clock_latency $bound -from [get_clocks $from] -to [get_cells $to]
    set_false_path -hold -from [get_clocks $from] -to [get_cells $to]
}
crossing 8.0 pclk    {to_ref.req_sync.meta* to_ref.dst_data*}
crossing 8.0 pclk    {status_to_apb.req_ack_sync.meta*}
crossing 8.0 ref_clk {status_to_apb.req_sync.meta* status_to_apb.dst_data* to_ref.req_ack_sync.meta*}
crossing 7.5 pclk    {to_div.req_sync.meta* to_div.dst_data* gain_to_apb.req_ack_sync.meta*}
crossing 7.5 div_clk {gain_to_apb.req_sync.meta* gain_to_apb.dst_data* to_div.req_ack_sync.meta*}
crossing 7.5 div_clk {range_to_apb.meta*}
crossing 7.5 ref_clk {into_div.meta*}

# The lock detector's Gray count is sampled on the falling edge of ref. 2.5 ns bounds the
# skew between its bits well under a div period, so a sample is one count or the next.
crossing 2.5 div_clk {detector.gray_meta*}

# In lock div rises the DTC delay after ref, so the code taken from the div register on the
# falling edge of ref has 4 ns less that delay (about 1.9 ns at ss) with both clock trees.
# Before lock the code is not used. The next div edge comes a period later, so no hold check.
set_max_delay 1.9 -from [get_cells {accumulator.code_div[*}] -to [get_cells {accumulator.code[*}]
set_false_path -hold -from [get_clocks div_clk] -to [get_cells {accumulator.code[*}]

# The code register is reset from the div domain; it resets to the value its input holds
# until div runs, so its release needs a bound only
set_max_delay -ignore_clock_latency 7.5 -from [get_cells {div_reset.rst_sync_n*}] \
    -to [get_cells {accumulator.code[*}]

# late, captured on the falling edge of ref, is used on the next div edge, which in lock
# comes 4 ns and the DTC delay later; the div edge before it comes 1.9 ns or more before
# the capture, so there is no hold check, and LMS runs only while locked
set_max_delay 4.0 -from [get_cells {trim.late_ref*}] -to [get_clocks div_clk]
set_false_path -hold -from [get_cells {trim.late_ref*}] -to [get_clocks div_clk]
