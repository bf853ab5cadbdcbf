package require tcltest 2.5
namespace import -force ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas mismatch.tcl]

# a run folder with one run.log per sample
proc run_folder {name logs} {
    set dir [file join [temporaryDirectory] $name]
    file delete -force $dir
    set i 0
    foreach text $logs {
        set sample [file join $dir tt_sample_[incr i]]
        file mkdir $sample
        set channel [open [file join $sample run.log] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $dir
}

test mismatch-known {three draws: values in order, mean, sigma (n - 1) and range} -body {
    set dir [run_folder known [list "x\nerr_pct = 2\n" "err_pct = 4\npower_uw = 9\n" "err_pct = 6\n"]]
    set values [mismatch::collect $dir tt err_pct 3]
    set s [mismatch::statistics $values]
    list $values [dict get $s mean] [dict get $s sigma] [dict get $s least] [dict get $s greatest]
} -result {{2 4 6} 4.0 2.0 2 6}

test mismatch-order {the greatest and least are found whichever draw holds them} -body {
    set a [mismatch::statistics {9 1 5}]
    set b [mismatch::statistics {1 9 5}]
    list [dict get $a least] [dict get $a greatest] [dict get $b least] [dict get $b greatest]
} -result {1 9 1 9}

test mismatch-missing-sample {a sample folder short fails} -body {
    mismatch::collect [run_folder short [list "err_pct = 2\n" "err_pct = 4\n"]] tt err_pct 3
} -returnCodes error -match glob -result {no run log for sample 3*}

test mismatch-missing-figure {a log without the figure fails} -body {
    mismatch::collect [run_folder nofigure [list "err_pct = 2\n" "power_uw = 4\n"]] tt err_pct 2
} -returnCodes error -match glob -result {sample 2: expected one line*found 0}

test mismatch-twice {a log with the figure twice fails} -body {
    mismatch::collect [run_folder twice [list "err_pct = 2\nerr_pct = 3\n" "err_pct = 4\n"]] tt err_pct 2
} -returnCodes error -match glob -result {sample 1: expected one line*found 2}

test mismatch-garbled {a figure that is not a number fails} -body {
    mismatch::collect [run_folder garbled [list "err_pct = 2\n" "err_pct = nan\n"]] tt err_pct 2
} -returnCodes error -match glob -result {sample 2: *not a number}

test mismatch-table {the table names the run and every draw} -body {
    set text [mismatch::table [dict create err_pct {2 4 6}] "make ir-mismatch, 2026-12-22"]
    list [regexp {\| 3 \| 6 \|} $text] [regexp {err_pct: mean 4, sigma 2 } $text] \
        [regexp {Run: make ir-mismatch, 2026-12-22} $text]
} -result {1 1 1}

test mismatch-table-two {two figures: one column each, each with its own statistics} -body {
    set text [mismatch::table [dict create err_pct {2 4 6} cmp {1 0 5}] "run"]
    list [regexp {\| sample \| err_pct \| cmp \|} $text] [regexp {\| 2 \| 4 \| 0 \|} $text] \
        [regexp {cmp: mean 2, sigma 2.646 \(n - 1\), least 0, greatest 5} $text]
} -result {1 1 1}

test mismatch-table-uneven {figures with different numbers of draws fail} -body {
    mismatch::table [dict create err_pct {2 4 6} cmp {1 0}] "run"
} -returnCodes error -match glob -result {table: cmp has 2 draws*}

# a post's figures: post.log beside run.log
proc post_folder {name runs posts} {
    set dir [run_folder $name $runs]
    set i 0
    foreach text $posts {
        set channel [open [file join $dir tt_sample_[incr i] post.log] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $dir
}

test mismatch-post {a figure printed by the bench's post is read from post.log} -body {
    mismatch::collect [post_folder post [list "x = 1\n" "x = 1\n"] [list "err_pct = 3\n" "err_pct = 5\n"]] \
        tt err_pct 2
} -result {3 5}

test mismatch-post-and-run {the figure in both run.log and post.log is twice, and fails} -body {
    mismatch::collect [post_folder both [list "err_pct = 3\n" "err_pct = 4\n"] [list "err_pct = 3\n" "y = 1\n"]] \
        tt err_pct 2
} -returnCodes error -match glob -result {sample 1: expected one line*found 2}

cleanupTests
