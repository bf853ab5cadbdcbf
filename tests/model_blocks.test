package require tcltest 2.5
namespace import -force ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. model model.tcl]

set counts [abc::counts]

# pedestal log of a cell without pedestal, as the pedestal bench prints it
proc flat_pedestal {} {
    set text ""
    foreach side {m z p} level {-0.5 0.01 0.5} {
        set held [expr {-$level * 40e-9}]
        append text "i${side}_pre = $held\ni${side}_post = $held\nlevel_$side = $level\n"
    }
    append text "pct = 0\npct = 0\npct = 0\n"
}

proc ideal_logs {} {
    dict create pedestal [model::figures [flat_pedestal]] \
        droop [model::figures "i_start = -2e-08\ni_end = -2e-08\n"] \
        gain [model::figures "ratio = 1.0\n"] loop4 [model::figures "gain = 1.0\n"]
}

proc blocks_figure {logs ratios} {
    model::figure [model::figures [model::blocks_report $logs $ratios \
        [makeDirectory blocks-[clock clicks]] 0 60]] ir_pct
}

# abc's counted system with one dn count replaced, NRMS from h over k = 1..60
proc counted_nrms {index value} {
    global counts
    set dn [dict get $counts dn]
    lset dn $index 0 $value
    set sign [dict get $counts sign]
    lassign [dict get $counts g] n k
    set sys [abc::CountedSystem [dict get $counts m] [expr {double($n) / $k}] \
        [dict get $counts a11] [dict get $counts up] $dn [dict get $counts y] $sign]
    abc::Nrms [abc::impulse 60 $sys] [abc::impulse 60]
}

test model-blocks-ideal {ideal blocks: the counted set, 0.180% from h} -body {
    format %.3f [blocks_figure [ideal_logs] [taps::expected $counts]]
} -result 0.180

test model-blocks-tap-count {dn3 read at 8/5 against its 7/5: abc's counted set with that count} -body {
    set ratios [taps::expected $counts]
    dict set ratios dn3 [expr {[dict get $ratios dn3] * 8.0 / 7.0}]
    set got [blocks_figure [ideal_logs] $ratios]
    set want [counted_nrms 2 1.6]
    list [expr {abs($got / $want - 1.0) < 1e-3}] [expr {$want > 16.0 && $want < 20.0}]
} -result {1 1}

test model-blocks-tap-low {dn2 read at 7/5 against its 8/5: abc's counted set with that count} -body {
    set ratios [taps::expected $counts]
    dict set ratios dn2 [expr {[dict get $ratios dn2] * 7.0 / 8.0}]
    set got [blocks_figure [ideal_logs] $ratios]
    expr {abs($got / [counted_nrms 1 1.4] - 1.0) < 1e-3}
} -result 1

test model-blocks-missing-log {blocks without loop4 fail} -body {
    set logs [ideal_logs]
    dict unset logs loop4
    blocks_figure $logs [taps::expected $counts]
} -returnCodes error -match glob -result {*loop4*}

test model-blocks-garbled-log {a gain log with a garbled ratio fails} -body {
    set logs [ideal_logs]
    dict set logs gain [model::figures "ratio = 1.0.2\n"]
    blocks_figure $logs [taps::expected $counts]
} -returnCodes error -match glob -result {*not a number}

test model-blocks-missing-tap {ratios without y4 fail} -body {
    set ratios [taps::expected $counts]
    dict unset ratios y4
    blocks_figure [ideal_logs] $ratios
} -returnCodes error -match glob -result {tap 'y4' not measured}

test model-environment {signoff variables in order; an unset one fails} -body {
    set ::env(MODEL_TEST_A) a
    set ::env(MODEL_TEST_B) b
    set got [model::environment {MODEL_TEST_B MODEL_TEST_A}]
    unset ::env(MODEL_TEST_B)
    list $got [catch {model::environment {MODEL_TEST_A MODEL_TEST_B}} message] $message
} -cleanup {
    unset -nocomplain ::env(MODEL_TEST_A) ::env(MODEL_TEST_B)
} -result {{b a} 1 {MODEL_TEST_B is not set}}

test model-environment-empty {an empty signoff variable fails} -body {
    set ::env(MODEL_TEST_A) {}
    model::environment MODEL_TEST_A
} -cleanup {
    unset -nocomplain ::env(MODEL_TEST_A)
} -returnCodes error -result {MODEL_TEST_A is not set}

# a project root with two decks: a 1k over 3k divider from 1 V, and a taps deck that writes
# two ratios
proc blocks_root {taps} {
    set root [makeDirectory root-[clock clicks]]
    file mkdir [file join $root benches]
    makeFile "* header\n" header.spice $root
    makeFile "* netlist\n" netlist.spice $root
    makeFile "divider\nv1 in 0 1\nr1 in out 1k\nr2 out 0 3k\n.control\nset num_threads=1\nop\nlet vout = v(out)\nprint vout\n.endc\n.end\n" \
        divider.sp [file join $root benches]
    makeFile "taps\nr1 a 0 1k\n.control\nset num_threads=1\nop\n$taps\n.endc\n.end\n" \
        taps.sp [file join $root benches]
    return $root
}

proc run_root {root benches} {
    model::run_blocks $benches [file join $root work] [file join $root header.spice] \
        [file join $root netlist.spice] $root
}

test model-run-blocks {each deck's figures by bench, taps' ratios from its folder} -body {
    set root [blocks_root "echo \"up1 -0.5\" >> ratios.txt\necho \"dn1 0.25\" >> ratios.txt"]
    lassign [run_root $root {divider taps}] logs ratios
    list [format %.4f [model::figure [dict get $logs divider] vout]] [dict keys $logs] $ratios
} -result {0.7500 {divider taps} {up1 -0.5 dn1 0.25}}

test model-run-blocks-error {a deck whose log has an error line fails} -body {
    set root [blocks_root "echo \"up1 -0.5\" >> ratios.txt"]
    makeFile "broken\nr1 a 0 1k\n.control\nset num_threads=1\nop\nlet x = nothere(a)\nprint x\n.endc\n.end\n" \
        divider.sp [file join $root benches]
    run_root $root {divider taps}
} -returnCodes error -match glob -result {ngspice in *divider*}

test model-run-blocks-no-ratios {a taps deck that writes no ratios fails} -body {
    run_root [blocks_root "echo done"] {divider taps}
} -returnCodes error -match glob -result {cannot read timing file*ratios.txt*}

test model-run-blocks-garbled-ratios {a garbled ratio line fails} -body {
    run_root [blocks_root "echo \"up1 -0.5x\" >> ratios.txt"] {divider taps}
} -returnCodes error -match glob -result {*expected 'name number'*}

test model-run-blocks-missing-deck {a bench without its deck fails} -body {
    run_root [blocks_root "echo \"up1 -0.5\" >> ratios.txt"] {divider droop taps}
} -returnCodes error -match glob -result {cannot read*droop.sp*}

test model-blocks-command-env {the command without SIGNOFF_DIR exits 1 and prints no figure} -body {
    set script [file join $here .. model model_blocks.tcl]
    set code [catch {exec env -u SIGNOFF_DIR SIGNOFF_HEADER=/x SIGNOFF_NETLIST=/y \
        [info nameofexecutable] $script} message options]
    list $code [lindex [dict get $options -errorcode] 0] [string match *ir_pct* $message] \
        [string match {*SIGNOFF_DIR is not set*} $message]
} -result {1 CHILDSTATUS 0 1}

cleanupTests
