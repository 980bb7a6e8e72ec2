# ------------------------------------------------------------------------------------------------
# post_cts.tcl: clock balance, reset delays and repair after CTS
# ------------------------------------------------------------------------------------------------

# ---- setup --------------------------------------------------------------------------------------
# The flow has unset SDC_FILE by this stage, so the SDC's path comes as VCSEL_SDC.
if {![info exists ::env(VCSEL_SDC)] || ![file readable $::env(VCSEL_SDC)]} {
    error "post_cts.tcl: VCSEL_SDC names no readable SDC"
}
source /opt/signoff/sdc.tcl

set_propagated_clock [all_clocks]
estimate_parasitics -placement

# ---- 1. clk200 balanced against clk100 ----------------------------------------------------------
# clk200 is 2 x clk100 from one source, rising edges aligned, but the tree builder makes one tree a
# clock port. clk100's reaches about 830 registers through three levels of clkbuf_16 and clk200's
# the gearbox's 34 through two, so clk200 arrived about 1.1 ns earlier at the slow corner and the
# crossing and rst_n's recovery at the clk200 registers fell to -0.35 ns. Clock buffers (clkbuf_4)
# go in front of clk200's root until both mean arrivals agree at the slow corner within half a
# buffer (about 0.1 ns). Item 3 covers the drift at the other corners.
proc vcsel_latencies {} {
    set out {}
    foreach corner {slow fast} {
        dict set out $corner [list [mean_clock_arrival clk100 $corner] [mean_clock_arrival clk200 $corner]]
    }
    return $out
}
proc vcsel_log_latencies {when lat} {
    dict for {corner pair} $lat {
        lassign $pair l100 l200
        puts [format "vcsel_clock_balance %s %s: clk100 %.3f ns, clk200 %.3f ns, difference %+.3f ns" \
            $when $corner $l100 $l200 [expr {$l100 - $l200}]]
    }
}

# clk200's root, where the buffers go
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set bterm [$block findBTerm clk200]
if {$bterm eq "NULL" || [$bterm getNet] eq "NULL"} { error "post_cts.tcl: no net on port clk200" }
set root_net [$bterm getNet]
set roots [$root_net getITerms]
if {[llength $roots] != 1} {
    error "post_cts.tcl: clk200's port net drives [llength $roots] pins, not the tree's one root"
}
lassign [[[lindex $roots 0] getInst] getLocation] root_x root_y
set at [list [expr {double($root_x) / $dbu}] [expr {double($root_y) / $dbu}]]

proc vcsel_insert_clk200_buffer {i at} {
    set block [ord::get_db_block]
    set net [[$block findBTerm clk200] getNet]
    set inst [insert_buffer -net [$net getName] -buffer_cell sky130_fd_sc_hd__clkbuf_4 \
        -buffer_name vcsel_clk200_bal$i -net_name vcsel_clk200_bal_net$i -location $at]
    set db_inst [$block findInst [get_full_name $inst]]
    if {$db_inst eq "NULL"} { error "post_cts.tcl: the buffer in front of clk200's root is not in the database" }
    foreach iterm [$db_inst getITerms] {
        if {[$iterm isOutputSignal]} { [$iterm getNet] setSigType CLOCK }
    }
    estimate_parasitics -placement
}

# Balance
set lat0 [vcsel_latencies]
vcsel_log_latencies before $lat0
lassign [dict get $lat0 slow] l100 l200
set diff0 [expr {$l100 - $l200}]
set added 0
if {$diff0 > 0.1} {
    # One buffer measures the step, then as many more as the difference holds, rounded.
    vcsel_insert_clk200_buffer 0 $at
    incr added
    set step [expr {[lindex [dict get [vcsel_latencies] slow] 1] - $l200}]
    if {$step <= 0.0} { error "post_cts.tcl: a buffer in front of clk200's root added no delay" }
    set n [expr {max(1, round($diff0 / $step))}]
    while {$added < $n} {
        vcsel_insert_clk200_buffer $added $at
        incr added
    }
    # The first buffer drives more wire than the rest: one more while half a step is still left.
    while {$added < 20} {
        lassign [dict get [vcsel_latencies] slow] l100 l200
        if {$l100 - $l200 <= $step / 2} break
        vcsel_insert_clk200_buffer $added $at
        incr added
    }
}
puts "vcsel_clock_balance buffers $added"
vcsel_log_latencies after [vcsel_latencies]

# ---- 2. port budgets from the built tree --------------------------------------------------------
# The SDC is read again with ::clock_tree_built set, so that every port delay counts from the mean
# clock arrival at the registers. The flow's own repair at CTS is off (SKIP_CTS_REPAIR_TIMING).
set ::clock_tree_built 1
source $::env(VCSEL_SDC)

# ---- 3. hold uncertainty on the crossing --------------------------------------------------------
# Raise the crossing's hold uncertainty by 0.2 ns to 0.35 ns, in the flow only, because extraction
# at the sign-off corners put clk200 later against clk100 than the flow's estimate, by 0.08 to
# 0.20 ns at the fast libraries and 0.21 to 0.50 ns at the slow ones (clk100's heavily loaded
# clkbuf_16 stages are 18 % faster hot, clk200's are not). At the slow libraries the crossing's data
# start 0.77 ns after the clock and need no more, but its reset pins do (item 4). The flow's later
# SDCs keep it.
set_clock_uncertainty -from [get_clocks clk100] -to [get_clocks clk200] -hold 0.35
estimate_parasitics -placement

# ---- 4. rst_n's release at the clk200 registers -------------------------------------------------
# The gearbox's removal check wants the release 0.84 ns (ss_n40C_1v60) after the clk200 edge, which
# the launching clk100 edge may precede. The flow's hold repair left these pins 0.54 ns short while
# their recovery had over 1 ns to spare. Buffers go in front of them a level at a time until removal
# slack reaches the hold margin at the fast corner, and the margin plus 0.8 ns at the slow one, while
# recovery's estimate stays above -0.3 ns. The placement estimate puts rst_n's long trunk about
# 0.75 ns slower at ss than its routed wires, so the routed removal at ss_100C_1v60 came out 0.79 ns
# under this stage's figure, and the routed recovery 0.72 ns over it (six levels: 0.699 ns removal
# and 0.468 ns recovery here, -0.089 and +1.186 ns routed). They are clkbuf_8, because
# a buf_1 on 16 of the pins took 1.7 ns at ss and shut the window.
proc vcsel_async_pins {clock} {
    set pins {}
    foreach reg [all_registers -clock $clock -cells] {
        foreach pin [get_pins -of_objects $reg] {
            if {[get_property $pin lib_pin_name] in {RESET_B SET_B}} { lappend pins $pin }
        }
    }
    return $pins
}
# One clkbuf_8 in front of the given pins of each net, at the centre of those pins (the detailed
# placement after the repair legalises it).
proc vcsel_delay_pins {pins buffer_prefix net_prefix} {
    set by_net [dict create]
    foreach pin $pins { dict lappend by_net [get_full_name [get_nets -of_objects $pin]] $pin }
    set dbu [[ord::get_db_block] getDbUnitsPerMicron]
    set k 0
    dict for {net loads} $by_net {
        set xs 0.0
        set ys 0.0
        foreach pin $loads {
            lassign [[sta::sta_to_db_inst [get_cells -of_objects $pin]] getLocation] x y
            set xs [expr {$xs + $x}]
            set ys [expr {$ys + $y}]
        }
        set at [list [expr {$xs / [llength $loads] / $dbu}] [expr {$ys / [llength $loads] / $dbu}]]
        # Not dont_touch: with it, the hold repair crashed on the trunk (RSZ-3009, no loads left).
        insert_buffer -net $net -load_pins $loads -buffer_cell sky130_fd_sc_hd__clkbuf_8 \
            -buffer_name ${buffer_prefix}_$k -net_name ${net_prefix}_$k -location $at
        incr k
    }
    estimate_parasitics -placement
}
proc vcsel_slack {pins corner kind} {
    sta::redirect_string_begin
    report_checks -to $pins -path_delay $kind -corner $corner -format end -group_path_count 1 -digits 4
    set text [sta::redirect_string_end]
    if {![regexp {(-?[0-9.]+) \((MET|VIOLATED)\)} $text -> slack]} {
        error "post_cts.tcl: no $kind slack at the clk200 reset pins ($corner):\n$text"
    }
    return $slack
}

# Delay levels
set rst_pins [vcsel_async_pins clk200]
if {[llength $rst_pins] == 0} { error "post_cts.tcl: no asynchronous pin on a clk200 register" }
set margin [expr {[info exists ::env(HOLD_SLACK_MARGIN)] ? $::env(HOLD_SLACK_MARGIN) : 0.0}]
set gates 0
while {[vcsel_slack $rst_pins fast min] < $margin || [vcsel_slack $rst_pins slow min] < $margin + 0.8} {
    if {[vcsel_slack $rst_pins slow max] < -0.3 || $gates >= 12} {
        # the window is shut: leave it to the sign-off timing, which reports the shortfall
        puts "vcsel_rst200 stopped: recovery's estimate would fall under -0.3 ns at the slow corner"
        break
    }
    vcsel_delay_pins $rst_pins vcsel_rst200_dly$gates vcsel_rst200_net$gates
    incr gates
}
puts [format "vcsel_rst200 delay gates %d deep: removal %.3f / %.3f ns (slow / fast), recovery %.3f ns" \
    $gates [vcsel_slack $rst_pins slow min] [vcsel_slack $rst_pins fast min] [vcsel_slack $rst_pins slow max]]

# ---- 5. rst_n's release at late-clocked clk100 registers ----------------------------------------
# u_gen's history registers are clocked 0.18 ns after the mean, and their removal check wants the
# release after that edge. The flow's hold repair made no move on them, 0.03 ns short of its margin,
# and once routed they missed removal at ss_100C_1v60 by 3 ps. Every reset net holding a pin under
# the hold margin plus 0.1 ns at either corner gets a clkbuf_8 in front of all its register pins, a
# level at a time, since their recovery has over 5 ns to spare. Buffering only the short pins
# unloaded the net's driver, and its other pins then came out short on the next level.
proc vcsel_short_removal {clock target} {
    set by_net [dict create]
    set short_nets [dict create]
    foreach pin [vcsel_async_pins $clock] {
        set net [get_full_name [get_nets -of_objects $pin]]
        dict lappend by_net $net $pin
        set slack [get_property $pin slack_min]
        if {$slack eq ""} { error "post_cts.tcl: no removal slack at [get_full_name $pin]" }
        if {$slack < $target} { dict set short_nets $net 1 }
    }
    set pins {}
    foreach net [dict keys $short_nets] { lappend pins {*}[dict get $by_net $net] }
    return $pins
}

# Delay levels
set levels 0
while {[llength [set short [vcsel_short_removal clk100 [expr {$margin + 0.1}]]]] > 0 && $levels < 4} {
    foreach pin $short {
        if {[get_property $pin slack_max] < 1.0} {
            error "post_cts.tcl: [get_full_name $pin] has under 1 ns of recovery slack"
        }
    }
    vcsel_delay_pins $short vcsel_rst100_dly$levels vcsel_rst100_net$levels
    puts "vcsel_rst100 level $levels: [llength $short] pins"
    incr levels
}
puts "vcsel_rst100 delay gates $levels deep, [llength $short] pins on nets still short"

# ---- 6. setup repair ----------------------------------------------------------------------------
# Repair 0.5 ns above the flow's setup margin, because with the padded cells and the narrowed met1
# and met2 the global routes came out 0.6 to 0.8 ns slower at ss_n40C_1v60 than this stage's
# estimate, and the repair on them stalled near zero on modloop's S2.
set setup_margin [expr {[info exists ::env(SETUP_SLACK_MARGIN)] ? $::env(SETUP_SLACK_MARGIN) : 0.0}]
repair_timing_helper -setup_margin [expr {$setup_margin + 0.5}]
detailed_placement
check_placement -verbose
