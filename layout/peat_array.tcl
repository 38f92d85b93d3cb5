if {[catch {

drc off
units microns
snap internal

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
cd $out

# PITCH
set W 5.1                     ;# cell width, one column
set H 3.0                     ;# cell height, one row
set XN 0.74                   ;# pass gate, pull-down and bitline
set XP 2.1                    ;# pull-up
set WLY 1.5                   ;# wordline
set ROWS 16
set COLUMNS 16
set GAP 1.2                   ;# between the last column and the replica column
set TAP 1.24                  ;# tap row height
set PRE 2.1                   ;# precharge row height

# DRAWING HELPERS
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell orient x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

proc device {type args} {
    set base {guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 0}
    return [magic::gencell_makecell sky130::$type {*}$base {*}$args]
}

# Poly contact with its li, centred on (x, y), tall in y.
proc poly_contact {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    square pc $x $y 0.085
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# li to met1
proc mcon_at {x y} {
    square mcon $x $y 0.085
}

# met1 to met2, with a met1 and met2 pad
proc via1_at {x y} {
    square via1 $x $y 0.13
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.145}] [expr {$x + 0.16}] [expr {$y + 0.145}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.14}] [expr {$x + 0.16}] [expr {$y + 0.14}]
}

# DEVICES
set pass [device sky130_fd_pr__nfet_01v8 w 0.42 l 0.15]
set pulldown [device sky130_fd_pr__nfet_01v8 w 1 l 0.15]
set pullup [device sky130_fd_pr__pfet_01v8 w 0.42 l 2]
set charge [device sky130_fd_pr__pfet_01v8 w 0.84 l 0.15]
set equal [device sky130_fd_pr__pfet_01v8 w 0.42 l 0.15]

# HALF CELL
# Bitline contact on the bottom edge and ground contact on the top edge, both
# shared with the mirrored row. The wordline poly contact sits on the left edge,
# shared with the mirrored column.
cellname create array_half
load array_half
place $pass 90 $XN 0.22
place $pulldown 90 $XN [expr {$H - 0.22}]
place $pullup 90 $XP [expr {$H - 1.145}]

# wordline
rect poly 0 0.145 $XN 0.295
poly_contact 0 0.27
mcon_at 0 0.27
rect m1 -0.16 0.125 0.16 $WLY
via1_at 0 $WLY
rect m2 0 [expr {$WLY - 0.14}] [expr {$W / 2}] [expr {$WLY + 0.14}]

# gate of the inverter and its contact for the other half
rect poly $XN [expr {$H - 0.295}] $XP [expr {$H - 0.145}]
poly_contact 1.565 [expr {$H - 0.27}]
rect poly 1.43 [expr {$H - 0.435}] [expr {$XP - 0.34}] [expr {$H - 0.145}]

# output node
rect li [expr {$XN - 0.085}] 0.44 [expr {$XN + 0.085}] [expr {$H - 0.44}]
rect li [expr {$XN - 0.23}] 0.355 [expr {$XN + 0.23}] 0.795
rect li [expr {$XN - 0.085}] 0.625 [expr {$XP + 0.23}] 0.795

# bitline
mcon_at $XN 0
rect m1 [expr {$XN - 0.145}] -0.145 [expr {$XN + 0.145}] [expr {$H + 0.145}]

# ground
rect li 0 [expr {$H - 0.085}] $XN [expr {$H + 0.085}]
mcon_at 0 $H
via1_at 0 $H
rect m2 0 -0.14 [expr {$W / 2}] 0.14
rect m2 0 [expr {$H - 0.14}] [expr {$W / 2}] [expr {$H + 0.14}]

# supply and well
rect li $XP [expr {$H - 0.085}] [expr {$W / 2 + 0.085}] [expr {$H + 0.085}]
mcon_at [expr {$W / 2}] $H
rect m1 [expr {$W / 2 - 0.145}] -0.145 [expr {$W / 2 + 0.145}] [expr {$H + 0.145}]
rect nwell 1.58 0 [expr {$W / 2}] $H

# BITCELL
# The second half is the first turned about the centre, so the pair matches.
proc cross_link {frame} {
    global W H XP
    # output band over to the other half's gate contact
    set x1 [expr {$XP + 0.23}]
    set x2 [expr {$W - 1.48}]
    if {$frame eq "b"} {
        rect li [expr {$W - $x2}] [expr {$H - 0.795}] [expr {$W - $x1}] [expr {$H - 0.625}]
        rect li [expr {$W - $x2}] [expr {$H - 0.795}] [expr {$W - $x2 + 0.17}] [expr {$H - 0.105}]
    } else {
        rect li $x1 0.625 $x2 0.795
        rect li [expr {$x2 - 0.17}] 0.105 $x2 0.795
    }
}

cellname create array_bit
load array_bit
place array_half 0 0 0
place array_half 180 $W $H
cross_link a
cross_link b

# REPLICA CELL
# The second half's gate is tied to ground in place of the first half's output.
cellname create array_replica
load array_replica
place array_half 0 0 0
place array_half 180 $W $H
cross_link b
rect li [expr {$W - 1.65}] -0.085 [expr {$W - 1.48}] 0.435
rect li [expr {$W - 1.65}] -0.085 [expr {$W - 1.22}] 0.085

# TAP ROW
# Substrate taps on both column edges, shared with the mirrored columns, and a
# well tap under the supply line. Each ground strip between two wells needs its
# own substrate tap. The row is symmetric in y, so one cell serves below, between
# and above the rows.
cellname create array_tap
load array_tap
set yt [expr {$TAP / 2}]
foreach x [list 0 $W] {
    rect psd [expr {$x - 0.205}] [expr {$yt - 0.2}] [expr {$x + 0.205}] [expr {$yt + 0.2}]
    square psc $x $yt 0.085
    rect li [expr {$x - 0.085}] [expr {$yt - 0.165}] [expr {$x + 0.085}] [expr {$yt + 0.165}]
    mcon_at $x $yt
    via1_at $x $yt
}
rect m2 0 [expr {$yt - 0.14}] $W [expr {$yt + 0.14}]
rect nwell 1.58 0 [expr {$W - 1.58}] $TAP
rect nsd [expr {$W / 2 - 0.205}] [expr {$yt - 0.2}] [expr {$W / 2 + 0.205}] [expr {$yt + 0.2}]
square nsc [expr {$W / 2}] $yt 0.085
rect li [expr {$W / 2 - 0.085}] [expr {$yt - 0.165}] [expr {$W / 2 + 0.085}] [expr {$yt + 0.165}]
mcon_at [expr {$W / 2}] $yt
foreach x [list $XN [expr {$W / 2}] [expr {$W - $XN}]] {
    rect m1 [expr {$x - 0.145}] 0 [expr {$x + 0.145}] $TAP
}

# PRECHARGE
set ye 0.45                   ;# equaliser
set yc 1.2                    ;# PCB gates
cellname create array_precharge
load array_precharge
rect nwell 0 0 $W $PRE
place $charge 90 $XN $yc
place $charge 90 [expr {$W - $XN}] $yc
place $equal 0 [expr {$W / 2}] $ye

# PCB
rect poly 0 [expr {$yc - 0.075}] $W [expr {$yc + 0.075}]
rect poly [expr {$W / 2 - 0.075}] $ye [expr {$W / 2 + 0.075}] $yc
poly_contact 0 $yc
mcon_at 0 $yc
via1_at 0 $yc
rect m2 0 [expr {$yc - 0.14}] $W [expr {$yc + 0.14}]

# bitlines to the equaliser
foreach {x e} [list $XN [expr {$W / 2 - 0.22}] [expr {$W - $XN}] [expr {$W / 2 + 0.22}]] {
    rect li [expr {$x - 0.085}] [expr {$ye - 0.085}] [expr {$x + 0.085}] [expr {$yc - 0.22}]
    rect li [expr {min($x, $e) - 0.085}] [expr {$ye - 0.085}] [expr {max($x, $e) + 0.085}] [expr {$ye + 0.085}]
    mcon_at $x [expr {$yc - 0.22}]
    rect m1 [expr {$x - 0.145}] 0 [expr {$x + 0.145}] [expr {$yc - 0.075}]
}

# supply
rect li [expr {$XN - 0.44}] [expr {$yc + 0.135}] [expr {$W - $XN + 0.44}] [expr {$yc + 0.305}]
mcon_at [expr {$W / 2}] [expr {$yc + 0.22}]
rect m1 [expr {$W / 2 - 0.145}] 0 [expr {$W / 2 + 0.145}] $PRE
rect m1 0 [expr {$PRE - 0.35}] $W [expr {$PRE - 0.05}]

# ARRAY
# Columns alternate in x and rows in y, so that neighbours share edges. Tap rows
# sit below row 0, between rows 7 and 8 and above row 15.
cellname create peat_array
load peat_array
set XR [expr {$COLUMNS * $W + $GAP}]
set TOP [expr {$ROWS * $H + 2 * $TAP}]

proc row_base {r} {
    global H TAP
    return [expr {$r * $H + ($r >= 8 ? $TAP : 0)}]
}

proc tile {cell x y flip mirror height} {
    global W
    set orient [lindex {0 v h 180} [expr {$flip + 2 * $mirror}]]
    place $cell $orient [expr {$mirror ? $x + $W : $x}] [expr {$flip ? $y + $height : $y}]
}

for {set c 0} {$c <= $COLUMNS} {incr c} {
    set replica [expr {$c == $COLUMNS}]
    set x [expr {$replica ? $XR : $c * $W}]
    set m [expr {$replica ? 0 : $c % 2}]
    for {set r 0} {$r < $ROWS} {incr r} {
        tile [expr {$replica ? "array_replica" : "array_bit"}] $x [row_base $r] [expr {$r % 2}] $m $H
    }
    foreach y [list -$TAP [expr {8 * $H}] [expr {$TOP - $TAP}]] {
        tile array_tap $x $y 0 $m $TAP
    }
    tile array_precharge $x $TOP 0 $m $PRE
}

# replica wordlines in the gap: rows 0 to 3 on RWL (met3), the rest on ground
set xg [expr {$XR - 0.55}]
for {set r 0} {$r < $ROWS} {incr r} {
    set y [expr {[row_base $r] + $WLY}]
    rect m2 [expr {$XR - 0.75}] [expr {$y - 0.14}] $XR [expr {$y + 0.14}]
    if {$r < 4} {
        square via2 $xg $y 0.14
        rect m2 [expr {$xg - 0.2}] [expr {$y - 0.14}] [expr {$xg + 0.2}] [expr {$y + 0.14}]
    } else {
        rect m2 [expr {$xg - 0.15}] [row_base $r] [expr {$xg + 0.15}] $y
    }
}
set yrwl [expr {[row_base 3] + $WLY}]
rect m3 [expr {$xg - 0.2}] -$TAP [expr {$xg + 0.2}] [expr {$yrwl + 0.2}]

# replica BLB side tied to the supply rail
rect m1 [expr {$XR + $W - $XN - 0.145}] $TOP [expr {$XR + $W - $XN + 0.145}] [expr {$TOP + $PRE - 0.05}]

# ground rails across the gap and down the left-hand strap
set rails {}
for {set r 0} {$r <= 8} {incr r} {
    lappend rails [expr {$r * $H}] [expr {8 * $H + $TAP + $r * $H}]
}
lappend rails [expr {-$TAP / 2}] [expr {8 * $H + $TAP / 2}] [expr {$TOP - $TAP / 2}]
set xs -1.0
foreach y $rails {
    rect m2 [expr {$COLUMNS * $W}] [expr {$y - 0.14}] $XR [expr {$y + 0.14}]
    rect m2 $xs [expr {$y - 0.14}] 0 [expr {$y + 0.14}]
    via1_at $xs $y
}
rect m1 [expr {$xs - 0.16}] -$TAP [expr {$xs + 0.16}] [expr {$TOP - $TAP / 2}]

# precharge row across the gap
rect nwell [expr {$COLUMNS * $W}] $TOP $XR [expr {$TOP + $PRE}]
rect m1 [expr {$COLUMNS * $W}] [expr {$TOP + $PRE - 0.35}] $XR [expr {$TOP + $PRE - 0.05}]
rect m2 [expr {$COLUMNS * $W}] [expr {$TOP + $yc - 0.14}] $XR [expr {$TOP + $yc + 0.14}]
rect m2 -1.5 [expr {$TOP + $yc - 0.14}] 0 [expr {$TOP + $yc + 0.14}]

# PORTS
proc pin {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

set index 1
set yb [expr {-$TAP}]
for {set c 0} {$c < $COLUMNS} {incr c} {
    set left [expr {$c * $W + $XN}]
    set right [expr {($c + 1) * $W - $XN}]
    if {$c % 2} {
        set bl $right
        set blb $left
    } else {
        set bl $left
        set blb $right
    }
    pin BL$c m1 [expr {$bl - 0.145}] $yb [expr {$bl + 0.145}] [expr {$yb + 0.3}] $index
    pin BLB$c m1 [expr {$blb - 0.145}] $yb [expr {$blb + 0.145}] [expr {$yb + 0.3}] [incr index]
    incr index
}
for {set r 0} {$r < $ROWS} {incr r} {
    set y [expr {[row_base $r] + $WLY}]
    rect m2 -1.5 [expr {$y - 0.14}] 0 [expr {$y + 0.14}]
    pin WL$r m2 -1.5 [expr {$y - 0.14}] -1.2 [expr {$y + 0.14}] $index
    incr index
}
pin PCB m2 -1.5 [expr {$TOP + $yc - 0.14}] -1.2 [expr {$TOP + $yc + 0.14}] $index
pin RWL m3 [expr {$xg - 0.2}] $yb [expr {$xg + 0.2}] [expr {$yb + 0.3}] [incr index]
pin RBL m1 [expr {$XR + $XN - 0.145}] $yb [expr {$XR + $XN + 0.145}] [expr {$yb + 0.3}] [incr index]
pin VDD m1 0 [expr {$TOP + $PRE - 0.35}] 0.6 [expr {$TOP + $PRE - 0.05}] [incr index]
pin VSS m1 [expr {$xs - 0.16}] $yb [expr {$xs + 0.16}] [expr {$yb + 0.3}] [incr index]

cellname delete (UNNAMED)
writeall force
gds write peat_array.gds

} error]} {
    puts stderr "peat_array.tcl: $error"
    exit 1
}
quit -noprompt
