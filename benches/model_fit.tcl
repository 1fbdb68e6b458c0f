# Fitting the Verilog-A model's parameters to block simulations of the amplifier (model_fit.sp and
# model_junction.sp). Complex numbers are {real imaginary} pairs.

source [file join [file dirname [info script]] two_tone.tcl]

namespace eval fit {
    variable pi [expr {acos(-1)}]
    variable source_ohm 50.0

    # choke, read from the coil model by fit::read_choke
    variable choke {}

    # The baseband fit must hold what the junction sees within this fraction at every spacing.
    variable baseband_tolerance 0.01
    variable spacing_top 200e6

    # loop series capacitance searched over, and the finite DC gain of the loop
    variable loop_range {1e-10 1e-2}
    # C_LF's series resistance searched over, ohm: the wiring of C_E on the extraction with resistance
    variable r_s_range {0.0 20.0}
    variable r_loop 1e6
}

# L, R_DC and R_P of the choke subcircuit in the coil models
proc fit::read_choke {path} {
    variable choke
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [string tolower [read $handle]]
    close $handle
    if {![regexp {\.subckt\s+coil_ch\s[^\n]*\n(.*?)\.ends} $text -> body]} {
        error "$path has no coil_ch"
    }
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    set choke {}
    foreach {element key} {lcoil l rdc r_dc rpar r_p} {
        if {![regexp -line "^\\s*$element\\s+\\S+\\s+\\S+\\s+(\[0-9.e+-\]+)(meg|\[fpnumkg\])?\\s*$" $body -> value unit]} {
            error "cannot read $element of coil_ch in $path"
        }
        if {$unit ne ""} {
            set value [expr {$value * [dict get $scale $unit]}]
        }
        dict set choke $key $value
    }
    return $choke
}

# complex arithmetic
proc fit::add {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc fit::sub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc fit::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc fit::inv {a} {
    lassign $a ar ai
    set m [expr {$ar * $ar + $ai * $ai}]
    if {$m == 0} {
        error "division by a zero impedance"
    }
    list [expr {$ar / $m}] [expr {-$ai / $m}]
}
proc fit::mag {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }

# least squares by the normal equations, solved with partial pivoting; rows are {y x1 x2 ...}
proc fit::least_squares {rows} {
    set n [expr {[llength [lindex $rows 0]] - 1}]
    if {[llength $rows] < $n} {
        error "[llength $rows] points for $n unknowns"
    }
    set a {}
    for {set i 0} {$i < $n} {incr i} {
        set line {}
        for {set j 0} {$j <= $n} {incr j} {
            set sum 0.0
            foreach row $rows {
                set right [expr {$j == $n ? [lindex $row 0] : [lindex $row [expr {$j + 1}]]}]
                set sum [expr {$sum + [lindex $row [expr {$i + 1}]] * $right}]
            }
            lappend line $sum
        }
        lappend a $line
    }
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $a $i $k]) > abs([lindex $a $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $a $pivot $k]) < 1e-300} {
            error "the fit is singular"
        }
        set swap [lindex $a $k]
        lset a $k [lindex $a $pivot]
        lset a $pivot $swap
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [expr {[lindex $a $i $k] / [lindex $a $k $k]}]
            for {set j $k} {$j <= $n} {incr j} {
                lset a $i $j [expr {[lindex $a $i $j] - $factor * [lindex $a $k $j]}]
            }
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $a $i $n]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $a $i $j] * [lindex $x $j]}]
        }
        lset x $i [expr {$sum / [lindex $a $i $i]}]
    }
    return $x
}

# Taylor coefficients a1 to a5 of the emitter current about v0, from a fifth-order fit:
# i = i_bias + a1 v + a2 v^2 + a3 v^3 + a4 v^4 + a5 v^5, v = v_be - v0
proc fit::junction {rows v0} {
    if {[llength $rows] < 11} {
        error "the junction sweep has [llength $rows] points, fewer than 11"
    }
    set span 0.0
    foreach row $rows {
        set span [expr {max($span, abs([lindex $row 0] - $v0))}]
    }
    if {$span < 1e-3} {
        error "the junction sweep spans under 1 mV about the operating point"
    }
    set points {}
    foreach row $rows {
        set u [expr {([lindex $row 0] - $v0) / $span}]
        lappend points [list [lindex $row 1] 1.0 $u [expr {$u ** 2}] [expr {$u ** 3}] [expr {$u ** 4}] [expr {$u ** 5}]]
    }
    lassign [least_squares $points] c0 c1 c2 c3 c4 c5
    if {$c0 <= 0 || $c1 <= 0} {
        error "the junction sweep gives no forward current about the operating point"
    }
    return [dict create i_bias $c0 a1 [expr {$c1 / $span}] a2 [expr {$c2 / $span ** 2}] a3 [expr {$c3 / $span ** 3}] \
        a4 [expr {$c4 / $span ** 4}] a5 [expr {$c5 / $span ** 5}]]
}

# charge coefficients q1 to q3 of the junction, q = q1 v + q2 v^2 + q3 v^3, from its admittance at
# frequency f over steps of the emitter voltage; rows are {step re im}, and the junction's excursion
# is minus the step. Its capacitance dq/dv is fitted as a quadratic.
proc fit::charge {rows f} {
    variable pi
    if {[llength $rows] < 5} {
        error "the junction's admittance has [llength $rows] points, fewer than 5"
    }
    set span 0.0
    foreach row $rows {
        set span [expr {max($span, abs([lindex $row 0]))}]
    }
    if {$span < 1e-3} {
        error "the junction's admittance spans under 1 mV about the operating point"
    }
    set points {}
    foreach row $rows {
        lassign $row step re im
        set u [expr {-$step / $span}]
        lappend points [list [expr {$im / (2 * $pi * $f)}] 1.0 $u [expr {$u ** 2}]]
    }
    lassign [least_squares $points] c0 c1 c2
    if {$c0 <= 0} {
        error "the junction shows no capacitance at the operating point"
    }
    return [dict create q1 $c0 q2 [expr {$c1 / $span / 2.0}] q3 [expr {$c2 / $span ** 2 / 3.0}]]
}

# branch admittances and impedances of the model's emitter network at frequency f
proc fit::source_branch {f c_c} {
    variable pi
    variable source_ohm
    inv [list $source_ohm [expr {-1.0 / (2 * $pi * $f * $c_c)}]]
}

proc fit::choke_impedance {f} {
    variable pi
    variable choke
    set series [list [dict get $choke r_dc] [expr {2 * $pi * $f * [dict get $choke l]}]]
    inv [add [inv $series] [list [expr {1.0 / [dict get $choke r_p]}] 0.0]]
}

proc fit::baseband_impedance {f parameters} {
    variable pi
    set w [expr {2 * $pi * $f}]
    # C_LF's branch: the capacitor behind its series resistance r_s
    set r_s [expr {[dict exists $parameters r_s] ? [dict get $parameters r_s] : 0.0}]
    set branch [add [list $r_s 0.0] [inv [list 0.0 [expr {$w * [dict get $parameters c_lf]}]]]]
    set network [inv [add [list [expr {1.0 / [dict get $parameters r_lf]}] 0.0] [inv $branch]]]
    set loop [inv [list [expr {1.0 / [dict get $parameters r_loop]}] [expr {$w * [dict get $parameters c_loop]}]]]
    add $network $loop
}

# the base side: series resistance and tank
proc fit::base_impedance {f parameters} {
    variable pi
    set w [expr {2 * $pi * $f}]
    set tank [inv [list [dict get $parameters g_t] [expr {$w * [dict get $parameters c_t] - 1.0 / ($w * [dict get $parameters l_t])}]]]
    add $tank [list [dict get $parameters r_b] 0.0]
}

# what the junction sees in the model: the base side in series with the emitter node
proc fit::seen {f parameters} {
    set node [node $f $parameters]
    if {[dict exists $parameters g_t]} {
        set node [add $node [base_impedance $f $parameters]]
    }
    return $node
}

# the emitter node: source through C_C, the shunt at the emitter, and the choke to the baseband
# network
proc fit::node {f parameters} {
    variable pi
    set w [expr {2 * $pi * $f}]
    set y [source_branch $f [dict get $parameters c_c]]
    set y [add $y [list [dict get $parameters g_x] [expr {$w * [dict get $parameters c_x]}]]]
    if {[dict exists $parameters r_lf]} {
        set y [add $y [inv [add [choke_impedance $f] [baseband_impedance $f $parameters]]]]
    } else {
        set y [add $y [inv [choke_impedance $f]]]
    }
    inv $y
}

# C_C from the current into the source and the voltage across the capacitor at the carrier
proc fit::coupling {rows} {
    variable pi
    set sum 0.0
    foreach row $rows {
        lassign $row f re im
        if {$im <= 0} {
            error "the coupling capacitor shows no capacitive admittance at $f Hz"
        }
        set sum [expr {$sum + $im / (2 * $pi * $f)}]
    }
    return [expr {$sum / [llength $rows]}]
}

# conductance and capacitance at the emitter from the emitter node's impedance at the carrier and
# its second harmonic, once the source and choke branches are taken out; rows are {f re im}
proc fit::shunt {rows parameters} {
    variable pi
    set conductance {}
    set capacitance {}
    foreach row $rows {
        lassign $row f re im
        set trial [dict merge $parameters {g_x 0.0 c_x 0.0}]
        set rest [sub [inv [list $re $im]] [inv [node $f $trial]]]
        lappend conductance [list [lindex $rest 0] 1.0]
        lappend capacitance [list [lindex $rest 1] [expr {2 * $pi * $f}]]
    }
    lassign [least_squares $conductance] g_x
    lassign [least_squares $capacitance] c_x
    return [dict create g_x $g_x c_x $c_x]
}

# G, C and L of a parallel tank from its admittance; rows are {f g b}, and what names it in an error
proc fit::parallel {rows what} {
    variable pi
    set conductance {}
    set susceptance {}
    foreach row $rows {
        lassign $row f g b
        set w [expr {2 * $pi * $f}]
        lappend conductance [list $g 1.0]
        lappend susceptance [list $b $w [expr {-1.0 / $w}]]
    }
    lassign [least_squares $conductance] g
    lassign [least_squares $susceptance] c inverse_l
    if {$g <= 0 || $c <= 0 || $inverse_l <= 0} {
        error "$what does not look like a parallel tank (G $g, C $c, 1/L $inverse_l)"
    }
    return [list $g $c [expr {1.0 / $inverse_l}]]
}

# the base side from its impedance at the carrier and its second harmonic; rows are {f re im}. It is a
# series resistance and a parallel tank: the tank is fitted to the carrier once the resistance is
# taken out, and the resistance to what the tank leaves at the harmonic, in turn until both settle.
proc fit::tank {rows r_b} {
    set admittances {}
    foreach row $rows {
        lassign $row f re im
        lappend admittances [concat $f [inv [list [expr {$re - $r_b}] $im]]]
    }
    lassign [parallel $admittances "the base side at the carrier"] g c l
    return [dict create g_t $g c_t $c l_t $l]
}

proc fit::base {carrier harmonic} {
    if {[llength $carrier] < 3 || [llength $harmonic] < 1} {
        error "the base side needs three points at the carrier and one at the harmonic"
    }
    set r_b 0.0
    for {set pass 0} {$pass < 50} {incr pass} {
        set tank [tank $carrier $r_b]
        set sum 0.0
        foreach row $harmonic {
            lassign $row f re im
            set sum [expr {$sum + $re - [lindex [base_impedance $f [dict merge $tank {r_b 0.0}]] 0]}]
        }
        set next [expr {max(0.0, $sum / [llength $harmonic])}]
        if {abs($next - $r_b) < 1e-6} {
            set r_b $next
            break
        }
        set r_b $next
    }
    dict set tank r_b $r_b
    return $tank
}

# R_LF and C_LF for one loop capacitance and one series resistance r_s of C_LF, over rows {f re im},
# and the worst relative error
proc fit::baseband_at {rows parameters c_loop {r_s 0.0}} {
    variable pi
    variable r_loop
    set trial [dict merge $parameters [dict create r_lf 1.0 c_lf 0.0 r_s 0.0 r_loop $r_loop c_loop $c_loop]]
    set conductance {}
    set capacitance {}
    set admittances {}
    foreach row $rows {
        lassign $row f re im
        set w [expr {2 * $pi * $f}]
        set emitter [sub [list $re $im] [base_impedance $f $trial]]
        set y_front [sub [inv $emitter] [sub [inv [node $f [dict remove $trial r_lf]]] [inv [choke_impedance $f]]]]
        set network [sub [sub [inv $y_front] [choke_impedance $f]] \
            [inv [list [expr {1.0 / $r_loop}] [expr {$w * $c_loop}]]]]
        set y [inv $network]
        lappend conductance [list [lindex $y 0] 1.0]
        lappend capacitance [list [lindex $y 1] $w]
        lappend admittances [list $w $y]
    }
    lassign [least_squares $conductance] g
    lassign [least_squares $capacitance] c
    # With r_s, y = G + 1/(r_s + 1/(jwC)): C from the branch's reactance with G held, then G from the
    # real part with C held, a few times over
    if {$r_s > 0 && $c > 0} {
        for {set pass 0} {$pass < 8} {incr pass} {
            set top 0.0
            set bottom 0.0
            foreach item $admittances {
                lassign $item w y
                set z [inv [sub $y [list $g 0.0]]]
                set top [expr {$top - [lindex $z 1] / $w}]
                set bottom [expr {$bottom + 1.0 / ($w * $w)}]
            }
            if {$top <= 0} {
                return [list inf {}]
            }
            set c [expr {$bottom / $top}]
            set sum 0.0
            foreach item $admittances {
                lassign $item w y
                set sum [expr {$sum + [lindex $y 0] - [lindex [inv [list $r_s [expr {-1.0 / ($w * $c)}]]] 0]}]
            }
            set g [expr {$sum / [llength $admittances]}]
        }
    }
    if {$g <= 0} {
        return [list inf {}]
    }
    dict set trial r_lf [expr {1.0 / $g}]
    dict set trial c_lf [expr {max($c, 0.0)}]
    dict set trial r_s $r_s
    set worst 0.0
    foreach row $rows {
        lassign $row f re im
        set error [expr {[mag [sub [seen $f $trial] [list $re $im]]] / hypot($re, $im)}]
        set worst [expr {max($worst, $error)}]
    }
    return [list $worst $trial]
}

# the least of f(x) for x from a to b by a golden-section search; f is a command prefix
proc fit::golden {a b steps f} {
    set ratio [expr {(sqrt(5.0) - 1) / 2}]
    set c [expr {$b - $ratio * ($b - $a)}]
    set d [expr {$a + $ratio * ($b - $a)}]
    set fc [{*}$f $c]
    set fd [{*}$f $d]
    for {set step 0} {$step < $steps} {incr step} {
        if {$fc < $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $ratio * ($b - $a)}]
            set fc [{*}$f $c]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $ratio * ($b - $a)}]
            set fd [{*}$f $d]
        }
    }
    return [expr {($a + $b) / 2}]
}

proc fit::baseband_worst_at {rows parameters r_s exponent} {
    lindex [baseband_at $rows $parameters [expr {10 ** $exponent}] $r_s] 0
}

# the loop capacitance for one r_s, searched on a log scale, with R_LF and C_LF fitted at each step
proc fit::baseband_loop {rows parameters r_s} {
    variable loop_range
    lassign $loop_range low high
    set best [golden [expr {log10($low)}] [expr {log10($high)}] 60 \
        [list fit::baseband_worst_at $rows $parameters $r_s]]
    baseband_at $rows $parameters [expr {10 ** $best}] $r_s
}

proc fit::baseband_worst_for {rows parameters r_s} {
    lindex [baseband_loop $rows $parameters $r_s] 0
}

# the baseband network over rows {f re im}: C_LF's series resistance searched over r_s_range, and for
# each the loop capacitance; the network without it is kept where it does as well
proc fit::baseband {rows parameters} {
    variable r_s_range
    lassign [baseband_loop $rows $parameters 0.0] worst trial
    set r_s [golden {*}$r_s_range 30 [list fit::baseband_worst_for $rows $parameters]]
    lassign [baseband_loop $rows $parameters $r_s] series_worst series_trial
    if {$series_trial ne "" && $series_worst < $worst} {
        set worst $series_worst
        set trial $series_trial
    }
    if {$trial eq ""} {
        error "the baseband network has no positive resistance"
    }
    return [list $worst $trial]
}

# The widest spacing range, down from spacing_top, over which the fit holds within the tolerance.
# Returns {lowest_spacing worst parameters}.
proc fit::baseband_range {rows parameters} {
    variable baseband_tolerance
    variable spacing_top
    set inside {}
    foreach row $rows {
        if {[lindex $row 0] <= $spacing_top * 1.0001} {
            lappend inside $row
        }
    }
    set inside [lsort -real -index 0 $inside]
    if {[llength $inside] < 4} {
        error "the baseband sweep has [llength $inside] points under [expr {$spacing_top / 1e6}] MHz"
    }
    set best {}
    for {set first [expr {[llength $inside] - 4}]} {$first >= 0} {incr first -1} {
        set range [lrange $inside $first end]
        lassign [baseband $range $parameters] worst trial
        if {$worst > $baseband_tolerance} {
            break
        }
        set best [list [lindex $range 0 0] $worst $trial]
    }
    if {$best eq ""} {
        error [format "no spacing range holds the baseband fit within %.1f%%" [expr {100 * $baseband_tolerance}]]
    }
    return $best
}

# parallel G, C and L of the output from its impedance with the load, less the load's admittance;
# rows are {f z_re z_im load_re load_im}
proc fit::output {rows} {
    set admittances {}
    foreach row $rows {
        lassign $row f z_re z_im load_re load_im
        lappend admittances [concat $f [sub [inv [list $z_re $z_im]] [list $load_re $load_im]]]
    }
    lassign [parallel $admittances "the output"] g c l
    return [dict create g_out $g c_out $c l_out $l]
}

# collector current over conduction current at frequency f: the probe's transfer to the output over
# the output impedance with the load gives it over the whole emitter current, charge current
# included, and the model's alpha scales the conduction current alone
proc fit::alpha {transfer z_out f parameters} {
    variable pi
    set measured [mag [mul $transfer [inv $z_out]]]
    if {$measured < 0.5 || $measured > 1.2} {
        error [format "collector over emitter current is %.3f, not near one" $measured]
    }
    set charge [expr {2 * $pi * $f * [dict get $parameters q1] / [dict get $parameters a1]}]
    return [expr {$measured * hypot(1.0, $charge)}]
}

proc fit::wake {rows final threshold} {
    set rise ""
    set settled ""
    set previous ""
    foreach row $rows {
        lassign $row t current supply level
        if {$rise eq "" && $previous ne "" && [lindex $previous 3] < $threshold && $level >= $threshold} {
            set rise $t
        }
        if {$rise ne "" && abs($current / $final - 1) > 0.05} {
            set settled ""
        } elseif {$rise ne "" && $settled eq ""} {
            set settled $t
        }
        set previous $row
    }
    if {$rise eq ""} {
        error "en never rises in the wake run"
    }
    if {$settled eq "" || $settled <= $rise} {
        error "the core current does not settle within 5% in the wake run"
    }
    set off [lindex $rows 0 2]
    return [dict create tau [expr {($settled - $rise) / log(20.0)}] settle [expr {$settled - $rise}] i_off $off]
}

# the ".model" line of the fitted model
proc fit::model_line {name parameters} {
    set words [list .model $name lna_model]
    foreach key {i_bias a1 a2 a3 a4 a5 alpha q1 q2 q3 r_b g_t l_t c_t c_c c_x g_x l_ch r_dc r_p r_lf c_lf r_s c_loop r_loop l_out c_out g_out g_noise tau v_on i_rest i_off} {
        if {![dict exists $parameters $key]} {
            error "no fitted value for $key"
        }
        lappend words [format "%s=%.6g" $key [dict get $parameters $key]]
    }
    return [join $words " "]
}
