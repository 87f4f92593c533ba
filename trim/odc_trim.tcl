#!/usr/bin/env tclsh
# odc_trim.tcl: ZEBOC's production trim by offset double conversion (architecture, section 5).
# Reads an ODC record (format: the trim folder's description, "The record"), drops pairs in
# which either code saturates, solves sum_k (d+_k - d-_k) * w_k = delta by least squares with
# sum_k w_k = 1032 and the last weight fixed at its nominal 1 (second review of the plan,
# case 2), refines that with each code's half-bin term (same description, "The fit"), and
# writes twelve Q10.4 words. It refuses a part, with a message on stderr, exit status 1 and no
# words file, on every rule of architecture section 5 (design review, finding F9), when the
# record is too short (finding R10), and when the fit is singular or does not settle.
#
# Usage: tclsh trim/odc_trim.tcl RECORD WORDS
# Exit status: 0 words written; 1 refused; 2 usage error; 3 a fault of this script; 4 WORDS
# cannot be written (the caller's path or file system).
# After exit status 1, 3 or 4, no words file WORDS exists: an earlier one is removed.

set NOMINAL {480 256 136 72 40 22 12 6 4 2 1 1}
set NDEC 12
set SUM_W 1032.0          ;# sum of the twelve weights, fixed (gain)
set DELTA_NOM 128.0       ;# +64 and -64 units of injection
set DELTA_TOL 0.15        ;# delta within 128 +- 15 %
set MIN_PAIRS 2000        ;# used pairs a record needs (the weight-1 word, design review R10)
set MIN_FLIPS 100         ;# pairs with d+ != d- that each decision but the last needs
set RESID_MAX 0.8         ;# residual rms limit, LSB
set WORD_TOL 0.10         ;# each word but the last within +-10 % of 16 * nominal
set WORD_MAX 16383        ;# Q10.4 unsigned, 14 bits
set PIVOT_MIN 1e-9        ;# a pivot below this (relative) means the fit is not determined
set SETTLE 1e-6           ;# unit: the half-bin passes stop when no weight moves by more
set MAX_PASSES 20         ;# half-bin passes allowed before the fit counts as unsettled

proc refuse {msgs} {
    foreach m $msgs { puts stderr "odc_trim: refused: $m" }
    puts stderr "odc_trim: no words written"
    remove_output
    exit 1
}

# The caller's path or file system, not the part and not this script: exit status 4.
proc cannot_write {reason} {
    global outfile
    puts stderr "odc_trim: cannot write WORDS ($outfile): $reason"
    puts stderr "odc_trim: no words written"
    remove_output
    exit 4
}

# A directory named WORDS is never removed. An earlier file that cannot be removed is reported
# with exit status 4, since it still holds words that are not this part's.
proc remove_output {} {
    global outfile
    if {![info exists outfile]} { return }
    foreach path [list $outfile.tmp $outfile] {
        if {![file exists $path] || [file isdirectory $path]} { continue }
        if {[catch {file delete -- $path} err]} {
            puts stderr "odc_trim: cannot remove the earlier $path, which is not this part's: $err"
            exit 4
        }
        if {$path eq $outfile} { puts stderr "odc_trim: removed the earlier $outfile" }
    }
}

# ---- record: every line must parse; the end line closes it (truncation check) ----------------
proc read_record {path} {
    global NDEC
    if {[catch {open $path r} f]} { refuse [list "cannot read the record $path: $f"] }
    fconfigure $f -translation binary
    set text [read $f]
    close $f
    if {$text eq ""} { refuse [list "the record $path is empty (truncated: no end line)"] }
    if {[string index $text end] ne "\n"} {
        refuse [list "the record $path does not end with a newline (truncated)"]
    }
    set lines [split [string range $text 0 end-1] "\n"]
    set pairs {}
    set endcount ""
    set n 0
    set re_data {^\+ ([01]{12}) - ([01]{12})(?: ([-+]?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?))?$}
    foreach line $lines {
        incr n
        if {$endcount ne ""} {
            refuse [list "line $n of $path follows the end line"]
        }
        if {[string index $line 0] eq "#"} { continue }
        if {[regexp $re_data $line -> dp dm level]} {
            lappend pairs [list [split $dp ""] [split $dm ""] $level]
        } elseif {[regexp {^end ([0-9]+)$} $line -> cnt]} {
            set endcount [scan $cnt %d]
            if {$endcount != [llength $pairs]} {
                refuse [list "the end line of $path counts $endcount pairs but the record has\
                    [llength $pairs] (truncated or damaged)"]
            }
        } else {
            set shown [string range $line 0 59]
            refuse [list "line $n of $path is not a comment, a data line or the end line\
                (truncated or damaged): \"$shown\""]
        }
    }
    if {$endcount eq ""} { refuse [list "the record $path has no end line (truncated)"] }
    return $pairs
}

# ---- least squares: Gaussian elimination with partial pivoting ------------------------------
# Solves A x = b (A a list of rows); returns x, or "" when a pivot is too small.
proc solve {A b} {
    global PIVOT_MIN
    set n [llength $b]
    set scale 0.0
    foreach row $A { foreach a $row { if {abs($a) > $scale} { set scale [expr {abs($a)}] } } }
    if {$scale == 0.0} { return "" }
    for {set i 0} {$i < $n} {incr i} { lset A $i [concat [lindex $A $i] [lindex $b $i]] }
    for {set c 0} {$c < $n} {incr c} {
        set p $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $A $r $c]) > abs([lindex $A $p $c])} { set p $r }
        }
        if {abs([lindex $A $p $c]) < $PIVOT_MIN * $scale} { return "" }
        if {$p != $c} {
            set t [lindex $A $p]; lset A $p [lindex $A $c]; lset A $c $t
        }
        set piv [lindex $A $c $c]
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            set f [expr {[lindex $A $r $c] / $piv}]
            if {$f == 0.0} { continue }
            for {set j $c} {$j <= $n} {incr j} {
                lset A $r $j [expr {[lindex $A $r $j] - $f * [lindex $A $c $j]}]
            }
        }
    }
    set x [lrepeat $n 0.0]
    for {set r [expr {$n - 1}]} {$r >= 0} {incr r -1} {
        set s [lindex $A $r $n]
        for {set j [expr {$r + 1}]} {$j < $n} {incr j} {
            set s [expr {$s - [lindex $A $r $j] * [lindex $x $j]}]
        }
        lset x $r [expr {$s / [lindex $A $r $r]}]
    }
    return $x
}

# ---- the fit's pieces --------------------------------------------------------------------
# M += a b^T and r += a y (a, b: lists of the same length).
proc accumulate {Mv rv a b y} {
    upvar 1 $Mv M $rv r
    set i 0
    foreach ai $a {
        if {$ai != 0} {
            set j 0
            set rowM [lindex $M $i]
            foreach bj $b {
                if {$bj != 0} { lset rowM $j [expr {[lindex $rowM $j] + $ai * $bj}] }
                incr j
            }
            lset M $i $rowM
            lset r $i [expr {[lindex $r $i] + $ai * $y}]
        }
        incr i
    }
}

proc solve_or_refuse {M r} {
    set x [solve $M $r]
    if {$x eq ""} {
        refuse [list "the least-squares system is singular: the pairs do not determine the weights"]
    }
    return $x
}

# x = (w_0 .. w_9, delta) -> the twelve weights followed by delta.
proc weights_of {x rest w11} {
    set w [lrange $x 0 end-1]
    lappend w [expr {$rest - [tcl::mathop::+ {*}$w]}] $w11 [lindex $x end]
    return $w
}

# The bin of sampled values (in units) that gives decisions d in a search on weights w: from
# D = sum_k d_k w_k up to U = min over d_k = 0 of (sum_{j<k} d_j w_j + w_k). Returns
# {s kb}: its width s = U - D and the index kb of the zero that bounds it; s = 0 and kb = -1
# when U <= D (a pattern that the search gives only with comparator noise).
proc bin_of {d w} {
    set P 0.0
    set U ""
    set kb -1
    for {set k 0} {$k < 12} {incr k} {
        set wk [lindex $w $k]
        if {[lindex $d $k]} {
            set P [expr {$P + $wk}]
        } else {
            set c [expr {$P + $wk}]
            if {$U eq "" || $c < $U} { set U $c; set kb $k }
        }
    }
    if {$U eq "" || $U <= $P} { return {0.0 -1} }
    return [list [expr {$U - $P}] $kb]
}

proc binwidth {d w} { return [lindex [bin_of $d $w] 0] }

# The width s of the bin as a linear form in the weights, s = sum_k g_k w_k: g_kb = 1 and
# g_j = -d_j for j > kb (zero when the bin is empty).
proc halfbin {d w} {
    lassign [bin_of $d $w] s kb
    set g [lrepeat 12 0]
    if {$kb < 0} { return $g }
    lset g $kb 1
    for {set j [expr {$kb + 1}]} {$j < 12} {incr j} {
        if {[lindex $d $j]} { lset g $j -1 }
    }
    return $g
}

proc format_list {l} {
    set out {}
    foreach v $l { lappend out [format %.4f $v] }
    return [join $out " "]
}

proc main {argv} {
    global NOMINAL NDEC SUM_W DELTA_NOM DELTA_TOL MIN_PAIRS MIN_FLIPS RESID_MAX WORD_TOL WORD_MAX\
        SETTLE MAX_PASSES outfile
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh trim/odc_trim.tcl RECORD WORDS"
        exit 2
    }
    lassign $argv record outfile
    set last [expr {$NDEC - 1}]

    # A directory named WORDS would receive the words inside it (file rename).
    if {[file isdirectory $outfile]} { cannot_write "it is a directory" }

    set pairs [read_record $record]
    set total [llength $pairs]

    # Drop pairs in which either code saturates (all twelve decisions 1, or all 0).
    set used {}
    set used_d {}
    set lo ""; set hi ""
    foreach p $pairs {
        lassign $p dp dm level
        set sp [tcl::mathop::+ {*}$dp]
        set sm [tcl::mathop::+ {*}$dm]
        if {$sp == 0 || $sp == $NDEC || $sm == 0 || $sm == $NDEC} { continue }
        set e {}
        foreach a $dp b $dm { lappend e [expr {$a - $b}] }
        lappend used $e
        lappend used_d [list $dp $dm]
        if {$level ne ""} {
            if {$lo eq "" || $level < $lo} { set lo $level }
            if {$hi eq "" || $level > $hi} { set hi $level }
        }
    }
    set n [llength $used]
    puts "record $record: $total pairs, [expr {$total - $n}] dropped as saturated, $n used"
    if {$lo ne ""} { puts [format "ramp levels of the used pairs: %.4f to %.4f V" $lo $hi] }

    # Record length. A shorter record leaves word 10 loose, and the rules below would blame the
    # part for it (design review, finding R10): this refusal comes alone.
    if {$n < $MIN_PAIRS} {
        refuse [list "record too short: $n used pairs, at least $MIN_PAIRS needed ($total in\
            the record, [expr {$total - $n}] dropped as saturated)"]
    }

    # Pairs with d+ != d- for each decision.
    set flips [lrepeat $NDEC 0]
    foreach e $used {
        for {set k 0} {$k < $NDEC} {incr k} {
            if {[lindex $e $k] != 0} { lset flips $k [expr {[lindex $flips $k] + 1}] }
        }
    }
    puts "pairs in which d+ and d- differ, decision 0 first: $flips"
    set few {}
    for {set k 0} {$k < $last} {incr k} {
        if {[lindex $flips $k] < $MIN_FLIPS} {
            lappend few "decision $k (weight [lindex $NOMINAL $k]) in [lindex $flips $k]"
        }
    }
    if {[llength $few]} {
        refuse [list "too few pairs in which d+ and d- differ (fewer than $MIN_FLIPS):\
            [join $few {, }];\
            no or too little injection, a dead group or too narrow a ramp"]
    }
    set msgs {}

    # Unknowns x = (w_0 .. w_9, delta); w_11 = 1 (nominal) and w_10 = 1031 - sum_{k<10} w_k.
    # Pair i: a_i . x = y_i with a_i = (e_0 - e_10, ..., e_9 - e_10, -1) and
    # y_i = -e_11 * w_11 - e_10 * (SUM_W - w_11): the equation sum_k e_k w_k = delta.
    set w11 [expr {double([lindex $NOMINAL $last])}]
    set rest [expr {$SUM_W - $w11}]
    set m $last                  ;# 10 weights and delta
    set rows {}
    foreach e $used {
        set e10 [lindex $e [expr {$last - 1}]]
        set a {}
        for {set k 0} {$k < $last - 1} {incr k} { lappend a [expr {[lindex $e $k] - $e10}] }
        lappend a -1
        lappend rows [list $a [expr {-[lindex $e $last] * $w11 - $e10 * $rest}]]
    }

    # First pass, the plain equation: normal equations sum a a^T x = sum a y.
    set M [lrepeat $m [lrepeat $m 0.0]]
    set r [lrepeat $m 0.0]
    foreach row $rows {
        lassign $row a y
        accumulate M r $a $a $y
    }
    set w [weights_of [solve_or_refuse $M $r] $rest $w11]
    puts "first pass (plain equation), decision 0 first: [format_list [lrange $w 0 end-1]]"

    # Half-bin correction: a code marks a bin [D, U) of sampled values, whose mean is D + s/2,
    # s = U - D, not D; s depends on the weights (halfbin). Each pass solves
    # sum_i a_i ((a_i + b_i) . x - (y_i - c_i)) = 0, with (s+ - s-)/2 = b_i . x + c_i taken
    # with the bins of the previous pass, until the weights move by less than SETTLE.
    set settled 0
    for {set pass 1} {$pass <= $MAX_PASSES} {incr pass} {
        set M [lrepeat $m [lrepeat $m 0.0]]
        set r [lrepeat $m 0.0]
        foreach row $rows p $used_d {
            lassign $row a y
            lassign $p dp dm
            set hp [halfbin $dp $w]
            set hm [halfbin $dm $w]
            set h {}
            foreach u $hp v $hm { lappend h [expr {0.5 * ($u - $v)}] }
            set h10 [lindex $h [expr {$last - 1}]]
            set ab {}
            for {set k 0} {$k < $last - 1} {incr k} {
                lappend ab [expr {[lindex $a $k] + [lindex $h $k] - $h10}]
            }
            lappend ab -1
            set c [expr {$rest * $h10 + $w11 * [lindex $h $last]}]
            accumulate M r $a $ab [expr {$y - $c}]
        }
        set wn [weights_of [solve_or_refuse $M $r] $rest $w11]
        set move 0.0
        foreach u $wn v $w { if {abs($u - $v) > $move} { set move [expr {abs($u - $v)}] } }
        set w $wn
        if {$move < $SETTLE} { set settled 1; break }
    }
    if {!$settled} {
        refuse [list [format "the half-bin passes did not settle: the weights still moved by\
            %.2g unit after %d passes" $move $MAX_PASSES]]
    }
    set delta [lindex $w end]
    set w [lrange $w 0 end-1]
    puts "half-bin passes: $pass (settled to $SETTLE unit)"

    # Residual of the fitted equation sum_k e_k w_k + (s+ - s-)/2 = delta, in LSB (units).
    set ss 0.0
    foreach e $used p $used_d {
        lassign $p dp dm
        set s [expr {0.5 * ([binwidth $dp $w] - [binwidth $dm $w]) - $delta}]
        foreach ek $e wk $w { if {$ek != 0} { set s [expr {$s + $ek * $wk}] } }
        set ss [expr {$ss + $s * $s}]
    }
    set resid [expr {sqrt($ss / $n)}]

    set words {}
    foreach wk $w { lappend words [expr {round(16.0 * $wk)}] }

    puts [format "delta = %.4f LSB" $delta]
    puts [format "residual_rms = %.4f LSB" $resid]
    puts "fitted weights, decision 0 first (the last fixed at nominal):"
    for {set k 0} {$k < $NDEC} {incr k} {
        set nom [lindex $NOMINAL $k]
        puts [format "  w%-2d %10.4f  nominal %3d  error %+7.3f %%  word %5d" $k [lindex $w $k]\
            $nom [expr {100.0 * ([lindex $w $k] - $nom) / $nom}] [lindex $words $k]]
    }

    # Refusal rules on the fit (architecture, section 5); every one that applies is reported.
    if {$delta < 0} {
        lappend msgs [format "delta %.3f < 0: flipped offset sign (+ and - injection swapped)"\
            $delta]
    }
    set dlo [expr {$DELTA_NOM * (1.0 - $DELTA_TOL)}]
    set dhi [expr {$DELTA_NOM * (1.0 + $DELTA_TOL)}]
    if {$delta < $dlo || $delta > $dhi} {
        lappend msgs [format "delta %.3f is outside 128 +- 15 %% (%.1f to %.1f): wrong or\
            missing injection" $delta $dlo $dhi]
    }
    if {$resid > $RESID_MAX} {
        lappend msgs [format "residual rms %.3f LSB is above %.1f LSB" $resid $RESID_MAX]
    }
    for {set k 0} {$k < $NDEC} {incr k} {
        set wd [lindex $words $k]
        set nom [expr {16 * [lindex $NOMINAL $k]}]
        if {$wd < 0 || $wd > $WORD_MAX} {
            lappend msgs "word $k ($wd) is outside Q10.4 (0 to $WORD_MAX)"
        } elseif {$k < $last && abs($wd - $nom) > $WORD_TOL * $nom} {
            lappend msgs [format "word %d (%d) is outside +-10 %% of its nominal %d\
                (weight %.3f against %d)" $k $wd $nom [lindex $w $k] [lindex $NOMINAL $k]]
        }
    }
    if {[llength $msgs]} { refuse $msgs }

    # Words: written to a temporary file, renamed into place only when complete.
    set tmp $outfile.tmp
    set failed [catch {
        set f [open $tmp w]
        puts $f "# generated by trim/odc_trim.tcl from $record: twelve Q10.4 weight words\
            (16 * w), decision 0 (the 480 group) first; do not edit"
        puts $f [format "# delta %.4f LSB, residual rms %.4f LSB, %d of %d pairs used"\
            $delta $resid $n $total]
        foreach wd $words { puts $f $wd }
        close $f
        unset f
        file rename -force -- $tmp $outfile
    } err]
    if {$failed} {
        if {[info exists f]} { catch {close $f} }
        cannot_write $err
    }
    puts "words written to $outfile: $words"
}

if {[catch {main $argv} err opts]} {
    puts stderr "odc_trim: fault of the script (no words written): $err"
    puts stderr [dict get $opts -errorinfo]
    remove_output
    exit 3
}
exit 0
