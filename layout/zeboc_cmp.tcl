# ---------------------------------------------------------------------------------------------
# zeboc_cmp.tcl: StrongARM comparator and SR latch, drawn in Magic
# ---------------------------------------------------------------------------------------------

drc off
if {![info exists out]} {set out build/layout/zeboc_cmp.gds}

# ---------------------------------------------------------------------------------------------
# Drawing helpers, in um

proc um {v} {format %.3fum $v}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0,$x1)}]] [um [expr {min($y0,$y1)}]] \
               [um [expr {max($x0,$x1)}]] [um [expr {max($y0,$y1)}]]
    paint $layer
}

# Wires by centre line and width
proc hwire {layer x0 x1 y w} {rect $layer $x0 [expr {$y - $w/2.0}] $x1 [expr {$y + $w/2.0}]}
proc vwire {layer x y0 y1 w} {rect $layer [expr {$x - $w/2.0}] $y0 [expr {$x + $w/2.0}] $y1}

# Square pad centred on a point
proc pad {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Vias with their landings: every metal 0.085 or more past the cut on all sides
proc via1 {x y} {pad m1 $x $y 0.32; pad m2 $x $y 0.32; pad via1 $x $y 0.26}
proc via2 {x y} {pad m2 $x $y 0.37; pad m3 $x $y 0.40; pad via2 $x $y 0.28}
proc via3 {x y} {pad m3 $x $y 0.40; pad m4 $x $y 0.40; pad via3 $x $y 0.32}

# Metal 1 to metal 4 on one spot; metal 3 0.5 square for its minimum area
proc stack {x y} {via1 $x $y; via2 $x $y; pad m3 $x $y 0.5; via3 $x $y}

# Guard ring by its centre line: tap 0.41, contacts 0.17, li 0.33, and metal 1 on the sides
# listed (l r b t). Sides without metal 1 are crossed by metal-1 gate links.
proc ring {kind x0 y0 x1 y1 sides} {
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    foreach {w layer} [list 0.41 $diff 0.17 $cont 0.33 li] {
        set h [expr {$w / 2.0}]
        rect $layer [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y0 + $h}]
        rect $layer [expr {$x0 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y1 + $h}]
        rect $layer [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x0 + $h}] [expr {$y1 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y1 + $h}]
    }
    foreach side $sides {
        switch $side {
            l {set box [list $x0 $y0 $x0 $y1]}
            r {set box [list $x1 $y0 $x1 $y1]}
            b {set box [list $x0 $y0 $x1 $y0]}
            t {set box [list $x0 $y1 $x1 $y1]}
        }
        lassign $box a b c d
        rect mcon [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect m1   [expr {$a - 0.15}]  [expr {$b - 0.15}]  [expr {$c + 0.15}]  [expr {$d + 0.15}]
    }
}

# ---------------------------------------------------------------------------------------------
# Devices from the kit's generator: name, model, w per finger, l, fingers, side of the gate
# pads, centre of the diffusion. Sizes are the schematic's; Q1 and Q2 are the pair's two rows.
# Every left device has its mirror image about x = 0 on the right.

set devices {
    Q2   nfet_01v8_lvt 4    0.5  6 top    0.0    0.0
    Q1   nfet_01v8_lvt 4    0.5  6 bottom 0.0    6.4
    MC1  nfet_01v8     5    2    1 top   -5.3    3.2
    MC2  nfet_01v8     5    2    1 top    5.3    3.2
    MT   nfet_01v8     0.42 0.15 1 top    0.0   11.61
    M3   nfet_01v8     2    0.3  1 top   -1.085 12.4
    M4   nfet_01v8     2    0.3  1 top    1.085 12.4
    M5   pfet_01v8     1    0.15 1 bottom -1.085 17.075
    M6   pfet_01v8     1    0.15 1 bottom  1.085 17.075
    MR1  pfet_01v8     0.42 0.15 1 bottom -2.2  16.785
    MR2  pfet_01v8     0.42 0.15 1 bottom  2.2  16.785
    MR3  pfet_01v8     0.84 0.15 1 bottom -3.4  16.995
    MR4  pfet_01v8     0.84 0.15 1 bottom  3.4  16.995
    MI1  pfet_01v8     0.84 0.15 1 top    -1.0  20.72
    MI3  pfet_01v8     0.84 0.15 1 top     1.0  20.72
    MB1  pfet_01v8     0.84 0.15 1 top    -2.3  20.72
    MA1  pfet_01v8     0.84 0.15 1 top     2.3  20.72
    MB2  pfet_01v8     0.84 0.15 1 top    -3.6  20.72
    MA2  pfet_01v8     0.84 0.15 1 top     3.6  20.72
    MO1  pfet_01v8     0.84 0.15 1 top    -4.9  20.72
    MO3  pfet_01v8     0.84 0.15 1 top     4.9  20.72
    MI2  nfet_01v8     0.42 0.15 1 bottom -1.0  23.985
    MI4  nfet_01v8     0.42 0.15 1 bottom  1.0  23.985
    MB3  nfet_01v8     0.42 0.15 1 bottom -2.3  23.985
    MA3  nfet_01v8     0.42 0.15 1 bottom  2.3  23.985
    MB4  nfet_01v8     0.42 0.15 1 bottom -3.6  23.985
    MA4  nfet_01v8     0.42 0.15 1 bottom  3.6  23.985
    MO2  nfet_01v8     0.42 0.15 1 bottom -4.9  23.985
    MO4  nfet_01v8     0.42 0.15 1 bottom  4.9  23.985
}

# Generate the cells while Magic's units are as the generator expects them
foreach {name model w l nf pads x y} $devices {
    set key [list $model $w $l $nf $pads]
    if {[info exists cellof($key)]} continue
    set upper [expr {$pads eq "top"}]
    set cellof($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $w l $l nf $nf m 1 guard 0 topc $upper botc [expr {!$upper}] full_metal 1]
}

load zeboc_cmp_devices -silent
units microns

# Place each device by its diffusion's centre, and keep its strap and pad coordinates:
# sx($name) the source/drain columns left to right, gy($name) the centre of its gate pads.
foreach {name model w l nf pads x y} $devices {
    set cell $cellof([list $model $w $l $nf $pads])
    if {![info exists diffbox($cell)]} {
        load $cell
        set dtype [expr {[string match p* $model] ? "pdiff" : "ndiff"}]
        box values -50um -50um 50um 50um
        select area $dtype
        set diffbox($cell) [select bbox]
        select clear
        box values -50um -50um 50um 50um
        select area polycont
        set pcbox($cell) [select bbox]
        select clear
        load zeboc_cmp_devices
    }
    lassign $diffbox($cell) dx0 dy0 dx1 dy1
    lassign $pcbox($cell) px0 py0 px1 py1
    set ox [expr {$x - ($dx0 + $dx1) / 2.0}]
    set oy [expr {$y - ($dy0 + $dy1) / 2.0}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $ox] [um $oy]
    set pitch [expr {$l + 0.29}]
    set sx($name) {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend sx($name) [expr {$x + ($i - $nf / 2.0) * $pitch}]
    }
    set gy($name)  [expr {$oy + ($py0 + $py1) / 2.0}]
    set top($name) [expr {$y + $w / 2.0}]
    set bot($name) [expr {$y - $w / 2.0}]
}
proc s {name i} {lindex $::sx($name) $i}

# ---------------------------------------------------------------------------------------------
# Floorplan, bottom to top: taps and nets under the lower pair row; the pair Q2; the input
# channel; the pair Q1; DP/DN, TL and VSS tracks; MT, M3 and M4; the ring edge and the nwell;
# the precharge and latch PMOS; VDD; the latch logic PMOS and NMOS; VSS on the top edge.
set xring    7.2
set yring0  -4.6
set yring1  14.5
set yring2  22.955
set yring3  25.4
set xnring   6.4
set ynring0 15.6
set ynring1 22.04
set ytop    25.9

# Guard rings: one p+ ring on VSS round the cell, with crossbars between the regions, and
# one n+ ring on VDD round the PMOS in their nwell.
ring p -$xring $yring0 $xring $yring3 {l r b t}
foreach y [list $yring1 $yring2] {
    rect psd -$xring [expr {$y - 0.205}] $xring [expr {$y + 0.205}]
    rect psc -$xring [expr {$y - 0.085}] $xring [expr {$y + 0.085}]
    rect li  -$xring [expr {$y - 0.165}] $xring [expr {$y + 0.165}]
}
rect nwell [expr {-$xnring - 0.4}] [expr {$ynring0 - 0.4}] [expr {$xnring + 0.4}] [expr {$ynring1 + 0.4}]
ring n -$xnring $ynring0 $xnring $ynring1 {l r}

# ---------------------------------------------------------------------------------------------
# Input pair: rows Q2 and Q1 with a dummy finger at each end (gate, source and drain on TL).
# Fingers left to right: Q1 dummy A A B B dummy, Q2 dummy B B A A dummy (A = M1 on INP/DP,
# B = M2 on INN/DN), so each device has its centroid at the quad's centre and the quad is its
# own mirror image with A and B exchanged.
proc gx {i} {expr {($i - 2.5) * 0.79}}
set yina  2.85
set yinb  3.55
set xedge 7.9

# Gate bars
foreach row {Q1 Q2} {
    hwire m1 [expr {[gx 1] - 0.23}] [expr {[gx 2] + 0.23}] $gy($row) 0.23
    hwire m1 [expr {[gx 3] - 0.23}] [expr {[gx 4] + 0.23}] $gy($row) 0.23
}

# Vias on the bars sit 0.06 toward the channel, clear of the source and drain straps
set yq1 [expr {$gy(Q1) - 0.06}]
set yq2 [expr {$gy(Q2) + 0.06}]

# INP: Q1 left pair and Q2 right pair, crossing INN on metal 3; out to the left on metal 4
via1 -1.1 $yq1;  vwire m2 -1.1 $yina $yq1 0.2;  via2 -1.1 $yina
hwire m3 -1.8 0.7 $yina 0.4
via2 0.5 $yina;  vwire m2 0.5 $yq2 $yina 0.2;  via1 0.5 $yq2
via3 -1.6 $yina;  hwire m4 -$xedge -1.6 $yina 0.4

# INN: the mirror image, on its own metal-3 track
via1 1.1 $yq1;  vwire m2 1.1 $yinb $yq1 0.2;  via2 1.1 $yinb
hwire m3 -0.7 1.8 $yinb 0.4
via2 -0.5 $yinb;  vwire m2 -0.5 $yq2 $yinb 0.2;  via1 -0.5 $yq2
via3 1.6 $yinb;  hwire m4 1.6 $xedge $yinb 0.4

# Dummy gates and the outer columns tie TL across the channel
foreach f {-1 1} {
    vwire m1 [expr {$f * 2.37}] $top(Q2) $bot(Q1) 0.23
    foreach row {Q1 Q2} {
        hwire m1 [expr {$f * 2.485}] [expr {$f * 1.745}] $gy($row) 0.23
    }
}

# Under Q2: DN near, DP far, TL last. Over Q1: DP near, DN far, then TL and VSS. Each of DP
# and DN thus has one near and one far track. DN's far track runs on 1.8 um past its via:
# DP's far track under Q2 lies longer beside TL, and the stub evens the two nodes' loads
# (extracted offset +0.13 mV without it, -0.10 mV with it run on to the end of TL).
set yB1    -2.5
set yB2    -3.15
set yB3    -3.8
set yA1     8.9
set yA2     9.55
set yA3    10.2
set yA4    10.85
set xtrunk  3.65

vwire m1 -0.79 $yB1 $bot(Q2) 0.23;  via1 -0.79 $yB1;  hwire m2 -0.79 $xtrunk $yB1 0.2
vwire m1  0.79 $yB2 $bot(Q2) 0.23;  via1  0.79 $yB2;  hwire m2 -$xtrunk 0.79 $yB2 0.2
foreach i {0 1 3 5 6} {
    vwire m1 [s Q2 $i] $yB3 $bot(Q2) 0.23;  via1 [s Q2 $i] $yB3
    vwire m1 [s Q1 $i] $top(Q1) $yA3 0.23;  via1 [s Q1 $i] $yA3
}
hwire m2 -2.37 2.37 $yB3 0.3
hwire m2 -2.37 2.37 $yA3 0.3
via1 -0.79 $yA1;  hwire m2 -$xtrunk -0.79 $yA1 0.2
via1  0.79 $yA2;  hwire m2 -1.0 $xtrunk $yA2 0.2
hwire m2 -$xring $xring $yA4 0.3
via1 -$xring $yA4;  via1 $xring $yA4

# ---------------------------------------------------------------------------------------------
# Tail switch: drain on TL below, source on the VSS track, gate up to CLK on metal 4
vwire m1 -0.22 $yA3 $bot(MT) 0.23
vwire m1  0.22 $yA4 $bot(MT) 0.23;  via1 0.22 $yA4
set yclk [expr {$gy(MT) + 0.3}]
vwire m1 0 $gy(MT) $yclk 0.32
stack 0 $yclk
vwire m4 0 $yclk $ytop 0.4

# ---------------------------------------------------------------------------------------------
# One half of the latch, drawn at f = 1 (INP side: DP, LP, SP, QB, OUTP) and mirrored at
# f = -1 (INN side: DN, LN, RN, Q, OUTN). Coordinates are those of the left half.
set yc0  18.0
set yvdd 18.6
set yc1  19.2
set yc2  19.75
set yd1  21.95
set yd2  22.5
set yd3  23.05
set ye1  24.7

proc half {f} {
    global top bot gy xtrunk xnring xring yB1 yB2 yA1 yA2 yc0 yvdd yc1 yc2 yd1 ye1 yring3 ytop
    proc X {x} "expr {$f * \$x}"

    # Integration node: the quad's column under M3's source, the tracks, the trunk to the
    # capacitor MC1 and the precharge MR3
    if {$f > 0} {set ylow $yB2; set yhigh $yA1} else {set ylow $yB1; set yhigh $yA2}
    vwire m1 [X -0.79] $top(Q1) $bot(M3) 0.23
    vwire m3 [X -$xtrunk] [expr {$ylow - 0.2}] [expr {$bot(MR3) + 0.42}] 0.4
    via2 [X -$xtrunk] $ylow
    via2 [X -$xtrunk] $yhigh
    hwire m1 [X -5.3] [X -$xtrunk] $gy(MC1) 0.23
    via1 [X -$xtrunk] $gy(MC1);  via2 [X -$xtrunk] $gy(MC1)
    via1 [X -3.62] [expr {$bot(MR3) + 0.42}];  via2 [X -3.62] [expr {$bot(MR3) + 0.42}]

    # Capacitor MC1: source and drain to the ring
    vwire m1 [X -6.445] 0.3 $bot(MC1) 0.23
    vwire m1 [X -4.155] 0.3 $bot(MC1) 0.23
    hwire m1 [X -$xring] [X -4.155] 0.4 0.23

    # Latch node: M3 drain, M5 drain, MR1 drain, on to the inverter's gate
    set ylp [expr {$bot(M3) + 1.5}]
    via1 [X -1.38] $ylp
    via1 [X -1.305] [expr {$bot(M5) + 0.5}]
    vwire m2 [X -1.34] $ylp $yc0 0.28
    vwire m1 [X -1.98] $top(MR1) $yc0 0.23;  via1 [X -1.98] $yc0
    hwire m2 [X -1.98] [X -0.45] $yc0 0.37
    via2 [X -0.45] $yc0;  vwire m3 [X -0.45] $yc0 $yd1 0.4;  via2 [X -0.45] $yd1
    hwire m2 [X -1.0] [X -0.45] $yd1 0.37;  via1 [X -1.0] $yd1

    # Cross-coupled gates: M3 and M5 share a metal-1 link on the other side's latch node
    vwire m1 [X -1.085] $gy(M3) $gy(M5) 0.23

    # Precharge gates to the CLK line on metal 4
    hwire m1 [X -3.4] [X -2.2] $gy(MR3) 0.23
    stack [X -2.8] $gy(MR3)

    # VDD straps of the precharge row
    foreach {x dev} {-0.865 M5 -2.42 MR1 -3.18 MR3} {vwire m1 [X $x] $top($dev) $yvdd 0.23}

    # Logic PMOS: VDD straps down, the others to their tracks
    foreach x {-0.78 -2.08 -4.68} {vwire m1 [X $x] $yvdd $bot(MI1) 0.23}
    foreach {x xm} {-1.22 -1.65 -3.82 -4.25 -5.12 -5.5} {
        vwire m1 [X $x] $yc1 $bot(MI1) 0.23;  via1 [X $x] $yc1
        hwire m2 [X $xm] [X $x] $yc1 0.37;  via2 [X $xm] $yc1
    }
    vwire m1 [X -2.52] $yc2 $bot(MI1) 0.23
    vwire m1 [X -3.38] $yc2 $bot(MI1) 0.23
    hwire m1 [X -3.38] [X -2.52] $yc2 0.23

    # Gate links between the logic rows
    foreach x {-1.0 -2.3 -3.6 -4.9} {vwire m1 [X $x] $gy(MI1) $gy(MI2) 0.23}

    # SP to the NOR's gate, QB to the output buffer's gate
    via2 [X -1.65] $yd1;  hwire m2 [X -2.3] [X -1.65] $yd1 0.37;  via1 [X -2.3] $yd1
    via2 [X -4.25] $yd1;  hwire m2 [X -4.9] [X -4.25] $yd1 0.37;  via1 [X -4.9] $yd1

    # Logic NMOS: VSS straps up to the ring, the others to their track
    foreach x {-0.78 -2.08 -3.82 -4.68} {vwire m1 [X $x] $top(MI2) $yring3 0.23}
    foreach x {-1.22 -2.52 -3.38 -5.12} {
        vwire m1 [X $x] $top(MI2) $ye1 0.23;  via1 [X $x] $ye1
    }
    hwire m2 [X -1.65] [X -1.22] $ye1 0.37;  via2 [X -1.65] $ye1
    hwire m2 [X -4.25] [X -2.52] $ye1 0.37;  via2 [X -4.25] $ye1
    hwire m2 [X -5.5]  [X -5.12] $ye1 0.37;  via2 [X -5.5]  $ye1

    # Verticals on metal 3: SP, QB, and the output to the top edge
    vwire m3 [X -1.65] $yc1 $ye1 0.4
    vwire m3 [X -4.25] $yc1 $ye1 0.4
    vwire m3 [X -5.5]  $yc1 $ytop 0.4
}
half 1
half -1

# Cross-coupling of the latch nodes, each on its own metal-3 track
set ylnx 14.1
set ylpx 14.85
hwire m1 -1.085 -0.6 $ylnx 0.23;  via1 -0.6 $ylnx;  via2 -0.6 $ylnx
hwire m3 -0.6 1.34 $ylnx 0.4;  via2 1.34 $ylnx
hwire m1 1.085 0.6 $ylpx 0.23;  via1 0.6 $ylpx;  via2 0.6 $ylpx
hwire m3 -1.34 0.6 $ylpx 0.4;  via2 -1.34 $ylpx

# CLK across the precharge gates
hwire m4 -2.8 2.8 $gy(MR3) 0.4

# VDD track between the precharge and logic rows
hwire m1 -$xnring $xnring $yvdd 0.3

# Cross-coupling of the SR latch: QB to the right NOR, Q to the left one
via2 -4.25 $yd2;  hwire m2 -4.25 3.6 $yd2 0.37;  via1 3.6 $yd2
via2 4.25 $yd3;   hwire m2 -3.6 4.25 $yd3 0.37;  via1 -3.6 $yd3

# ---------------------------------------------------------------------------------------------
# Flatten into the leaf, then label the ports and the inner nets that benches probe
flatten zeboc_cmp
load zeboc_cmp
cellname delete zeboc_cmp_devices

proc pin {name layer x0 y0 x1 y1 idx} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $idx
}
proc tag {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}
pin INP  m4 -$xedge [expr {$yina - 0.2}] [expr {-$xedge + 0.4}] [expr {$yina + 0.2}] 1
pin INN  m4 [expr {$xedge - 0.4}] [expr {$yinb - 0.2}] $xedge [expr {$yinb + 0.2}] 2
pin CLK  m4 -0.2 [expr {$ytop - 0.4}] 0.2 $ytop 3
pin OUTP m3 -5.65 [expr {$ytop - 0.4}] -5.35 $ytop 4
pin OUTN m3 5.35 [expr {$ytop - 0.4}] 5.65 $ytop 5
pin VDD  m1 [expr {-$xnring - 0.15}] 17.0 [expr {-$xnring + 0.15}] 17.6 6
pin VSS  m1 [expr {-$xring - 0.15}] 5.0 [expr {-$xring + 0.15}] 5.6 7

tag DP m3 -$xtrunk 7.0
tag DN m3 $xtrunk 7.0
tag LP m2 -1.34 16.0
tag LN m2 1.34 16.0
tag TL m2 1.2 $yB3
tag SP m3 -1.65 20.5
tag RN m3 1.65 20.5
tag QB m3 -4.25 20.5
tag Q  m3 4.25 20.5

# ---------------------------------------------------------------------------------------------
select top cell
lassign [box values] bx0 by0 bx1 by1
puts [format "zeboc_cmp: %.2f x %.2f um, 27 devices and 4 dummy fingers, flat" \
    [expr {($bx1 - $bx0)}] [expr {($by1 - $by0)}]]
file mkdir [file dirname $out]
gds write $out
quit -noprompt
