# A, B, C of the gauss1 filter in Schwarz form (Sawigun et al., section II, eq. 6 to 8).

package require Tcl 8.6
package require math::linearalgebra

namespace eval abc {
    namespace path ::math::linearalgebra
    variable samples_per_unit 10
    variable delay 1.7
    # hankel side; see Derive
    variable hankel_size 50
    variable order 5
    # kept when the file is sourced again
    variable cached
    if {![info exists cached]} { set cached {} }
}

proc abc::wavelet {n} {
    variable samples_per_unit
    variable delay
    set g {}
    for {set k 1} {$k <= $n} {incr k} {
        set t [expr {double($k - 1) / $samples_per_unit - $delay}]
        lappend g [expr {-2.0 * $t * exp(-$t * $t)}]
    }
    return $g
}

# a11 alone on the diagonal, +beta below, -beta above
proc abc::schwarz {a11 beta} {
    set n [expr {[llength $beta] + 1}]
    set A [mkMatrix $n $n 0.0]
    lset A 0 0 [expr {double($a11)}]
    for {set i 0} {$i < $n - 1} {incr i} {
        set b [lindex $beta $i]
        lset A [expr {$i + 1}] $i [expr {double($b)}]
        lset A $i [expr {$i + 1}] [expr {-double($b)}]
    }
    return $A
}

# columns of the SVD sorted by singular value, first r kept
proc abc::TruncatedSvd {H r} {
    lassign [determineSVD $H] U S V
    set order [lsort -real -decreasing -indices $S]
    set keep [lrange $order 0 [expr {$r - 1}]]
    set Ur {}
    foreach row $U {
        set new {}
        foreach j $keep { lappend new [lindex $row $j] }
        lappend Ur $new
    }
    set Vr {}
    foreach row $V {
        set new {}
        foreach j $keep { lappend new [lindex $row $j] }
        lappend Vr $new
    }
    set Sr {}
    foreach j $keep { lappend Sr [lindex $S $j] }
    return [list $Ur $Sr $Vr]
}

# A P + P A' + Q = 0 as n^2 linear equations
proc abc::Lyapunov {A Q} {
    set n [llength $A]
    set nn [expr {$n * $n}]
    set M [mkMatrix $nn $nn 0.0]
    set rhs {}
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $n} {incr j} {
            set row [expr {$i * $n + $j}]
            for {set k 0} {$k < $n} {incr k} {
                set col [expr {$k * $n + $j}]
                lset M $row $col [expr {[lindex $M $row $col] + [lindex $A $i $k]}]
                set col [expr {$i * $n + $k}]
                lset M $row $col [expr {[lindex $M $row $col] + [lindex $A $j $k]}]
            }
            lappend rhs [expr {-[lindex $Q $i $j]}]
        }
    }
    set p [solvePGauss $M $rhs]
    set P {}
    for {set i 0} {$i < $n} {incr i} {
        lappend P [lrange $p [expr {$i * $n}] [expr {$i * $n + $n - 1}]]
    }
    # symmetric by construction; average away rounding
    return [add [scale 0.5 $P] [scale 0.5 [transpose $P]]]
}

# inverse of a lower-triangular matrix, column by column
proc abc::InverseLower {L} {
    set n [llength $L]
    set cols {}
    for {set j 0} {$j < $n} {incr j} {
        lappend cols [solveTriangular $L [mkUnitVector $n $j] L]
    }
    return [transpose $cols]
}

# orthonormal Krylov basis of (A, b), twice orthogonalised
proc abc::Arnoldi {A b} {
    set n [llength $A]
    set q [unitLengthVector $b]
    set Q [list $q]
    for {set j 1} {$j < $n} {incr j} {
        set v [matmul $A $q]
        foreach pass {1 2} {
            foreach qi $Q {
                set v [axpy [expr {-[dotproduct $qi $v]}] $qi $v]
            }
        }
        if {[norm $v] < 1e-12} {
            error "abc: Krylov space of B has dimension $j < $n"
        }
        set q [unitLengthVector $v]
        lappend Q $q
    }
    # columns are the basis vectors
    return [transpose $Q]
}

# Normalisation: the Gramian made identity is the continuous one of A = A_d - I
# (A P + P A' + B B' = 0), not the discrete one of A_d.  With P = I, A + A' = -B B':
# A is skew plus -|B|^2/2 at (1,1), so the orthogonal reduction from B lands exactly on
# Schwarz form.  The discrete Gramian leaves a full Hessenberg A (a21 0.316, a12 -0.199).
# Both sides of the Hankel must span the response: 59 x 41 (t to 2.3) gives a11 -0.52284;
# 50 x 50 (t to 8.1) holds eq. 6 to four digits.  The published C (eq. 8) is this C x 0.978.
proc abc::Derive {} {
    variable hankel_size
    variable order
    set m $hankel_size
    set g [wavelet [expr {2 * $m - 1}]]
    set H {}
    for {set i 0} {$i < $m} {incr i} {
        lappend H [lrange $g $i [expr {$i + $m - 1}]]
    }
    lassign [TruncatedSvd $H $order] U5 S5 V5
    set root {}
    foreach s $S5 { lappend root [expr {sqrt($s)}] }
    set O [matmul $U5 [mkDiagonal $root]]
    set Kc [matmul [mkDiagonal $root] [transpose $V5]]

    # shift invariance, least squares
    set Ox [lrange $O 0 end-1]
    set Oy [lrange $O 1 end]
    set Oxt [transpose $Ox]
    set Ad [solvePGauss [matmul $Oxt $Ox] [matmul $Oxt $Oy]]
    set A [sub $Ad [mkIdentity $order]]
    set B [getcol $Kc 0]
    set C [lindex $O 0]

    # input-normal: P = I
    set P [Lyapunov $A [matmul [transpose [list $B]] [list $B]]]
    set L [choleski $P]
    set Li [InverseLower $L]
    set A [matmul [matmul $Li $A] $L]
    set B [matmul $Li $B]
    set C [matmul $C $L]

    set Q [Arnoldi $A $B]
    set Qt [transpose $Q]
    set A [matmul [matmul $Qt $A] $Q]
    set B [matmul $Qt $B]
    set C [matmul $C $Q]

    # beta_i > 0 by a diagonal +-1 transform
    set d [list 1.0]
    for {set i 1} {$i < $order} {incr i} {
        set sub [lindex $A $i [expr {$i - 1}]]
        lappend d [expr {$sub < 0 ? -[lindex $d end] : [lindex $d end]}]
    }
    set A [matmul [matmul [mkDiagonal $d] $A] [mkDiagonal $d]]
    set C [matmul $C [mkDiagonal $d]]
    set b1 [lindex $B 0]
    set C [scale $b1 $C]

    set a11 [lindex $A 0 0]
    set beta {}
    set residue 0.0
    for {set i 0} {$i < $order} {incr i} {
        for {set j 0} {$j < $order} {incr j} {
            set a [lindex $A $i $j]
            if {$i == $j + 1} {
                lappend beta [expr {($a - [lindex $A $j $i]) / 2.0}]
                set residue [expr {max($residue, abs($a + [lindex $A $j $i]))}]
            } elseif {$i + 1 != $j && !($i == 0 && $j == 0)} {
                set residue [expr {max($residue, abs($a))}]
            }
        }
    }
    if {$residue > 1e-8} {
        error "abc: reduced A is not in Schwarz form (residue $residue)"
    }
    set B [mkUnitVector $order 0]
    return [dict create A [schwarz $a11 $beta] B $B C $C beta $beta a11 $a11 \
        singular $S5 bnorm $b1]
}

# derived once per interpreter (about 4 s: the Jacobi SVD of a 50 x 50 Hankel)
proc abc::system {} {
    variable cached
    if {$cached eq {}} {
        set cached [Derive]
    }
    return $cached
}

# Tail counts. A tap's gain is its tail over the tail of the transconductor that set the
# held voltage, so every coefficient is a ratio of bank units (I_0 = I_u/8): a tail of n/k
# units is n unit devices of k unit lengths. Core i runs at m_i units and the output cell at
# gain g; both are design choices. The state scaling is free (z_i = s_i x_i, s_1 = 1 for an
# input gain of 1): a tap pair keeps its product beta_i^2 m_i m_(i+1) and splits it between
# up and dn, which sets s_(i+1)/s_i. Every pair's W follows its tail, inside one model bin of
# 7 to 100 um, so no tail may be smaller than the largest core current over 14.6.
namespace eval abc {
    variable core_units {7 8 6 8 7}
    variable out_gain {19 11}
    variable max_parallel 20
    variable max_length 5
    variable max_parallel_y 40
    variable width_range 14.6
    variable splits_kept 3
}

# {value n k} for n/k, n <= nmax, k <= kmax, by value
proc abc::Fractions {nmax kmax} {
    set seen {}
    set out {}
    for {set k 1} {$k <= $kmax} {incr k} {
        for {set n 1} {$n <= $nmax * $k} {incr n} {
            if {$n > $nmax} break
            set v [expr {double($n) / $k}]
            set key [format %.9f $v]
            if {[dict exists $seen $key]} continue
            dict set seen $key 1
            lappend out [list $v $n $k]
        }
    }
    return [lsort -real -index 0 $out]
}

# the fraction nearest to v in relative terms, at least lo
proc abc::Nearest {v fractions lo} {
    set best {}
    set error Inf
    foreach f $fractions {
        if {[lindex $f 0] < $lo - 1e-12} continue
        set e [expr {abs([lindex $f 0] - $v) / $v}]
        if {$e < $error} { set error $e; set best $f }
    }
    return $best
}

# the system the counts realise, back in x: A = S^-1 A_z S, C = C_z S
proc abc::CountedSystem {m g a11 up dn y sign} {
    set s [list 1.0]
    for {set i 0} {$i < 4} {incr i} {
        set beta [lindex [dict get [system] beta] $i]
        lappend s [expr {[lindex $s end] * [lindex $dn $i 0] / ($beta * [lindex $m $i])}]
    }
    set order 5
    set A [mkMatrix $order $order 0.0]
    lset A 0 0 [expr {-[lindex $a11 0] / [lindex $m 0]}]
    for {set i 0} {$i < 4} {incr i} {
        set j [expr {$i + 1}]
        set upz [expr {[lindex $up $i 0] / [lindex $m $j]}]
        set dnz [expr {[lindex $dn $i 0] / [lindex $m $i]}]
        lset A $i $j [expr {-$upz * [lindex $s $j] / [lindex $s $i]}]
        lset A $j $i [expr {$dnz * [lindex $s $i] / [lindex $s $j]}]
    }
    set C {}
    for {set i 0} {$i < $order} {incr i} {
        lappend C [expr {[lindex $sign $i] * [lindex $y $i 0] * $g / [lindex $m $i] * [lindex $s $i]}]
    }
    return [dict create A $A B [mkUnitVector $order 0] C $C s $s]
}

proc abc::Nrms {h reference} {
    set e 0.0
    set r 0.0
    foreach a $h b $reference {
        set e [expr {$e + ($a - $b) ** 2}]
        set r [expr {$r + $b ** 2}]
    }
    return [expr {100.0 * sqrt($e / $r)}]
}

# For each tap pair the three splits nearest its product (s ratio within 0.5 to 2), then every
# combination of those with the y taps rounded to it; the set nearest h wins.
proc abc::counts {{n 60}} {
    variable core_units
    variable out_gain
    variable max_parallel
    variable max_length
    variable max_parallel_y
    variable width_range
    variable splits_kept
    set sys [system]
    set m [lmap v $core_units {expr {double($v)}}]
    set g [expr {double([lindex $out_gain 0]) / [lindex $out_gain 1]}]
    set lo [expr {[tcl::mathfunc::max {*}$m] / $width_range}]
    set taps [Fractions $max_parallel $max_length]
    set ytaps [Fractions $max_parallel_y $max_length]
    set beta [dict get $sys beta]
    set C [dict get $sys C]
    set sign [lmap c $C {expr {$c < 0 ? -1 : 1}}]
    set h [impulse $n $sys]

    set a11 [Nearest [expr {-[dict get $sys a11] * [lindex $m 0]}] $taps $lo]
    set choices {}
    for {set i 0} {$i < 4} {incr i} {
        set b [lindex $beta $i]
        set product [expr {$b * $b * [lindex $m $i] * [lindex $m $i+1]}]
        set splits {}
        foreach u $taps {
            if {[lindex $u 0] < $lo} continue
            set ratio [expr {[lindex $u 0] / ($b * [lindex $m $i+1])}]
            if {$ratio <= 0.5 || $ratio >= 2.0} continue
            set d [Nearest [expr {$product / [lindex $u 0]}] $taps $lo]
            lappend splits [list [expr {abs([lindex $u 0] * [lindex $d 0] / $product - 1)}] $u $d]
        }
        lappend choices [lrange [lsort -real -index 0 $splits] 0 $splits_kept-1]
    }

    set best {}
    set best_error Inf
    foreach c0 [lindex $choices 0] {
    foreach c1 [lindex $choices 1] {
    foreach c2 [lindex $choices 2] {
    foreach c3 [lindex $choices 3] {
        set up [list [lindex $c0 1] [lindex $c1 1] [lindex $c2 1] [lindex $c3 1]]
        set dn [list [lindex $c0 2] [lindex $c1 2] [lindex $c2 2] [lindex $c3 2]]
        set probe [CountedSystem $m $g $a11 $up $dn {{1 1 1} {1 1 1} {1 1 1} {1 1 1} {1 1 1}} $sign]
        set y {}
        foreach c $C s [dict get $probe s] mi $m {
            lappend y [Nearest [expr {abs($c) / $s * $mi / $g}] $ytaps $lo]
        }
        set all [list $a11 {*}$up {*}$dn {*}$y]
        set values [lmap t $all {lindex $t 0}]
        set top [tcl::mathfunc::max {*}$values {*}$m]
        if {$top / [tcl::mathfunc::min {*}$values] > $width_range} continue
        set counted [CountedSystem $m $g $a11 $up $dn $y $sign]
        set error [Nrms [impulse $n $counted] $h]
        if {$error < $best_error} {
            set best_error $error
            set best [dict create m $core_units g $out_gain a11 $a11 up $up dn $dn y $y \
                sign $sign system $counted nrms $error]
        }
    }}}}
    if {$best eq {}} { error "abc: no tail counts fit the width range" }
    return $best
}

# h[k] = C (I+A)^(k-1) B, k = 1..n
proc abc::impulse {n {sys {}}} {
    if {$sys eq {}} { set sys [system] }
    set Ad [add [dict get $sys A] [mkIdentity [llength [dict get $sys A]]]]
    set C [dict get $sys C]
    set x [dict get $sys B]
    set h {}
    for {set k 1} {$k <= $n} {incr k} {
        lappend h [dotproduct $C $x]
        set x [matmul $Ad $x]
    }
    return $h
}

# the circuit's form: z[k] = (-1)^k x[k], unit pulse u[0] = 1 (identical transconductors)
proc abc::chopped_impulse {n {sys {}}} {
    exchanged_impulse $n -system $sys -every 0
}

# The chopped recurrence with each memory cell's two transconductors exchanged. State i's
# cell gain is (1 + error_i) with one role assignment and its inverse with the other, and a
# per-sample offset d_i changes sign with the roles. The roles turn every `every` periods
# (2 in the circuit, 0 for never), starting `phase` periods into the pattern:
#   z[k+1] = G[k] (-(I+A) z[k] + (-1)^(k+1) B u[k]) + p[k] d,   G_i[k] = (1 + e_i)^p[k]
#   y[k+1] = (-1)^(k+1) C z[k+1]
proc abc::exchanged_impulse {n args} {
    set options [dict merge {-system {} -error {0 0 0 0 0} -offset {0 0 0 0 0}
        -every 2 -phase 0 -pulse 1.0} $args]
    set sys [dict get $options -system]
    if {$sys eq {}} { set sys [system] }
    set every [dict get $options -every]
    set phase [dict get $options -phase]
    set Ad [add [dict get $sys A] [mkIdentity [llength [dict get $sys A]]]]
    set minusAd [scale -1.0 $Ad]
    set B [dict get $sys B]
    set C [dict get $sys C]
    set z [mkVector [llength $B] 0.0]
    set y {}
    for {set k 0} {$k < $n} {incr k} {
        set u [expr {$k == 0 ? [dict get $options -pulse] : 0.0}]
        set sign [expr {$k % 2 == 0 ? -1.0 : 1.0}]
        set p 1
        if {$every > 0 && (($k + $phase) / $every) % 2 == 1} { set p -1 }
        set next [add [matmul $minusAd $z] [scale [expr {$sign * $u}] $B]]
        set z {}
        foreach v $next e [dict get $options -error] d [dict get $options -offset] {
            lappend z [expr {$v * (1.0 + $e) ** $p + $p * $d}]
        }
        lappend y [expr {$sign * [dotproduct $C $z]}]
    }
    return $y
}

# characteristic polynomial by Faddeev-LeVerrier, highest power first
proc abc::charpoly {M} {
    set n [llength $M]
    set I [mkIdentity $n]
    set coeffs [list 1.0]
    set Mk [mkMatrix $n $n 0.0]
    set c 1.0
    for {set k 1} {$k <= $n} {incr k} {
        set Mk [add [matmul $M $Mk] [scale $c $I]]
        set AM [matmul $M $Mk]
        set trace 0.0
        for {set i 0} {$i < $n} {incr i} {
            set trace [expr {$trace + [lindex $AM $i $i]}]
        }
        set c [expr {-$trace / $k}]
        lappend coeffs $c
    }
    return $coeffs
}

# polynomial roots by Durand-Kerner; each root as {re im}
proc abc::roots {coeffs} {
    set lead [lindex $coeffs 0]
    set p {}
    foreach a $coeffs { lappend p [expr {double($a) / $lead}] }
    set n [expr {[llength $p] - 1}]
    set radius 1.0
    foreach a [lrange $p 1 end] { set radius [expr {max($radius, 1.0 + abs($a))}] }
    set z {}
    for {set i 0} {$i < $n} {incr i} {
        set phi [expr {2.0 * acos(-1) * $i / $n + 0.4}]
        lappend z [list [expr {0.5 * $radius * cos($phi)}] [expr {0.5 * $radius * sin($phi)}]]
    }
    for {set iteration 0} {$iteration < 500} {incr iteration} {
        set moved 0.0
        set next {}
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $z $i] zr zi
            # horner
            set vr 0.0; set vi 0.0
            foreach a $p {
                set tr [expr {$vr * $zr - $vi * $zi + $a}]
                set vi [expr {$vr * $zi + $vi * $zr}]
                set vr $tr
            }
            set dr 1.0; set di 0.0
            for {set j 0} {$j < $n} {incr j} {
                if {$j == $i} continue
                lassign [lindex $z $j] wr wi
                set er [expr {$zr - $wr}]
                set ei [expr {$zi - $wi}]
                set tr [expr {$dr * $er - $di * $ei}]
                set di [expr {$dr * $ei + $di * $er}]
                set dr $tr
            }
            set den [expr {$dr * $dr + $di * $di}]
            set qr [expr {($vr * $dr + $vi * $di) / $den}]
            set qi [expr {($vi * $dr - $vr * $di) / $den}]
            lappend next [list [expr {$zr - $qr}] [expr {$zi - $qi}]]
            set moved [expr {max($moved, hypot($qr, $qi))}]
        }
        set z $next
        if {$moved < 1e-15 * $radius} break
    }
    return $z
}

proc abc::eigen_moduli {M} {
    set moduli {}
    foreach r [roots [charpoly $M]] {
        lappend moduli [expr {hypot([lindex $r 0], [lindex $r 1])}]
    }
    return [lsort -real $moduli]
}

proc abc::Table {values first} {
    set lines [list "| k | [join {+0 +1 +2 +3 +4 +5 +6 +7 +8 +9} { | }] |" \
        "|[string repeat ---| 11]"]
    for {set i 0} {$i < [llength $values]} {incr i 10} {
        set row {}
        foreach v [lrange $values $i [expr {$i + 9}]] { lappend row [format %7.4f $v] }
        lappend lines "| [expr {$i + $first}] | [join $row { | }] |"
    }
    return [join $lines \n]
}

proc abc::report {{n 60}} {
    set sys [system]
    set fmt {apply {{v} {format %7.4f $v}}}
    set out {}
    lappend out "A ="
    foreach row [dict get $sys A] { lappend out "  [join [lmap v $row {{*}$fmt $v}] { }]" }
    lappend out "B = \[[join [lmap v [dict get $sys B] {{*}$fmt $v}] { }]\]'"
    lappend out "C = \[[join [lmap v [dict get $sys C] {{*}$fmt $v}] { }]\]"
    lappend out "beta = [join [lmap v [dict get $sys beta] {format %.4f $v}] { }]   a11 = [format %.4f [dict get $sys a11]]"
    set Ad [add [dict get $sys A] [mkIdentity 5]]
    lappend out "|eig(I+A)| = [join [lmap v [eigen_moduli $Ad] {format %.4f $v}] { }]"
    set h [impulse $n $sys]
    set kmax [expr {[lindex [lsort -real -decreasing -indices $h] 0] + 1}]
    set kmin [expr {[lindex [lsort -real -increasing -indices $h] 0] + 1}]
    lappend out [format "peak h\[%d\] = %.4f   trough h\[%d\] = %.4f" \
        $kmax [lindex $h $kmax-1] $kmin [lindex $h $kmin-1]]
    set sum [tcl::mathop::+ {*}$h]
    set dc [dotproduct [dict get $sys C] [solvePGauss [scale -1.0 [dict get $sys A]] [dict get $sys B]]]
    lappend out [format "sum h\[1..%d\] = %.4f   C (-A)^-1 B = %.4f (all k)" $n $sum $dc]
    set g [wavelet $n]
    set e 0.0; set s 0.0
    foreach hk $h gk $g { set e [expr {$e + ($hk - $gk)**2}]; set s [expr {$s + $gk**2}] }
    lappend out [format "fit NRMS against g, k = 1..%d: %.2f %%" $n [expr {100 * sqrt($e / $s)}]]
    lappend out "" "h\[k\] = C (I+A)^(k-1) B:" "" [Table $h 1]

    set c [counts $n]
    set frac {apply {{t} {format %d/%d [lindex $t 1] [lindex $t 2]}}}
    lappend out "" "tail counts, units of I_u/8 (n/k: n unit devices of k unit lengths):"
    lappend out "  cores m = [dict get $c m]   output gain g = [join [dict get $c g] /]"
    lappend out "  a11 tap [{*}$frac [dict get $c a11]]"
    lappend out "  up taps (state i+1 to i) [join [lmap t [dict get $c up] {{*}$frac $t}] { }]"
    lappend out "  dn taps (state i to i+1) [join [lmap t [dict get $c dn] {{*}$frac $t}] { }]"
    lappend out "  y taps [join [lmap t [dict get $c y] {{*}$frac $t}] { }]"
    set counted [dict get $c system]
    lappend out "  state scaling s = [join [lmap v [dict get $counted s] {format %.4f $v}] { }]"
    lappend out "counted A ="
    foreach row [dict get $counted A] { lappend out "  [join [lmap v $row {{*}$fmt $v}] { }]" }
    lappend out "counted B = \[[join [lmap v [dict get $counted B] {{*}$fmt $v}] { }]\]'"
    lappend out "counted C = \[[join [lmap v [dict get $counted C] {{*}$fmt $v}] { }]\]"
    lappend out [format "counted set against h, k = 1..%d: %.3f %% NRMS" $n [dict get $c nrms]]
    return [join $out \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {puts [abc::report]} message]} {
        puts stderr "abc: $message"
        exit 1
    }
}
