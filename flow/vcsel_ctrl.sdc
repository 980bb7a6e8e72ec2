# ------------------------------------------------------------------------------------------------
# vcsel_ctrl.sdc: timing constraints of the lane's logic
# ------------------------------------------------------------------------------------------------
# Units: ns and pF

# Port budgets count from the clock tree's mean arrival at the registers. at_mean_arrival gives
# '-clock CLK' before the tree is built and adds a -reference_pin after it.
set sdc_helper /opt/signoff/sdc.tcl
if {![file readable $sdc_helper]} { error "vcsel_ctrl.sdc: $sdc_helper is missing (signoff's port-budget helper)" }
source $sdc_helper

# ---- clocks -------------------------------------------------------------------------------------
# clk200 is 2 x clk100 from one source, rising edges aligned. Each port gets a create_clock with an
# aligned waveform, so that every clk100 -> clk200 path (gearbox) is timed as the synchronous path
# it is.
set T100 10.0
set T200  5.0
create_clock -name clk100 -period $T100 -waveform [list 0 [expr {$T100 / 2}]] [get_ports clk100]
create_clock -name clk200 -period $T200 -waveform [list 0 [expr {$T200 / 2}]] [get_ports clk200]
# Source jitter and the gap between the flow's RC estimate and extraction
set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]
# Add 100 ps of skew on the only crossing (gearbox, and rst_n's release at its registers), because
# the two ports' edges come from one source through separate wires.
set_clock_uncertainty -from [get_clocks clk100] -to [get_clocks clk200] -setup 0.30
set_clock_uncertainty -from [get_clocks clk100] -to [get_clocks clk200] -hold  0.15
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---- drivers, loads and derates -----------------------------------------------------------------
# Drivers: clkbuf_8 on the clocks, and buf_4 in the host, bias block and bench sampler
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports {clk100 clk200}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4    -pin X [all_inputs -no_clocks]
# mon_hi: md_sense's output inverter (pfet 2 um, nfet 1 um), about an inv_2
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2    -pin Y [get_ports mon_hi]
# th: two DAC units' gate resistor heads (one a path) and the route into ostage_pair
set_load 0.050 [get_ports {th[*]}]
# drv_en: dac_bias's pass switch (W = 20 um), its inverter and the route
# bias_en: the bias block's three enable gates and the route
set_load 0.050 [get_ports {drv_en bias_en}]
# bias_code, bias_on: one input filter's resistor head each in bias_dac, and the route
# s_code, apc_on: md_sense's gates (five on apc_on), and the route
set_load 0.050 [get_ports {bias_code[*] bias_on s_code[*] apc_on}]
# word16: one dff_tg data input of ser16to4 (its transmission gate's diffusion) and the route
set_load 0.010 [get_ports {word16[*]}]
# reg_rdata, irq: one flop input of the host and the route
set_load 0.010 [get_ports {reg_rdata[*] irq}]
# On-chip variation: 5 % on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- port budgets -------------------------------------------------------------------------------
set at100 [at_mean_arrival clk100]
set at200 [at_mean_arrival clk200]

# Every input but bias_ok comes from a clk100 flop outside (host, reset source, bench sampler). Its
# -min is 2 % of the cycle, the least clock-to-output of this library's flops (dfrtp_1: 0.22 ns at
# ff_n40C_1v95, 0.77 ns at the ss corners).
set T_CQ_MIN [expr {0.02 * $T100}]
# Host bus in: the host's flop (0.8 ns at ss_n40C_1v60) and up to 2 ns of wire and buffers take 30 %
# of the cycle, leaving 70 % for the decode and the register write.
set host_in [get_ports {reg_addr[*] reg_wdata[*] reg_we reg_re}]
set_input_delay {*}$at100 -max [expr {0.30 * $T100}] $host_in
set_input_delay {*}$at100 -min $T_CQ_MIN $host_in
# chk_word, chk_valid: no load at CHK = 0 (the product), budgeted like the host bus as the bench
# sampler's flops would be with the checker in
set chk_in [get_ports {chk_word[*] chk_valid}]
set_input_delay {*}$at100 -max [expr {0.30 * $T100}] $chk_in
set_input_delay {*}$at100 -min $T_CQ_MIN $chk_in
# rst_n asserts with no clock. Its release comes from a clk100 flop outside, whose clock-to-output
# and wire take 20 % of the cycle, and the rest carries it through the reset tree to recovery and
# removal at every flop (the clk200 ones one clk200 cycle after the clk100 edge).
set_input_delay {*}$at100 -max [expr {0.20 * $T100}] [get_ports rst_n]
set_input_delay {*}$at100 -min $T_CQ_MIN [get_ports rst_n]

# reg_rdata and irq: 30 % of the cycle for the wire back and the host flop's setup (0.4 ns at
# ss_n40C_1v60)
set host_out [get_ports {reg_rdata[*] irq}]
set_output_delay {*}$at100 -max [expr {0.30 * $T100}] $host_out
set_output_delay {*}$at100 -min 0.0 $host_out
# word16 goes to a dff_tg of ser16to4 on ck200 (setup <= 120 ps at ss). 30 % of the clk200 cycle
# covers that setup, the route and ck200's skew at the serializer against this tree's mean, and
# -min -5 % holds word16 0.25 ns after the edge for the dff_tg's hold and that skew.
set_output_delay {*}$at200 -max [expr {0.30 * $T200}] [get_ports {word16[*]}]
set_output_delay {*}$at200 -min [expr {-0.05 * $T200}] [get_ports {word16[*]}]
# th, bias_en and drv_en drive the DACs and the bias block, which no clock takes in. th steps once a
# tick and its DAC unit ramps its gate over >= 1 ns, so settling within half a clk100 cycle bounds
# the route. The bias loop's outputs set bias_dac's code (each bit behind an RC filter) and
# md_sense's set current and enable, which no clock takes in either, so the same bound serves them.
set analog_out [get_ports {th[*] bias_en drv_en bias_code[*] bias_on apc_on s_code[*]}]
set_output_delay {*}$at100 -max [expr {0.50 * $T100}] $analog_out
set_output_delay {*}$at100 -min 0.0 $analog_out

# bias_ok and mon_hi are asynchronous (the bias block's and md_sense's comparators), and each goes
# only into a two-flop synchroniser (bringup's, apcloop's). Their input delay only gives them an
# arrival.
set async_in [get_ports {bias_ok mon_hi}]
set_input_delay -clock clk100 0.0 $async_in
# Exception: bound the wire and buffers to the first flop at 20 % of a clk100 cycle, clock latency
# ignored, in place of the setup check, so that the first flop keeps most of the cycle to resolve.
set_max_delay -ignore_clock_latency [expr {0.20 * $T100}] -from $async_in
# Exception: no hold check on the asynchronous inputs, since the synchronisers take any arrival.
set_false_path -hold -from $async_in

# ---- therm's multicycle paths -------------------------------------------------------------------
# th and code change only on an edge E that samples the tick's strobe stb high (one clk100 cycle in
# 100, so stb is low at E+1), or through clr (st OFF or FAULT, or a fault entering FAULT on that
# edge). After a clear, clr is high again at E+1 or st is BIAS with run and to_zero low, so neither
# up nor dn is high. No step is taken at E+1, and no th or code register takes in another one's new
# value before E+2, so those paths have two cycles. A register's path to itself (its hold leg, clr's
# constant) has one. Relaxed here, none of them a path to itself:
#   code -> th, which reaches th only through up and dn into the step's enable (the comparison
#     with modloop's target, therm's longest path);
#   th[0], th[188] -> code, the ends reaching code only through the step's enable (saturation).
# th[k +- 1] -> th[k] and code -> code (its increment) are 2-cycle paths too but stay single cycle,
# because they are short and an exception for each register slowed every timing update about
# threefold. stb, goal, the state (run, to_zero), clr and modloop's pipeline can change on any edge
# and are taken in on the next strobe, so they stay single cycle, as does every other block's
# register.
set th_reg   [dict create]
set code_reg [dict create]
foreach reg [all_registers -cells] {
    set name [get_full_name $reg]
    if {[regexp {^u_therm\.th\[(\d+)\]} $name -> i]} {
        dict set th_reg $i $reg
    } elseif {[regexp {^u_therm\.code\[(\d+)\]} $name -> i]} {
        dict set code_reg $i $reg
    }
}
if {[dict size $th_reg] != 189 || [dict size $code_reg] != 8} {
    error "vcsel_ctrl.sdc: [dict size $th_reg] of 189 th and [dict size $code_reg] of 8 code registers found"
}
set code_regs [dict values $code_reg]
set th_regs   [dict values $th_reg]
set th_ends   [list [dict get $th_reg 0] [dict get $th_reg 188]]
# Exception: therm's step from code into every line, a true 2-cycle path (shown above)
set_multicycle_path -setup 2 -from $code_regs -to $th_regs
# Exception: its hold stays on the launch edge
set_multicycle_path -hold 1 -from $code_regs -to $th_regs
# Exception: therm's step from the two end lines into code, a true 2-cycle path (shown above)
set_multicycle_path -setup 2 -from $th_ends -to $code_regs
# Exception: its hold stays on the launch edge
set_multicycle_path -hold 1 -from $th_ends -to $code_regs
