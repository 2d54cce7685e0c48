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
set pitchY    27.8     ;# half-cell pitch, y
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
set strapOut  3.0      ;# 31 mA, clear of the s jogs above it
set strapVss  4.0      ;# 41 mA
set spine     12.0     ;# 122 mA

# vcas decoupling: one MIM at each end of every row, its bottom plate on the row's vcas line
# and its top plate on vss. The rfin spine moves left of the MIMs, and the vss spine covers
# them.
set capW        15.0     ;# 0.72 pF a MIM
set capL        23.4     ;# capm.11: 1.34 um below the rfin line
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
# Half-cell: Cc, Riso, CS and cascode
# ------------------------------------------------------------------------------------------
load erdix_half
set fetX 3.2    ;# FET column

place xcc  sky130_fd_pr__cap_mim_m3_1      6.3  22.625 w 7.05 l 7.85
place xr   sky130_fd_pr__res_high_po_0p35  0.8  14.0   l 19 guard 0
place xcas sky130_fd_pr__nfet_01v8         $fetX  6.4    w 8 l 0.15 nf 2 guard 0 viagate 0
place xcs  sky130_fd_pr__nfet_01v8         $fetX  14.8   w 6 l 0.15 nf 2 guard 0 viagate 0

# Gate straps
# The generator contacts the two fingers at opposite ends. Both fingers are strapped in poly
# at both ends instead, and every strap is contacted left of the device, so no finger is fed
# from one end only.
foreach {strapY0 strapY1} {1.96 2.30  10.51 10.84  11.36 11.69  17.90 18.24} {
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

# Cascode drain to the rfout via stack, which is drawn per instance. The drain stripes are
# doubled on metal2 for the drain current at ff_hot.
rect m1 [expr {$fetX - 0.22}] 1.2 [expr {$fetX + 0.22}] 10.4
rect m1 [expr {$fetX - 0.22}] 1.2 6.25 1.7
stack {via1} [expr {$fetX - 0.13}] 2.6 [expr {$fetX + 0.13}] 10.2
rect m2 [expr {$fetX - 0.22}] 1.2 [expr {$fetX + 0.22}] 10.4
rect m2 [expr {$fetX - 0.22}] 1.2 6.2 1.7

# x node
rect m1 2.3   2.4  2.835 11.4
rect m1 3.565 2.4  4.1   11.4
rect m1 2.3   11.0 4.1   11.4
rect m1 [expr {$fetX - 0.22}] 11.0 [expr {$fetX + 0.22}] 17.8
stack {via1} [expr {$fetX - 0.13}] 11.9 [expr {$fetX + 0.13}] 17.7
rect m2 [expr {$fetX - 0.22}] 11.0 [expr {$fetX + 0.22}] 17.8

# CS sources to vss, tap and stack to the vss strap
rect m1 2.3   11.8 2.835 19.0
rect m1 3.565 11.8 4.1   19.0
rect m1 2.3   18.5 6.8   19.0
rect m1 5.6   3.0  6.8   19.0
ptap 5.95 3.3 6.45 18.2
stack {via1 via2 via3 via4} 5.6 13.0 6.8 14.2
rect m5 5.4 12.4 7.0 14.9

# g: CS gate, Riso top, Cc top plate
rect li 1.2 17.99 [expr {$fetX + 0.405}] 18.16
rect m1 0.45 17.93 1.45 18.22
rect m1 0.05 17.93 1.15 25.55
stack {via1 via2 via3} 0.05 19.8 0.6 20.6
rect m4 0.05 19.75 2.9 20.65

# s: Riso bottom, to metal3 for the jog to its track
stack {via1 via2} 0.66 4.2 0.94 4.48
rect m3 0.61 4.175 1.4 4.505

# vcas: both cascode gate straps down to the row's vcas line
rect li 1.45 2.04 [expr {$fetX - 0.075}] 2.21
rect m1 1.45 -0.15 1.85 10.82
stack {via1 via2} 1.5 -0.1 1.8 0.6
rect m3 1.4 -0.15 2.2 0.65

# g: the CS's lower gate strap up to its upper one
rect m1 1.45 11.38 1.85 18.22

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
place xmrcas sky130_fd_pr__nfet_01v8 0  5.5 w 8 l 0.15 nf 1 guard 0
place xmrcs  sky130_fd_pr__nfet_01v8 0 -5.0 w 6 l 0.15 nf 1 guard 0

# Cascode gate to the vcas line
rect m1 -0.145 0.15 0.145 1.34
stack {via1 via2} -0.15 0.25 0.15 0.55
rect m3 -0.4 0.2 0.4 0.6

# xr
rect m1 -1.0  5.3 -0.105  5.7
rect m1 -1.0 -5.2 -0.105 -4.8
rect m1 -1.0 -5.2 -0.7    5.7

# vbias: ibias in at the cascode drain, the rail out at the CS gate
rect m1  0.105  5.3  1.0  5.7
rect m1  0.7   -1.84 1.0  5.7
rect m1 -0.145 -1.84 1.0 -1.61
stack {via1} 0.7  5.35 1.0  5.65
stack {via1} 0.7 -1.4  1.0 -1.1

# Unused gate contacts, grown to the minimum metal1 area
rect m1 -0.145  9.66 0.145 10.2
rect m1 -0.145 -8.6  0.145 -8.16

# CS source to the vss strap, with its tap
rect m1 0.105 -5.2  1.6 -4.8
rect m1 1.3   -15.0 1.6  9.3
ptap 1.3 -12.5 1.6 9.0
stack {via1 via2 via3 via4} 1.3 -15.2 2.5 -14.0
rect m5 1.1 -15.85 2.7 -13.35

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
        rect m1 [expr {$x + 2.7}] [expr {$y + 11.0}] [expr {$x + 3.7}] [expr {$y + 11.4}]
        label xu${k}_x${half}_x c m1
        rect m1 [expr {$x + 0.15}] [expr {$y + 21.5}] [expr {$x + 1.05}] [expr {$y + 22.5}]
        label xu${k}_x${half}_g c m1
        stack {via1 via2 via3 via4} [expr {$x + 5.0}] [expr {$y + 1.0}] [expr {$x + 6.2}] [expr {$y + 2.2}]
        set track [trackX $column $row]
        set lineY [expr {$channelY - $pitchLine * $k}]
        rect m3 [expr {$x + 0.61}] [expr {$y + 4.175}] [expr {$track + 0.35}] [expr {$y + 4.505}]
        stack {via2} $track [expr {$y + 4.19}] [expr {$track + 0.3}] [expr {$y + 4.49}]
        rect m2 $track $lineY [expr {$track + 0.3}] [expr {$y + 4.54}]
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
# ibias reaches the replica's drain on its own wire from the top edge, and the switch strip's
# vbias rail leaves from the replica's gate, so no DC flows along the rail that the units tap.
instance erdix_replica xrep $centreX $centreY
rect m2 [expr {$centreX + 0.7}] [expr {$switchY + 6.55}] [expr {$centreX + 1.0}] [expr {$centreY - 1.1}]
rect m2 [expr {$centreX + 0.7}] [expr {$centreY + 5.3}]  [expr {$centreX + 1.0}] [expr {$arrayH + 9.0}]

# Dummy ring
set dummy 0
for {set c 0} {$c < $columns} {incr c} {
    instance erdix_dummy xd[incr dummy] [expr {[columnX $c] + $fetX}] -5.8
    instance erdix_dummy xd[incr dummy] [expr {[columnX $c] + $fetX}] [expr {$arrayH + 5.8}]
}
foreach y [list -5.8 [expr {$arrayH + 5.8}]] {
    foreach x [list -1.9 $centreX [expr {$arrayW + 1.9}]] {
        instance erdix_dummy xd[incr dummy] $x $y
    }
}
for {set r 0} {$r < $rows} {incr r} {
    foreach y {6.4 14.8} {
        instance erdix_dummy xd[incr dummy] -1.9 [expr {$r * $pitchY + $y}]
        instance erdix_dummy xd[incr dummy] [expr {$arrayW + 1.9}] [expr {$r * $pitchY + $y}]
    }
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
    rect m3 $rfinX     [expr {$y + 26.2}] $arrayW     [expr {$y + 27.0}]
    rect m5 -1.0       [expr {$y + 0.7}]  [expr {$rfoutX + $spine}] [expr {$y + 0.7 + $strapOut}]
    rect m5 $vssX0     [expr {$y + 11.6}] [expr {$arrayW + 3.6}] [expr {$y + 11.6 + $strapVss}]
    stack {via2} [expr {$arrayW + 3.85}] [expr {$y - 0.25}] [expr {$arrayW + 4.75}] [expr {$y + 0.65}]
}
set top [expr {($rows - 1) * $pitchY}]
rect m3 $rfinX 26.2 [expr {$rfinX + 2.0}] [expr {$top + 27.0}]
rect m2 [expr {$arrayW + 3.8}] -0.3 [expr {$arrayW + 4.8}] [expr {$top + 0.7}]
rect m5 $rfoutX 0.7 [expr {$rfoutX + $spine}] [expr {$top + 0.7 + $strapOut}]
rect m5 $vssX0 [expr {$switchY + 9.0}] $vssX1 [expr {$top + 25.6}]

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
        stack {via4} [expr {$edge - 2.2}] [expr {$y + 11.6}] [expr {$edge - 0.6}] [expr {$y + 11.6 + $strapVss}]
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
