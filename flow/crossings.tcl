# tclsh flow/crossings.tcl ?BENCH ...?
# Each block's shortest bench once at the crossings of the specification's ranges that the
# signoff corners leave out, in a configuration written to build/crossings (the project's own
# benches and cells, the locked corners and these), then every printed "name = number" of each
# run into doc/crossings.md. Not part of CI.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# name process vdd temp passives (low, high or typical) reason
set crossings {
    ss_cold ss 1.62 0 high "slow and cold at the lowest supply (a signoff corner)"
    x_ff_low ff 1.62 70 low "fast and hot at the lowest supply"
    x_ss_rc_low ss 1.62 0 low "slow and cold with the passives low"
    x_ff_rc_high ff 1.98 70 high "fast and hot with the passives high"
    x_sf sf 1.8 27 typical "slow NMOS, fast PMOS"
    x_fs fs 1.8 27 typical "fast NMOS, slow PMOS"
}
set benches {loop pedestal taps bank_start cmp_dc ctrl_phases}
if {$argc > 0} { set benches $argv }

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

set commit [string trim [exec git rev-parse --short HEAD]]
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set lines [list "# Corner crossings" "" \
    "Each block's shortest bench, run once at the crossings of the supply, temperature, process and" \
    "passive ranges that the three signoff corners leave out (schematic, tail currents from the" \
    "bank). Run: \`make crossings\` on $commit, $date; every run is one ngspice thread." ""]
lappend lines "| crossing | process | vdd | temp | passives | why |" "|---|---|---|---|---|---|"
foreach {name process vdd temp passives reason} $crossings {
    lappend lines "| $name | $process | $vdd | $temp | $passives | $reason |"
}
set failed {}
set missed {}
foreach bench $benches {
    lappend lines "" "## $bench" ""
    set figures [dict create]
    set names {}
    foreach {name process vdd temp passives reason} $crossings {
        set out $dir/$bench.$name
        # signoff sim exits 1 on a missed row as well as on a run that gave no value: only
        # the second is an error; a missed row is listed with its line
        set status [catch {exec signoff sim $config $bench --corner $name --out $out >& $out.log}]
        set channel [open $out.log r]
        set log [read $channel]
        close $channel
        foreach line [split $log \n] {
            if {[regexp {^row .*, missed } $line]} { lappend missed "$name: $line" }
        }
        if {$status && ([regexp {not measured|no value|rror} $log] || ![regexp {missed} $log])} {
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
    foreach {name -  -  -  -  -} $crossings { append header " $name |"; append rule "---|" }
    lappend lines $header $rule
    foreach figure $names {
        set row "| $figure |"
        foreach {name - - - - -} $crossings {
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
