set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl run_env.tcl]
source [file join $root tcl spice_run.tcl]
source [file join $root tcl model_blocks.tcl]
source [file join $root tcl model_compare.tcl]
source [file join $root tcl model_random.tcl]

set random_searches 10000

set table_points 37        ;# model grid, 0 V to VDD
set sweep_points 181       ;# line run, for the trip point
set capacitance_points 19

# Line 0 misses search 2 on one bit after matching search 1
set trace_line 0
set trace_search 2

# MODEL

proc compile_model {directory} {
    global root
    set vvp [file join $directory tcam_model.vvp]
    if {[catch {exec iverilog -g2012 -Wall -o $vvp \
                    [file join $root model tcam_model.sv] \
                    [file join $root model tcam_model_run.sv] \
                    [file join $root rtl tcam_prienc.sv] >& [file join $directory iverilog.log]} message]} {
        return -code error "iverilog failed, see iverilog.log: $message"
    }
    return $vvp
}

proc write_table_file {path table} {
    set channel [open $path w]
    foreach pattern [dict get $table entries] {
        puts $channel "entry $pattern"
    }
    foreach key [dict get $table keys] {
        puts $channel "key $key"
    }
    close $channel
}

# The transistor line of the traced search, as time from its rising edge
proc write_transistor_trace {wave edges path} {
    global trace_line trace_search
    set from [lindex $edges $trace_search 0]
    set to [lindex $edges $trace_search+1 0]
    set channel [open $path w]
    foreach time [wave::scale $wave] volts [wave::column $wave v(xmacro.ml$trace_line)] {
        if {$time >= $from && $time < $to} {
            puts $channel [format "%.6e %.6e" [expr {$time - $from}] $volts]
        }
    }
    close $channel
}

# A side with no fall at all prints -1
proc Nanoseconds {seconds} {
    if {$seconds eq ""} {
        return -1
    }
    format %.4f [expr {1e9 * $seconds}]
}

# MAIN

proc main {part} {
    global root table_points sweep_points capacitance_points trace_line trace_search
    global random_searches
    if {$part ni {compare random}} {
        return -code error "usage: model_bench.tcl compare|random"
    }
    set directory [setting SIGNOFF_DIR]
    set vdd [supply]
    cd $directory
    spice_init $directory

    # The transistor search needs nothing from the block runs, so it runs
    # beside them
    if {$part eq "compare"} {
        set table [model_stim::write $directory]
        encoder_wrapper $directory
        render model_search.sp search.sp {}
        set ::search [ngspice_start search.sp search.log]
    }

    # Line currents, capacitances and trip point
    set steps [expr {$sweep_points - 1}]
    set biases {}
    for {set p 0} {$p < $capacitance_points} {incr p} {
        lappend biases [format %.6g [expr {$vdd * $p / ($capacitance_points - 1)}]]
    }
    render model_line.sp line.sp [list {$VDD} $vdd {$STEP} [format %.8g [expr {$vdd / $steps}]] \
                                      {$AC_POINTS} [join $biases " "]]
    ngspice line.sp line.log {line_dc.dat line_ac.dat}
    set dc [model_blocks::line_dc line_dc.dat $vdd]
    set ac [model_blocks::line_ac line_ac.dat]
    set trip [dict get $dc trip_v]

    # Strobes and sense delay
    set netlist [read_text [setting SIGNOFF_NETLIST]]
    if {[regexp {\mx1_swb\M} $netlist]} {
        set model_blocks::switch_node x1_swb
    }
    render model_timing.sp timing.sp [list {$SWITCH} $model_blocks::switch_node]
    ngspice timing.sp timing.log {timing.dat}
    set timing [model_blocks::timing timing.dat $vdd $trip]

    set period [dict get $model_stim::timing clock_period]
    set scalars [dict create vdd $vdd vref [expr {$vdd / 2}] clock_period $period \
                     clock_duty [dict get $model_stim::timing clock_duty] trip_v $trip]
    foreach name {trip_fall_v t_reset_rise reset_tau t_source_on d_predict d_cut d_sae_clock
                  d_sae_predict d_miss_sae d_miss_cut sense_rise_a sense_rise_b sense_fall_a
                  sense_fall_b} {
        dict set scalars $name [dict get $timing $name]
    }
    set tables [model_blocks::tables $dc $ac $vdd $table_points]
    model_blocks::write_params model_params.txt $scalars $tables
    set vvp [compile_model $directory]

    set source [lindex [dict get $tables i_source] 0]
    set middle [expr {($table_points - 1) / 2}]
    set figures [list \
        trip_v [format %.4f $trip] \
        trip_fall_v [format %.4f [dict get $scalars trip_fall_v]] \
        source_ua [format %.2f [expr {1e6 * $source}]] \
        stack_half_vdd_ua [format %.2f [expr {1e6 * [lindex [dict get $tables i_stack] $middle]}]] \
        leak_half_vdd_na [format %.4f [expr {-1e9 * [lindex [dict get $tables i_leak] $middle]}]] \
        c_line_half_vdd_ff [format %.2f [expr {1e15 * [lindex [dict get $tables c_line] $middle]}]] \
        c_replica_half_vdd_ff [format %.2f [expr {1e15 * [lindex [dict get $tables c_replica] $middle]}]] \
        source_on_ns [format %.4f [expr {1e9 * [dict get $scalars t_source_on]}]] \
        predict_delay_ns [format %.4f [expr {1e9 * [dict get $scalars d_predict]}]] \
        cut_delay_ns [format %.4f [expr {1e9 * [dict get $scalars d_cut]}]] \
        sae_clock_ns [format %.4f [expr {1e9 * [dict get $scalars d_sae_clock]}]] \
        sae_predict_ns [format %.4f [expr {1e9 * [dict get $scalars d_sae_predict]}]] \
        miss_sae_ns [format %.4f [expr {1e9 * [dict get $scalars d_miss_sae]}]] \
        miss_cut_ns [format %.4f [expr {1e9 * [dict get $scalars d_miss_cut]}]] \
        sense_fall_points [dict get $timing sense_fall_points] \
        miss_points [dict get $timing miss_points] \
        undecided_lines [dict get $timing undecided_lines]]

    if {$part eq "random"} {
        # Random tables, with the parameters of this run's own block runs
        set counts [model_random::run $vvp model_params.txt model_random.txt model_random.log \
                        $random_searches 1]
        lappend figures \
            missed_hits [dict get $counts missed_hits] \
            false_hits [dict get $counts false_hits] \
            random_searches [dict get $counts searches] \
            random_hits [dict get $counts hits] \
            random_missed_lines [dict get $counts missed_lines] \
            random_false_lines [dict get $counts false_lines]
        foreach {name value} $figures {
            puts "$name = $value"
        }
        return
    }

    # Transistor search
    set search $::search
    unset ::search
    ngspice_finish $search search.sp search.log {search.dat cpu.txt}
    set wave [wave::read search.dat]
    set edges [model_compare::clock_edges $wave $vdd]
    set transistor_keys [model_compare::transistor_keys $wave $edges $vdd]
    set transistor_falls [model_compare::transistor_falls $wave $edges \
                              [model_compare::one_bit_falls $table] $vdd]
    write_transistor_trace $wave $edges transistor_trace.dat

    # The model on the same table and keys
    write_table_file model_table.txt $table
    model_random::vvp $vvp model_given.log [list +params=model_params.txt +mode=given \
        +table=model_table.txt +out=model_given.txt +trace=model_trace.dat \
        +trace_line=$trace_line +trace_search=$trace_search]
    set model [model_compare::read_model model_given.txt]
    lassign [model_compare::delay_error $transistor_falls $model] delay_transistor delay_model error missing

    set figures [linsert $figures 0 \
        delay_error_pct [format %.3f $error] \
        addresses_identical [model_compare::addresses_identical $transistor_keys $model] \
        eval_delay_transistor_ns [Nanoseconds $delay_transistor] \
        eval_delay_model_ns [Nanoseconds $delay_model] \
        falls_missing $missing]
    lappend figures cpu_s [format %.2f [cpu_seconds cpu.txt]]
    foreach {name value} $figures {
        puts "$name = $value"
    }
}

# A search still running when a block run fails is ended with the bench
if {[catch {main [lindex $argv 0]} message]} {
    if {[info exists ::search]} {
        catch {exec kill {*}[pid $::search]}
        catch {close $::search}
    }
    puts stderr "model_bench: $message"
    exit 1
}
