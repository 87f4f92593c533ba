# zeboc_cdac: the capacitor array of the ZEBOC SAR ADC, both sides, drawn in Magic.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/zeboc_cdac.tcl                       (make layout -> build/layout/zeboc_cdac.gds)
#
# Per side twelve groups of 480 256 136 72 40 22 12 6 4 2 1 1 units plus the offset halves A and
# B of 64 units; each unit one 1.0 x 1.0 um sky130_fd_pr__cap_mim_m3_1 (ZEBOC architecture,
# sections 1 and 6), except that P's half A has 63 units: one of its 64 places is a VSS unit,
# drawn as every unit on TOPP but with its bottom plate on VSS. The offset double conversion's
# injection is then (63 + 64 + 64 + 64) / 2 = 127.5 units: with a whole number (128 with
# 64-unit halves) both conversions of a pair see the same fraction of a unit and the trim
# cannot determine the weight-1 word; half a unit makes the weight-1 decision differ between
# them. In normal mode XA = 1 holds P's A plates on VREFN = 0 V, so the VSS unit changes
# only the trim's "+" step; TOPP's capacitance and the array's geometry stay as they were.
# The P and N units share one array of 58 columns by 40 rows:
#   - the rows are in three blocks, P rows 0-9, N rows 10-29, P rows 30-39, so both sides
#     have their centroid at the array centre and only two row boundaries put a P top-plate
#     strip beside an N one (P and N rows alternating put 86 fF between TOPP and TOPN, which
#     counts twice for the difference: 59 units of Ct per side that carry no weight);
#   - units are placed in pairs mirrored through the centre, (c, r) and (57-c, 39-r), so every
#     group (and the 1/0 pair of LSB units) has its centroid at the centre; the 480 and 256
#     groups are in every row of their side, the others in as few rows as keeps each row to six
#     groups (every row a group is in costs it a track the length of the array) and the rows
#     that carry less fringe in proportion (see the floorplan), each spread evenly along its
#     rows; the smallest sit in the middle columns of each side's second innermost row pair;
#   - a ring of dummy units, both plates on VSS, surrounds the array;
#   - top plates (capm) go up through mimcc to met4 strips along their row, and the strips to a
#     met4 spine at each side of the array, inside the ring: TOPP left, TOPN right; each strip
#     stops over its last unit, 0.55 short of the other side's spine;
#   - bottom plates (met3) go down through via2 to a met2 stub and via1 to a met1 track that
#     runs under the plates of its row; the tracks run under the array to met2 buses outside
#     the ring (P buses left, N buses right), which end in the pins along the bottom edge;
#   - a met2 sheet on VSS covers the whole array between the met1 tracks and everything on the
#     top-plate net, open only around the stubs, which lie under their own plate.
# Every unit of the array sees the same stub, slot, plate and strip; only the track its via1
# lands on differs. The VSS unit (V, "PV" in the map) is the P-side A unit nearest the array
# centre, so that it moves A's centroid least (1.0 um) and carries a middle unit's wiring (an
# end unit carries from 24 aF less to 124 aF more); it has no slot, via1 or landing: its stubs
# and via2s land on the VSS sheet. Its row keeps the A track for the row's other A units.
# Ports are labelled on metal in this cell with the schematic's names.
#
# A caller may set `out` (the GDS written), `ncol` and `plan` (a smaller array) before sourcing.

drc off
if {![info exists out]} {set out build/layout/zeboc_cdac.gds}
load zeboc_cdac -silent

# ---------------------------------------------------------------------------------------------
# Floorplan: one entry per pair of mirrored rows of one side, outermost first. `spread` gives
# the unit pairs of each group, interleaved along the row; `centre` the groups placed at the
# middle columns (cm-1, cm, cm-2, cm+1, ...); `ends` the groups at the first and last column.
# L is the pair of single units: group 1 in the lower row, group 0 in its mirror.
# Each side: 10 row pairs x 58 columns = 1160 units; P takes the entries for rows 0/39 to
# 9/30, N those for rows 10/29 to 19/20. A few places carry more or less wiring capacitance
# than the rest and are shared among the groups in proportion to their size, so that they move
# every weight alike:
#   - the ends of a row see a top-plate spine or the end of a strip: of the twenty end pairs of
#     a side, 8 go to the 480 group, 4 to the 256, 2 to the 136, one each to 72, 40, 22, 12, A
#     and B (in the extraction each end pair lowers its group's weight by about 0.03 unit, so
#     256 and 136 hold fewer than their share and 22 and 12 one each);
#   - the rows with a neighbour of the other side or the ring on one edge lack the other's
#     strip there and carry 9 to 11 aF a unit less: P's first and last pairs (0/39 by the
#     ring, 9/30 by the N block) and N's first (10/29, by the P blocks). The first entry holds
#     the six large groups in proportion and the last the six largest groups 480 to 22, so
#     each of those pairs, and P's two together, hold every large group about in proportion.
if {![info exists ncol]} {set ncol 58}
if {![info exists plan]} {
    set plan {
        {ends {11 10} spread {11 24 10 13 9 7 8 4 A 5 B 5}}
        {ends {11 A}  spread {11 20 10 11 A 27}}
        {ends {11 B}  spread {11 20 10 11 B 27}}
        {ends {11 8}  spread {11 18 10 9 9 15 8 16}}
        {ends {11 9}  spread {11 18 10 9 9 19 8 12}}
        {ends {10 9}  spread {11 28 10 11 9 19}}
        {ends {11 7}  spread {11 28 10 14 7 16}}
        {ends {11 5}  spread {11 23 10 18 6 8 5 6 4 3}}
        {ends {10 10} centre {2 L 3 3} spread {11 36 10 18}}
        {ends {11 6}  spread {11 25 10 14 9 8 8 4 7 4 6 3}}
    }
}
# The groups in the order they take a row's tracks (see `tracks`) and the buses outside the
# ring (first = nearest the array).
set nets {11 10 9 8 7 6 5 4 3 2 1 0 A B}

# ---------------------------------------------------------------------------------------------
# Unit cell, in um from the lower-left corner of its capm.
#   capm     0.00..1.00 square        capm.1: 1.0 um minimum width, the unit of the array
#   mimcc    0.14..0.86 square        two by two via3 cuts; capm.4: cut 0.20 inside capm (0.14)
#   strip    met4 0.10..0.90 over the capm band: covers mimcc by 0.04
#   plate    met3 -0.14..1.14 x -1.10..2.10
#            capm.3: met3 encloses capm by 0.14; above and below the capm the plate reaches
#            1.10 and so covers the unit's three tracks on each side: every met1 track lies
#            under a bottom plate or under the VSS sheet, never in sight of a top-plate strip
#   tracks   met1 0.14 wide at 1.20 1.54 1.88 above the capm and -0.20 -0.54 -0.88 below:
#            0.34 pitch (via1 landing 0.26 + met1.2 0.14 to the next track; vias of one row are
#            never side by side), each landing 0.07 clear of the capm (capm.10: capm must not
#            straddle met1)
#   via2     0.53..0.81 x 1.11..1.39 and x -0.39..-0.11: Magic capm.8, 0.10 from capm (0.11)
#   stubs    met2 0.15..0.85 x 1.04..2.04 and x -1.04..-0.04 on every unit, whichever band
#            its track is in, so that all units are drawn alike (via2.4a: 0.045 past via2;
#            m2.5: 0.085 round a via1 cut at either end)
#   via1     0.19..0.45 beside the via2, never stacked on it
#   landing  met1 0.32 x 0.26 under each via1 (via.5a: 0.085 on two sides of the cut)
#   slots    stubs + 0.28 in the VSS sheet (met2.3b: 0.28 from metal wider than 3 um), inside
#            the plate in x
# Pitches:
#   px 2.50  capm 1.0 + 2 x 0.14 + 1.22 plate to plate: capm.2b asks 1.2 between bottom plates,
#            Magic 1.34 from a capm to unrelated met3 (1.0 + 1.36 here)
#   py 3.50  capm 1.0 + 2 x 1.10 of plate + 0.30 to the next plate (met3.2); 1.40 from a plate
#            to the next row's capm (Magic capm.11: 1.34)
set px 2.50
set py 3.50
# A unit's via1 landing couples to the top plate by its track: about 0.06 aF on the outer
# track above the capm, 0.6 aF on the inner ones in the extraction, which the 480 group's 480
# units would turn into 0.1 unit of weight. So the first two groups of a row (480 and 256, or
# the largest there) take the outer tracks in half the rows and the next two in the other half
# (each mirrored pair of rows has one of each).
set tracks {1.88 -0.88 1.54 -0.54 1.20 -0.20}
set ntrack [llength $tracks]
proc ty {t r} {
    # the t-th group of row r
    set t [expr {($r / 4) % 2 ? [lindex {2 3 0 1 4 5} $t] : $t}]
    lindex $::tracks $t
}

set nq   [llength $plan]
set nrow [expr {4 * $nq}]
set cm   [expr {$ncol / 2}]

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
proc hole {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    erase $layer
}
proc side {r} {expr {$r < $::nrow / 4 || $r >= $::nrow - $::nrow / 4 ? "P" : "N"}}

# Interleave groups along free columns: each column goes to the group furthest behind its
# even share, so every group is spread over the whole row.
proc spread {counts nfree} {
    set done [dict create]
    set total 0
    foreach {g n} $counts {dict set done $g 0; incr total $n}
    if {$total != $nfree} {error "row plan holds $total pairs for $nfree columns"}
    set seq {}
    for {set i 0} {$i < $nfree} {incr i} {
        set best ""; set lead -1e9
        foreach {g n} $counts {
            set d [expr {$n * ($i + 1.0) / $nfree - [dict get $done $g]}]
            if {$d > $lead + 1e-9} {set best $g; set lead $d}
        }
        lappend seq $best
        dict incr done $best
    }
    return $seq
}

# ---------------------------------------------------------------------------------------------
# Place the units: unit($c,$r) holds the group drawn at column c, row r.
foreach s {P N} {
    set low {}
    for {set r 0} {$r < $nrow / 2} {incr r} {
        if {[side $r] eq $s} {lappend low $r}
    }
    for {set q 0} {$q < $nq} {incr q} {
        set entry [lindex $plan $q]
        set rl [lindex $low $q]
        set ru [expr {$nrow - 1 - $rl}]
        set taken {}
        if {[dict exists $entry centre]} {
            set k 0
            foreach g [dict get $entry centre] {
                set c [expr {$k % 2 == 0 ? $cm - 1 - $k / 2 : $cm + $k / 2}]
                dict set taken $c $g
                incr k
            }
        }
        set counts [dict get $entry spread]
        if {[dict exists $entry ends]} {
            lassign [dict get $entry ends] ga gb
            dict set taken 0 $ga
            dict set taken [expr {$ncol - 1}] $gb
            dict incr counts $ga -1
            dict incr counts $gb -1
        }
        set free {}
        for {set c 0} {$c < $ncol} {incr c} {
            if {![dict exists $taken $c]} {lappend free $c}
        }
        # The sequence starts 7 columns further on in each row pair, so that no column holds
        # one group from top to bottom.
        set seq [spread $counts [llength $free]]
        set k [expr {(7 * $q) % [llength $seq]}]
        set seq [concat [lrange $seq $k end] [lrange $seq 0 [expr {$k - 1}]]]
        foreach c $free g $seq {dict set taken $c $g}
        dict for {c g} $taken {
            set cu [expr {$ncol - 1 - $c}]
            if {$g eq "L"} {
                set unit($c,$rl) 1; set unit($cu,$ru) 0
            } else {
                set unit($c,$rl) $g; set unit($cu,$ru) $g
            }
        }
    }
}

# The VSS unit: of the P-side A units, the one nearest the centre (the first found in row
# then column order among equals).
set vss {}
set dmin 1e30
for {set r 0} {$r < $nrow} {incr r} {
    if {[side $r] ne "P"} continue
    for {set c 0} {$c < $ncol} {incr c} {
        if {$unit($c,$r) ne "A"} continue
        set d [expr {hypot(($c - ($ncol - 1) / 2.0) * $px, ($r - ($nrow - 1) / 2.0) * $py)}]
        if {$d < $dmin - 1e-6} {set dmin $d; set vss [list $c $r]}
    }
}
if {$vss eq {}} {error "the plan has no P-side unit of group A"}
set unit([lindex $vss 0],[lindex $vss 1]) V

# ---------------------------------------------------------------------------------------------
# Extents. The ring occupies column -1 and ncol, row -1 and nrow.
set x0 [expr {-$px - 0.14}]
set x1 [expr {$ncol * $px + 1.14}]
set y0 [expr {-$py - 1.10}]
set y1 [expr {$nrow * $py + 2.10}]
set ypin [expr {$y0 - 2.0}]
# The met3 shield over the buses keeps 1.40 from the ring's capm (Magic capm.11: 1.34; capm.2b:
# 1.2 from a bottom plate); the sheet runs 0.40 under it to carry the via2s that tie it to VSS.
set xm0 [expr {$x0 + 0.14 - 1.40}]
set xm1 [expr {$x1 - 0.14 + 1.40}]
set xs0 [expr {$xm0 - 0.40}]
set xs1 [expr {$xm1 + 0.40}]

# VSS sheet on met2 over the whole array and ring, and on to the buses: every met1 track is
# under it from its last unit to its bus.
rect m2 $xs0 $y0 $xs1 $y1

# Slots around the stubs of the active units (before any via2 is painted); none round the VSS
# unit, whose stubs are part of the sheet.
for {set r 0} {$r < $nrow} {incr r} {
    for {set c 0} {$c < $ncol} {incr c} {
        if {$unit($c,$r) eq "V"} continue
        set x [expr {$c * $px}]; set y [expr {$r * $py}]
        hole m2 [expr {$x - 0.13}] [expr {$y + 0.76}] [expr {$x + 1.13}] [expr {$y + 2.32}]
        hole m2 [expr {$x - 0.13}] [expr {$y - 1.32}] [expr {$x + 1.13}] [expr {$y + 0.24}]
    }
}

# Every unit, active or dummy: plate, capm, mimcc.
for {set r -1} {$r <= $nrow} {incr r} {
    for {set c -1} {$c <= $ncol} {incr c} {
        set x [expr {$c * $px}]; set y [expr {$r * $py}]
        rect m3     [expr {$x - 0.14}] [expr {$y - 1.10}] [expr {$x + 1.14}] [expr {$y + 2.10}]
        rect mimcap $x $y [expr {$x + 1.0}] [expr {$y + 1.0}]
        rect mimcc  [expr {$x + 0.14}] [expr {$y + 0.14}] [expr {$x + 0.86}] [expr {$y + 0.86}]
        if {$r < 0 || $r >= $nrow || $c < 0 || $c >= $ncol} {
            # Dummy: top plate tied to its own plate (via3 0.10 clear of the capm, Magic capm.5:
            # 0.08) through a met4 tab; the plate's via2 lands on the VSS sheet.
            rect via3 [expr {$x + 0.72}] [expr {$y + 1.10}] [expr {$x + 1.04}] [expr {$y + 1.42}]
            rect m4   [expr {$x + 0.10}] [expr {$y + 0.10}] [expr {$x + 1.08}] [expr {$y + 1.46}]
            rect via2 [expr {$x + 0.19}] [expr {$y + 1.11}] [expr {$x + 0.47}] [expr {$y + 1.39}]
        }
    }
}

# Active units: both stubs, and a via1 onto the track of the unit's group. The VSS unit gets the
# same stubs and via2s, on the sheet, and no via1; `here` leaves it out (V is not in nets).
for {set r 0} {$r < $nrow} {incr r} {
    set s [side $r]
    set here {}
    for {set c 0} {$c < $ncol} {incr c} {
        if {$unit($c,$r) ni $here} {lappend here $unit($c,$r)}
    }
    set here [lmap g $nets {if {$g in $here} {set g} else continue}]
    if {[llength $here] > $ntrack} {error "row $r needs [llength $here] tracks: $here"}
    set rownets($r) $here
    for {set c 0} {$c < $ncol} {incr c} {
        set x [expr {$c * $px}]; set y [expr {$r * $py}]
        rect m2   [expr {$x + 0.15}] [expr {$y + 1.04}] [expr {$x + 0.85}] [expr {$y + 2.04}]
        rect m2   [expr {$x + 0.15}] [expr {$y - 1.04}] [expr {$x + 0.85}] [expr {$y - 0.04}]
        rect via2 [expr {$x + 0.53}] [expr {$y + 1.11}] [expr {$x + 0.81}] [expr {$y + 1.39}]
        rect via2 [expr {$x + 0.53}] [expr {$y - 0.39}] [expr {$x + 0.81}] [expr {$y - 0.11}]
        if {$unit($c,$r) eq "V"} continue
        set t [lsearch $here $unit($c,$r)]
        set yt [expr {$y + [ty $t $r]}]
        rect m1   [expr {$x + 0.16}] [expr {$yt - 0.13}] [expr {$x + 0.48}] [expr {$yt + 0.13}]
        rect via1 [expr {$x + 0.19}] [expr {$yt - 0.13}] [expr {$x + 0.45}] [expr {$yt + 0.13}]
        lappend reach($r,$unit($c,$r)) [expr {$x + 0.32}]
    }
}

# Buses: met2, 0.40 wide at 0.80 pitch, 0.36 outside the sheet (met2.3b: 0.28); P left, N right.
proc bus_x {s g} {
    global nets xs0 xs1
    set j [lsearch $nets $g]
    if {$s eq "P"} {return [expr {$xs0 - 0.56 - 0.80 * $j}]}
    return [expr {$xs1 + 0.56 + 0.80 * $j}]
}

# Tracks: met1, 0.14 wide, from the bus of their group to 0.20 past the farthest unit on them.
for {set r 0} {$r < $nrow} {incr r} {
    set s [side $r]
    set t 0
    foreach g $rownets($r) {
        set yt [expr {$r * $py + [ty $t $r]}]
        set xb [bus_x $s $g]
        set xs $reach($r,$g)
        if {$s eq "P"} {
            set xa [expr {$xb - 0.20}]; set xe [expr {[tcl::mathfunc::max {*}$xs] + 0.20}]
        } else {
            set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.20}]; set xe [expr {$xb + 0.20}]
        }
        rect m1   $xa [expr {$yt - 0.07}] $xe [expr {$yt + 0.07}]
        rect m1   [expr {$xb - 0.16}] [expr {$yt - 0.13}] [expr {$xb + 0.16}] [expr {$yt + 0.13}]
        rect via1 [expr {$xb - 0.13}] [expr {$yt - 0.13}] [expr {$xb + 0.13}] [expr {$yt + 0.13}]
        set top($s,$g) [expr {$yt + 0.20}]
        incr t
    }
}
foreach s {P N} {
    foreach g $nets {
        set xb [bus_x $s $g]
        rect m2 [expr {$xb - 0.20}] $ypin [expr {$xb + 0.20}] $top($s,$g)
    }
}

# Shield over the buses: met3 on VSS from the sheet's edge to 0.60 past the outer bus, down to
# the pins, so that no bus or track sees the top-plate spines; via2 every row onto the sheet.
set xl [expr {[bus_x P [lindex $nets end]] - 0.80}]
set xr [expr {[bus_x N [lindex $nets end]] + 0.80}]
rect m3 $xl [expr {$ypin + 0.60}] $xm0 $y1
rect m3 $xm1 [expr {$ypin + 0.60}] $xr $y1
for {set r -1} {$r < $nrow} {incr r} {
    set y [expr {$r * $py + 2.11}]
    rect via2 [expr {$xs0 + 0.06}] $y [expr {$xs0 + 0.34}] [expr {$y + 0.28}]
    rect via2 [expr {$xs1 - 0.34}] $y [expr {$xs1 - 0.06}] [expr {$y + 0.28}]
}

# Top plates: met4 strips along each row, from their spine to 0.04 past the last unit's mimcc,
# 0.55 short of the far spine (met4.2: 0.30; carrying a strip on to the plate's edge, 0.31
# from the far spine, put 0.8 fF more between TOPP and TOPN).
# Spines 0.60 wide in the 1.22 gap between the ring and the first (last) column.
set xsp(P) [expr {-$px + 1.14 + 0.61}]
set xsp(N) [expr {($ncol - 1) * $px + 1.14 + 0.61}]
for {set r 0} {$r < $nrow} {incr r} {
    set y [expr {$r * $py}]
    if {[side $r] eq "P"} {
        rect m4 [expr {$xsp(P) - 0.30}] [expr {$y + 0.10}] [expr {($ncol - 1) * $px + 0.90}] [expr {$y + 0.90}]
    } else {
        rect m4 0.10 [expr {$y + 0.10}] [expr {$xsp(N) + 0.30}] [expr {$y + 0.90}]
    }
}
foreach s {P N} {
    rect m4 [expr {$xsp($s) - 0.30}] $ypin [expr {$xsp($s) + 0.30}] [expr {($nrow - 1) * $py + 0.90}]
}

# VSS tab from the sheet to the pin edge, in the middle of the bottom edge.
set xmid [expr {(($ncol - 1) * $px + 1.0) / 2.0}]
rect m2 [expr {$xmid - 1.0}] $ypin [expr {$xmid + 1.0}] $y0

# ---------------------------------------------------------------------------------------------
# Ports, in the schematic's order, labelled on metal at the bottom edge.
proc pin {name layer x1 y1 x2 y2 idx} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $idx
}
set idx 1
foreach s {P N} {
    pin TOP$s m4 [expr {$xsp($s) - 0.30}] $ypin [expr {$xsp($s) + 0.30}] [expr {$ypin + 0.60}] $idx
    incr idx
}
foreach s {P N} {
    foreach g {11 10 9 8 7 6 5 4 3 2 1 0} {
        set xb [bus_x $s $g]
        pin B$s$g m2 [expr {$xb - 0.20}] $ypin [expr {$xb + 0.20}] [expr {$ypin + 0.60}] $idx
        incr idx
    }
}
foreach s {P N} {
    foreach g {A B} {
        set xb [bus_x $s $g]
        pin B$s$g m2 [expr {$xb - 0.20}] $ypin [expr {$xb + 0.20}] [expr {$ypin + 0.60}] $idx
        incr idx
    }
}
pin VSS m2 [expr {$xmid - 1.0}] $ypin [expr {$xmid + 1.0}] [expr {$ypin + 0.60}] $idx

# ---------------------------------------------------------------------------------------------
select top cell
foreach s {P N} {
    foreach g {A B} {set n($s$g) 0}
    set n(${s}V) 0
    set n($s) 0
}
foreach key [array names unit] {
    lassign [split $key ,] c r
    set s [side $r]; set g $unit($key)
    if {$g in {A B V}} {incr n($s$g)}
    if {$g ne "V"} {incr n($s)}
}
puts "zeboc_cdac: [llength [array names unit]] units in $ncol x $nrow plus the dummy ring"
foreach s {P N} {
    puts "zeboc_cdac: $s side $n($s) active units, A $n(${s}A), B $n(${s}B), on VSS $n(${s}V)"
}
puts "zeboc_cdac: VSS unit at column [lindex $vss 0], row [lindex $vss 1]"
puts [format "zeboc_cdac: %.2f x %.2f um (array with its ring %.2f x %.2f um)" \
    [expr {$xr - $xl}] [expr {$y1 - $ypin}] [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
file mkdir [file dirname $out]
# The placement beside the GDS, one line a row from the top: side and group of every unit.
set f [open [file rootname $out].map w]
puts $f "# zeboc_cdac placement (layout/zeboc_cdac.tcl): $ncol columns x $nrow rows, top row first;\
    side P or N, then group 11 .. 0, A or B; PV: the VSS unit"
for {set r [expr {$nrow - 1}]} {$r >= 0} {incr r -1} {
    set line {}
    for {set c 0} {$c < $ncol} {incr c} {lappend line [side $r]$unit($c,$r)}
    puts $f $line
}
close $f
gds write $out
quit -noprompt
