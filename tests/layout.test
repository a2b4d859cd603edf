# ==========================================================================
# layout.test   Varactor array generator in Magic
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

proc magic_run {script} {
    global env
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set code [catch {exec magic -dnull -noconsole -rcfile $rcfile $script 2>@1} output]
    list $code $output
}

test layout-whole-numbers {W and L given as whole numbers draw with no problem} -body {
    set gds [file join $root build gds layout_whole_numbers.gds]
    file delete $gds
    lassign [magic_run [file join $cases layout_whole_numbers.tcl]] code output
    set size [expr {[file exists $gds] ? [file size $gds] : 0}]
    file delete $gds
    list $code [regexp -nocase {problem} $output] [expr {$size > 0}]
} -result {0 0 1}

cleanupTests
