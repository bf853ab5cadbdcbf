# Runs every tests/*.test in this interpreter; ends with one line "N passed, N failed[, ...]".
#   tclsh tests/all.tcl ?tcltest options, e.g. -match ir-*?
# Listed misses (tests/misses.txt: name, reason) still run; a failure among them is printed as
# "listed miss: NAME reason" and counted apart, and a listed miss that passes is printed too.

package require Tcl 8.6
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]

set misses [dict create]
set f [open [file join $here misses.txt]]
foreach line [split [read $f] \n] {
    set line [string trim $line]
    if {$line eq {} || [string index $line 0] eq "#"} continue
    regexp {^(\S+)\s*(.*)$} $line -> name reason
    dict set misses $name $reason
}
close $f

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    bielet-tests-[pid]]
file mkdir $scratch

tcltest::configure -testdir $here -tmpdir $scratch -singleproc 1 {*}$argv

array set count {passed 0 failed 0 skipped 0 miss 0 miss_passed 0}
set report {}

# every test is counted here from tcltest's own tallies, one call at a time
rename ::tcltest::test ::tcltest::PlainTest
proc ::tcltest::test {name args} {
    global count misses report
    variable numTests
    set before [array get numTests]
    set code [catch {uplevel 1 [list ::tcltest::PlainTest $name {*}$args]} result options]
    array set old $before
    if {$numTests(Failed) > $old(Failed)} {
        if {[dict exists $misses $name]} {
            incr count(miss)
            lappend report "listed miss: $name [dict get $misses $name]"
        } else {
            incr count(failed)
        }
    } elseif {$numTests(Skipped) > $old(Skipped)} {
        incr count(skipped)
    } elseif {$numTests(Passed) > $old(Passed)} {
        incr count(passed)
        if {[dict exists $misses $name]} {
            incr count(miss_passed)
            lappend report "listed miss now passes: $name ([dict get $misses $name])"
        }
    }
    return -options $options $result
}

set files [lsort [glob -directory $here *.test]]
foreach file $files {
    puts [file tail $file]
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "test file error: [file tail $file]: $message"
        incr count(failed)
    }
}
file delete -force $scratch

foreach line $report { puts $line }
set summary "$count(passed) passed, $count(failed) failed"
if {$count(skipped)} { append summary ", $count(skipped) skipped" }
if {$count(miss)} { append summary ", $count(miss) listed [expr {$count(miss) == 1 ? "miss" : "misses"}]" }
puts $summary
exit [expr {$count(failed) > 0}]
