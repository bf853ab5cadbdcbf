# The loop bench (benches/loop.sp) cuts the memory cell's A loop inside the cell, so it carries
# bench-local copies of three IP subcircuits: loop_mem (sgc_mem with XTXA2's far side on the
# port gi), loop_q (sgc_core_q) and the local quad of loop_core (sgc_core's XQD, XR1, XR2,
# XQ1 to XQ4). These tests hold each copy to its source, device for device, so that a change
# to the IP that the copy does not follow fails here instead of measuring a stale circuit.
package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# device lines of subcircuit NAME in TEXT, continuations joined, comments and blanks dropped;
# an error if the subcircuit is absent or never ends
proc devices {text name} {
    set inside 0
    set out {}
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [lindex $words 1] eq $name} { set inside 1 }
            continue
        }
        if {$first eq ".ends"} { return $out }
        if {$first eq "" || [string index $first 0] eq "*"} continue
        lappend out [join $words " "]
    }
    error [expr {$inside ? "subcircuit $name never ends" : "no subcircuit $name"}]
}

# the devices of ORIG with the substitutions MAP (device name -> {node index, new node}) and
# every word OLD of RENAME put to NEW, against COPY: empty when equal, else the first difference
proc copydiff {orig copy {map {}} {rename {}}} {
    set want {}
    foreach line $orig {
        set words [split $line " "]
        set dev [lindex $words 0]
        if {[dict exists $map $dev]} {
            lassign [dict get $map $dev] index node
            lset words $index $node
        }
        set words [lmap w $words { expr {[dict exists $rename $w] ? [dict get $rename $w] : $w} }]
        lappend want [join $words " "]
    }
    if {[llength $want] != [llength $copy]} {
        return "[llength $copy] devices in the copy against [llength $want]"
    }
    foreach a $want b $copy {
        if {$a ne $b} { return "copy has '$b' where the source gives '$a'" }
    }
    return {}
}

# sgc_core's local quad: the device lines before the first memory cell
proc quad {lines} {
    set out {}
    foreach line $lines {
        if {[string match Xmem* $line]} break
        lappend out $line
    }
    return $out
}

set mem_ip [slurp [file join $root ip sgc_mem.spice]]
set core_ip [slurp [file join $root ip sgc_core.spice]]
set bench [slurp [file join $root benches loop.sp]]
set xtxa2 {XTXA2 {3 gi}}

test benchcopy-loop-mem {loop_mem is sgc_mem with only XTXA2's far side moved to gi} -body {
    copydiff [devices $mem_ip sgc_mem] [devices $bench loop_mem] $xtxa2
} -result {}

test benchcopy-loop-q {loop_q is sgc_core_q device for device} -body {
    copydiff [devices $core_ip sgc_core_q] [devices $bench loop_q]
} -result {}

test benchcopy-loop-quad {loop_core's quad is sgc_core's, on loop_q} -body {
    copydiff [quad [devices $core_ip sgc_core]] [quad [devices $bench loop_core]] {} \
        {sgc_core_q loop_q}
} -result {}

# the comparison itself: a copy that drifts by one width, loses a device or keeps XTXA2 on in
test benchcopy-catches-width {a hold cap drawn 15 wide in the copy is caught} -body {
    set copy [devices [string map {"XCHP hp vss sky130_fd_pr__cap_mim_m3_1 w=16"
        "XCHP hp vss sky130_fd_pr__cap_mim_m3_1 w=15"} $bench] loop_mem]
    string match "copy has 'XCHP*w=15*" [copydiff [devices $mem_ip sgc_mem] $copy $xtxa2]
} -result 1

test benchcopy-catches-missing {a copy without D2 is caught} -body {
    set copy [devices [regsub -line {^XD2 .*$} $bench {}] loop_mem]
    copydiff [devices $mem_ip sgc_mem] $copy $xtxa2
} -result {26 devices in the copy against 27}

test benchcopy-catches-uncut {the copy with XTXA2 still on in is caught} -body {
    set copy [devices [regsub -line {^(XTXA2 xn exb) gi } $bench {\1 in }] loop_mem]
    string match "copy has 'XTXA2 xn exb in*" [copydiff [devices $mem_ip sgc_mem] $copy $xtxa2]
} -result 1

test benchcopy-no-subckt {a source without the subcircuit fails} -body {
    devices "* nothing here\nR1 a b 1k\n" sgc_mem
} -returnCodes error -result {no subcircuit sgc_mem}

test benchcopy-no-ends {a subcircuit that never ends fails} -body {
    devices ".subckt sgc_mem a b\nR1 a b 1k\n" sgc_mem
} -returnCodes error -result {subcircuit sgc_mem never ends}

cleanupTests
