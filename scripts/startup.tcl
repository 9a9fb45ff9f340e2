#!/usr/bin/env tclsh
# Settling after the supply ramp, from the startup bench's waveforms: the later of din
# (within 1 mV) and sfo (within 5 mV), worst of the two leakage runs. A run whose closing
# 2000 e injection did not fire counts as never settled.

source [file join [file dirname [info script]] meas.tcl]

set ramp_end 1e-6
set window_end 13.9e-6
set never 99.0
# sfo's tolerance is wider because the follower's dc level only sets headroom; 5 mV is about
# 270 e of signal at the follower, far below a stuck amplifier's excursion.
set tolerance {din 1e-3 sfo 5e-3}

set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set fired [meas::read_values [file join $dir run.log] {fire_2000_0 fire_2000_20n}]

set worst {}
foreach leak {0 20n} {
    lassign [meas::read_wrdata [file join $dir startup_$leak]] times din sfo
    set span {}
    foreach t $times {
        if {$t >= $ramp_end && $t <= $window_end} {
            lappend span $t
        }
    }
    set settle {}
    foreach node {din sfo} {
        set values [meas::window $times [set $node] $ramp_end $window_end]
        set t [meas::settle_time $span $values [dict get $tolerance $node]]
        set us [expr {$t == 0 ? 0.0 : ($t - $ramp_end) * 1e6}]
        puts [format "settle_%s_%s_us = %.3f" $node $leak $us]
        lappend settle $us
    }
    set run [meas::worst_max $settle]
    if {[dict get $fired fire_2000_$leak] < 0.5} {
        puts "note: no fire on the 2000 e injection at $leak leakage"
        set run $never
    }
    lappend worst $run
}
puts [format "settle_us = %.3f" [meas::worst_max $worst]]
