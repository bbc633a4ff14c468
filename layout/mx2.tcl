# ------------------------------------------------------------------
# mx2.tcl  doubler stage drawn from the kit generators
# ------------------------------------------------------------------
# ================================================================== sizes
# One line a device: name, generator, w, l, fingers, then its nets.  MOS
# nets are S G D B; a resistor has its two ends and body; a capacitor its
# top and bottom plate.  Fingers stand in for the schematic's m, and w is
# the width of one finger.  The input and CMFB pairs are split into units
# for their common centroid, and LVS merges the units again.

# OTA2
set ota {
    M1P_1  plvt 8    1    2  TAIL XP   FP   VDDA
    M1P_2  plvt 8    1    2  TAIL XP   FP   VDDA
    M1P_3  plvt 8    1    2  TAIL XP   FP   VDDA
    M1P_4  plvt 8    1    2  TAIL XP   FP   VDDA
    M1N_1  plvt 8    1    2  TAIL XN   FN   VDDA
    M1N_2  plvt 8    1    2  TAIL XN   FN   VDDA
    M1N_3  plvt 8    1    2  TAIL XN   FN   VDDA
    M1N_4  plvt 8    1    2  TAIL XN   FN   VDDA
    MRP    plvt 8    1    4  RT   XP   RF   VDDA
    MRN    plvt 8    1    4  RT   XN   RF   VDDA
    MPB    p    8    1.9  4  VDDA IBIAS IBIAS VDDA
    MPF    p    8    1.9  8  VDDA IBIAS VBN  VDDA
    MPR    p    8    1.9  8  VDDA IBIAS RT   VDDA
    MPQ    p    8    1.9  8  VDDA IBIAS VBQ  VDDA
    MPB2   p    8    1.9  2  VDDA IBIAS VBNC VDDA
    MPT    p    8    1.9  16 VDDA IBIAS TAIL VDDA
    MNR1   n    6    0.9  2  RF   VBNC VBN  VSSA
    MNR2   n    3.2  3    8  VSSA VBN  RF   VSSA
    MNQ1   n    6    0.9  2  QF   VBNC VBQ  VSSA
    MNQ2   n    3.2  3    4  VSSA VBQ  QF   VSSA
    MNR3   n    6    0.9  1  NCS  VBNC VBNC VSSA
    MNB3   n    3.2  3    1  VSSA VBQ  VBPC VSSA
    MPR3   plvt 16   1    1  PCS  VBPC VBPC VDDA
    MNB4   n    3.2  3    1  VSSA VBQ  VBL  VSSA
    MPB4   p    7    1    1  VDDA VBL  VBL  VDDA
    MSINKP n    3.2  3    8  VSSA VBN  FP   VSSA
    MSINKN n    3.2  3    8  VSSA VBN  FN   VSSA
    MCNP   n    6    0.9  2  FP   VBNC O1P  VSSA
    MCNN   n    6    0.9  2  FN   VBNC O1N  VSSA
    MCPP   plvt 16   1    2  TP   VBPC O1P  VDDA
    MCPN   plvt 16   1    2  TN   VBPC O1N  VDDA
    MTP    p    12   1    2  VDDA DO   TP   VDDA
    MTN    p    12   1    2  VDDA DO   TN   VDDA
    MSWN   nlvt 2    0.15 1  O1P  MXRST O1N VSSA
    MSWP   plvt 4    0.35 1  O1P  MXRSTB O1N VDDA
    M2P    n    5.75 0.5  4  VSSA O1P  OUTP VSSA
    M2N    n    5.75 0.5  4  VSSA O1N  OUTN VSSA
    MLP    p    7    1    24 VDDA VBL  OUTP VDDA
    MLN    p    7    1    24 VDDA VBL  OUTN VDDA
    MCA1_1 nlvt 2    1.4  1  SA1  AP   DO   VSSA
    MCA1_2 nlvt 2    1.4  1  SA1  AP   DO   VSSA
    MCA2_1 nlvt 2    1.4  1  SA2  VCMO DR   VSSA
    MCA2_2 nlvt 2    1.4  1  SA2  VCMO DR   VSSA
    MCB1_1 nlvt 2    1.4  1  SB1  AN   DO   VSSA
    MCB1_2 nlvt 2    1.4  1  SB1  AN   DO   VSSA
    MCB2_1 nlvt 2    1.4  1  SB2  VCMO DR   VSSA
    MCB2_2 nlvt 2    1.4  1  SB2  VCMO DR   VSSA
    MTA1   n    3.2  3    1  VSSA VBQ  SA1  VSSA
    MTA2   n    3.2  3    1  VSSA VBQ  SA2  VSSA
    MTB1   n    3.2  3    1  VSSA VBQ  SB1  VSSA
    MTB2   n    3.2  3    1  VSSA VBQ  SB2  VSSA
    MDOC   plvt 16   1    1  XDO  VBPC DO   VDDA
    MDOM   p    12   1    1  VDDA DO   XDO  VDDA
    MDRC   plvt 16   1    1  XDR  VBPC DR   VDDA
    MDRM   p    12   1    1  VDDA DR   XDR  VDDA
    RNCS   r    0.35 70   1  NCS  VSSA VSSA -
    RPCS   r    0.35 60   1  VDDA PCS  VSSA -
    RZP    r    1    8    1  O1P  ZP   VSSA -
    RZN    r    1    8    1  O1N  ZN   VSSA -
    R1P    r    0.35 30   18 OUTP AP   VSSA -
    R2P    r    0.35 60   1  AP   VM   VSSA -
    R2N    r    0.35 60   1  VM   AN   VSSA -
    R1N    r    0.35 30   18 AN   OUTN VSSA -
    RSA    r    0.35 1    1  SA1  SA2  VSSA -
    RSB    r    0.35 1    1  SB1  SB2  VSSA -
    CCP    c    17.2 17.2 1  ZP   OUTP -    -
    CCN    c    17.2 17.2 1  ZN   OUTN -    -
    C1P    c    9.6  9.6  1  OUTP AP   -    -
    C2P    c    27.4 27.4 1  AP   VM   -    -
    C2N    c    27.4 27.4 1  VM   AN   -    -
    C1N    c    9.6  9.6  1  OUTN AN   -    -
}

# doubler switches
set switches {
    MINA   nlvt 5    0.15 1  INP   CSIN    SA   VSSA
    MIPA   plvt 10   0.35 1  INP   CSINB   SA   VDDA
    MINB   nlvt 5    0.15 1  INN   CSIN    SB   VSSA
    MIPB   plvt 10   0.35 1  INN   CSINB   SB   VDDA
    MRPA   plvt 10   0.35 1  VREFP CSREFPB SA   VDDA
    MRPB   nlvt 5    0.15 1  VREFN CSREFP  SB   VSSA
    MRNA   nlvt 5    0.15 1  VREFN CSREFN  SA   VSSA
    MRNB   plvt 10   0.35 1  VREFP CSREFNB SB   VDDA
    MRZN   nlvt 5    0.15 1  SA    CSREFZ  SB   VSSA
    MRZP   plvt 10   0.35 1  SA    CSREFZB SB   VDDA
    MONA   nlvt 10   0.15 1  OUTP  CSOUT   SA   VSSA
    MOPA   plvt 20   0.35 1  OUTP  CSOUTB  SA   VDDA
    MONB   nlvt 10   0.15 1  OUTN  CSOUT   SB   VSSA
    MOPB   plvt 20   0.35 1  OUTN  CSOUTB  SB   VDDA
    MXA    nlvt 1    0.15 1  XN    CFX     FA   VSSA
    MXB    nlvt 1    0.15 1  XP    CFX     FB   VSSA
    MFNA   nlvt 10   0.15 1  OUTP  CFOUT   GA   VSSA
    MFPA   plvt 20   0.35 1  OUTP  CFOUTB  GA   VDDA
    MFNB   nlvt 10   0.15 1  OUTN  CFOUT   GB   VSSA
    MFPB   plvt 20   0.35 1  OUTN  CFOUTB  GB   VDDA
    MCNA   nlvt 5    0.15 1  VCMO  CFCM    GA   VSSA
    MCPA   plvt 10   0.35 1  VCMO  CFCMB   GA   VDDA
    MCNB   nlvt 5    0.15 1  VCMO  CFCM    GB   VSSA
    MCPB   plvt 10   0.35 1  VCMO  CFCMB   GB   VDDA
    MRA    nlvt 1    0.15 1  VCMI  MXRST   XN   VSSA
    MRB    nlvt 1    0.15 1  VCMI  MXRST   XP   VSSA
    MSN    nlvt 5    0.15 1  OUTP  MXRST   OUTN VSSA
    MSP    plvt 10   0.35 1  OUTP  MXRSTB  OUTN VDDA
}

# Cs and Cf units; the sides are a (top on XN) and b (top on XP)
set unit_size 11
set unit_nets {
    A {XN SA}
    B {XP SB}
    C {FA GA}
    D {FB GB}
}
set unit_rows {
    {A C B D C A D B}
    {B D A C D B C A}
}

# ================================================================== rows
# Bottom to top.  Each row is {centre} {left half} {right half}; both
# halves are listed from the axis outward, so twins stand mirrored.
set rows {
    {{}             {MRA MXA}                          {MRB MXB}}
    {{MRN MRP}      {M1P_1 M1N_1 M1N_2 M1P_2}          {M1P_3 M1N_3 M1N_4 M1P_4}}
    {{MPT}          {MPR MPB MPB2}                     {MPF MPQ}}
    {{}             {MSINKP MNR2 MNB3}                 {MSINKN MNQ2 MNB4}}
    {{MNR3 MSWN}    {MCNP MNR1}                        {MCNN MNQ1}}
    {{MCA1_1 MCB2_1 MCB1_1 MCA2_1 MCA2_2 MCB1_2 MCB2_2 MCA1_2} {M2P MTA1 MTB1} {M2N MTA2 MTB2}}
    {{MPR3 MSWP}    {MCPP MDOC}                        {MCPN MDRC}}
    {{MPB4}         {MTP MDOM}                         {MTN MDRM}}
    {{}             {MLP}                              {MLN}}
    {{RNCS RPCS}    {RZP R2P R1P RSA}                  {RZN R2N R1N RSB}}
    {{}             {CCP C2P C1P}                      {CCN C2N C1N}}
    {{MRZN MSN}     {MONA MFNA MINA MRNA MCNA}         {MONB MFNB MINB MRPB MCNB}}
    {{MRZP MSP}     {MOPA MFPA MIPA MRPA MCPA}         {MOPB MFPB MIPB MRNB MCPB}}
}

# Nets of the b side and of the OTA's N half are joined on the right, so
# no differential pair runs side by side along the trunks.
set right_nets {XP SB FB GB INN OUTN O1N FN TN ZN AN SA2 SB2 DR XDR}

set ports {INP INN OUTP OUTN VREFP VREFN VCMI VCMO IBIAS
    MXRST MXRSTB CSIN CSINB CSREFP CSREFPB CSREFN CSREFNB CSREFZ CSREFZB
    CSOUT CSOUTB CFX CFOUT CFOUTB CFCM CFCMB VDDA VSSA}

# ================================================================== pitches
# Wires are 0.4 um wide, on a 0.8 um pitch in channels and 1.2 um on trunks.
set pitch       0.8
set trunk_pitch 1.2
set half_wire   0.2
set strip_gap   0.6
set row_gap     1.5

# ================================================================== drawing
drc off
snap internal
cellname rename (UNNAMED) mx2
load mx2

proc u {um} { return [expr {round($um * 200.0)}] }
proc um {internal} { return [expr {$internal / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via stacks, centred
proc via1 {x y} {
    square m2c $x $y 0.26
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    square m3c $x $y 0.28
    square m2 $x $y 0.4
    square m3 $x $y 0.5
}
proc via3 {x y} {
    square via3 $x $y 0.32
    square m3 $x $y 0.5
    square m4 $x $y 0.5
}

# bounding box of one layer's paint under a window, in um
proc measure {layer x1 y1 x2 y2} {
    select clear
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    select area $layer
    set found [select bbox]
    select clear
    # an empty selection reports the unit box at the origin
    if {$found eq {0 0 1 1} || [lindex $found 0] >= [lindex $found 2]} {
        error "no $layer under $x1 $y1 $x2 $y2"
    }
    return [lmap value $found {um $value}]
}

proc cell_box {name} {
    select clear
    select cell $name
    set found [lmap value [select bbox] {um $value}]
    select clear
    return $found
}

array set generator {
    n    sky130_fd_pr__nfet_01v8
    nlvt sky130_fd_pr__nfet_01v8_lvt
    p    sky130_fd_pr__pfet_01v8
    plvt sky130_fd_pr__pfet_01v8_lvt
    c    sky130_fd_pr__cap_mim_m3_1
}

# ------------------------------------------------------------------ taps
# A tap is {net x y layer}: a vertical wire on layer (m3 or m4) starts
# at (x, y) and runs up to its net's track in the channel above the row.
set taps {}

proc add_tap {net x y layer} {
    global taps
    lappend taps [list $net $x $y $layer]
}

# column positions beside a device, outward from it
proc column_x {box side index} {
    global strip_gap pitch
    if {$side eq "left"} {
        return [expr {[lindex $box 0] - $strip_gap - $index * $pitch}]
    }
    return [expr {[lindex $box 2] + $strip_gap + $index * $pitch}]
}

proc other_side {side} {
    return [expr {$side eq "left" ? "right" : "left"}]
}

# ------------------------------------------------------------------ generators
proc generate {name kind w l nf x y {options {}}} {
    global generator
    box values [u $x] [u $y] [u $x] [u $y]
    switch $kind {
        r {
            if {$w == 0.35} {
                set device sky130_fd_pr__res_high_po_0p35
            } else {
                set device sky130_fd_pr__res_high_po_0p69
            }
            magic::gencell sky130::$device $name w $w wmax $w l $l nx $nf \
                snake [expr {$nf > 1}] guard 1 viagb 100
        }
        c {
            magic::gencell sky130::$generator(c) $name w $w l $l nx 1 ny 1
        }
        default {
            magic::gencell sky130::$generator($kind) $name w $w l $l nf $nf \
                guard 1 topc 1 botc 0 viagb 100 {*}$options
        }
    }
}

# Columns a device needs at its left and right, unflipped.  A MOS has
# source and bulk on one side, drain and gate on the other, so the two
# channel terminals of a switch never run side by side.
proc columns {kind} {
    switch $kind {
        c       { return {0 0} }
        r       { return {0 3} }
        default { return {2 2} }
    }
}

proc margin {count} {
    global strip_gap pitch
    if {$count == 0} {
        return 0
    }
    return [expr {$strip_gap + ($count - 1) * $pitch + 0.5}]
}

# width of the cell and its margins, and the cell's offset inside
proc span_of {kind w l nf flip} {
    set size [lindex [footprint $kind $w $l $nf] 2]
    lassign [columns $kind] left right
    if {$flip} {
        lassign [list $right $left] left right
    }
    return [list [expr {$size + [margin $left] + [margin $right]}] [margin $left]]
}

# offset of the cell's box from the point it was placed at, and its size
proc footprint {kind w l nf} {
    global footprints
    set key [list $kind $w $l $nf]
    if {![info exists footprints($key)]} {
        generate probe $kind $w $l $nf 0 -1000
        lassign [cell_box probe] x0 y0 x1 y1
        select cell probe
        delete
        set footprints($key) [list $x0 [expr {$y0 + 1000}] \
            [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
    }
    return $footprints($key)
}

# ------------------------------------------------------------------ MOS
# The summing-node switches keep metal 1 only where each strap leaves
# its stripe, the source at the foot and the drain at the head, because
# full-height stripes put 0.1 fF more between FA and XN across MXA.  The
# generator's drain is the left stripe.
set staggered {MXA MXB MRA MRB}

proc stripe_vias {name flip} {
    global staggered
    if {$name ni $staggered} {
        return {}
    }
    if {$flip} {
        return {viadrn -30 viasrc +30}
    }
    return {viadrn +30 viasrc -30}
}

proc draw_mos {name kind w l nf nets x0 y0 flip} {
    lassign $nets source gate drain bulk
    lassign [footprint $kind $w $l $nf] ox oy width height
    generate $name $kind $w $l $nf [expr {$x0 - $ox}] [expr {$y0 - $oy}] \
        [stripe_vias $name $flip]
    set cell [cell_box $name]
    lassign $cell x0 y0 x1 y1
    set contact [expr {[string index $kind 0] eq "n" ? "ndc" : "pdc"}]
    set ring    [expr {[string index $kind 0] eq "n" ? "psc" : "nsc"}]

    # stripes and gate contacts
    lassign [measure $contact $x0 $y0 $x1 $y1] sx0 sy0 sx1 sy1
    set stripe_pitch [expr {($sx1 - $sx0 - 0.17) / $nf}]
    lassign [measure pc $x0 $sy1 $x1 $y1] gx0 gy0 gx1 gy1
    lassign [measure $ring $x0 $y0 $x1 [expr {$y0 + 0.7}]] bx0 by0 bx1 by1
    set gate_y [expr {($gy0 + $gy1) / 2.0}]
    set ring_y [expr {($by0 + $by1) / 2.0}]

    # Source and drain straps on metal 2.  With an odd count of fingers a
    # flipped device takes its drain on the even stripes, so each strap
    # leaves on the side of its own outer stripe and crosses no other.
    set source_side [expr {$flip ? "right" : "left"}]
    set drain_side [other_side $source_side]
    set even [list $source $source_side]
    set odd  [list $drain $drain_side]
    if {$nf % 2 == 1 && $flip} {
        set even [list $drain $drain_side]
        set odd  [list $source $source_side]
    }
    set low_y [expr {$sy0 + 0.16}]
    set high_y [expr {$sy1 - 0.16}]
    foreach parity {0 1} side [list [lindex $even 1] [lindex $odd 1]] \
            net [list [lindex $even 0] [lindex $odd 0]] {
        # the drain strap is the upper one, whichever stripes it takes
        set strap_y [expr {$net eq $drain && $net ne $source ? $high_y : $low_y}]
        set column [column_x $cell $side 0]
        set x0 $column
        set x1 $column
        for {set i $parity} {$i <= $nf} {incr i 2} {
            set stripe [expr {$sx0 + 0.085 + $i * $stripe_pitch}]
            via1 $stripe $strap_y
            set x0 [expr {min($x0, $stripe)}]
            set x1 [expr {max($x1, $stripe)}]
        }
        rect m2 [expr {$x0 - 0.16}] [expr {$strap_y - 0.15}] \
            [expr {$x1 + 0.16}] [expr {$strap_y + 0.15}]
        via2 $column $strap_y
        add_tap $net $column $strap_y m3
    }

    # gate bar and ring on metal 1, out to their columns
    foreach side [list $drain_side $source_side] net [list $gate $bulk] \
            wire_y [list $gate_y $ring_y] edge [list [list $gx0 $gx1] [list $bx0 $bx1]] {
        set column [column_x $cell $side 1]
        set start [expr {$side eq "right" ? [lindex $edge 0] - 0.06 : [lindex $edge 1] + 0.06}]
        rect m1 $start [expr {$wire_y - 0.115}] $column [expr {$wire_y + 0.115}]
        via1 $column $wire_y
        via2 $column $wire_y
        add_tap $net $column $wire_y m3
    }
    return $y1
}

# ------------------------------------------------------------------ resistor
proc draw_res {name w l nf nets x0 y0 flip} {
    lassign [footprint r $w $l $nf] ox oy width height
    generate $name r $w $l $nf [expr {$x0 - $ox}] [expr {$y0 - $oy}]
    set cell [cell_box $name]
    lassign $cell x0 y0 x1 y1

    # the two heads, both at the foot for an even count of segments
    lassign [measure xpc $x0 $y0 $x1 [expr {$y0 + 4}]] hx0 hy0 hx1 hy1
    set heads [list [list $hx0 $hy0 [expr {$hx0 + $w}] $hy1]]
    if {$nf % 2 == 0} {
        lappend heads [list [expr {$hx1 - $w}] $hy0 $hx1 $hy1]
    } else {
        lappend heads [measure xpc $x0 [expr {$y1 - 4}] $x1 $y1]
    }
    lassign [measure psc $x0 $y0 $x1 [expr {$y0 + 0.7}]] bx0 by0 bx1 by1
    set ring_y [expr {($by0 + $by1) / 2.0}]

    foreach index {0 1} net [lrange $nets 0 1] head $heads side {0.5 -0.5} {
        lassign $head hx0 hy0 hx1 hy1
        set centre [expr {($hx0 + $hx1) / 2.0}]
        set strap_y [expr {$side > 0 ? $hy0 + 0.5 : $hy1 - 0.5}]
        # the snake generator leaves its heads without contacts to metal 1
        if {[catch {measure m1 $hx0 $hy0 $hx1 $hy1}]} {
            rect mcon [expr {$centre - 0.085}] [expr {$hy0 + 0.1}] \
                [expr {$centre + 0.085}] [expr {$hy1 - 0.1}]
            rect m1 [expr {$centre - 0.145}] [expr {$hy0 + 0.04}] \
                [expr {$centre + 0.145}] [expr {$hy1 - 0.04}]
        }
        via1 $centre $strap_y
        set column [column_x $cell [expr {$flip ? "left" : "right"}] $index]
        set far [expr {$flip ? $centre + 0.16 : $centre - 0.16}]
        rect m2 $far [expr {$strap_y - 0.15}] $column [expr {$strap_y + 0.15}]
        via2 $column $strap_y
        add_tap $net $column $strap_y m3
    }

    set column [column_x $cell [expr {$flip ? "left" : "right"}] 2]
    set start [expr {$flip ? $bx1 + 0.06 : $bx0 - 0.06}]
    rect m1 $start [expr {$ring_y - 0.115}] $column [expr {$ring_y + 0.115}]
    via1 $column $ring_y
    via2 $column $ring_y
    add_tap [lindex $nets 2] $column $ring_y m3
    return $y1
}

# ------------------------------------------------------------------ capacitor
# Both plates come out on metal 4: the top plate over the MIM, the
# bottom plate on the strip that the generator draws at one side.
proc cap_plates {name} {
    lassign [cell_box $name] x0 y0 x1 y1
    set top [measure mimcap $x0 $y0 $x1 $y1]
    if {[catch {measure m4 [expr {[lindex $top 2] + 0.2}] $y0 $x1 $y1} strip]} {
        set strip [measure m4 $x0 $y0 [expr {[lindex $top 0] - 0.2}] $y1]
    }
    return [list $top $strip]
}

proc draw_cap {name w l nets x0 y0} {
    lassign [footprint c $w $l 1] ox oy width height
    generate $name c $w $l 1 [expr {$x0 - $ox}] [expr {$y0 - $oy}]
    lassign [cap_plates $name] top strip
    add_tap [lindex $nets 0] [expr {([lindex $top 0] + [lindex $top 2]) / 2.0}] \
        [expr {[lindex $top 3] - 0.5}] m4
    add_tap [lindex $nets 1] [expr {([lindex $strip 0] + [lindex $strip 2]) / 2.0}] \
        [expr {[lindex $strip 3] - 0.5}] m4
    return [lindex [cell_box $name] 3]
}

# ------------------------------------------------------------------ tracks
# The Cf top plates and the summing nodes take the lowest tracks, parted
# by ground, so their wires from the devices stay short.  Their coupling
# to any switched node does not cancel in the four-phase sequence.
set floating_nets {FA FB}
set summing_nets  {XN XP}

proc track_order {nets} {
    global floating_nets summing_nets
    set first [concat $floating_nets VSSA $summing_nets VDDA]
    set order {}
    foreach net $first {
        if {$net in $nets} {
            lappend order $net
        }
    }
    foreach net [lsort $nets] {
        if {$net ni $first} {
            lappend order $net
        }
    }
    return $order
}

proc channel {base} {
    global taps tracks pitch half_wire summing_nets
    set nets {}
    foreach tap $taps {
        set net [lindex $tap 0]
        if {[lsearch -exact $nets $net] < 0} {
            lappend nets $net
        }
    }
    set span [lsort -real [lmap tap $taps {lindex $tap 1}]]

    # a ground track over the summing nodes, which the wires of the other
    # nets would otherwise follow out to their trunks on one side only
    set order [track_order $nets]
    set last -1
    foreach net $summing_nets {
        set last [expr {max($last, [lsearch -exact $order $net])}]
    }
    if {$last >= 0} {
        set order [linsert $order [expr {$last + 1}] shield]
    }

    set y [expr {$base + $pitch}]
    foreach net $order {
        if {$net eq "shield"} {
            rect m2 [expr {[lindex $span 0] - 0.25}] [expr {$y - $half_wire}] \
                [expr {[lindex $span end] + 0.25}] [expr {$y + $half_wire}]
            lappend tracks(VSSA) [list $y [lindex $span 0] [lindex $span end]]
            set y [expr {$y + $pitch}]
            continue
        }
        set x0 1e9
        set x1 -1e9
        foreach tap $taps {
            lassign $tap name x start layer
            if {$name ne $net} {
                continue
            }
            rect $layer [expr {$x - $half_wire}] $start [expr {$x + $half_wire}] $y
            if {$layer eq "m4"} {
                via3 $x $y
            }
            via2 $x $y
            set x0 [expr {min($x0, $x)}]
            set x1 [expr {max($x1, $x)}]
        }
        rect m2 [expr {$x0 - 0.25}] [expr {$y - $half_wire}] \
            [expr {$x1 + 0.25}] [expr {$y + $half_wire}]
        lappend tracks($net) [list $y $x0 $x1]
        set y [expr {$y + $pitch}]
    }
    set taps {}
    return $y
}

# ------------------------------------------------------------------ rows
proc device_record {name} {
    global ota switches
    foreach table [list $ota $switches] {
        set at [lsearch -exact $table $name]
        if {$at >= 0 && $at % 9 == 0} {
            return [lrange $table $at [expr {$at + 8}]]
        }
    }
    error "no device $name"
}

proc place {name x y0 flip} {
    lassign [device_record $name] name kind w l nf n1 n2 n3 n4
    set x0 [expr {$x + [lindex [span_of $kind $w $l $nf $flip] 1]}]
    switch $kind {
        r       { return [draw_res $name $w $l $nf [list $n1 $n2 $n3] $x0 $y0 $flip] }
        c       { return [draw_cap $name $w $l [list $n1 $n2] $x0 $y0] }
        default { return [draw_mos $name $kind $w $l $nf [list $n1 $n2 $n3 $n4] $x0 $y0 $flip] }
    }
}

proc device_width {name} {
    lassign [device_record $name] name kind w l nf
    return [lindex [span_of $kind $w $l $nf 0] 0]
}

proc draw_row {row base} {
    lassign $row centre left right
    set top $base
    # n-wells of neighbours keep 1.27 um apart
    set spacing 1.5

    set total [expr {-$spacing}]
    foreach name $centre {
        set total [expr {$total + [device_width $name] + $spacing}]
    }
    set x [expr {-$total / 2.0}]
    foreach name $centre {
        set top [expr {max($top, [place $name $x $base 0])}]
        set x [expr {$x + [device_width $name] + $spacing}]
    }

    # halves from the axis outward, the left one flipped
    set start [expr {max($total / 2.0, 0) + $spacing / 2.0 + ([llength $centre] > 0 ? $spacing / 2.0 : 0)}]
    set x [expr {-$start}]
    foreach name $left {
        set width [device_width $name]
        set x [expr {$x - $width}]
        set top [expr {max($top, [place $name $x $base 1])}]
        set x [expr {$x - $spacing}]
    }
    set x $start
    foreach name $right {
        set width [device_width $name]
        set top [expr {max($top, [place $name $x $base 0])}]
        set x [expr {$x + $width + $spacing}]
    }
    return [channel [expr {$top + 0.3}]]
}

# ------------------------------------------------------------------ array
# Two rows of eight units inside a ring of dummies.  Bottom plates leave
# through the outer gaps and top plates through the middle gap, so the
# summing nodes stay on short metal 4 stubs between the active rows.
proc unit_net {letter plate} {
    global unit_nets
    return [lindex [dict get $unit_nets $letter] $plate]
}

# Vias keep 1.34 um of metal 3 spacing from the MIM layer.
proc gap_tracks {nets bottom} {
    global pitch gap_list
    set y [expr {$bottom + 1.8}]
    set gap_list($bottom) {}
    foreach net $nets {
        lappend gap_list($bottom) [list $net $y]
        set y [expr {$y + $pitch}]
    }
    return [expr {$y - $pitch + 1.8}]
}

proc track_in_gap {net gap} {
    global gap_list
    foreach track $gap_list($gap) {
        if {[lindex $track 0] eq $net} {
            return [lindex $track 1]
        }
    }
    error "no track for $net"
}

proc draw_array {base} {
    global unit_size unit_rows tracks pitch half_wire gap_list
    lassign [footprint c $unit_size $unit_size 1] ox oy width height
    set columns [expr {[llength [lindex $unit_rows 0]] + 2}]
    # Columns stand 3.5 um apart, so a metal 3 shield fits between them
    # at the 1.34 um that the MIM layer needs.
    set step [expr {$width + 3.5}]
    set left [expr {-(($columns - 1) * $step + $width) / 2.0}]

    # Rows of units from the bottom, with the gaps between them.  Ground
    # tracks face the active rows and part the Cf top plates from the
    # summing nodes.
    set bottom_nets [list [unit_net A 1] [unit_net B 1] [unit_net C 1] [unit_net D 1]]
    set floating    [list [unit_net C 0] [unit_net D 0]]
    set summing     [list [unit_net A 0] [unit_net B 0]]
    set row_y(3) $base
    set low [expr {$base + $height}]
    set row_y(2) [gap_tracks [concat $bottom_nets VSSA] $low]
    set middle [expr {$row_y(2) + $height}]
    set row_y(1) [gap_tracks [concat VSSA $summing VSSA $floating VSSA] $middle]
    set high [expr {$row_y(1) + $height}]
    set row_y(0) [gap_tracks [concat VSSA $bottom_nets] $high]

    set stubs {}
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set name U${row}_$column
            set x [expr {$left + $column * $step}]
            generate $name c $unit_size $unit_size 1 [expr {$x - $ox}] [expr {$row_y($row) - $oy}]
            # the right half is the mirror image of the left
            set mirrored [expr {2 * $column >= $columns}]
            if {$mirrored} {
                select cell $name
                sideways
                select clear
            }
            lassign [cap_plates $name] top strip
            set plate($row,$column) [list $top $strip]
            set active [expr {$row == 1 || $row == 2}]
            if {$active && $column > 0 && $column < $columns - 1} {
                set letter [lindex $unit_rows [expr {$row - 1}] [expr {$column - 1}]]
                set top_net [unit_net $letter 0]
                set bottom_net [unit_net $letter 1]
            } else {
                set top_net VSSA
                set bottom_net VSSA
            }
            lassign $top tx0 ty0 tx1 ty1
            lassign $strip sx0 sy0 sx1 sy1
            set strip_x [expr {($sx0 + $sx1) / 2.0}]

            if {$top_net eq "VSSA"} {
                # dummy: plates shorted on metal 4
                if {$mirrored} {
                    rect m4 [expr {$sx1 - 0.1}] [expr {$ty0 + 1}] [expr {$tx0 + 0.3}] [expr {$ty1 - 1}]
                } else {
                    rect m4 [expr {$tx1 - 0.3}] [expr {$ty0 + 1}] [expr {$sx0 + 0.1}] [expr {$ty1 - 1}]
                }
                if {$row == 2} {
                    lappend stubs [list VSSA $strip_x [expr {$sy0 + 0.5}] $low]
                }
                continue
            }
            set inset [expr {$row == 1 ? 2 : 6}]
            set stub_x [expr {$mirrored ? $tx1 - $inset : $tx0 + $inset}]
            if {$row == 1} {
                lappend stubs [list $top_net $stub_x [expr {$ty0 + 0.5}] $middle]
                lappend stubs [list $bottom_net $strip_x [expr {$sy1 - 0.5}] $high]
            } else {
                lappend stubs [list $top_net $stub_x [expr {$ty1 - 0.5}] $middle]
                lappend stubs [list $bottom_net $strip_x [expr {$sy0 + 0.5}] $low]
            }
        }
    }

    # dummy ring joined on metal 4
    for {set column 0} {$column < $columns - 1} {incr column} {
        foreach row {0 3} {
            lassign $plate($row,$column) top strip
            lassign $plate($row,[expr {$column + 1}]) next_top next_strip
            set y [expr {([lindex $top 1] + [lindex $top 3]) / 2.0}]
            set from [expr {max([lindex $top 2], [lindex $strip 2])}]
            set to [expr {min([lindex $next_top 0], [lindex $next_strip 0])}]
            rect m4 [expr {$from - 0.5}] [expr {$y - 1}] [expr {$to + 0.5}] [expr {$y + 1}]
        }
    }
    for {set row 0} {$row < 3} {incr row} {
        foreach column [list 0 [expr {$columns - 1}]] {
            set upper [lindex $plate($row,$column) 0]
            set lower [lindex $plate([expr {$row + 1}],$column) 0]
            set x [expr {([lindex $upper 0] + [lindex $upper 2]) / 2.0}]
            rect m4 [expr {$x - 1}] [expr {[lindex $upper 1] + 0.5}] \
                [expr {$x + 1}] [expr {[lindex $lower 3] - 0.5}]
        }
    }

    # Ground shields on metal 3 and 4 between the columns, tied to the
    # ring.  Each top plate otherwise sees the bottom plate of the unit
    # to its left.
    for {set column 0} {$column < $columns - 1} {incr column} {
        set x [expr {$left + $column * $step + $width + 1.75}]
        set upper [lindex $plate(0,$column) 0]
        set lower [lindex $plate(3,$column) 0]
        set y0 [expr {([lindex $lower 1] + [lindex $lower 3]) / 2.0}]
        set y1 [expr {([lindex $upper 1] + [lindex $upper 3]) / 2.0}]
        rect m4 [expr {$x - $half_wire}] $y0 [expr {$x + $half_wire}] $y1
        rect m3 [expr {$x - $half_wire}] [expr {$y0 + 1}] [expr {$x + $half_wire}] [expr {$y1 - 1}]
        for {set y [expr {$y0 + 1}]} {$y < $y1 - 1} {set y [expr {$y + 4}]} {
            square via3 $x [expr {$y + 0.2}] 0.32
        }
    }

    # stubs down or up to their tracks, and the tracks
    set extent [dict create]
    foreach stub $stubs {
        lassign $stub net x start gap
        set y [track_in_gap $net $gap]
        rect m4 [expr {$x - $half_wire}] $start [expr {$x + $half_wire}] $y
        via3 $x $y
        via2 $x $y
        set key [list $net $y]
        if {[dict exists $extent $key]} {
            lassign [dict get $extent $key] x0 x1
            dict set extent $key [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
        } else {
            dict set extent $key [list $x $x]
        }
    }
    foreach gap [list $low $middle $high] {
        foreach track $gap_list($gap) {
            lassign $track net y
            if {$net ne "VSSA"} {
                continue
            }
            set x0 [expr {$left + 1}]
            set x1 [expr {$left + ($columns - 1) * $step + $width - 1}]
            if {[dict exists $extent [list VSSA $y]]} {
                lassign [dict get $extent [list VSSA $y]] stub0 stub1
                set x0 [expr {min($x0, $stub0)}]
                set x1 [expr {max($x1, $stub1)}]
            }
            dict set extent [list VSSA $y] [list $x0 $x1]
        }
    }
    dict for {key span} $extent {
        lassign $key net y
        lassign $span x0 x1
        rect m2 [expr {$x0 - 0.25}] [expr {$y - $half_wire}] \
            [expr {$x1 + 0.25}] [expr {$y + $half_wire}]
        lappend tracks($net) [list $y $x0 $x1]
    }
    return [expr {$row_y(0) + $height}]
}

# ------------------------------------------------------------------ trunks
# A net on more than one track gets a trunk at its side; the supplies
# get one at each side.  Next to the array each side has a wide ground
# trunk on metal 3 with the Cf top plate and the summing node above it
# on metal 4, parted by a ground line.  Every other track passes under
# that ground, since a coupling of a fraction of a femtofarad between a
# switched net and either critical net gives a gain error of 0.01 %.
set shield_width 3.6

proc trunk_line {net x layer} {
    global tracks half_wire
    set y0 1e9
    set y1 -1e9
    foreach track $tracks($net) {
        lassign $track y tx0 tx1
        rect m2 [expr {min($x, $tx0) - 0.25}] [expr {$y - $half_wire}] \
            [expr {max($x, $tx1) + 0.25}] [expr {$y + $half_wire}]
        set y0 [expr {min($y0, $y)}]
        set y1 [expr {max($y1, $y)}]
    }
    rect $layer [expr {$x - $half_wire}] [expr {$y0 - 0.25}] \
        [expr {$x + $half_wire}] [expr {$y1 + 0.25}]
    return [list $y0 $y1]
}

proc trunks {} {
    global tracks right_nets trunk_pitch half_wire trunk_x shield_width
    global floating_nets summing_nets
    select top cell
    lassign [lmap value [select bbox] {um $value}] low bottom high top
    select clear

    set left {}
    set right {}
    foreach net [array names tracks] {
        if {[llength $tracks($net)] < 2 || $net eq "VSSA"} {
            continue
        }
        if {$net eq "VDDA" || $net ni $right_nets} {
            lappend left $net
        }
        if {$net eq "VDDA" || $net in $right_nets} {
            lappend right $net
        }
    }

    # ground trunk; its ends reach every ground track
    set y0 1e9
    set y1 -1e9
    foreach track $tracks(VSSA) {
        set y0 [expr {min($y0, [lindex $track 0])}]
        set y1 [expr {max($y1, [lindex $track 0])}]
    }
    foreach side {left right} edge [list [expr {$low - 1.6}] [expr {$high + 1.6}]] \
            sign {-1 1} {
        set outer [expr {$edge + $sign * $shield_width}]
        rect m3 $edge [expr {$y0 - 0.25}] $outer [expr {$y1 + 0.25}]
        set middle [expr {$edge + $sign * $shield_width / 2.0}]
        foreach track $tracks(VSSA) {
            lassign $track y tx0 tx1
            rect m2 [expr {min($middle, $tx0) - 0.25}] [expr {$y - $half_wire}] \
                [expr {max($middle, $tx1) + 0.25}] [expr {$y + $half_wire}]
            via2 $middle $y
        }
        rect m4 [expr {$middle - $half_wire}] [expr {$y0 - 0.25}] \
            [expr {$middle + $half_wire}] [expr {$y1 + 0.25}]
        foreach track $tracks(VSSA) {
            via3 $middle [lindex $track 0]
        }
        lappend trunk_x(VSSA) $middle

        # the two critical nets of this side on metal 4 over the ground
        set place 0
        foreach net [concat $floating_nets $summing_nets] {
            if {[lsearch -exact [set $side] $net] < 0} {
                continue
            }
            # A hole in the ground around each via keeps the 0.4 um that
            # wide metal 3 needs, and reaches the edge to leave no sliver.
            set x [expr {$edge + $sign * (0.7 + 2.3 * $place)}]
            set lines($net) [list $x m4]
            foreach track $tracks($net) {
                set y [lindex $track 0]
                box values [u [expr {$x - 0.7}]] [u [expr {$y - 0.7}]] \
                    [u [expr {$x + 0.7}]] [u [expr {$y + 0.7}]]
                erase m3
                via2 $x $y
                via3 $x $y
            }
            lappend trunk_x($net) $x
            incr place
        }

        # the rest outward from the ground trunk
        set x [expr {$outer + $sign * 1.0}]
        foreach net [track_order [set $side]] {
            if {[info exists lines($net)]} {
                continue
            }
            via_column $net $x
            lappend trunk_x($net) $x
            set x [expr {$x + $sign * $trunk_pitch}]
        }
    }
    foreach net [array names lines] {
        lassign $lines($net) x layer
        trunk_line $net $x $layer
    }
}

proc via_column {net x} {
    global tracks
    trunk_line $net $x m3
    foreach track $tracks($net) {
        via2 $x [lindex $track 0]
    }
}

# ------------------------------------------------------------------ ports
proc label_ports {} {
    global ports tracks trunk_x half_wire
    foreach net $ports {
        if {![info exists tracks($net)]} {
            error "port $net has no wire"
        }
        lassign [lindex $tracks($net) 0] y x0 x1
        if {[info exists trunk_x($net)]} {
            set x [lindex $trunk_x($net) 0]
            set layer m3
        } else {
            set x $x0
            set layer m2
        }
        box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
        label $net c $layer
    }
}

# ================================================================== stage
set base [expr {[draw_array 0] + $row_gap}]
foreach row $rows {
    set base [expr {[draw_row $row $base] + $row_gap}]
}
trunks
label_ports

select top cell
file mkdir build
gds write build/mx2.gds
quit -noprompt
