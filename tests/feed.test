# Tests of the drain feed, its RD and its bench

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require ladder::feed

set tables [file join $root tables]
set sizes [::ladder::check::read_sizes [file join $root build size dist_amp.tcl]]

# Contacts across an rppd end

test contacts-one {0.30 um holds one contact, 0.16 um with 0.07 um on each side} -body {
    ::ladder::feed::contacts 0.30
} -result 1

test contacts-none {just under 0.30 um holds none and fails} -body {
    ::ladder::feed::contacts 0.2999
} -returnCodes error -result {feed: an rppd 0.2999 um wide holds no contact}

test contacts-step {a second contact needs 0.34 um more, no less} -body {
    list [::ladder::feed::contacts 0.64] [::ladder::feed::contacts 0.6399]
} -result {2 1}

test contacts-garbled {a width that is not a number fails} -body {
    ::ladder::feed::contacts 10um
} -returnCodes error -result {feed: an rppd 10um um wide holds no contact}

# RD's size

test rd-size-hand {50 ohm at 10 um: (50 x 10 - 70) / 260 = 1.65 um, 29 contacts} -body {
    ::ladder::feed::rd_size 1e-3 50 10.0
} -result {w_um 10.0 l_um 1.65 contacts 29}

test rd-size-contacts-edge {8.7 mA fits the 29 contacts of 10 um, just past it takes 30 contacts and 10.2 um} -body {
    list [dict get [::ladder::feed::rd_size 8.7e-3 50 10.0] w_um] [dict get [::ladder::feed::rd_size 8.7001e-3 50 10.0] contacts]
} -result {10.0 30}

test rd-size-both-limits {every size carries its current by width and by contacts} -body {
    set found {}
    foreach current {0.5e-3 3e-3 12e-3 25e-3} {
        set rd [::ladder::feed::rd_size $current 50 10.0]
        # A part in 1e9 of the current is allowed for rounding in the products
        set least [expr {$current * (1 - 1e-9)}]
        lappend found [expr {[dict get $rd w_um] * 1.2e-3 >= $least && [dict get $rd contacts] * 0.3e-3 >= $least}]
    }
    set found
} -result {1 1 1 1}

test rd-size-refused {a negative current and a resistance too small for the width fail} -body {
    list [catch {::ladder::feed::rd_size -1e-3 50} one] $one [catch {::ladder::feed::rd_size 1e-3 5 10.0} two] $two
} -result {1 {feed: an rppd of 50 ohm carrying -1e-3 A cannot be sized} 1 {size: an rppd 10.0 um wide cannot make 5 ohm}}

# Share of the DC current and its greatest

test rd-share-hand {RD alone takes all; beside the 16 nH choke it takes 12.80 / (12.80 + 50)} -body {
    set metal [::ladder::inductor::dc_resistance 4 2.1 160 7]
    list [::ladder::feed::rd_share rd 50.0] [near [::ladder::feed::rd_share choke16 50.0] [expr {$metal / ($metal + 50)}] 1e-12] \
        [expr {$metal > 12.7 && $metal < 12.9}]
} -result {1.0 ok 1}

test rd-share-hot {at 85 C the choke's metal is 1.2204 times its 27 C value, so RD takes more} -body {
    set metal [expr {[::ladder::inductor::dc_resistance 4 2.1 160 7] * 1.2204}]
    set hot [::ladder::feed::rd_share choke16 50.0 85]
    list [near $hot [expr {$metal / ($metal + 50)}] 1e-12] [expr {$hot > [::ladder::feed::rd_share choke16 50.0]}]
} -result {ok 1}

test rd-current-hand {RD's greatest current is at 85 C with bcs rppd, where the law is highest, RD least and the choke's metal most} -body {
    set ptat [dict get $sizes bias ptat]
    set scale [dict get $sizes bias scale]
    set law [expr {$scale * ($ptat * (85 + 273.15) / 300.15 + 1 - $ptat) / 0.91055}]
    set metal [expr {[::ladder::inductor::dc_resistance 4 2.1 160 7] * 1.2204}]
    set hand [expr {4 * $law * $metal / ($metal + 50 * 0.91055)}]
    near [::ladder::feed::rd_current $sizes choke16] $hand 1e-9
} -result ok

test rd-sized-for-greatest {the sizes' RD carries the greatest current that the bias DC records give at any case} -body {
    set feed [dict get $sizes feed]
    set greatest 0.0
    foreach row [dict get $sizes bias rows] {
        set greatest [expr {max($greatest, [dict get $row rd_ma] * 1e-3)}]
    }
    list [near [dict get $feed rd_current_ma] [expr {$greatest * 1e3}] 1e-9] \
        [expr {[dict get $feed rd_contacts] * 0.3e-3 >= $greatest && [dict get $feed rd_w_um] * 1.2e-3 >= $greatest}]
} -result {ok 1}

# Window of the cascode bias

# Sweep of one cell whose M1 margin rises and M2 margin falls with the cascode
# The margins are written straight as Vdsat of zero less the wanted margin.
proc sweep {rows} {
    set columns [dict create]
    foreach row $rows {
        lassign $row cas m1 m2 extra
        foreach {name value} [list v(cas) $cas v(x1) 0.5 v(y1) 0.6 v(d1) 1.2 v(g1) 0.6 \
                m1dss1 [expr {0.5 - $m1}] m2dss1 [expr {0.6 - $m2 + $extra}]] {
            dict lappend columns $name $value
        }
    }
    return $columns
}

# Figures of a window, the margin rounded to 0.1 mV
proc window_of {columns} {
    lassign [::ladder::feed::window $columns 1] low high best least
    list $low $high $best [format %.4f $least]
}

test window-edges {the window keeps the points with both margins just above 0.1 V, not those just under} -body {
    window_of [sweep {{1.0 0.0999 0.3 0} {1.1 0.1001 0.2 0} {1.2 0.2 0.1001 0} {1.3 0.3 0.0999 0}}]
} -result {1.1 1.2 1.1 0.1001}

test window-widest-both-orders {of two runs the wider is kept, in either order} -body {
    set first [sweep {{1.0 0.2 0.2 0} {1.1 0.2 0.2 0} {1.2 0.2 0.2 0} {1.3 0.0 0.2 0} {1.4 0.2 0.2 0}}]
    set second [sweep {{1.0 0.2 0.2 0} {1.1 0.0 0.2 0} {1.2 0.2 0.2 0} {1.3 0.2 0.2 0} {1.4 0.2 0.2 0}}]
    list [lrange [::ladder::feed::window $first 1] 0 1] [lrange [::ladder::feed::window $second 1] 0 1]
} -result {{1.0 1.2} {1.2 1.4}}

test window-empty {with no point at 0.1 V the window is empty and the best least margin is given} -body {
    window_of [sweep {{1.0 0.05 0.3 0} {1.1 0.08 0.09 0} {1.2 0.2 0.05 0}}]
} -result {{} {} 1.1 0.0800}

test window-oxide {a point with a device just past 1.32 V is left out, one at 1.32 V is kept} -body {
    set inside [sweep {{1.0 0.2 0.2 0}}]
    dict set inside v(d1) [expr {0.6 + 1.32}]
    dict set inside m2dss1 [expr {1.32 - 0.2}]
    set past $inside
    dict set past v(d1) [expr {0.6 + 1.3201}]
    list [lrange [::ladder::feed::window $inside 1] 0 1] [catch {::ladder::feed::window $past 1} message] $message
} -result {{1.0 1.0} 1 {feed: no cascode bias on the sweep keeps every device within its oxide rating}}

test window-missing-column {a sweep without a cell's column fails} -body {
    set columns [sweep {{1.0 0.2 0.2 0}}]
    dict unset columns m2dss1
    ::ladder::feed::window $columns 1
} -returnCodes error -result {feed: the sweep has no column m2dss1}

# Columns written by ngspice

proc write_text {name text} {
    set path [file join [temporaryDirectory] $name]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

test columns-read {names and numbers are read by column} -body {
    ::ladder::feed::read_columns [write_text good.txt " v-sweep v(cas)\n 1.0e+00 1.0e+00\n 1.1e+00 1.1e+00\n"]
} -result {v-sweep {1.0e+00 1.1e+00} v(cas) {1.0e+00 1.1e+00}}

test columns-garbled {a value that is not a number, a short line and an empty file fail} -body {
    list [catch {::ladder::feed::read_columns [write_text bad.txt " a b\n 1 nan\n"]} one] $one \
        [catch {::ladder::feed::read_columns [write_text short.txt " a b\n 1 2\n 3\n"]} two] $two \
        [catch {::ladder::feed::read_columns [write_text empty.txt ""]} three] [string match "*holds no columns" $three] \
        [catch {::ladder::feed::read_columns [file join [temporaryDirectory] none.txt]} four]
} -result [list 1 "feed: [file join [temporaryDirectory] bad.txt]:2: nan is not a number" \
    1 "feed: [file join [temporaryDirectory] short.txt]:3: 1 values under 2 names" 1 1 1]

# Choice of the feed

proc result {feed corner s21 s22} {
    dict create feed $feed corner $corner s21_mid_db $s21 s22_max_db $s22
}

test choose-gain-both-orders {the feed with more S21 at slow_hot wins, in either order} -body {
    set a [list [result a slow_hot 8.6 -15] [result a tt 9.0 -15]]
    set b [list [result b slow_hot 8.7 -15] [result b tt 8.9 -15]]
    list [::ladder::feed::choose [concat $a $b] -10 slow_hot] [::ladder::feed::choose [concat $b $a] -10 slow_hot]
} -result {b b}

test choose-s22-edge {S22 at -12 dB keeps 2 dB in hand, -11.99 dB at any corner does not} -body {
    set a [list [result a slow_hot 8.6 -15] [result a tt 9.0 -12.0]]
    set b [list [result b slow_hot 8.7 -15] [result b fast_cold 8.9 -11.99]]
    ::ladder::feed::choose [concat $b $a] -10 slow_hot
} -result a

test choose-none {with no feed under the row the choice fails, and the reference is never chosen} -body {
    ::ladder::feed::choose [list [result ideal slow_hot 9.0 -20] [result a slow_hot 8.6 -11]] -10 slow_hot
} -returnCodes error -result {feed: no feed keeps S22 under -12.0 dB at every corner}

test choose-missing-corner {a feed not run at slow_hot fails} -body {
    ::ladder::feed::choose [list [result a tt 8.6 -15]] -10 slow_hot
} -returnCodes error -result {feed: a was not run at slow_hot}

test disagreements-edge {a loss 0.05 dB off agrees, just past does not, and another feed never does} -body {
    list [::ladder::feed::disagreements choke16 0.25 choke16 0.20] [llength [::ladder::feed::disagreements choke16 0.2501 choke16 0.20]] \
        [llength [::ladder::feed::disagreements choke16 0.1499 choke16 0.20]] [::ladder::feed::disagreements rd 0.20 choke16 0.20]
} -result {{} 1 1 {{the bench chose rd, the sizing takes choke16}}}

# One run of the bench at tt

set run [::ladder::feed::measure $sizes $tables tt choke16 \
    [::ladder::feed::rd_size [::ladder::feed::rd_current $sizes choke16] 50 10.0] [file join [temporaryDirectory] bench]]

test bench-servo {the cells draw the law's current at tt within 0.5 %} -body {
    set law [::ladder::bias::law [dict get $sizes bias ptat] [dict get $sizes bias scale] [dict get [::ladder::bias::named $sizes] tt]]
    set found {}
    foreach cell {1 2 3 4} {
        lappend found [expr {abs([dict get $run cell$cell current_ma] / ($law * 1e3) - 1) < 0.005}]
    }
    set found
} -result {1 1 1 1}

test bench-rd-second-simulation {the sized RD reads 50 ohm within 2 % in ngspice at tt} -body {
    expr {abs([dict get $run rd_ohm] / 50 - 1) < 0.02}
} -result 1

test bench-line-hand {the drain line sits at the supply less the header and the feed's DC path, within 40 mV} -body {
    # 2.0 V - 0.05 V at tt's sizing current - 4 I (50 || 12.80 ohm)
    set metal [::ladder::inductor::dc_resistance 4 2.1 160 7]
    set current [expr {4 * [dict get $sizes budgets tt current_ma] * 1e-3}]
    set header [expr {0.05 * $current / (4 * [dict get $sizes m1 current_ma] * 1e-3)}]
    set hand [expr {2.0 - $header - $current * 50 * $metal / (50 + $metal)}]
    expr {abs([dict get $run line_v] - $hand) < 0.04}
} -result 1

test bench-s22-hand {S22 at 250 MHz within 1 dB of the header and RD beside the choke, seen through a matched line} -body {
    # Z = Rheader + the line's metal + 50 (R + jX) / (50 + R + jX), and |S22| = |Z - 50| / |Z + 50|
    # The matched line turns the reflection but keeps its size, so only its
    # metal's resistance counts: two half spirals and three line spirals.
    set metal [::ladder::inductor::dc_resistance 4 2.1 160 7]
    set x [expr {2 * acos(-1) * 250e6 * [::ladder::inductor::inductance 4 2.1 160 7]}]
    set line 0.0
    foreach {key count} {half_spiral 2 spiral 3} {
        set spiral [dict get $sizes lines $key]
        set line [expr {$line + $count * [::ladder::inductor::dc_resistance [dict get $spiral w_um] [dict get $spiral s_um] \
            [dict get $spiral d_um] [dict get $spiral nr_r]]}]
    }
    set header [expr {0.05 / (4 * [dict get $sizes m1 current_ma] * 1e-3)}]
    set den [expr {(50 + $metal) * (50 + $metal) + $x * $x}]
    set re [expr {50 * ($metal * (50 + $metal) + $x * $x) / $den + $header + $line}]
    set im [expr {50 * $x * 50 / $den}]
    set hand [expr {20 * log10(hypot($re - 50, $im) / hypot($re + 50, $im))}]
    # The hand value is -7.0 dB on the sizes of this issue; a choke of twice
    # the inductance would give about 3 dB less
    list [expr {abs([dict get $run s22_250mhz_db] - $hand) < 1.0}] [expr {$hand < -6.0 && $hand > -8.0}]
} -result {1 1}

test bench-margins {at the chosen cascode every device is 0.1 V into saturation and within 1.32 V} -body {
    set worst 0.0
    foreach record [dict get $run records] {
        if {[lindex $record 0] eq "mos"} {
            foreach word [lrange $record 3 end] {
                regexp {^(\w+)=(\S+)$} $word -> key value
                if {$key in {vgs vgd vds}} {
                    set worst [expr {max($worst, abs($value))}]
                }
            }
        }
    }
    list [expr {[dict get $run least_v] >= 0.1}] [expr {$worst <= 1.32}]
} -result {1 1}

test bench-gain-budget {mid-band S21 at tt lies within 2 dB of the budget's, and above it} -body {
    # The budget takes the line's resistance at 20 GHz over the whole band
    # and no peaking by Lm, so it reads about 1.3 dB under the bench; half
    # the gm would read 6 dB under.
    set difference [expr {[dict get $run s21_mid_db] - [dict get $sizes budgets tt gain_db]}]
    expr {$difference > 0 && $difference < 2.0}
} -result 1

finish
