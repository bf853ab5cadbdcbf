# tclsh flow/spice_netlist.tcl NETLIST.v OUT.spice ?SOURCE?
# structural verilog from yosys -> one subcircuit of kit standard cells;
# pin orders come from the kit's own spice at every run

set kit_spice $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set supply {VPWR vdd VPB vdd KAPWR vdd VGND vss VNB vss}
set prefix sky130_fd_sc_hd__

proc fail {message} {
    puts stderr "spice_netlist: $message"
    exit 1
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# kit cells: pin order and devices, continuation lines joined
proc read_kit {path} {
    global kit_pins kit_body
    set text [string map [list "\n+" " "] [read_text $path]]
    set cell ""
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set cell [lindex $words 1]
            set kit_pins($cell) [lrange $words 2 end]
            set kit_body($cell) {}
        } elseif {$head eq ".ends"} {
            set cell ""
        } elseif {$cell ne "" && [string match {[xXmM]*} $head]} {
            set model ""
            foreach word [lrange $words 1 end] {
                if {[string first = $word] < 0} { set model $word }
            }
            lappend kit_body($cell) $model
        }
    }
}

proc transistors {cell} {
    global kit_body
    set count 0
    foreach model $kit_body($cell) {
        if {[regexp {^sky130_fd_pr__[np]fet} $model]} {
            incr count
        } elseif {[info exists kit_body($model)]} {
            incr count [transistors $model]
        }
    }
    return $count
}

# verilog identifiers: plain, escaped (\name ), bit selects, 1'b0 / 1'b1
set id_pattern {\\\S+|[A-Za-z_][A-Za-z0-9_$]*}

proc bare {name} {
    if {[string index $name 0] eq "\\"} { return [string range $name 1 end] }
    return $name
}

proc bits {expression} {
    global width id_pattern
    set expression [string trim $expression]
    if {[regexp {^1'b([01])$} $expression -> value]} { return [list "1'b$value"] }
    if {[regexp "^($id_pattern)\\s*\\\[(\\d+)\\\]$" $expression -> name index]} {
        return [list "[bare $name]\[$index\]"]
    }
    if {[regexp "^($id_pattern)$" $expression -> name]} {
        set name [bare $name]
        if {![info exists width($name)]} { fail "undeclared net $name" }
        lassign $width($name) msb lsb
        if {$msb eq ""} { return [list $name] }
        set result {}
        set step [expr {$msb >= $lsb ? -1 : 1}]
        for {set i $msb} {$i != $lsb + $step} {incr i $step} { lappend result "$name\[$i\]" }
        return $result
    }
    fail "unsupported expression '$expression'"
}

# nets merged by assign statements
proc find {net} {
    global parent
    while {[info exists parent($net)] && $parent($net) ne $net} { set net $parent($net) }
    return $net
}

lassign $argv netlist_path output_path source_path
if {$output_path eq ""} { fail "usage: tclsh flow/spice_netlist.tcl NETLIST.v OUT.spice ?SOURCE?" }
if {$source_path eq ""} { set source_path rtl/bielet_ctrl.sv }

read_kit $kit_spice

set text [read_text $netlist_path]
regsub -all {/\*.*?\*/} $text "" text
regsub -all -line {//.*$} $text "" text

set modules [regexp -all -inline {\mmodule\M} $text]
if {[llength $modules] != 1} { fail "expected one flat module, found [llength $modules]" }
if {![regexp {\mmodule\s+(\S+)\s*\(([^)]*)\)\s*;(.*)\mendmodule\M} $text -> module port_text body]} {
    fail "no module in $netlist_path"
}
set ports {}
foreach port [split $port_text ,] { lappend ports [bare [string trim $port]] }

# statements end at ';' outside escaped names
set statements {}
set current ""
foreach token [regexp -all -inline {\\\S+\s|[^\\;]+|\\|;} $body] {
    if {$token eq ";"} {
        lappend statements [string trim $current]
        set current ""
    } else {
        append current $token
    }
}

set port_bits {}
set direction [dict create]
set assigns {}
set instances {}
foreach statement $statements {
    if {$statement eq ""} continue
    if {[regexp "^(input|output|inout|wire)\\s+(?:\\\[(\\d+):(\\d+)\\\]\\s+)?(.*)$" $statement -> kind msb lsb names]} {
        foreach name [split $names ,] {
            set name [bare [string trim $name]]
            set width($name) [list $msb $lsb]
            if {$kind ne "wire"} { dict set direction $name $kind }
        }
    } elseif {[regexp {^assign\s+([^=]*[^=\s])\s*=\s*(.*\S)$} $statement -> left right]} {
        lappend assigns [list $left $right]
    } elseif {[regexp "^($id_pattern)\\s+($id_pattern)\\s*\\((.*)\\)$" $statement -> cell name connections]} {
        lappend instances [list $cell [bare $name] $connections]
    } else {
        fail "unsupported statement '$statement'"
    }
}
foreach port $ports {
    if {![dict exists $direction $port]} { fail "port $port has no direction" }
    if {[dict get $direction $port] eq "inout"} { fail "inout port $port" }
    lappend port_bits {*}[bits $port]
}
foreach bit $port_bits { set is_port($bit) 1 }

# assign: merge nets; a port driven by another port or a constant gets a kit cell
set extra {}
set tie_count 0
set ties {}
foreach pair $assigns {
    lassign $pair left right
    set left_bits [bits $left]
    set right_bits [bits $right]
    if {[llength $left_bits] != [llength $right_bits]} { fail "width mismatch in assign $left = $right" }
    foreach l $left_bits r $right_bits {
        if {[string match "1'b*" $r]} {
            lappend ties $l $r
            continue
        }
        set a [find $l]
        set b [find $r]
        if {$a eq $b} continue
        if {[info exists is_port($a)] && [info exists is_port($b)]} {
            lappend extra [list ${prefix}buf_2 buffer[llength $extra] [list A $r X $l]]
        } elseif {[info exists is_port($a)]} {
            set parent($b) $a
        } else {
            set parent($a) $b
        }
    }
}
foreach {l r} $ties {
    set root [find $l]
    if {[info exists is_port($root)]} {
        set pin [expr {$r eq "1'b1" ? "HI" : "LO"}]
        lappend extra [list ${prefix}conb_1 tie[incr tie_count] [list $pin $l]]
    } else {
        set constant($root) [expr {$r eq "1'b1" ? "vdd" : "vss"}]
    }
}

# spice-safe, unique node names
proc node {bit} {
    global constant node_of used_names
    if {$bit eq "1'b1"} { return vdd }
    if {$bit eq "1'b0"} { return vss }
    set root [find $bit]
    if {[info exists constant($root)]} { return $constant($root) }
    if {[info exists node_of($root)]} { return $node_of($root) }
    regsub -all {\[(\d+)\]} $root {_\1} safe
    regsub -all {[^A-Za-z0-9_]} $safe _ safe
    set candidate $safe
    set suffix 0
    while {[info exists used_names([string tolower $candidate])]} { set candidate ${safe}_[incr suffix] }
    set used_names([string tolower $candidate]) 1
    set node_of($root) $candidate
    return $candidate
}
set used_names(vdd) 1
set used_names(vss) 1
set subckt_ports {}
foreach bit $port_bits { lappend subckt_ports [node $bit] }

set lines {}
set cell_count 0
set transistor_count 0
set all_instances {}
foreach instance $instances {
    lassign $instance cell name connections
    set pin_map {}
    foreach {match pin expression} [regexp -all -inline {\.(\w+)\s*\(([^)]*)\)} $connections] {
        set expression [string trim $expression]
        if {$expression eq ""} { lappend pin_map $pin "" ; continue }
        set b [bits $expression]
        if {[llength $b] != 1} { fail "$name.$pin is not one bit" }
        lappend pin_map $pin [lindex $b 0]
    }
    lappend all_instances [list $cell $name $pin_map]
}
foreach instance $extra {
    lassign $instance cell name pin_map
    lappend all_instances [list $cell $name $pin_map]
}
set instance_names {}
foreach instance $all_instances {
    lassign $instance cell name pin_map
    if {![info exists kit_pins($cell)]} { fail "cell $cell has no subcircuit in the kit's spice" }
    regsub -all {[^A-Za-z0-9_]} $name _ safe
    set xname X$safe
    if {[dict exists $instance_names [string tolower $xname]]} { fail "instance name $xname twice" }
    dict set instance_names [string tolower $xname] 1
    set nodes {}
    foreach pin $kit_pins($cell) {
        if {[dict exists $supply $pin]} {
            lappend nodes [dict get $supply $pin]
        } elseif {[dict exists $pin_map $pin] && [dict get $pin_map $pin] ne ""} {
            lappend nodes [node [dict get $pin_map $pin]]
            dict unset pin_map $pin
        } elseif {[regexp {^(Q|Q_N|X|Y|COUT|SUM|HI|LO)$} $pin]} {
            lappend nodes [node "${name}.${pin}_open"]
            dict unset pin_map $pin
        } else {
            fail "input $pin of $name ($cell) is unconnected"
        }
    }
    dict for {pin bit} $pin_map {
        if {$bit ne ""} { fail "pin $pin of $name is not in $cell's subcircuit" }
    }
    lappend lines "$xname [join $nodes] $cell"
    incr cell_count
    incr transistor_count [transistors $cell]
}

set channel [open $output_path w]
puts $channel "* generated by 'make ctrl' (yosys -c flow/synth.tcl, then tclsh flow/spice_netlist.tcl) from $source_path: do not edit"
puts $channel "* $cell_count cells of sky130_fd_sc_hd, $transistor_count transistors"
puts $channel ".subckt $module [join $subckt_ports] vdd vss"
foreach line $lines { puts $channel $line }
puts $channel ".ends $module"
close $channel
puts "$module: $cell_count cells, $transistor_count transistors -> $output_path"
