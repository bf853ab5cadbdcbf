# tclsh flow/crossings.tcl ?-j N? ?-report? ?BENCH ...?
# Each block's shortest bench once at the crossings of the specification's ranges that the
# signoff corners leave out, and the whole IP (ir10k) at the skewed processes at the lowest
# supply and 70 C (R24), in a configuration written to build/crossings (the project's own
# benches and cells, with the cores as signoff/bielet.toml gives them, the locked corners and
# these), then every printed "name = number" of each run into doc/crossings.md. -j N runs N
# benches at once, one ngspice thread each; -report writes doc/crossings.md again from the runs
# already in build/crossings, with the commit and date they were made on. Not part of CI.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# name process vdd temp passives reason
set crossings {
    ss_cold ss 1.62 0 high "slow and cold at the lowest supply (a signoff corner)"
    x_ff_low ff 1.62 70 low "fast and hot at the lowest supply"
    x_ss_rc_low ss 1.62 0 low "slow and cold with the passives low"
    x_ff_rc_high ff 1.98 70 high "fast and hot with the passives high"
    x_sf sf 1.8 27 typical "slow NMOS, fast PMOS"
    x_fs fs 1.8 27 typical "fast NMOS, slow PMOS"
    x_sf_hot sf 1.62 70 typical "slow NMOS, fast PMOS at the lowest supply and 70 C"
    x_fs_hot fs 1.62 70 typical "fast NMOS, slow PMOS at the lowest supply and 70 C"
}
# the crossings each bench runs at: the block benches at the first six; the logic also at the
# two skewed hot ones, where the whole IP once lost a slot every fourth period (R24); the whole
# IP at those two alone, since CI runs it at the three signoff corners
set blocks {ss_cold x_ff_low x_ss_rc_low x_ff_rc_high x_sf x_fs}
set skewed {x_sf_hot x_fs_hot}
set at [dict create loop $blocks pedestal $blocks taps $blocks bank_start $blocks \
    cmp_dc $blocks ctrl_phases [concat $blocks $skewed] ir10k $skewed]
set benches {loop pedestal taps bank_start cmp_dc ctrl_phases ir10k}
set jobs 1
if {[lindex $argv 0] eq "-j"} {
    set jobs [lindex $argv 1]
    set argv [lrange $argv 2 end]
    if {![string is integer -strict $jobs] || $jobs < 1} { error "-j needs a whole number, got '$jobs'" }
}
set report_only 0
if {[lindex $argv 0] eq "-report"} {
    set report_only 1
    set argv [lrange $argv 1 end]
}
if {[llength $argv] > 0} { set benches $argv }
foreach bench $benches {
    if {![dict exists $at $bench]} { error "no crossings listed for bench '$bench'" }
}

set dir build/crossings
file mkdir $dir
set config $dir/crossings.toml
set channel [open signoff/bielet.toml r]
set text [read $channel]
close $channel
# the planted faults belong to signoff runs, not to these records
regsub -all {\n\[\[fault\]\][^\[]*} $text "\n" text
foreach {name process vdd temp passives reason} $crossings {
    if {[string match x_* $name]} {
        append text "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp\n"
        if {$passives ne "typical"} { append text "res = \"$passives\"\ncap = \"$passives\"\n" }
    }
}
# a block bench that no signoff row reads is added here from benches/NAME.sp
foreach bench $benches {
    if {![regexp "\nname = \"$bench\"\ndeck" $text]} {
        append text "\n\[\[bench\]\]\nname = \"$bench\"\ndeck = \"benches/$bench.sp\"\n"
    }
}
set channel [open $config w]
puts -nonewline $channel $text
close $channel

# the commit and date of the runs, kept beside them for -report
if {$report_only} {
    set channel [open $dir/made_on.txt r]
    lassign [read $channel] commit date
    close $channel
} else {
    set commit [string trim [exec git rev-parse --short HEAD]]
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    set channel [open $dir/made_on.txt w]
    puts $channel "$commit $date"
    close $channel
}
set lines [list "# Corner crossings" "" \
    "Each block's shortest bench, run once at the crossings of the supply, temperature, process and" \
    "passive ranges that the three signoff corners leave out, and the whole IP (ir10k) at the skewed" \
    "processes at the lowest supply and 70 C; cores as signoff/bielet.toml gives them (extracted" \
    "where it names their layout), tail currents from the bank. Run: \`make crossings\` on $commit," \
    "$date; every run is one ngspice thread. A bench's table has a column for each crossing it" \
    "runs at; the others are not run for it." ""]
lappend lines "| crossing | process | vdd | temp | passives | why |" "|---|---|---|---|---|---|"
foreach {name process vdd temp passives reason} $crossings {
    lappend lines "| $name | $process | $vdd | $temp | $passives | $reason |"
}
set failed {}
set missed {}
# every run first, N at once; signoff sim exits 1 on a missed row as well as on a run that gave
# no value, so a run's status is read from its log below
set runs {}
foreach bench $benches {
    foreach name [dict get $at $bench] {
        # the whole IP's runs are the longest: they start first
        if {$bench eq "ir10k"} { set runs [linsert $runs 0 $bench $name] } else { lappend runs $bench $name }
    }
}
set running 0
set status [dict create]
# each run's output goes to its log as it comes; at its end close gives its exit status
proc collect {channel log key} {
    global running status
    puts -nonewline $log [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    dict set status $key [catch {close $channel}]
    close $log
    incr running -1
}
if {$report_only} { set runs {} }
foreach {bench name} $runs {
    while {$running >= $jobs} { vwait running }
    set out $dir/$bench.$name
    file delete -force $out
    set channel [open "|signoff sim $config $bench --corner $name --out $out 2>@1" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $channel [open $out.log w] $bench.$name]
    incr running
}
while {$running > 0} { vwait running }

foreach bench $benches {
    set names_at [dict get $at $bench]
    lappend lines "" "## $bench" ""
    set figures [dict create]
    set names {}
    foreach name $names_at {
        set out $dir/$bench.$name
        set log {}
        if {$report_only && ![file readable $out.log]} {
            error "-report: no run of $bench at $name in $dir"
        }
        if {[file readable $out.log]} {
            set channel [open $out.log r]
            set log [read $channel]
            close $channel
        }
        foreach line [split $log \n] {
            if {[regexp {^row .*, missed } $line]} { lappend missed "$bench at $name: $line" }
        }
        # a row's own line may name an error figure (ir_error), so only the other lines are
        # searched for an error
        set other [join [lsearch -all -inline -not -regexp [split $log \n] {^row }] \n]
        set error_line [regexp {not measured|no value|rror} $other]
        set missed_row [regexp {missed} $log]
        # -report has no exit status: a missed row, an error line or an empty log stands for a
        # non-zero exit
        if {$report_only} {
            dict set status $bench.$name [expr {$missed_row || $log eq {} || $error_line}]
        }
        # a non-zero exit is an error unless the log shows only missed rows
        if {[dict get $status $bench.$name] && ($error_line || !$missed_row)} {
            lappend failed "$bench at $name"
        }
        # a bench with a post prints its figures in post.log
        foreach log [list $out/spec/$bench/$name/run.log $out/spec/$bench/$name/post.log] {
            if {![file readable $log]} continue
            set channel [open $log r]
            foreach line [split [read $channel] \n] {
                if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
                    if {$figure ni $names} { lappend names $figure }
                    dict lappend figures $figure,$name $value
                }
            }
            close $channel
        }
    }
    set header "| figure |"
    set rule "|---|"
    foreach name $names_at { append header " $name |"; append rule "---|" }
    lappend lines $header $rule
    foreach figure $names {
        set row "| $figure |"
        foreach name $names_at {
            set values [expr {[dict exists $figures $figure,$name] ? [dict get $figures $figure,$name] : "no run"}]
            append row " [join $values {, }] |"
        }
        lappend lines $row
    }
}
if {[llength $missed]} {
    lappend lines "" "## Rows missed at a crossing" ""
    foreach line $missed { lappend lines "- $line" }
}
if {[llength $failed]} {
    lappend lines "" "Runs that ended in an error (their logs are in build/crossings): [join $failed {; }]."
}
set channel [open doc/crossings.md w]
puts $channel [join $lines \n]
close $channel
puts "doc/crossings.md written; [llength $failed] runs ended in an error"
