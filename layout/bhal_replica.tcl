# -----------------------------------------------------------------------------
# bhal_replica.tcl  Magic layout of the bhal replica servo block
# -----------------------------------------------------------------------------

source layout/draw.tcl

set out build/layout
file mkdir $out
drc off
snap internal
load bhal_replica

# =============================================================================
# Floorplan
# =============================================================================

# The load cells stand in a column of mirrored pairs over their sinks. The
# followers, MFA and the capacitors form a column on the right. The VDD
# copies and the bleeders are two rows along the top, and the servo is a row
# along the bottom. Bias and control nets run up the channel between the
# columns on m3.

# outer ring
set width      91.0
set height     164.2

# m3 columns; the left three run over the resistor strip
set xVDD        1.2
set xRB         2.4
set xSAL        3.6
set xRS         1.8
set xRS2        4.0
set xA         29.5
set xSAR       53.5
set xVREF      54.2
set xVBP       54.9
set xVBN       55.6
set xISR       56.3
set xVCTL      57.1
set xFP        48.4
set xFN        49.2
set xVDDR      86.5
set xRight     72.0

# rows, bottom to top
set yPad        1.6
set yBias       8.0
set yServo     24.0
set yVBP       33.0
set yVCTL      34.0
set yDeep      36.0

# port pads along the bottom edge, in the subcircuit's order
array set xPad {VDD 1.2 VSS 7.0 VCM 16.0 VREF 42.0 VBP 46.0 VBN 50.0 ISR 54.0 VCTL 58.0}

# =============================================================================
# Primitives of this block
# =============================================================================

# label an inner net so the extraction keeps its name
proc netlabel {net layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] \
               [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
}

# port on an m3 pad of 1.2 um
proc pad {net x y} {
    rect m3 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    pin $net m3 $x $y
}

# n-tap ring with no well of its own, for the deep n-well frame
proc nring {x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    sky130::guard_ring_draw nsc nsd
}

# m1 over a ring edge, with a contact every 2.5 um; other nets land on it
# through a via1 alone
proc strap {x0 y0 x1 y1} {
    if {$x0 == $x1} {
        vwire m1 $x0 $y0 $y1 0.33
        for {set y [expr {min($y0, $y1) + 0.5}]} {$y < max($y0, $y1) - 0.4} {set y [expr {$y + 2.5}]} {
            rect li [expr {$x0 - 0.165}] [expr {$y - 0.165}] [expr {$x0 + 0.165}] [expr {$y + 0.165}]
            cut $x0 $y 0.17 sky130::mcon_draw
        }
    } else {
        hwire m1 $y0 $x0 $x1 0.33
        for {set x [expr {min($x0, $x1) + 0.5}]} {$x < max($x0, $x1) - 0.4} {set x [expr {$x + 2.5}]} {
            rect li [expr {$x - 0.165}] [expr {$y0 - 0.165}] [expr {$x + 0.165}] [expr {$y0 + 0.165}]
            cut $x $y0 0.17 sky130::mcon_draw
        }
    }
}

# diode: gate row joined to contact k on m1
proc diode {name side k} {
    lassign $::device($name) x y w l nf
    set xd [sd $name $k]
    rect m1 [expr {$xd - 0.115}] [expr {$y + $side * ($w / 2.0 - 0.4)}] \
            [expr {$xd + 0.115}] [expr {[gate $name $side] + $side * 0.115}]
    hwire m1 [gate $name $side] $xd [finger $name [expr {$k == 0 ? 0 : $k - 1}]] 0.23
}

# source contact k strapped on m1 to the ring line at y
proc strapsd {name k y} {
    set xd [sd $name $k]
    vwire m1 $xd [lindex $::device($name) 1] $y 0.23
    tap $xd $y
}

# =============================================================================
# Load cells, mirrored pairs as in the OTA core
# =============================================================================

# Each pair row is drawn as the core draws XL1 and XL2, but the X well is
# split at the axis, because a replica cell's X is the next cell's S. The
# working cells sit between dummies, so each has a mirror twin beside it
# and load cells above and below. GA and GB drop on m3 to the sinks in
# the deep n-well under the column, each on its own track.
proc load {side name yDA1 xGA xGB sTo xTo} {
    global xA
    set yMB  [expr {$yDA1 - 8.31}]
    set d [expr {$xA + $side * 12.1}]
    set m [expr {$xA + $side * 18.3}]
    set near [expr {$d + $side * 10.145}]

    lassign [loadCell $side $name $xA $yDA1 $yMB] yMA yDB1

    # GA and GB down to their sinks
    stack $xGA [gate ${name}_DA1 1]
    stack $xGB [gate ${name}_DB1 -1]

    # S well tie and feed, on to sTo
    set ring [expr {$xA + $side * 23.3}]
    set sbar [expr {$near - $side * 0.595}]
    set ends [list $sTo $sbar $ring]
    hwire m2 $yMA [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] 0.3
    via1 $sbar $yMA
    tap $ring $yMA

    # X to its well tie at the axis side, on to xTo
    set tie [expr {$xA + $side * 0.9}]
    hwire m1 $yMB [expr {$m - $side * 2.645}] $tie
    tap $tie $yMB
    hwire m2 $yMB $tie $xTo

    # wells, the X well split from its twin's
    ring n [expr {$xA + $side * 0.9}] [expr {$yMA - 1.38}] $ring [expr {$yDA1 + 1.41}]
    ring n [expr {$xA + $side * 0.9}] [expr {$yDB1 - 1.41}] $ring [expr {$yMB + 1.38}]
    return [list $yMA $yMB]
}

# pair rows, 16.68 um apart, with the lowest X well 4.6 um clear of the
# deep n-well
set rowPitch 16.68
set yDeepTop [expr {$yDeep + 25.45}]
set yLoad4   [expr {$yDeepTop + 4.6 + 0.265 + 1.41 + 12.06}]
for {set row 0} {$row < 5} {incr row} {
    set yRow($row) [expr {$yLoad4 + (4 - $row) * $rowPitch}]
}
set yLoadTop [expr {$yRow(0) + 1.41}]

# cell, row, side, kind and its GA and GB tracks
set cells {
    LD0 0 -1 D 13.0 22.0
    LD1 0  1 D 46.0 37.0
    LR0 1 -1 W 14.0 21.0
    LD2 1  1 D 45.0 38.0
    LD3 2 -1 D 15.0 20.0
    LR1 2  1 W 44.0 39.0
    LR2 3 -1 W 16.0 19.0
    LD4 3  1 D 43.0 40.0
    LD5 4 -1 D 17.0 18.0
}

# dummies: S and X out to the SA column on their side
foreach {cell row side kind xGA xGB} $cells {
    set sinkTrack($cell) [list $xGA $xGB]
    if {$kind ne "D"} continue
    set xSA [expr {$side < 0 ? $xSAL : $xSAR}]
    lassign [load $side $cell $yRow($row) $xGA $xGB $xSA $xSA] yMA yMB
    via2 $xSA $yMA
    via2 $xSA $yMB
}

# working cells in series: RA, R1 and R2 meet on the axis, RB leaves left
lassign [load -1 LR0 $yRow(1) {*}$sinkTrack(LR0) $xA $xA] yMA1 yMB1
lassign [load 1 LR1 $yRow(2) {*}$sinkTrack(LR1) $xA $xA] yMA2 yMB2
lassign [load -1 LR2 $yRow(3) {*}$sinkTrack(LR2) $xA $xRB] yMA3 yMB3
vwire m2 $xA $yMA2 $yMB1
vwire m2 $xA $yMA3 $yMB2
via2 $xA $yMA1
via2 $xRB $yMB3
netlabel RA m2 [expr {$xA - 3}] $yMA1
netlabel R1 m2 $xA [expr {($yMA2 + $yMB1) / 2}]
netlabel R2 m2 $xA [expr {($yMA3 + $yMB2) / 2}]
netlabel RB m2 [expr {$xA - 3}] $yMB3

# SA columns, from the lowest dummy on each side up to the VDD row
set ySALow [expr {$yRow(4) - 8.31}]
set ySARLow [expr {$yRow(3) - 8.31}]

# =============================================================================
# Sinks in the deep n-well: LSINK pocket over LSINK2
# =============================================================================

# The schematic holds each sink's body on its cell's VSS pin, which in the
# replica is LSINK or LSINK2 above VSS, so the sinks sit in isolated
# p-wells tied to their own net. An n-well stripe splits the deep n-well's
# p-well in two; the frame and stripe are tied to VDD.
set xDeep0 [expr {$xA - 21.1}]
set xDeep1 [expr {$xA + 21.1}]
set xPocket0 [expr {$xA - 19.2}]
set xPocket1 [expr {$xA + 19.2}]

set rowAbove 1.83
set rowBelow 2.14
set sinkPitch [expr {$rowAbove + $rowBelow}]
set yRingE [expr {$yDeep + 1.9}]
set ySink(e) [expr {$yRingE + $rowBelow}]
set ySink(d) [expr {$ySink(e) + $sinkPitch}]
set ySink(c) [expr {$ySink(d) + $sinkPitch}]
set yStripe0 [expr {$ySink(c) + $rowAbove}]
set yStripe1 [expr {$yStripe0 + 1.8}]
set ySink(b) [expr {$yStripe1 + $rowBelow}]
set ySink(a) [expr {$ySink(b) + $sinkPitch}]

rect dnwell $xDeep0 $yDeep $xDeep1 $yDeepTop
foreach {x0 y0 x1 y1} [list \
        [expr {$xDeep0 - 0.5}] [expr {$yDeep - 0.5}] [expr {$xDeep1 + 0.5}] [expr {$yDeep + 1.6}] \
        [expr {$xDeep0 - 0.5}] [expr {$yDeepTop - 1.6}] [expr {$xDeep1 + 0.5}] [expr {$yDeepTop + 0.5}] \
        [expr {$xDeep0 - 0.5}] [expr {$yDeep - 0.5}] [expr {$xDeep0 + 1.6}] [expr {$yDeepTop + 0.5}] \
        [expr {$xDeep1 - 1.6}] [expr {$yDeep - 0.5}] [expr {$xDeep1 + 0.5}] [expr {$yDeepTop + 0.5}] \
        $xDeep0 [expr {$yStripe0 + 0.25}] $xDeep1 [expr {$yStripe1 - 0.25}]] {
    rect nwell $x0 $y0 $x1 $y1
}
nring [expr {$xDeep0 + 0.55}] [expr {$yDeep + 0.55}] [expr {$xDeep1 - 0.55}] [expr {$yDeepTop - 0.55}]

# sink rows, top to bottom: each cell's NA and NB as one two-finger device
# on a shared source, GA on the outer drain and GB on the inner one
set sinks {
    a LR0 LR1
    b LR2 {}
    c LD0 LD1
    d LD3 LD2
    e LD5 LD4
}
foreach {row left right} $sinks {
    set y $ySink($row)
    set fingers {}
    foreach cell [list $left $right] side {-1 1} {
        if {$cell eq ""} continue
        set x [expr {$xA + $side * 12.1}]
        mos ${cell}_N nfet_01v8_lvt $x $y 2 5 2 topc 0
        gatebar ${cell}_N -1
        lappend fingers [finger ${cell}_N 0] [finger ${cell}_N 1]
        strapsd ${cell}_N 1 [expr {$y + $rowAbove}]

        # GA and GB from their tracks
        lassign $sinkTrack($cell) xGA xGB
        set outer [sd ${cell}_N [expr {$side < 0 ? 0 : 2}]]
        set inner [sd ${cell}_N [expr {$side < 0 ? 2 : 0}]]
        track $y $outer $xGA [list $outer]
        track $y $inner $xGB [list $inner]
        via2 $xGA $y
        via2 $xGB $y
    }

    # VCTL on the gates, up the axis
    track [gate ${left}_N -1] [lindex $fingers 0] [expr {max($xA, [lindex $fingers end])}] $fingers
    via2 $xA [gate ${left}_N -1]
    ring p $xPocket0 [expr {$y - $rowBelow}] $xPocket1 [expr {$y + $rowAbove}]
}

# GA and GB tracks from the cells down to the sinks
foreach {cell row side kind xGA xGB} $cells {
    foreach {r left right} $sinks {
        if {$cell eq $left || $cell eq $right} { set y $ySink($r) }
    }
    vwire m3 $xGA $y [gate ${cell}_DA1 1]
    vwire m3 $xGB $y [gate ${cell}_DB1 -1]
}
vwire m3 $xA $yVCTL [gate LR0_N -1]
via2 $xA $yVCTL

# pocket ties: LSINK and LSINK2 from the resistors, the frame from VDD
tap $xPocket0 $ySink(a)
tap $xPocket0 $ySink(d)
netlabel LSINK m2 [expr {$xPocket0 - 1}] $ySink(a)
netlabel LSINK2 m2 [expr {$xPocket0 - 1}] $ySink(d)
set yFrame [expr {$yStripe0 + 0.9}]
tap [expr {$xDeep0 + 0.55}] $yFrame
hwire m2 $yFrame $xVDD [expr {$xDeep0 + 0.55}]
via2 $xVDD $yFrame

# =============================================================================
# Sink resistors along the left edge
# =============================================================================

# one straight device each, so the extraction keeps the schematic's single
# resistor and its two end terms
proc resistor {name x yLow l} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
                  w 0.35 l $l guard 0]
    set y [expr {$yLow + $l / 2.0 + 1.04}]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    set head [expr {$l / 2.0 + 1.04}]
    foreach end {-1 1} {
        set yEnd [expr {$y + $end * $head}]
        rect m1 [expr {$x - 0.2}] [expr {$yEnd - 0.6}] [expr {$x + 0.2}] [expr {$yEnd + 0.6}]
        via1 $x $yEnd
    }
    return [expr {$y + $head}]
}

set yRSTop [resistor RSINK $xRS $ySink(a) 95]
set yRS2Top [resistor RSINK2 $xRS2 $ySink(d) 108]
hwire m2 $ySink(a) $xRS $xPocket0
hwire m2 $ySink(d) $xRS2 $xPocket0
foreach {x y} [list $xRS $yRSTop $xRS2 $yRS2Top] {
    hwire m2 $y 0.0 $x
    via1 0.0 $y
}

# =============================================================================
# Servo: TS, input pair in common centroid, mirror N1 N2
# =============================================================================

# tail, a VBP copy in its own VDD well
set xTS 10.4
mos TS pfet_01v8 $xTS $yServo 3.5 14 1 botc 0
set xTS0 [expr {[sd TS 0] - 1.025}]
ring n $xTS0 [expr {$yServo - 2.95}] [expr {[sd TS 1] + 1.025}] [expr {$yServo + 2.95}]
track $yServo $xVDD [sd TS 0] [list [sd TS 0]]
via2 $xVDD $yServo
tap $xTS0 $yServo
gatebar TS 1
stack $xTS [gate TS 1]
vwire m3 $xTS [gate TS 1] $yVBP
via2 $xTS $yVBP
hwire m2 $yVBP [expr {$xTS - 0.2}] [expr {$xVBP + 0.2}]
via2 $xVBP $yVBP

# dummy, M1A | M2 | M1B, dummy, all in the TS well
set xPair 39.0
mos SDL pfet_01v8_lvt [expr {$xPair - 14.825}] $yServo 12 4.8 1
mos SM1A pfet_01v8_lvt [expr {$xPair - 8.685}] $yServo 12 4.8 1
mos SM2 pfet_01v8_lvt $xPair $yServo 12 4.8 2
mos SM1B pfet_01v8_lvt [expr {$xPair + 8.685}] $yServo 12 4.8 1
mos SDR pfet_01v8_lvt [expr {$xPair + 14.825}] $yServo 12 4.8 1
foreach dev {SDL SDR} {
    tie $dev 1
    tie $dev -1
}
set xPair0 [expr {[sd SDL 0] - 1.025}]
set xPair1 [expr {[sd SDR 1] + 1.025}]
ring n $xPair0 [expr {$yServo - 7.2}] $xPair1 [expr {$yServo + 7.2}]

# TS: tail drain, sources, dummies and well
set yTS [expr {$yServo + 4}]
via1 [sd TS 1] $yServo
vwire m2 [sd TS 1] $yServo $yTS
track $yTS [sd TS 1] $xPair1 \
    [list [sd SDL 0] [sd SM1A 0] [sd SM2 0] [sd SM2 2] [sd SM1B 1] [sd SDR 1]]
tap $xPair0 $yTS
tap $xPair1 $yTS

# INP on the M1 gates above, INN on the M2 gates below
gatebar SM1A 1
gatebar SM1B 1
gatebar SM2 -1
track [gate SM1A 1] [finger SM1A 0] $xFP [list [finger SM1A 0] [finger SM1B 0]]
track [gate SM2 -1] [finger SM2 0] $xFN [list [finger SM2 0] [finger SM2 1]]
via2 $xFP [gate SM1A 1]
via2 $xFN [gate SM2 -1]

# mirror, N1 the diode
set xMirror 69.5
mos SN1 nfet_01v8_lvt [expr {$xMirror - 4.67}] $yServo 16 8 1 topc 0
mos SN2 nfet_01v8_lvt [expr {$xMirror + 4.67}] $yServo 16 8 1 topc 0
set xMirror0 [expr {[sd SN1 0] - 1.025}]
set xMirror1 [expr {[sd SN2 1] + 1.025}]
ring p $xMirror0 [expr {$yServo - 9.14}] $xMirror1 [expr {$yServo + 8.83}]

# D1 and VCTL from the pair to the mirror
set yD1 [expr {$yServo - 4}]
set yOut [expr {$yServo - 2}]
track $yD1 [sd SM1A 1] [sd SN1 1] [list [sd SM1A 1] [sd SM1B 0] [sd SN1 1]]
track $yOut [sd SM2 1] [sd SN2 0] [list [sd SM2 1] [sd SN2 0]]
via2 $xVCTL $yOut

# mirror gates on D1
set xJog [expr {$xMirror - 3}]
gatebar SN1 -1
gatebar SN2 -1
track [gate SN1 -1] [finger SN1 0] [finger SN2 0] [list [finger SN1 0] [finger SN2 0]]
foreach y [list $yD1 [gate SN1 -1]] { via2 $xJog $y }
vwire m3 $xJog [gate SN1 -1] $yD1

# VSS: sources to the outer ring on the right
track $yTS $xMirror0 $width [list [sd SN1 0] [sd SN2 1]]
tap $xMirror0 $yTS
tap $xMirror1 $yTS
via1 $width $yTS

# =============================================================================
# Reference arm: MFB over NDB's diode
# =============================================================================

mos MFB pfet_01v8_lvt 12.0 $yBias 5.6 4.8 1 topc 0
ring n [expr {[sd MFB 0] - 1.025}] [expr {$yBias - 4.0}] [expr {[sd MFB 1] + 1.025}] [expr {$yBias + 4.0}]
mos NDB nfet_01v8_lvt 30.0 $yBias 5 20 1 botc 0

# RB: MFB source and well
vwire m3 $xRB [expr {$yBias + 2}] $yMB3
via2 $xRB [expr {$yBias + 2}]
track [expr {$yBias + 2}] $xRB [sd MFB 0] [list [sd MFB 0]]
tap [expr {[sd MFB 0] - 1.025}] [expr {$yBias + 2}]

# RBD: MFB drain to the NDB diode
track $yBias [sd MFB 1] [sd NDB 0] [list [sd MFB 1] [sd NDB 0]]
gatebar NDB 1
diode NDB 1 0
netlabel RBD m2 17.0 $yBias

# NDB source to the outer ring
vwire m1 [sd NDB 1] 0.0 $yBias 0.23

# VCM on the MFB gate
gatebar MFB -1
track [gate MFB -1] [finger MFB 0] $xPad(VCM) [list [finger MFB 0]]
via2 $xPad(VCM) [gate MFB -1]
vwire m3 $xPad(VCM) $yPad [gate MFB -1]

# =============================================================================
# Right column: capacitors, MFA, SP SN, FP FN
# =============================================================================

# two 30 um MIM units; VCTL comes off each top plate to the channel on m4,
# VSS off the bottom plate's contact strip to the outer ring on m2. Every
# other m3 keeps 1.2 um from the bottom plates.
set xCap [expr {$xVCTL + 0.2 + 1.2 + 15.93}]
set yCap2 [expr {$yServo + 8.83 + 1.0 + 15.2}]
set yCap1 [expr {$yCap2 + 32.0}]
foreach {unit y} [list CC $yCap1 CC2 $yCap2] {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30]
    getcell $cell child 0 0 parent [um $xCap] [um $y]
    identify $unit
    rect m4 [expr {$xVCTL - 0.25}] [expr {$y - 0.6}] [expr {$xCap - 14.5}] [expr {$y + 0.6}]
    via3 $xVCTL $y
    foreach dy {-10 0 10} {
        via2 [expr {$xCap + 15.2}] [expr {$y + $dy}]
        hwire m2 [expr {$y + $dy}] [expr {$xCap + 15.2}] $width
        via1 $width [expr {$y + $dy}]
    }
}

# MFA in its SA well, gate VREF, drain ISR
set yMFA [expr {$yCap1 + 15.2 + 1.3 + 7.575}]
mos MFA pfet_01v8_lvt $xRight $yMFA 12.75 4.8 4
set xMFA0 [expr {[sd MFA 0] - 1.025}]
set xMFA1 [expr {[sd MFA 4] + 1.025}]
ring n $xMFA0 [expr {$yMFA - 7.575}] $xMFA1 [expr {$yMFA + 7.575}]
track [expr {$yMFA + 2}] $xSAR $xMFA1 [list [sd MFA 0] [sd MFA 2] [sd MFA 4]]
tap $xMFA0 [expr {$yMFA + 2}]
tap $xMFA1 [expr {$yMFA + 2}]
via2 $xSAR [expr {$yMFA + 2}]
track [expr {$yMFA - 2}] $xISR [sd MFA 3] [list [sd MFA 1] [sd MFA 3]]
via2 $xISR [expr {$yMFA - 2}]
gatebar MFA 1
track [gate MFA 1] $xVREF [finger MFA 3] \
    [list [finger MFA 0] [finger MFA 1] [finger MFA 2] [finger MFA 3]]
via2 $xVREF [gate MFA 1]
netlabel SA m2 [expr {$xSAR + 1}] [expr {$yMFA + 2}]

# followers' sinks SP SN, gate VBN
set ySP [expr {$yMFA + 7.575 + 0.6 + 9.14}]
mos SP nfet_01v8_lvt [expr {$xRight - 4.67}] $ySP 16 8 1 topc 0
mos SN nfet_01v8_lvt [expr {$xRight + 4.67}] $ySP 16 8 1 topc 0
set xSink0 [expr {[sd SP 0] - 1.025}]
set xSink1 [expr {[sd SN 1] + 1.025}]
ring p $xSink0 [expr {$ySP - 9.14}] $xSink1 [expr {$ySP + 8.83}]
track [expr {$ySP + 4}] $xSink0 $width [list [sd SP 0] [sd SN 1]]
tap $xSink0 [expr {$ySP + 4}]
tap $xSink1 [expr {$ySP + 4}]
via1 $width [expr {$ySP + 4}]
track [expr {$ySP - 2}] [sd SP 1] $xFP [list [sd SP 1]]
track [expr {$ySP - 4}] [sd SN 0] $xFN [list [sd SN 0]]
via2 $xFP [expr {$ySP - 2}]
via2 $xFN [expr {$ySP - 4}]
gatebar SP -1
gatebar SN -1
track [gate SP -1] $xVBN [finger SN 0] [list [finger SP 0] [finger SN 0]]
via2 $xVBN [gate SP -1]

# followers FP FN, drains on VDD
set yFol [expr {$ySP + 8.83 + 0.6 + 7.2}]
mos FP nfet_01v8_lvt [expr {$xRight - 6.67}] $yFol 12 12 1 topc 0
mos FN nfet_01v8_lvt [expr {$xRight + 6.67}] $yFol 12 12 1 botc 0
set xFol0 [expr {[sd FP 0] - 1.025}]
set xFol1 [expr {[sd FN 1] + 1.025}]
ring p $xFol0 [expr {$yFol - 7.2}] $xFol1 [expr {$yFol + 7.2}]
track [expr {$yFol + 3}] [sd FP 0] $xVDDR [list [sd FP 0] [sd FN 1]]
via2 $xVDDR [expr {$yFol + 3}]
track [expr {$yFol - 2}] [sd FP 1] $xFP [list [sd FP 1]]
track [expr {$yFol + 1}] [sd FN 0] $xFN [list [sd FN 0]]
via2 $xFP [expr {$yFol - 2}]
via2 $xFN [expr {$yFol + 1}]
tap $xFol1 [expr {$yFol - 3}]
hwire m2 [expr {$yFol - 3}] $xFol1 $width
via1 $width [expr {$yFol - 3}]
netlabel FP m2 [expr {$xFP + 1}] [expr {$yFol - 2}]
netlabel FN m2 [expr {$xFN + 1}] [expr {$yFol + 1}]

# FP and FN down to the servo gates, over the outer ends of the right-hand
# load cells as the core's mirror trunks pass over its loads
vwire m3 $xFP [gate SM1A 1] [expr {$yFol - 2}]
vwire m3 $xFN [gate SM2 -1] [expr {$yFol + 1}]

# FN gate on SA above, FP gate on RA below, from the axis between the top
# two pair rows
gatebar FN 1
track [gate FN 1] $xSAR [finger FN 0] [list [finger FN 0]]
via2 $xSAR [gate FN 1]
gatebar FP -1
set yRA [expr {$yRow(0) - 12.06 - 1.41 - 0.9}]
set xRA 60.0
hwire m2 $yRA $xA $xRA
via2 $xA $yRA
vwire m2 $xRA $yRA [gate FP -1]
track [gate FP -1] $xRA [finger FP 0] [list [finger FP 0]]

# =============================================================================
# Bleeders BR BA and the VDD copies TR TA, two rows along the top
# =============================================================================

# BA0 BR BA1 BA2 between short dummies, sources strapped to the ring
set xRows 47.0
set yBleed0 [expr {max($yLoadTop + 0.265, $yFol + 7.2) + 0.6}]
set yBleed [expr {$yBleed0 + 2.14}]
set yBleed1 [expr {$yBleed + 1.83}]
set bleeders {BA0 BR BA1 BA2}
foreach dev $bleeders i {0 1 2 3} {
    mos $dev nfet_01v8 [expr {$xRows + ($i - 1.5) * 17.34}] $yBleed 2 16 1 topc 0
    gatebar $dev -1
    strapsd $dev 0 $yBleed1
}
mos BDL nfet_01v8 [expr {$xRows - 36.35}] $yBleed 2 2 1 topc 0
mos BDR nfet_01v8 [expr {$xRows + 36.35}] $yBleed 2 2 1 topc 0
foreach dev {BDL BDR} {
    tie $dev -1
    strapsd $dev 0 $yBleed1
}
set xBleed0 [expr {[sd BDL 0] - 1.025}]
set xBleed1 [expr {[sd BDR 1] + 1.025}]
ring p $xBleed0 $yBleed0 $xBleed1 $yBleed1
hwire m2 $yBleed1 0.0 [sd BDR 0]
via1 0.0 $yBleed1
tap $xBleed0 $yBleed1

# drains: RA on BR, SA on BA; gates on ISR
track [expr {$yBleed - 0.45}] $xA [sd BR 1] [list [sd BR 1]]
via2 $xA [expr {$yBleed - 0.45}]
track [expr {$yBleed + 0.45}] $xSAL [sd BA2 1] [list [sd BA0 1] [sd BA1 1] [sd BA2 1]]
via2 $xSAL [expr {$yBleed + 0.45}]
via2 $xSAR [expr {$yBleed + 0.45}]
track [gate BR -1] [finger BA0 0] [finger BA2 0] \
    [list [finger BA0 0] [finger BR 0] [finger BA1 0] [finger BA2 0]]
via2 $xISR [gate BR -1]

# TA0 TR TA1 TA2 between short dummies, the bias diode's 7.5/14 unit
set yCopy0 [expr {$yBleed1 + 0.63}]
set yCopy [expr {$yCopy0 + 4.95}]
set copies {TA0 TR TA1 TA2}
foreach dev $copies i {0 1 2 3} {
    mos $dev pfet_01v8 [expr {$xRows + ($i - 1.5) * 15.34}] $yCopy 7.5 14 1 botc 0
    gatebar $dev 1
}
mos TDL pfet_01v8 [expr {$xRows - 32.35}] $yCopy 7.5 2 1 botc 0
mos TDR pfet_01v8 [expr {$xRows + 32.35}] $yCopy 7.5 2 1 botc 0
foreach dev {TDL TDR} { tie $dev 1 }
set xCopy0 [expr {[sd TDL 0] - 1.025}]
set xCopy1 [expr {[sd TDR 1] + 1.025}]
ring n $xCopy0 $yCopy0 $xCopy1 [expr {$yCopy + 4.95}]

# VDD: sources, dummies and well, out to the left column and the followers
track [expr {$yCopy + 2}] $xVDD $xVDDR \
    [list [sd TDL 0] [sd TA0 0] [sd TR 0] [sd TA1 0] [sd TA2 0] [sd TDR 0]]
tap $xCopy0 [expr {$yCopy + 2}]
tap $xCopy1 [expr {$yCopy + 2}]
via2 $xVDD [expr {$yCopy + 2}]
via2 $xVDDR [expr {$yCopy + 2}]
vwire m3 $xVDDR [expr {$yFol + 3}] [expr {$yCopy + 2}]

# drains: RA on TR, SA on TA
track [expr {$yCopy - 2}] $xA [sd TR 1] [list [sd TR 1]]
via2 $xA [expr {$yCopy - 2}]
track $yCopy $xSAL [sd TA2 1] [list [sd TA0 1] [sd TA1 1] [sd TA2 1]]
via2 $xSAL $yCopy
via2 $xSAR $yCopy

# gates on VBP
track [gate TR 1] [finger TA0 0] [finger TA2 0] \
    [list [finger TA0 0] [finger TR 0] [finger TA1 0] [finger TA2 0]]
via2 $xVBP [gate TR 1]

# =============================================================================
# Trunks on m3
# =============================================================================

vwire m3 $xVDD $yPad [expr {$yCopy + 2}]
vwire m3 $xA $yMA1 [expr {$yCopy - 2}]
vwire m3 $xSAL $ySALow $yCopy
vwire m3 $xSAR $ySARLow $yCopy

# ports into the channel, each jogged on m2 under the servo
foreach {net yJog xTrunk yEnd} [list \
        VCTL 11.8 $xVCTL $yCap1 \
        ISR  12.6 $xISR  [gate BR -1] \
        VBN  13.4 $xVBN  [gate SP -1] \
        VBP  14.2 $xVBP  [gate TR 1] \
        VREF 15.0 $xVREF [gate MFA 1]] {
    vwire m3 $xPad($net) $yPad $yJog
    via2 $xPad($net) $yJog
    hwire m2 $yJog [expr {min($xPad($net), $xTrunk) - 0.2}] [expr {max($xPad($net), $xTrunk) + 0.2}]
    via2 $xTrunk $yJog
    vwire m3 $xTrunk $yJog $yEnd
}

# VCTL from the channel to the sinks, below the deep n-well
hwire m2 $yVCTL [expr {$xA - 0.2}] [expr {$xVCTL + 0.2}]
via2 $xVCTL $yVCTL

# =============================================================================
# Outer ring and ports
# =============================================================================

# One substrate ring round the block, tied to VSS, with m1 over it so that
# the sources' currents reach the VSS pad in metal.
ring p 0.0 0.0 $width $height
strap 0.0 0.0 0.0 $height
strap $width 0.0 $width $height
strap 0.0 0.0 $width 0.0
strap 0.0 $height $width $height

stack $xPad(VSS) 0.0
vwire m3 $xPad(VSS) 0.0 $yPad
foreach net {VDD VSS VCM VREF VBP VBN ISR VCTL} {
    pad $net $xPad($net) $yPad
}

# =============================================================================
# Output
# =============================================================================

select top cell
gds write $out/bhal_replica.gds
quit -noprompt
