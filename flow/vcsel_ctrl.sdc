# vcsel_ctrl: timing constraints of the lane's logic (the plan, sections Logic and Blocks and ports).
# Read by the flow from synthesis on, again once the clock tree is built (flow/post_cts.tcl sets
# ::clock_tree_built first), and by flow/sta.tcl on the final layout, one Liberty corner at a time.
# Times in ns, capacitances in pF (the sky130hd Liberty's units).

# Port budgets count from the clock tree's mean arrival at the registers: at_mean_arrival gives
# '-clock CLK' before the tree and adds a -reference_pin after it ('signoff help timing').
set sdc_helper /opt/signoff/sdc.tcl
if {![file readable $sdc_helper]} { error "vcsel_ctrl.sdc: $sdc_helper is missing (signoff's port-budget helper)" }
source $sdc_helper

# --- Clocks ----------------------------------------------------------------------------------
# clk100 for everything but the gearbox's output side; clk200 = 2 x clk100, rising edges aligned,
# both from one source (the plan's 200 MHz / 100 MHz). Two ports, so two create_clocks with
# aligned waveforms: every clk100 -> clk200 path (gearbox) is timed as the synchronous path it is.
set T100 10.0
set T200 5.0
create_clock -name clk100 -period $T100 -waveform [list 0 [expr {$T100 / 2}]] [get_ports clk100]
create_clock -name clk200 -period $T200 -waveform [list 0 [expr {$T200 / 2}]] [get_ports clk200]
# Source jitter and the gap between the flow's RC estimate and extraction: 200 ps on setup,
# 50 ps on hold, every clock.
set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
# The two ports' edges come from one source but through separate wires: another 100 ps of skew
# between them at the pins, on the only crossing (gearbox, and rst_n's release at the gearbox's
# registers; clk100 to clk200).
set_clock_uncertainty -from [get_clocks clk100] -to [get_clocks clk200] -setup 0.30
set_clock_uncertainty -from [get_clocks clk100] -to [get_clocks clk200] -hold 0.15
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# --- Drivers, loads, derates -----------------------------------------------------------------
# Clocks from a clock buffer of drive 8, every other input from a drive-4 buffer of the block
# that drives it (host, bias block, bench sampler).
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports {clk100 clk200}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs -no_clocks]
# th[i]: the heads of two DAC units' gate resistors (one a path) and the route into ostage_pair.
set_load 0.050 [get_ports {th[*]}]
# drv_en: dac_bias's pass switch (W = 20 um) and inverter, and the route; bias_en: the bias
# block's three enable gates and the route.
set_load 0.050 [get_ports {drv_en bias_en}]
# word16: one dff_tg data input of ser16to4 (its transmission gate's diffusion) and the route.
set_load 0.010 [get_ports {word16[*]}]
# reg_rdata, irq: one flop input of the host and the route.
set_load 0.010 [get_ports {reg_rdata[*] irq}]
# 5 % on every cell and net delay, early and late (on-chip variation).
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# --- Port budgets ----------------------------------------------------------------------------
set at100 [at_mean_arrival clk100]
set at200 [at_mean_arrival clk200]

# Every input but bias_ok comes from a flop on clk100 outside (host, reset source, bench sampler):
# -min 2 % of the cycle, the least clock-to-output of this library's flops (dfrtp_1: 0.22 ns at
# ff_n40C_1v95, 0.77 ns at the ss corners).
set T_CQ_MIN [expr {0.02 * $T100}]
# Host bus in, clk100: the host's flop (clock to output 0.8 ns at ss_n40C_1v60) and up to 2 ns of
# wire and buffers take 30 % of the cycle, the decode and the register write the other 70 %.
set host_in [get_ports {reg_addr[*] reg_wdata[*] reg_we reg_re}]
set_input_delay {*}$at100 -max [expr {0.30 * $T100}] $host_in
set_input_delay {*}$at100 -min $T_CQ_MIN $host_in
# chk_word, chk_valid: no load at CHK = 0 (the product); budgeted as the bench sampler's flops on
# clk100 would be with the checker in (CHK = 1), like the host bus.
set chk_in [get_ports {chk_word[*] chk_valid}]
set_input_delay {*}$at100 -max [expr {0.30 * $T100}] $chk_in
set_input_delay {*}$at100 -min $T_CQ_MIN $chk_in
# rst_n: asserts with no clock; its release comes from a clk100 flop outside, whose clock-to-output
# and wire take 20 % of the cycle. The rest carries the release through the reset tree: recovery
# and removal at every flop, the clk200 ones one clk200 cycle (5 ns) after the clk100 edge.
set_input_delay {*}$at100 -max [expr {0.20 * $T100}] [get_ports rst_n]
set_input_delay {*}$at100 -min $T_CQ_MIN [get_ports rst_n]

# reg_rdata and irq out to the host, clk100: 30 % of the cycle for the wire back and the host's
# flop's setup (0.4 ns at ss_n40C_1v60); -min 0.
set host_out [get_ports {reg_rdata[*] irq}]
set_output_delay {*}$at100 -max [expr {0.30 * $T100}] $host_out
set_output_delay {*}$at100 -min 0.0 $host_out
# word16 out to ser16to4, which takes it into a dff_tg on ck200 (setup <= 120 ps at ss): 30 % of
# the clk200 cycle for that setup, the route and the skew of ck200 at the serializer against this
# tree's mean; -min -5 %: word16 holds 0.25 ns after the edge (the dff_tg's hold and that skew).
set_output_delay {*}$at200 -max [expr {0.30 * $T200}] [get_ports {word16[*]}]
set_output_delay {*}$at200 -min [expr {-0.05 * $T200}] [get_ports {word16[*]}]
# th[188:0], bias_en, drv_en: flop outputs into the DACs and the bias block, which no clock takes
# in. Each must settle within half a clk100 cycle of its edge; th steps once a tick and its DAC
# unit ramps its gate over >= 1 ns, so 50 % of the cycle is the bound on the route, -min 0.
set analog_out [get_ports {th[*] bias_en drv_en}]
set_output_delay {*}$at100 -max [expr {0.50 * $T100}] $analog_out
set_output_delay {*}$at100 -min 0.0 $analog_out

# bias_ok: asynchronous (the bias block's comparator), into bringup's two-flop synchroniser and
# nowhere else. The input delay only gives it an arrival; the bound is the wire and buffers up
# to the first flop, 20 % of a clk100 cycle with clock latency ignored, so that the first flop
# keeps most of the cycle to resolve. No hold check: the crossing is asynchronous.
set_input_delay -clock clk100 0.0 [get_ports bias_ok]
# Exception: the asynchronous input's bound (replaces the clk100 setup check on bias_ok).
set_max_delay -ignore_clock_latency [expr {0.20 * $T100}] -from [get_ports bias_ok]
# Exception: no hold check on the asynchronous input (the synchroniser takes any arrival).
set_false_path -hold -from [get_ports bias_ok]

# --- The tick's multicycle paths (therm) ---------------------------------------------------------
# The 1 MHz strobe (tick: stb high one clk100 cycle in 100) gates therm's steps. Proof: th[i] and
# code change only on an edge E that samples stb high (a step; stb is low at E+1) or by clr (st OFF
# or FAULT, or set_lost, which enters FAULT on that edge; at E+1 clr is high again, or st is BIAS,
# where run and to_zero are low, so neither up nor dn is). So at E+1 no step is taken, and no th or
# code register takes in another one's new value before E+2: those paths are 2-cycle paths.
# A register's path to itself (its hold leg; clr's constant) is single cycle. Named here, with no
# path to itself among them:
#   code -> th: code reaches th only through up and dn, into the step's enable (the comparator with
#     goal, the longest of therm's paths);
#   th[0], th[188] -> code: the ends reach code only through the step's enable (the saturation).
# Left single cycle, though also 2-cycle: th[k +- 1] -> th[k] and code -> code (its increment),
# short paths that would need an exception for each register (each one slowed every timing
# update of the flow about threefold).
# Not multicycle: stb itself, up and dn's other sources goal and the state (run, to_zero), clr, and
# the loop's pipeline (modloop): each can change on any edge and is taken in on the next strobe.
# Every other register (tick, bringup, modloop, regs, prbs_gen, gearbox) loads on every edge.
set th_reg [dict create]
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
set th_regs [dict values $th_reg]
set th_ends [list [dict get $th_reg 0] [dict get $th_reg 188]]
# Exception: therm's step from code into every line, a true 2-cycle path (proof above).
set_multicycle_path -setup 2 -from $code_regs -to $th_regs
# Exception: its hold stays on the launch edge.
set_multicycle_path -hold 1 -from $code_regs -to $th_regs
# Exception: therm's step from the two end lines into code, a true 2-cycle path (proof above).
set_multicycle_path -setup 2 -from $th_ends -to $code_regs
# Exception: its hold stays on the launch edge.
set_multicycle_path -hold 1 -from $th_ends -to $code_regs
