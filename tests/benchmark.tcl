# ==========================================================================
# benchmark.tcl   Load candidates per second against one ngspice run
# ==========================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require incphase

set limits [incphase::limits::read_file [file join $root signoff rtps.limits.toml]]
set spec [incphase::spec::read_file [file join $root spec rtps60.tcl] $limits]
set table [incphase::varactor::read_table [file join $root characterise varactor_table.csv]]
set f0 [dict get $spec f0_hz]
set corner [incphase::limits::corner $limits tt]

# Candidate: C1 IMOS 8 x 1/0.5 um, C2 D=S=B 8 x 1/0.25 um, L1 150 pH, L2 100 pH
set states {}
set loads {}
foreach point [incphase::varactor::sweep $table tt imos 8 1 0.5] {
    lassign $point voltage imos
    set dsb [incphase::varactor::row $table tt dsb 8 1 0.25 $voltage]
    lappend states [dict create l1 150e-12 l2 100e-12 \
        c1s [expr {[dict get $imos c_ff] * 1e-15}] c1a [expr {[dict get $imos ca_ff] * 1e-15}] \
        c1p [expr {[dict get $imos cp_ff] * 1e-15}] c2 [expr {[dict get $dsb c_ff] * 1e-15}]]
    lappend loads [incphase::load::values_with $imos $dsb \
        [incphase::rtps::spiral_element $spec $corner 150e-12] \
        [incphase::rtps::spiral_element $spec $corner 100e-12] 1e-12 [dict get $spec mim_r_ohm] $f0]
}

# Closed form, every state at f0
set repeats 200
set start [clock microseconds]
for {set run 0} {$run < $repeats} {incr run} {
    foreach state $states {
        dict with state {}
        incphase::cx::gamma [incphase::load::closed_form $f0 $l1 $l2 $c1s $c1a $c1p $c2] 50
    }
}
set closed [expr {([clock microseconds] - $start) / 1e6 / $repeats}]

# Network solver: lossy hybrid and both loads, every state at f0, as the
# sweeps of the search take them
set hybrid [incphase::hybrid::corner_netlist lp2 [expr {1.015 * $f0}] $spec $corner]
set inputs [lmap values $loads {incphase::sizer::gamma_inputs $values}]
set repeats 20
set start [clock microseconds]
for {set run 0} {$run < $repeats} {incr run} {
    set smatrix [incphase::network::sparams $hybrid {1 2 3 4} 50 $f0]
    foreach load $inputs {
        lassign $load state l1 l2 cbyp
        set gamma [incphase::sizer::gamma $state $f0 $l1 $l2 $cbyp 50]
        incphase::rtps::two_port $smatrix $gamma $gamma
    }
}
set network [expr {([clock microseconds] - $start) / 1e6 / $repeats}]

# One ngspice run of the same candidate's ideal load, every state at f0
set folder [file join $root build benchmark]
file mkdir $folder
incphase::load::ideal_deck [file join $folder deck.sp] $f0 $states
set start [clock microseconds]
exec sh -c {cd "$1" && OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1} sh $folder
set spice [expr {([clock microseconds] - $start) / 1e6}]
incphase::load::read_ideal_log [file join $folder ngspice.log] [llength $states]

puts [format "benchmark: one candidate, %d states at %g GHz" [llength $states] [expr {$f0 / 1e9}]]
puts [format "  closed form      %8.2f ms  %8.1f candidates/s  %6.0f times one ngspice run" \
    [expr {$closed * 1e3}] [expr {1 / $closed}] [expr {$spice / $closed}]]
puts [format "  network solver   %8.2f ms  %8.1f candidates/s  %6.1f times one ngspice run" \
    [expr {$network * 1e3}] [expr {1 / $network}] [expr {$spice / $network}]]
puts [format "  ngspice .ac run  %8.2f ms" [expr {$spice * 1e3}]]
