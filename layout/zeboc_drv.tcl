# ---------------------------------------------------------------------------------------------
# zeboc_drv.tcl: bottom-plate driver unit, drawn in Magic
# ---------------------------------------------------------------------------------------------
drc off
units internal
snap internal
if {![info exists out]} {set out build/layout/zeboc_drv.gds}

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Via1 centred at x y, with metal1 and metal2 0.26 x 0.32 round it (via.4a, via.5a)
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1   [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2   [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $index
}

# ---------------------------------------------------------------------------------------------
# Devices from the kit's generators, each in its own guard ring, placed by the lower-left corner
# of its bounding box. The generators draw into subcells, which are flattened below.
load zeboc_drv_placed -silent
box values 0 0 0 0

proc place {name device x y args} {
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    move to ${x}um ${y}um
}

# Sizes and their reasons as in the schematic
#     name device                       x    y    size                ring metal
place mn1  sky130_fd_pr__nfet_01v8      0.0  0.0  w 0.42 l 0.30 nf 1  guard 1 viagl 100 ;# minimum width, L 0.3 for leakage
place mn2  sky130_fd_pr__nfet_01v8      3.8  0.0  w 0.42 l 0.15 nf 1  guard 1 viagb 100 ;# full VDD gate drive, minimum is enough
place mp1  sky130_fd_pr__pfet_01v8      0.0  3.2  w 0.84 l 0.30 nf 1  guard 1 viagl 100 ;# twice MN1 for equal edges
place mp2  sky130_fd_pr__pfet_01v8_lvt  3.6  3.2  w 1.00 l 0.35 nf 1  guard 1 viagl 100 ;# lvt at Vsg 1.0 V, L the lvt minimum

# The n-wells of MP1 (VDD) and MP2 (VREFP) stay 1.34 apart (nwell.2a: 1.27); they must never
# merge, or VREFP would be shorted to VDD.
select clear
flatten zeboc_drv
load zeboc_drv
cellname delete zeboc_drv_placed

# ---------------------------------------------------------------------------------------------
# Rails on metal1 over the rings: VSS along the bottom, VDD and VREFP along the top. A ring is
# given contacts on one side only: on two sides the generator puts its corner contacts too close
# (mcon.2) and leaves a notch in its metal (met1.1).
rect m1 0.15 0.15 5.62 0.38
rect m1 0.15 5.85 1.97 6.08
rect m1 3.75 6.01 5.62 6.24

# Unused gate pads grown to the minimum metal1 area (met1.6)
rect m1 0.985 0.59 1.275 0.89
rect m1 4.710 0.59 5.000 0.89
rect m1 0.985 5.34 1.275 5.64
rect m1 4.600 5.50 4.910 5.80

# ---------------------------------------------------------------------------------------------
# Wires. Device terminals as the generators draw them (um, in this cell):
#   MN1  source 0.72..0.95, drain 1.31..1.54, y 1.050..1.470; gate pads x 0.985..1.275
#   MN2  source 4.52..4.75, drain 4.96..5.19, y 1.050..1.470; gate pads x 4.710..5.000
#   MP1  source 0.72..0.95, drain 1.31..1.54, y 4.295..5.135; gate pads x 0.985..1.275
#   MP2  source 4.32..4.55, drain 4.96..5.19, y 4.295..5.295; gate pads x 4.600..4.910
#   gate pads: N row y 0.66..0.89 and 1.63..1.86; P row y 3.86..4.09 and 5.50..5.73 (MP2)

# Sources to their rings
rect m1 0.30 1.10 0.95 1.42
rect m1 0.30 4.55 0.95 4.87
rect m1 3.90 4.63 4.55 4.95

# IN: pre-driver gates
rect m1 0.985 1.63 1.275 4.09

# G: pre-driver drains on metal2, to the output gates through metal1
via1 1.425 1.26
via1 1.425 4.715
rect m2 1.295 1.10 1.555 4.875
rect m2 1.295 2.70 4.330 3.020
via1 4.200 2.86
rect m1 4.07 2.70 4.91 3.02
rect m1 4.71 1.63 4.91 4.09

# OUT: output drains on metal2
via1 5.075 1.26
via1 5.075 4.795
rect m2 4.945 1.10 5.205 4.955

# VREFN: MN2's source on metal2, down to the lower edge
via1 4.635 1.26
rect m2 4.505 0.00 4.765 1.42

# ---------------------------------------------------------------------------------------------
# Ports, in the schematic's order, and the inner net G
pin IN    m1 0.985 2.60 1.275 3.00 1
pin OUT   m2 4.945 2.60 5.205 3.00 2
pin VREFP m1 4.20  6.01 5.40  6.24 3
pin VREFN m2 4.505 0.00 4.765 0.40 4
pin VDD   m1 0.40  5.85 1.80  6.08 5
pin VSS   m1 2.00  0.15 4.00  0.38 6
box values 4.40um 2.70um 4.70um 3.02um
label G c m1

# ---------------------------------------------------------------------------------------------
select top cell
units microns
puts [format "zeboc_drv: %.2f x %.2f um" [box width] [box height]]
file mkdir [file dirname $out]
gds write $out
quit -noprompt
