# ---------------------------------------------------------------------------------------------
# zeboc_tg.tcl: bootstrapped sampling switch, drawn flat in Magic
# ---------------------------------------------------------------------------------------------

drc off
if {![info exists out]} {set out build/layout/zeboc_tg.gds}
load zeboc_tg_parts -silent

# Drawing helpers, coordinates in um
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
proc pad {layer x y hx hy} {
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}
proc via1 {x y} {
    pad m1 $x $y 0.13 0.16
    pad m2 $x $y 0.16 0.13
    pad via1 $x $y 0.13 0.13
}
proc via2 {x y} {
    pad m2 $x $y 0.20 0.20
    pad m3 $x $y 0.20 0.20
    pad via2 $x $y 0.14 0.14
}
proc via3 {x y} {
    pad m3 $x $y 0.25 0.25
    pad m4 $x $y 0.25 0.25
    pad via3 $x $y 0.16 0.16
}

# ---------------------------------------------------------------------------------------------
# Row of devices, left to right. Each device is drawn by the kit's generator with no guard
# ring, gate contacts at the bottom only; the wells and their taps are drawn here.
#   dev  NAME MODEL W L NF {net of each source/drain strip, left first} GATE   (W per finger)
#   tap  p|n NET          a tap column on NET (p: substrate or isolated p-well, n: n-well)
#   gap  D                extra space in um
#   well KIND NET         starts a well region (sub, nwell, dnwell), closed by the next one
# A multi-finger device has IN on its outer strips and OUT on the inner two, which keeps the
# top-plate junction small. Its strips carry met1 on one half only, IN's upper half and OUT's
# lower half, so that no IN and OUT met1 run side by side: the held top plate then sees the
# moving input through 2.1 fF of MN and MP instead of 3.9 fF (hold drift in the track bench).
# MDC, one 8 um gate in the schematic, is drawn as two 4 um fingers to keep the row low.
set row {
    well sub VSS
    tap  p VSS
    dev  MDC   nfet_01v8     4    1    2 {VSS VSS VSS}        TD
    dev  MDN   nfet_01v8     0.42 0.5  1 {TD VSS}             TRK
    dev  MB1   nfet_01v8     2    0.15 1 {CB VSS}             TD
    dev  MB6   nfet_01v8     1    0.15 1 {NP CB}              TRK
    tap  p VSS
    gap  0.3
    well nwell CT
    tap  n CT
    dev  MB2   pfet_01v8     1    0.15 1 {VDD CT}             G
    dev  MB3   pfet_01v8     0.84 0.15 1 {CT G}               NP
    well sub VSS
    gap  1.4
    dev  MG1   nfet_01v8     1    0.15 1 {MID VSS}            TRKB
    tap  p VSS
    gap  1.4
    well dnwell MID
    tap  p MID
    dev  MG2   nfet_01v8     2    0.15 1 {MID G}              VDD
    well nwell VDD
    gap  0.6
    dev  MWH   pfet_01v8     4    0.15 1 {NW VDD}             TRK
    dev  MPWTP pfet_01v8     0.84 0.15 1 {PW IN}              TRKB
    dev  MB7   pfet_01v8     0.42 0.15 1 {NP VDD}             TRK
    dev  MGP   pfet_01v8     0.84 0.15 1 {MID VDD}            TRKB
    dev  MDP   pfet_01v8     0.42 0.5  1 {VDD TD}             TRK
    tap  n VDD
    gap  0.6
    well dnwell PW
    tap  p PW
    dev  MB5   nfet_01v8     0.42 0.15 1 {NP CB}              G
    dev  MB4   nfet_01v8_lvt 2    0.15 1 {CB IN}              G
    dev  MPWTN nfet_01v8_lvt 0.84 0.15 1 {PW IN}              G
    dev  MN    nfet_01v8_lvt 2.5  0.25 4 {IN OUT IN OUT IN}   G
    well sub VSS
    gap  1.4
    dev  MWTN  nfet_01v8_lvt 0.42 0.15 1 {NW IN}              TRK
    dev  MPWL  nfet_01v8_lvt 0.84 0.15 1 {PW VSS}             TD
    tap  p VSS
    gap  1.4
    well nwell NW
    dev  MP    pfet_01v8     4    0.15 4 {IN OUT IN OUT IN}   TRKB
    dev  MWTP  pfet_01v8     0.84 0.15 1 {NW IN}              TRKB
    tap  n NW
}

# ---------------------------------------------------------------------------------------------
# Placement: device bottoms on y = 0, 0.5 um between neighbours. A region's record is
# {kind net x0 x1 ytop}; a deep n-well keeps 1.5 um from its edge to its devices (1.03 of
# n-well ring inside the edge, then 0.34 from n-well to n-diffusion).
set space  0.5
set margin 1.5
set cursor 0.0
set regions {}
set devices {}
set taps {}

proc member {left right top} {
    global regions
    lassign [lindex $regions end] kind net x0 x1 ytop
    if {$x0 eq ""} {set x0 $left}
    lset regions end [list $kind $net $x0 $right [expr {max($ytop, $top)}]]
}
proc close_region {} {
    global regions cursor space margin
    if {![llength $regions]} return
    lassign [lindex $regions end] kind net x0 x1 ytop
    if {$kind eq "dnwell"} {
        set x0 [expr {$x0 - $margin}]
        set x1 [expr {$x1 + $margin}]
        set cursor [expr {$x1 + 0.4 + $space}]
    }
    lset regions end [list $kind $net $x0 $x1 $ytop]
}

foreach line [split [string trim $row] \n] {
    lassign [string trim $line] what a b c d e f g
    switch $what {
        well {
            close_region
            lappend regions [list $a $b "" "" 0]
            if {$a eq "dnwell"} {set cursor [expr {$cursor + 0.4 + $margin}]}
        }
        gap {
            set cursor [expr {$cursor + $a}]
        }
        tap {
            lappend taps [list $a $b $cursor]
            member $cursor [expr {$cursor + 0.41}] 1.44
            set cursor [expr {$cursor + 0.41 + $space}]
        }
        dev {
            box values [format %.3fum $cursor] 0 [format %.3fum $cursor] 0
            set vias [expr {$e == 1 ? {viagate 100} : {viagate 0}}]
            if {"OUT" in $f} {lappend vias viadrn -50 viasrc +50}
            magic::gencell sky130::sky130_fd_pr__$b x$a w $c l $d nf $e guard 0 topc 0 {*}$vias
            select cell x$a
            lassign [lmap v [box values] {expr {$v * 0.005}}] x0 y0 x1 y1
            set pmos [string match pfet* $b]
            set diff0 [expr {$pmos ? 0.5 : 0.44}]
            set edge [expr {$pmos ? 0.325 : 0.145}]
            set pitch [expr {($x1 - $x0 - 2 * $edge) / $e}]
            set strips {}
            for {set k 0} {$k <= $e} {incr k} {lappend strips [expr {$x0 + $edge + $k * $pitch}]}
            lappend devices [list $a $b $c $e $x0 $x1 $diff0 $strips $f $g]
            # a multi-finger gate is joined on li beside the last strip
            set right [expr {$e > 1 ? [lindex $strips end] + 0.43 : $x1}]
            member $x0 $right [expr {$diff0 + $c}]
            set cursor [expr {$right + $space}]
        }
    }
}
close_region
set ytop 0
foreach r $regions {set ytop [expr {max($ytop, [lindex $r 4])}]}

# ---------------------------------------------------------------------------------------------
# Wells. An n-well reaches 0.2 past its devices and taps. A deep n-well carries a ring of
# n-well from 0.4 outside its edge to 1.03 inside, and p-well within; the VDD n-well fills the
# space between the two deep n-wells, so both rings take its taps.
foreach r $regions {
    lassign $r kind net x0 x1 yt
    switch $kind {
        nwell {
            rect nwell [expr {$x0 - 0.2}] -0.2 [expr {$x1 + 0.2}] [expr {$yt + 0.2}]
        }
        dnwell {
            set y0 [expr {0.44 - $margin}]
            set y1 [expr {$yt + $margin}]
            rect dnwell $x0 $y0 $x1 $y1
            set xo0 [expr {$x0 - 0.4}];  set xo1 [expr {$x1 + 0.4}]
            set yo0 [expr {$y0 - 0.4}];  set yo1 [expr {$y1 + 0.4}]
            set xi0 [expr {$x0 + 1.03}]; set xi1 [expr {$x1 - 1.03}]
            set yi0 [expr {$y0 + 1.03}]; set yi1 [expr {$y1 - 1.03}]
            rect nwell $xo0 $yo0 $xi0 $yo1
            rect nwell $xi1 $yo0 $xo1 $yo1
            rect nwell $xo0 $yo0 $xo1 $yi0
            rect nwell $xo0 $yi1 $xo1 $yo1
            rect pwell $xi0 $yi0 $xi1 $yi1
            set deep($net) [list $x0 $x1 $yo0 $yo1]
        }
    }
}
lassign $deep(MID) - xa ya0 ya1
lassign $deep(PW) xb - yb0 yb1
rect nwell $xa [expr {min($ya0, $yb0)}] $xb [expr {max($ya1, $yb1)}]

# Taps: diffusion 0.41 wide, contacts stacked up to met1
foreach t $taps {
    lassign $t type net x
    rect [expr {$type eq "p" ? "psd" : "nsd"}] $x 0.44 [expr {$x + 0.41}] 1.44
    rect [expr {$type eq "p" ? "psc" : "nsc"}] [expr {$x + 0.12}] 0.56 [expr {$x + 0.29}] 1.32
    rect li   [expr {$x + 0.12}] 0.48 [expr {$x + 0.29}] 1.40
    rect mcon [expr {$x + 0.12}] 0.56 [expr {$x + 0.29}] 1.32
    rect m1   [expr {$x + 0.09}] 0.50 [expr {$x + 0.32}] 1.38
    lappend upper($net) [list [expr {$x + 0.205}] 1.2]
}

# ---------------------------------------------------------------------------------------------
# Terminals: sources and drains leave upwards on met1 to the upper channel, gates downwards to
# the lower one. OUT leaves downwards too: IN and OUT wired side by side upwards coupled 6.7 fF,
# which made the track bench's hold drift 1.2 LSB. A multi-finger device has its gate contacts
# on alternate ends: li bars join them to an li strip beside the last strip, which takes the
# via to met1 below the device.
foreach d $devices {
    lassign $d name model w nf x0 x1 diff0 strips nets gate
    set pmos [string match pfet* $model]
    foreach x $strips net $nets {
        if {$net eq "OUT"} {
            lappend lower($net) [list $x [expr {$diff0 + 0.1}]]
        } else {
            lappend upper($net) [list $x [expr {$diff0 + $w - 0.1}]]
        }
    }
    if {$nf == 1} {
        lappend lower($gate) [list [expr {($x0 + $x1) / 2}] [expr {$pmos ? 0.18 : 0.165}]]
        continue
    }
    set xv [expr {[lindex $strips end] + 0.345}]
    set g1 [expr {([lindex $strips 0] + [lindex $strips 1]) / 2}]
    set g2 [expr {([lindex $strips 1] + [lindex $strips 2]) / 2}]
    set lo [expr {$pmos ? 0.095 : 0.08}]
    set hi [expr {$diff0 + $w + ($pmos ? 0.235 : 0.19)}]
    rect li [expr {$g1 - 0.165}] $lo [expr {$xv + 0.085}] [expr {$lo + 0.17}]
    rect li [expr {$g2 - 0.165}] $hi [expr {$xv + 0.085}] [expr {$hi + 0.17}]
    rect li [expr {$xv - 0.085}] -0.45 [expr {$xv + 0.085}] [expr {$hi + 0.17}]
    pad mcon $xv -0.28 0.085 0.085
    pad m1   $xv -0.28 0.115 0.145
    lappend lower($gate) [list $xv -0.28]
}

# ---------------------------------------------------------------------------------------------
# Channels: one met2 track a net, 0.26 wide at 0.6 um pitch. G is kept off OUT and off the
# tracks that swing while tracking. TD lies between VDD and a VSS shield, away from TRK: 2.1 fF
# from TRK to TD pushed TD 0.09 V below VSS at the fall of TRK (ff_hot), 2.07 V across MDP.
set pitch 0.6
set upper_order {G IN CB CT NP PW NW MID TD VDD VSS}
set lower_order {OUT TRKB G VDD TD VSS TRK NP}
set yup [expr {$ytop + 1.0}]
foreach net $upper_order {
    set ytrack(up,$net) $yup
    set yup [expr {$yup + $pitch}]
}
set ylow -1.0
foreach net $lower_order {
    set ytrack(low,$net) $ylow
    set ylow [expr {$ylow - $pitch}]
}

# Bootstrap capacitor above the upper channel, over the deep n-wells: its bottom plate (CB,
# met3) and top plate (CT, met4 to a met3 island 1.35 clear of the plate) drop to their tracks.
set xcap [lindex $deep(MID) 0]
set ycap [expr {$yup + 2.0}]
box values [format %.3fum $xcap] [format %.3fum $ycap] [format %.3fum $xcap] [format %.3fum $ycap]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xCB w 10 l 10
select cell xCB
lassign [lmap v [box values] {expr {$v * 0.005}}] cx0 cy0 cx1 cy1
set xcb [expr {$cx1 - 0.8}]
rect m3 [expr {$xcb - 0.2}] [expr {$ytrack(up,CB) - 0.2}] [expr {$xcb + 0.2}] [expr {$cy0 + 0.4}]
set xct [expr {$cx0 + 1.3}]
rect m4 [expr {$xct - 0.3}] [expr {$cy0 - 1.85}] [expr {$xct + 0.3}] [expr {$cy0 + 0.6}]
via3 $xct [expr {$cy0 - 1.6}]
rect m3 [expr {$xct - 0.2}] [expr {$ytrack(up,CT) - 0.2}] [expr {$xct + 0.2}] [expr {$cy0 - 1.6}]
set m3used [list $xcb $xct]
lappend upper(CB) [list $xcb via2]
lappend upper(CT) [list $xct via2]

# The lower VSS track spans TD and TRK
set xs [lmap p [concat $lower(TD) $lower(TRK)] {lindex $p 0}]
set lower(VSS) [list [list [tcl::mathfunc::min {*}$xs] span] [list [tcl::mathfunc::max {*}$xs] span]]

# Nets on both channels: a met3 riser, at least 1 um from any other, where both tracks reach
foreach net $lower_order {
    if {![info exists upper($net)]} continue
    set xs [lsort -real [lmap p [concat $upper($net) $lower($net)] {lindex $p 0}]]
    set x [expr {([lindex $xs 0] + [lindex $xs end]) / 2}]
    while {[llength [lmap u $m3used {if {abs($u - $x) < 1.0} {set u} else continue}]]} {
        set x [expr {$x + 0.5}]
    }
    lappend m3used $x
    rect m3 [expr {$x - 0.2}] [expr {$ytrack(low,$net) - 0.2}] \
        [expr {$x + 0.2}] [expr {$ytrack(up,$net) + 0.2}]
    lappend upper($net) [list $x via2]
    lappend lower($net) [list $x via2]
}

# Stubs, vias and tracks
foreach {side order} [list up $upper_order low $lower_order] {
    foreach net $order {
        set pins [expr {$side eq "up" ? $upper($net) : $lower($net)}]
        set yt $ytrack($side,$net)
        set xs {}
        foreach p $pins {
            lassign $p x y
            lappend xs $x
            if {$y eq "span"} continue
            if {$y eq "via2"} {
                via2 $x $yt
                continue
            }
            if {$side eq "up"} {
                rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$yt + 0.16}]
            } else {
                rect m1 [expr {$x - 0.115}] [expr {$yt - 0.16}] [expr {$x + 0.115}] $y
            }
            via1 $x $yt
        }
        set xs [lsort -real $xs]
        set xl [expr {[lindex $xs 0] - 0.3}]
        set xr [expr {[lindex $xs end] + 0.3}]
        rect m2 $xl [expr {$yt - 0.13}] $xr [expr {$yt + 0.13}]
        set track($side,$net) [list $xl $yt]
    }
}

# ---------------------------------------------------------------------------------------------
# Flat cell: the generated devices are flattened into zeboc_tg, then labelled. Ports carry the
# schematic's names in its order; the inner nets that the track bench probes are labelled too.
select top cell
flatten zeboc_tg
load zeboc_tg -silent
cellname delete zeboc_tg_parts
proc tag {name side} {
    lassign $::track($side,$name) x y
    box values [format %.3fum $x] [format %.3fum [expr {$y - 0.13}]] \
        [format %.3fum [expr {$x + 0.26}]] [format %.3fum [expr {$y + 0.13}]]
    label $name c m2
}
set index 1
foreach {name side} {IN up OUT low TRK low TRKB low VDD up VSS up} {
    tag $name $side
    port make $index
    incr index
}
foreach name {G CT CB NP MID PW NW TD} {tag $name up}

select top cell
lassign [lmap v [box values] {expr {$v * 0.005}}] x0 y0 x1 y1
puts [format "zeboc_tg: %.2f x %.2f um, %d devices and the bootstrap capacitor" \
    [expr {$x1 - $x0}] [expr {$y1 - $y0}] [llength $devices]]
file mkdir [file dirname $out]
gds write $out
quit -noprompt
