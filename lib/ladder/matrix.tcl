# Complex 4x4 algebra

# A complex number is a list {re im}. A matrix is a list of rows, each a list
# of complex numbers, so element (i, j) is [lindex $matrix $i $j].
namespace eval ::ladder::matrix {
    namespace export add sub mul div abs product solve inverse identity scale
}

proc ::ladder::matrix::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc ::ladder::matrix::sub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc ::ladder::matrix::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc ::ladder::matrix::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "matrix: division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc ::ladder::matrix::scale {a factor} {
    list [expr {[lindex $a 0] * $factor}] [expr {[lindex $a 1] * $factor}]
}

# Magnitude of a complex number
proc ::ladder::matrix::abs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

# Identity of size n
proc ::ladder::matrix::identity {n} {
    set rows {}
    for {set i 0} {$i < $n} {incr i} {
        set row {}
        for {set j 0} {$j < $n} {incr j} {
            lappend row [list [expr {$i == $j ? 1.0 : 0.0}] 0.0]
        }
        lappend rows $row
    }
    return $rows
}

# Product of two square matrices, left times right
proc ::ladder::matrix::product {left right} {
    set n [llength $left]
    if {[llength $right] != $n} {
        error "matrix: a product of a $n-row and a [llength $right]-row matrix"
    }
    set rows {}
    foreach row $left {
        set out {}
        for {set j 0} {$j < $n} {incr j} {
            set re 0.0
            set im 0.0
            for {set k 0} {$k < $n} {incr k} {
                lassign [lindex $row $k] ar ai
                lassign [lindex $right $k $j] br bi
                set re [expr {$re + $ar * $br - $ai * $bi}]
                set im [expr {$im + $ar * $bi + $ai * $br}]
            }
            lappend out [list $re $im]
        }
        lappend rows $out
    }
    return $rows
}

# Solve A x = b by Gaussian elimination with partial pivoting
proc ::ladder::matrix::solve {matrix vector} {
    set n [llength $matrix]
    if {[llength $vector] != $n} {
        error "matrix: $n rows against a vector of [llength $vector]"
    }
    set rows {}
    foreach row $matrix value $vector {
        lappend rows [concat $row [list $value]]
    }

    for {set column 0} {$column < $n} {incr column} {
        # Pick the largest pivot
        set best $column
        for {set i $column} {$i < $n} {incr i} {
            if {[abs [lindex $rows $i $column]] > [abs [lindex $rows $best $column]]} {
                set best $i
            }
        }
        if {[abs [lindex $rows $best $column]] == 0} {
            error "matrix: the system is singular"
        }
        if {$best != $column} {
            set swap [lindex $rows $best]
            lset rows $best [lindex $rows $column]
            lset rows $column $swap
        }

        # Clear the column below the pivot
        set pivot [lindex $rows $column $column]
        for {set i [expr {$column + 1}]} {$i < $n} {incr i} {
            set factor [div [lindex $rows $i $column] $pivot]
            for {set j $column} {$j <= $n} {incr j} {
                lset rows $i $j [sub [lindex $rows $i $j] [mul $factor [lindex $rows $column $j]]]
            }
        }
    }

    # Substitute back
    set result [lrepeat $n {0.0 0.0}]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $rows $i $n]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [sub $sum [mul [lindex $rows $i $j] [lindex $result $j]]]
        }
        lset result $i [div $sum [lindex $rows $i $i]]
    }
    return $result
}

# Inverse of a square matrix, a column at a time
proc ::ladder::matrix::inverse {matrix} {
    set n [llength $matrix]
    set columns {}
    set unit [identity $n]
    for {set j 0} {$j < $n} {incr j} {
        set column {}
        foreach row $unit {
            lappend column [lindex $row $j]
        }
        lappend columns [solve $matrix $column]
    }
    set rows {}
    for {set i 0} {$i < $n} {incr i} {
        set row {}
        foreach column $columns {
            lappend row [lindex $column $i]
        }
        lappend rows $row
    }
    return $rows
}

package provide ladder::matrix 0.1
