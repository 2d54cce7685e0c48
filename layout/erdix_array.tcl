# ------------------------------------------------------------------------------------------
# erdix_array.tcl  Erdix core layout from the kit's device generators
# ------------------------------------------------------------------------------------------

# ------------------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------------------
# Lengths carry a um suffix in Magic's default units: after "units microns" the generators
# and via procs draw 200 times too small.
proc um {value} { return [format %.3fum $value] }

proc setbox {x0 y0 x1 y1} { box values [um $x0] [um $y0] [um $x1] [um $y1] }

proc rect {layer x0 y0 x1 y1} {
    setbox $x0 $y0 $x1 $y1
    paint $layer
}

# Via stack on one box, lowest via first (via1 .. via4)
proc stack {vias x0 y0 x1 y1} {
    foreach via $vias {
        setbox $x0 $y0 $x1 $y1
        sky130::${via}_draw
    }
}

proc mcon {x0 y0 x1 y1} {
    setbox $x0 $y0 $x1 $y1
    sky130::mcon_draw
}

# Substrate tap with its first-metal strap
proc ptap {x0 y0 x1 y1} {
    setbox $x0 $y0 $x1 $y1
    sky130::subconn_draw
    mcon $x0 $y0 $x1 $y1
}

# N-well tap, drawn as the kit's subconn_draw draws a substrate tap
proc ntap {x0 y0 x1 y1} {
    setbox $x0 $y0 $x1 $y1
    paint nsc
    setbox [expr {$x0 - 0.08}] $y0 [expr {$x1 + 0.08}] $y1
    paint li
    setbox [expr {$x0 - 0.12}] $y0 [expr {$x1 + 0.12}] $y1
    paint nsd
    mcon $x0 $y0 $x1 $y1
}

# Kit device centred on (x, y); the generators draw every device centred on its origin
proc place {name device x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set bounds [box values]
    set width  [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    move to [um [expr {$x - $width * 0.0025}]] [um [expr {$y - $height * 0.0025}]]
    select clear
}

proc instance {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# Centre of a placed instance, um
proc middle {name} {
    select cell $name
    set bounds [box values]
    select clear
    return [list [expr {([lindex $bounds 0] + [lindex $bounds 2]) * 0.0025}] \
                 [expr {([lindex $bounds 1] + [lindex $bounds 3]) * 0.0025}]]
}

proc pin {name layer x0 y0 x1 y1} {
    setbox $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# ------------------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------------------
# Half-cells on a 4 x 8 grid, with a centre column for the bias replica
set pitchX    11.2     ;# half-cell pitch, x
set pitchY    48.95    ;# half-cell pitch, y
set rfinY     47.35    ;# rfin line of a row, over the top of its Cc plates
set gap       5.6      ;# replica column
set rows      4
set columns   8
set arrayW    [expr {$columns * $pitchX + $gap}]
set arrayH    [expr {$rows * $pitchY}]
set centreX   [expr {$arrayW / 2.0}]
set centreY   [expr {$arrayH / 2.0}]

# rfout and vss on metal5: row straps carry 6.1 mA each at ff_hot, spines 24.4 mA DC and
# 30 mA peak. Metal5 is rated 10.17 mA/um average at Tj 90 C (SKY130 high-density standard
# cells, technology LEF, LAYER met5); every strap keeps 5x its current for the 110 C corner.
# The vss straps are much wider than that because they carry the CS source return.
set strapOut  3.0      ;# 31 mA, clear of the s jogs above it
set vssY0     5.3      ;# vss strap, met5.2 (1.6 um) above the rfout strap
set vssY1     34.6     ;# clear of the Cc top plates
set spine     12.0     ;# 122 mA

# vcas decoupling: one MIM at each end of every row, its bottom plate on the row's vcas line
# and its top plate on vss. The rfin spine moves left of the MIMs, and the vss spine covers
# them.
set capW        15.0     ;# 0.72 pF a MIM
set capL        23.4
set capCellW    [expr {$capW + 1.86}]
set capLeftX1   -2.9
set capLeftX0   [expr {$capLeftX1 - $capCellW}]
set vssX0       [expr {$capLeftX0 - 2.5}]
set vssX1       -2.6     ;# 1.6 um from the rfout straps
set rfinX       [expr {$capLeftX0 - 5.0}]

# Switch strip below the array, s channel between
set switchW   5.6
set switchH   10.4
set switchY   -34.4
set channelY  -11.3    ;# lower edge of the first channel line
set pitchLine 0.8

# Half-cell column x and track x for the s nets
proc columnX {c} {
    global pitchX gap
    return [expr {$c * $pitchX + ($c >= 4 ? $gap : 0.0)}]
}
proc trackX {c t} { return [expr {[columnX $c] + 7.4 + 0.7 * $t}] }

# Unit k: half a at row k/8, column k%8, half b at its point reflection through the centre
for {set k 0} {$k < 16} {incr k} {
    set rowA [expr {$k / 8}]
    set columnA [expr {$k % 8}]
    set unit($k) [list $rowA $columnA [expr {$rows - 1 - $rowA}] [expr {$columns - 1 - $columnA}]]
}

# ------------------------------------------------------------------------------------------
# Half-cell: thick cascode under its vcas MIM, then CS, Riso and Cc
# ------------------------------------------------------------------------------------------
load erdix_half
set fetX 3.2    ;# FET column
set casY 15.3   ;# cascode centre, fingers from y 3.3 to 27.3
set csY  32.6   ;# CS centre, fingers from y 29.6 to 35.6

place xcas sky130_fd_pr__nfet_g5v0d10v5    $fetX $casY  w 24 l 0.5 nf 2 guard 0 viagate 0
place xcs  sky130_fd_pr__nfet_01v8         $fetX $csY   w 6 l 0.15 nf 2 guard 0 viagate 0
place xr   sky130_fd_pr__res_high_po_0p35  0.8   24.6   l 19 guard 0
place xcc  sky130_fd_pr__cap_mim_m3_1      6.3   42.1   w 7.05 l 11.2
place xcv  sky130_fd_pr__cap_mim_m3_1      5.2   13.7   w 8 l 20

# Cascode gate heads
# Each finger is 2.3 kohm end to end, so both heads carry a poly bar across the two fingers
# with eight contacts, two of them the generator's.
foreach {polyY0 polyY1 contactY0 contactY1} {2.18 3.22 2.26 2.77  27.38 28.42 27.83 28.34} {
    rect poly [expr {$fetX - 0.645}] $polyY0 [expr {$fetX + 0.645}] $polyY1
    foreach rowY [list $contactY0 [expr {$contactY1 - 0.17}]] {
        rect pc [expr {$fetX - 0.565}] $rowY [expr {$fetX + 0.565}] [expr {$rowY + 0.17}]
    }
}

# vcas: contacted on each head, beside the rfout stripe below and between the x stripes
# above, down to metal3 (the row's vcas line and the local MIM's bottom plate)
rect li 2.2 2.18 4.2 3.11
foreach {x0 x1 y0} {2.25 2.76 2.25  3.64 4.15 2.42} {
    mcon $x0 $y0 $x1 3.05
    stack {via1 via2} $x0 $y0 $x1 3.05
}
rect li [expr {$fetX - 0.645}] 27.49 [expr {$fetX + 0.645}] 28.42
mcon 2.73 27.5 3.67 28.1
stack {via1 via2} 2.73 27.5 3.67 28.1
rect m3 0.0 0.3 4.4 3.7
rect m3 2.67 23.8 3.73 28.15

# rfout: the middle stripe down to the rfout via stack drawn per instance
rect m1 2.95 1.2 3.45 27.3
rect m1 2.95 1.2 6.25 2.2

# x node: the cascode's outer stripes up to the CS drain
rect m1 2.295 27.0 2.525 28.8
rect m1 3.875 27.0 4.105 28.8
rect m1 2.295 28.3 4.105 28.8
rect m1 [expr {$fetX - 0.115}] 28.3 [expr {$fetX + 0.115}] 29.7

# Body tap beside both devices
ptap 5.95 3.8 6.45 35.4
rect m1 5.9 3.75 6.5 35.45

# CS gate straps
# The generator contacts the two fingers at opposite ends. Both fingers are strapped in poly
# at both ends instead, and every strap is contacted left of the device, so no finger is fed
# from one end only.
foreach {strapY0 strapY1} {29.16 29.49  35.71 36.05} {
    set strapY [expr {($strapY0 + $strapY1) / 2.0}]
    rect poly 1.64 $strapY0 [expr {$fetX + 0.405}] $strapY1
    foreach contactX {1.72 2.06} {
        rect pc $contactX [expr {$strapY - 0.085}] [expr {$contactX + 0.17}] [expr {$strapY + 0.085}]
    }
    rect li 1.44 [expr {$strapY - 0.085}] 2.31 [expr {$strapY + 0.085}]
    mcon 1.53 [expr {$strapY - 0.085}] 1.70 [expr {$strapY + 0.085}]
    mcon 1.91 [expr {$strapY - 0.085}] 2.08 [expr {$strapY + 0.085}]
    rect m1 1.45 [expr {$strapY - 0.145}] 2.16 [expr {$strapY + 0.145}]
}

# CS sources
# A licon is 185 ohm and a 6 um column holds 17, so each source carries more columns outward:
# two on the left, where Riso's implant ends the diffusion (rpm.3), and five on the right.
# Columns stand 0.175 um apart, because Magic reads licons up to 0.17 um apart (mcons up to
# 0.19 um) as one contact lumped at one point. For the same reason only every second column
# on the right takes mcons.
set pitchC 0.345
foreach {side first count} [list -1 [expr {$fetX - 0.565}] 2  1 [expr {$fetX + 0.395}] 5] {
    set xs {}
    for {set c 0} {$c <= $count} {incr c} { lappend xs [expr {$first + $side * $c * $pitchC}] }
    set x0 [tcl::mathfunc::min {*}$xs]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.17}]
    rect ndiff [expr {$x0 - 0.06}] 29.6 [expr {$x1 + 0.06}] 35.6
    rect li $x0 29.66 $x1 35.54
    for {set c 1} {$c <= $count} {incr c} {
        set x [lindex $xs $c]
        rect ndc $x 29.74 [expr {$x + 0.17}] 35.46
        if {$side > 0 && $c % 2 == 0} { mcon $x 29.74 [expr {$x + 0.17}] 35.46 }
    }
}

# Body tap butted against the right source, up to the tap strip
rect psd [expr {$x1 + 0.06}] 29.6 6.0 35.6
rect psc [expr {$x1 + 0.21}] 29.74 [expr {$x1 + 0.38}] 35.46
rect li [expr {$x1 - 0.17}] 29.66 6.0 35.54

rect m1 2.515 29.6 [expr {$fetX - 0.365}] 35.6
rect m1 [expr {$fetX + 0.365}] 29.61 6.5 35.595

# CS sources, tap and local MIM top plate to the vss strap
stack {via1} 2.565 29.7 2.825 35.2
stack {via1} [expr {$fetX + 0.42}] 29.7 6.45 35.2
rect m2 2.5 29.6 6.55 35.25
stack {via2 via3} 2.6 29.7 6.45 34.3
rect m4 2.1 23.4 6.7 34.6
stack {via4} 2.3 24.3 6.5 34.4

# g: CS gate, Riso top, Cc top plate
rect li 1.2 35.79 [expr {$fetX + 0.405}] 35.96
rect m1 0.45 35.73 1.45 36.02
rect m1 0.05 35.73 1.15 36.9
stack {via1 via2 via3} 0.05 36.05 0.6 36.85
rect m4 0.05 36.0 2.9 36.9

# g: the CS's lower gate strap up to its upper one
rect m1 1.45 29.18 1.85 36.02

# s: Riso bottom, to metal2 for the jog to its track
stack {via1} 0.66 14.8 0.94 15.08

# ------------------------------------------------------------------------------------------
# Dummy: a CS-sized device with every terminal on its substrate tap
# ------------------------------------------------------------------------------------------
load erdix_dummy
place xd sky130_fd_pr__nfet_01v8 0 0 w 6 l 0.15 nf 2 guard 0 viagate 100
ptap 1.0 -3.0 1.3 3.0
rect m1 -0.7 -3.45 1.35 3.45

# ------------------------------------------------------------------------------------------
# Unit switch: select switch, pull-down and enable inverter
# ------------------------------------------------------------------------------------------
load erdix_switch
place xmip sky130_fd_pr__pfet_01v8      1.0 2.0 w 0.84 l 0.15 guard 0
place xmsp sky130_fd_pr__pfet_01v8_lvt  3.6 2.0 w 0.42 l 0.35 guard 0
place xmin sky130_fd_pr__nfet_01v8      1.0 5.6 w 0.42 l 0.15 guard 0
place xmsn sky130_fd_pr__nfet_01v8      3.6 5.6 w 0.42 l 0.15 guard 0
place xmpd sky130_fd_pr__nfet_01v8      2.8 8.4 w 0.42 l 4 guard 0

# Rails and wells
rect nwell 0 0 $switchW 3.3
rect m1 0 0.2 $switchW 0.7
ntap 0.3 0.3 5.3 0.6
rect m1 0 9.6 $switchW 10.1
ptap 0.3 9.7 5.3 10.0
rect m2 0 6.55 $switchW 6.95

# vdd and vss
rect m1 0.2 1.8 0.895 2.2
rect m1 0.2 0.2 0.5   2.2
rect m1 0.2 5.45 0.895 5.75
rect m1 0.2 8.19 0.77  8.61
rect m1 0.2 5.45 0.5   10.1

# Unused gate contacts, grown to the minimum metal1 area
rect m1 0.855 5.97  1.145 6.4
rect m1 3.455 5.97  3.745 6.4
rect m1 3.445 2.415 3.755 2.85
rect m1 0.855 0.95  1.145 1.375

# en_b: inverter output to XMsp and XMpd gates
rect m1 1.105 1.8  1.8   2.2
rect m1 1.105 5.45 1.8   5.75
rect m1 1.5   1.0  1.8   8.03
rect m1 1.5   1.0  3.755 1.3
rect m1 3.445 1.0  3.755 1.585

# en: inverter and XMsn gates, pin at the lower edge
rect m1 0.855 2.625 1.145 5.23
rect m1 3.455 3.9   3.745 5.23
stack {via1} 0.87 3.92 1.13 4.18
stack {via1} 3.47 3.92 3.73 4.18
rect m2 0.87 3.87 3.73 4.23
rect m2 2.3  0    2.6  4.23

# vbias
rect m1 2.7 1.85 3.395 2.15
rect m1 2.7 5.45 3.495 5.75
rect m1 2.7 1.85 3.0   6.9
stack {via1} 2.72 6.6 2.98 6.86

# s, riser at the upper edge
rect m1 3.805 1.85 5.4 2.15
rect m1 3.705 5.45 5.4 5.75
rect m1 4.83  8.25 5.4 8.55
rect m1 5.1   1.85 5.4 8.55
stack {via1} 5.1 8.1 5.4 8.4
rect m2 5.1 8.1 5.4 $switchH

# ------------------------------------------------------------------------------------------
# Bias replica: XMrcs and XMrcas, centred on the origin
# ------------------------------------------------------------------------------------------
load erdix_replica
place xmrcas sky130_fd_pr__nfet_g5v0d10v5 0 11.5 w 16 l 0.5 nf 2 guard 0 viagate 0
place xmrcs  sky130_fd_pr__nfet_01v8      0 -6.0 w 6 l 0.15 nf 1 guard 0 viagate 0

# xr: CS drain up to both cascode sources
rect m1  0.105 -9.0  0.335 2.5
rect m1 -0.905  2.0  0.905 2.5
rect m1 -0.905  2.0 -0.675 3.5
rect m1  0.675  2.0  0.905 3.5

# Cascode gate, both fingers at their lower heads, to the vcas line
rect li -0.645 3.14 1.75 3.31
rect li  1.2   2.85 1.75 3.45
mcon 1.3 2.95 1.65 3.35
stack {via1 via2} 1.25 2.9 1.7 3.4
rect m3 1.2 0.0 1.75 3.45

# vbias: ibias in at the cascode drain, the rail out at the CS gate, one metal2 line
rect m1 -0.115 19.5 0.115 20.6
rect m1 -0.115 20.2 1.05  20.6
stack {via1} 0.7 20.25 1.0 20.55
rect li -0.165 -9.6 1.05 -9.19
mcon 0.7 -9.55 1.0 -9.25
stack {via1} 0.7 -9.55 1.0 -9.25

# CS source to the vss strap of the row below, with the tap beside both devices
# The source takes three more contact columns and metal1 and metal2 sheets down to the strap,
# so it sits as far above vss as a unit's source does and the mirror keeps its ratio.
set strapTop [expr {$vssY1 - $pitchY}]
ptap -2.0 -12.0 -1.7 19.5
rect m1 -2.1 -3.0 -1.6 19.9
rect ndiff -1.40 -9.0 -0.365 -3.0
rect li -1.34 -8.94 -0.135 -3.06
for {set c 1} {$c <= 3} {incr c} {
    set x [expr {-0.305 - $c * $pitchC}]
    rect ndc $x -8.86 [expr {$x + 0.17}] -3.14
    if {$c % 2 == 0} { mcon $x -8.86 [expr {$x + 0.17}] -3.14 }
}
rect m1 -2.6 [expr {$strapTop - 1.9}] -0.105 -3.0
rect m2 -2.55 [expr {$strapTop - 1.9}] 0.4 -3.0
stack {via1} -2.5 [expr {$strapTop - 1.85}] -0.16 -3.1
stack {via2 via3 via4} -2.5 [expr {$strapTop - 1.85}] 0.35 [expr {$strapTop - 0.3}]
rect m5 -2.7 [expr {$strapTop - 2.5}] 0.5 [expr {$strapTop - 0.1}]

# ------------------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------------------
load erdix_array

# Half-cells, their rfout stacks and s tracks. The two halves of a unit are alike to LVS, so
# their g and x nets are labelled here to give the extraction the schematic's names.
for {set k 0} {$k < 16} {incr k} {
    lassign $unit($k) rowA columnA rowB columnB
    foreach half {a b} row [list $rowA $rowB] column [list $columnA $columnB] {
        set x [columnX $column]
        set y [expr {$row * $pitchY}]
        instance erdix_half xu${k}_x$half $x $y
        rect m1 [expr {$x + 2.7}] [expr {$y + 28.3}] [expr {$x + 3.7}] [expr {$y + 28.8}]
        label xu${k}_x${half}_x c m1
        rect m1 [expr {$x + 0.15}] [expr {$y + 36.1}] [expr {$x + 1.05}] [expr {$y + 36.8}]
        label xu${k}_x${half}_g c m1
        stack {via1 via2 via3 via4} [expr {$x + 5.0}] [expr {$y + 1.0}] [expr {$x + 6.2}] [expr {$y + 2.2}]
        set track [trackX $column $row]
        set lineY [expr {$channelY - $pitchLine * $k}]
        rect m2 [expr {$x + 0.61}] [expr {$y + 14.775}] [expr {$track + 0.35}] [expr {$y + 15.105}]
        rect m2 $track $lineY [expr {$track + 0.3}] [expr {$y + 15.14}]
        stack {via2} $track [expr {$lineY + 0.05}] [expr {$track + 0.3}] [expr {$lineY + 0.35}]
    }
}

# ------------------------------------------------------------------------------------------
# Common centroid
# ------------------------------------------------------------------------------------------
# Measured on the placed half-cells; nothing is written when a unit is off the centre
set meanX 0.0
set meanY 0.0
for {set k 0} {$k < 16} {incr k} {
    foreach half {a b} {
        set position($k,$half) [middle xu${k}_x$half]
        set meanX [expr {$meanX + [lindex $position($k,$half) 0] / 32.0}]
        set meanY [expr {$meanY + [lindex $position($k,$half) 1] / 32.0}]
    }
}
set failed 0
puts [format "array centre (mean of the 32 half-cells): %.3f %.3f um" $meanX $meanY]
puts "unit   half a x, y (um)      half b x, y (um)      centroid to centre (um)"
for {set k 0} {$k < 16} {incr k} {
    lassign $position($k,a) xa ya
    lassign $position($k,b) xb yb
    set offset [expr {hypot(($xa + $xb) / 2.0 - $meanX, ($ya + $yb) / 2.0 - $meanY)}]
    puts [format "u%-4d  %7.3f %7.3f       %7.3f %7.3f       %.3f" $k $xa $ya $xb $yb $offset]
    if {$offset > 0.0025} { set failed 1 }
}
if {$failed} {
    puts stderr "erdix_array.tcl: a unit's centroid is off the array centre; nothing written"
    exit 1
}

# ------------------------------------------------------------------------------------------
# Switches and bias
# ------------------------------------------------------------------------------------------
# Unit switches, the s channel line of each unit
for {set k 0} {$k < 16} {incr k} {
    lassign $unit($k) rowA columnA rowB columnB
    set x [expr {[columnX $columnA] + $switchW * $rowA}]
    instance erdix_switch xs$k $x $switchY
    set riser [expr {$x + 5.1}]
    set lineY [expr {$channelY - $pitchLine * $k}]
    rect m2 $riser [expr {$switchY + $switchH}] [expr {$riser + 0.3}] [expr {$lineY + 0.4}]
    stack {via2} $riser [expr {$lineY + 0.05}] [expr {$riser + 0.3}] [expr {$lineY + 0.35}]
    set ends [lsort -real [list $riser [trackX $columnA $rowA] [trackX $columnB $rowB]]]
    rect m3 [expr {[lindex $ends 0] - 0.05}] $lineY [expr {[lindex $ends 2] + 0.35}] [expr {$lineY + 0.4}]
    set enX($k) [expr {$x + 2.3}]
}

# Switch strip rails across the replica column and out to the spines
rect m1 $vssX0 [expr {$switchY + 0.2}] $arrayW [expr {$switchY + 0.7}]
rect m1 -14.0 [expr {$switchY + 9.6}] [expr {$arrayW + 3.0}] [expr {$switchY + 10.1}]
rect m2 0 [expr {$switchY + 6.55}] [expr {$arrayW + 2.45}] [expr {$switchY + 6.95}]

# Bias replica at the centre
# ibias enters from the top edge and reaches the replica's drain first. Below it the line
# only ties the CS gate to the switch strip's vbias rail, so no DC flows along the rail that
# the units tap.
instance erdix_replica xrep $centreX $centreY
rect m2 [expr {$centreX + 0.7}] [expr {$switchY + 6.55}] [expr {$centreX + 1.0}] [expr {$arrayH + 9.0}]

# Replica's cascode source, labelled for probes
rect m1 [expr {$centreX - 0.9}] [expr {$centreY + 2.0}] [expr {$centreX + 0.9}] [expr {$centreY + 2.5}]
label xr c m1

# Dummies
# A CS-sized dummy at each end of every row gives the end columns' CS devices the neighbour
# that every inner CS has. The rows' outer edges hold the thick cascodes and the Cc plates,
# with no CS within 20 um, so they take none; every dummy finger is a device in every
# transient.
set dummy 0
for {set r 0} {$r < $rows} {incr r} {
    instance erdix_dummy xd[incr dummy] -1.9 [expr {$r * $pitchY + $csY}]
    instance erdix_dummy xd[incr dummy] [expr {$arrayW + 1.9}] [expr {$r * $pitchY + $csY}]
}

# ------------------------------------------------------------------------------------------
# Straps and spines
# ------------------------------------------------------------------------------------------
set capRightX0 [expr {$arrayW + 3.6}]
set capRightX1 [expr {$capRightX0 + $capCellW}]
set rfoutX     [expr {$capRightX1 + 1.0}]
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$r * $pitchY}]
    rect m3 $capLeftX0 [expr {$y - 0.35}] $capRightX1 [expr {$y + 0.65}]
    rect m3 $rfinX     [expr {$y + $rfinY}] $arrayW     [expr {$y + $rfinY + 0.8}]
    rect m5 -1.0       [expr {$y + 0.7}]  [expr {$rfoutX + $spine}] [expr {$y + 0.7 + $strapOut}]
    rect m5 $vssX0     [expr {$y + $vssY0}] [expr {$arrayW + 3.6}] [expr {$y + $vssY1}]
    stack {via2} [expr {$arrayW + 3.85}] [expr {$y - 0.25}] [expr {$arrayW + 4.75}] [expr {$y + 0.65}]
}
set top [expr {($rows - 1) * $pitchY}]
rect m3 $rfinX $rfinY [expr {$rfinX + 2.0}] [expr {$top + $rfinY + 0.8}]
rect m2 [expr {$arrayW + 3.8}] -0.3 [expr {$arrayW + 4.8}] [expr {$top + 0.7}]
rect m5 $rfoutX 0.7 [expr {$rfoutX + $spine}] [expr {$top + 0.7 + $strapOut}]
rect m5 $vssX0 [expr {$switchY + 9.0}] $vssX1 [expr {$top + $vssY1}]

# ------------------------------------------------------------------------------------------
# vcas decoupling
# ------------------------------------------------------------------------------------------
# Each row's vcas line runs from the left MIM's bottom plate to the right one's. Each top
# plate reaches the row's vss strap through a via4 column on a metal4 tab at its left
# edge, outside the cap: via4 may not stand on the MIM's contact.
set capY [expr {($capL + 0.4) / 2.0 + 1.0}]
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$r * $pitchY}]
    foreach side {l r} x0 [list $capLeftX0 $capRightX0] {
        place xcv$side$r sky130_fd_pr__cap_mim_m3_1 [expr {$x0 + $capCellW / 2.0}] [expr {$y + $capY}] \
            w $capW l $capL
        rect m3 $x0 [expr {$y - 0.35}] [expr {$x0 + $capCellW}] [expr {$y + 1.2}]
        set edge [expr {$x0 + 0.2}]
        rect m4 [expr {$edge - 2.4}] [expr {$y + 11.0}] [expr {$edge + 0.4}] [expr {$y + 16.2}]
        stack {via4} [expr {$edge - 2.2}] [expr {$y + 11.6}] [expr {$edge - 0.6}] [expr {$y + 15.6}]
    }
}
rect m1 -13.6 [expr {$switchY + 9.25}] -12.4 [expr {$switchY + 10.45}]
stack {via1 via2 via3 via4} -13.6 [expr {$switchY + 9.25}] -12.4 [expr {$switchY + 10.45}]

# ------------------------------------------------------------------------------------------
# vbias decoupling
# ------------------------------------------------------------------------------------------
set cvbX [expr {$arrayW + 22.0}]
set cvbY [expr {$switchY + 15.5}]
place xcvb sky130_fd_pr__cap_mim_m3_1 $cvbX $cvbY w 30 l 30
stack {via2 via3} [expr {$arrayW + 1.95}] [expr {$switchY + 6.5}] [expr {$arrayW + 2.45}] [expr {$switchY + 7.0}]
rect m4 [expr {$arrayW + 1.9}] [expr {$switchY + 6.45}] $cvbX [expr {$switchY + 7.05}]
rect m3 [expr {$arrayW + 1.45}] [expr {$switchY + 9.45}] $cvbX [expr {$switchY + 10.25}]
stack {via1 via2} [expr {$arrayW + 1.5}] [expr {$switchY + 9.6}] [expr {$arrayW + 2.5}] [expr {$switchY + 10.1}]

# ------------------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------------------
pin rfin  m3 $rfinX [expr {$centreY - 1.0}] [expr {$rfinX + 2.0}] [expr {$centreY + 1.0}]
pin rfout m5 $rfoutX [expr {$centreY - 1.0}] [expr {$rfoutX + $spine}] [expr {$centreY + 1.0}]
pin vbias m2 [expr {$centreX + 0.7}] [expr {$arrayH + 8.4}] [expr {$centreX + 1.0}] [expr {$arrayH + 9.0}]
pin vcas  m2 [expr {$arrayW + 3.8}] [expr {$centreY - 0.5}] [expr {$arrayW + 4.8}] [expr {$centreY + 0.5}]
for {set k 0} {$k < 16} {incr k} {
    pin en$k m2 $enX($k) $switchY [expr {$enX($k) + 0.3}] [expr {$switchY + 0.3}]
}
pin vdd   m1 $vssX0 [expr {$switchY + 0.2}] [expr {$vssX0 + 1.0}] [expr {$switchY + 0.7}]
pin vss   m5 $vssX0 [expr {$centreY - 1.0}] $vssX1 [expr {$centreY + 1.0}]

select top cell

# Magic's start-up cell is empty and has no name to write under.
cellname delete (UNNAMED)
writeall force
gds write erdix_array.gds
quit -noprompt
