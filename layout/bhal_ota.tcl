# -----------------------------------------------------------------------------
# bhal_ota.tcl  Magic layout of the bhal OTA core
# -----------------------------------------------------------------------------

set out build/layout
file mkdir $out
drc off
snap internal
load bhal_ota

# =============================================================================
# Drawing helpers
# =============================================================================

# coordinates are microns, on the 5 nm grid
proc um {value} { return [format %.3fum $value] }

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
               [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc hwire {layer y x0 x1 {width 0.3}} {
    rect $layer $x0 [expr {$y - $width / 2}] $x1 [expr {$y + $width / 2}]
}

proc vwire {layer x y0 y1 {width 0.4}} {
    rect $layer [expr {$x - $width / 2}] $y0 [expr {$x + $width / 2}] $y1
}

proc cut {x y size draw} {
    set half [expr {$size / 2}]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
               [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    $draw
}

proc via1 {x y} { cut $x $y 0.26 sky130::via1_draw }
proc via2 {x y} { cut $x $y 0.28 sky130::via2_draw }
proc via3 {x y} { cut $x $y 0.32 sky130::via3_draw }
proc stack {x y} { via1 $x $y; via2 $x $y }

# m2 track with a via1 down at each listed x
proc track {y x0 x1 vias {width 0.4}} {
    hwire m2 $y [expr {min($x0, $x1) - 0.15}] [expr {max($x0, $x1) + 0.15}] $width
    foreach x $vias { via1 $x $y }
}

# ring through the centre of its contacts; n is a well tie, p a substrate tie
proc ring {kind x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    if {$kind eq "n"} { sky130::nwell_draw } else { sky130::subconn_guard_draw }
}

# ring tie up to m2
proc tap {x y} {
    rect li [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    cut $x $y 0.17 sky130::mcon_draw
    via1 $x $y
}

proc pin {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] \
               [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# one kit device centred at x y, no guard ring
proc mos {name kind x y w l nf args} {
    global device
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$kind \
                  w $w l $l nf $nf guard 0 {*}$args]

    # the generator centres the outline, so a device with one gate
    # contact row sits off its origin by half the difference
    set poly [expr {[string match p* $kind] ? 0.32 : 0.275}]
    set shift [expr {[string match p* $kind] ? 0.18 : 0.155}]
    set origin $y
    if {[dict exists $args botc] && ![dict get $args botc]} { set origin [expr {$y + $shift}] }
    if {[dict exists $args topc] && ![dict get $args topc]} { set origin [expr {$y - $shift}] }
    getcell $cell child 0 0 parent [um $x] [um $origin]
    identify $name
    set device($name) [list $x $y $w $l $nf $poly]
}

# diffusion contact k (0 to nf), from left
proc sd {name k} {
    lassign $::device($name) x y w l nf
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
}

# centre of finger j, from left
proc finger {name j} {
    lassign $::device($name) x y w l nf
    return [expr {$x + ($j + 0.5 - $nf / 2.0) * ($l + 0.29)}]
}

# gate contact strip, side 1 above and -1 below
proc gate {name side} {
    lassign $::device($name) x y w l nf poly
    return [expr {$y + $side * ($w / 2.0 + $poly)}]
}

# m1 bar over the gate strips of every finger
proc gatebar {name side} {
    lassign $::device($name) x y w l nf
    set half [expr {$l / 2.0 - 0.02}]
    hwire m1 [gate $name $side] [expr {[finger $name 0] - $half}] \
        [expr {[finger $name [expr {$nf - 1}]] + $half}] 0.23
}

# dummy: gate strips and both contacts on one net
proc tie {name} {
    lassign $::device($name) x y w l nf
    foreach side {1 -1} {
        set strip [gate $name $side]
        rect m1 [expr {[sd $name 0] - 0.115}] [expr {$y + $side * ($w / 2.0 - 0.4)}] \
                [expr {[sd $name $nf] + 0.115}] [expr {$strip + $side * 0.115}]
    }
}

# =============================================================================
# VDD well: PMOS mirror and tails
# =============================================================================

set yA2 0.0
set yA1 -12.75

# P2 left, P1 right, one diffusion for matching
mos MP pfet_01v8 0 $yA2 14 14 2
mos P3 pfet_01v8 -17.225 $yA2 5 2 1
mos P1C pfet_01v8 17.225 $yA2 5 2 1

# tails ABBA: T1A T2A T2B T1B
mos MT pfet_01v8 0 $yA1 7.5 14 4

ring n -29.605 [expr {$yA1 - 4.95}] 29.605 8.2

# cascode sources
hwire m1 [expr {$yA2 - 1}] [sd P3 1] [sd MP 0] 0.4
hwire m1 [expr {$yA2 - 1}] [sd MP 2] [sd P1C 0] 0.4

# mirror gate P1, to the N3C drain
gatebar MP 1
track [gate MP 1] [finger MP 0] 18.735 [list [finger MP 0] [finger MP 1]]
via2 18.735 [gate MP 1]
track [expr {$yA2 + 1}] [sd P1C 1] 18.735 [list [sd P1C 1]]
via2 18.735 [expr {$yA2 + 1}]

# OUT, to the N4C drain
track [expr {$yA2 + 1}] -18.735 [sd P3 0] [list [sd P3 0]]
via2 -18.735 [expr {$yA2 + 1}]

# cascode gates
track [gate P3 1] -32 [finger P1C 0] [list [finger P3 0] [finger P1C 0]]
pin VBPC m2 -31.8 [gate P3 1]

# supply
track [expr {$yA2 - 3}] -29.605 29.605 [list [sd MP 1]] 0.4
track [expr {$yA1 + 1}] -32 29.605 [list [sd MT 1] [sd MT 3]] 0.4
foreach y [list [expr {$yA2 - 3}] [expr {$yA1 + 1}]] {
    tap -29.605 $y
    tap 29.605 $y
}
pin VDD m2 -31.8 [expr {$yA1 + 1}]

# tail gates
gatebar MT 1
track [gate MT 1] -32 [finger MT 3] [list [finger MT 0] [finger MT 1] [finger MT 2] [finger MT 3]]
pin VBP m2 -31.8 [gate MT 1]

# tail drains down to the pair, T1A joined to T1B
foreach k {0 2 4} { stack [sd MT $k] [expr {$yA1 - 2.5}] }
track [expr {$yA1 - 1}] [sd MT 0] [sd MT 4] [list [sd MT 0] [sd MT 4]]

# =============================================================================
# Input pair: M1 halves in SP wells either side of M2 in its SN well
# =============================================================================

set yB -26.7

# dummy, M1A | M2 | M1B, dummy
mos DPL pfet_01v8_lvt -27.805 $yB 12 4.8 1
mos M1A pfet_01v8_lvt -19.12 $yB 12 4.8 2
mos M2 pfet_01v8_lvt 0 $yB 12 4.8 4
mos M1B pfet_01v8_lvt 19.12 $yB 12 4.8 2
mos DPR pfet_01v8_lvt 27.805 $yB 12 4.8 1
tie DPL
tie DPR

set top [expr {$yB + 7.2}]
set bottom [expr {$yB - 7.2}]
ring n -31.375 $bottom -13.005 $top
ring n -11.205 $bottom 11.205 $top
ring n 13.005 $bottom 31.375 $top

# SP, from the T1A and T1B drains
foreach side {-1 1} {
    set x0 [expr {$side * 31.375}]
    set vias {}
    foreach name [expr {$side < 0 ? {DPL M1A} : {M1B DPR}}] {
        lassign $device($name) x y w l nf
        for {set k 0} {$k <= $nf} {incr k 2} { lappend vias [sd $name $k] }
    }
    track [expr {$yB + 4}] $x0 [expr {$side * 14.03}] $vias
    tap $x0 [expr {$yB + 4}]
    via2 [expr {$side * 28.58}] [expr {$yB + 4}]
}

# SN, from the T2A and T2B drains, on to the right load
track [expr {$yB + 2}] -11.205 28.78 [list [sd M2 0] [sd M2 2] [sd M2 4]]
tap -11.205 [expr {$yB + 2}]
tap 11.205 [expr {$yB + 2}]
via2 0 [expr {$yB + 2}]
via2 28.58 [expr {$yB + 2}]

# drains
track [expr {$yB - 4}] [sd M1A 1] [sd M1B 1] [list [sd M1A 1] [sd M1B 1]]
via2 -2.735 [expr {$yB - 4}]
track [expr {$yB - 2}] [sd M2 1] [sd M2 3] [list [sd M2 1] [sd M2 3]]
via2 2.735 [expr {$yB - 2}]

# gates: INP above on M1, INN below on M2
gatebar M1A 1
gatebar M1B 1
gatebar M2 -1
track [gate M1A 1] -32 [finger M1B 1] \
    [list [finger M1A 0] [finger M1A 1] [finger M1B 0] [finger M1B 1]]
track [gate M2 -1] -32 [finger M2 3] \
    [list [finger M2 0] [finger M2 1] [finger M2 2] [finger M2 3]]
pin INP m2 -31.8 [gate M1A 1]
pin INN m2 -31.8 [gate M2 -1]

# =============================================================================
# Load cells, mirror images about the pair's axis
# =============================================================================

set yDA1 -37.11
set yDA2 [expr {$yDA1 - 1.8}]
set yMA [expr {$yDA2 - 1.95}]
set yMB -45.42
set yDB2 [expr {$yMB - 1.95}]
set yDB1 [expr {$yDB2 - 1.8}]
set xd 12.1
set xm 18.3

# side -1 is XL1 on SP, side 1 is XL2 on SN
proc load {side name} {
    global yDA1 yDA2 yMA yMB yDB2 yDB1 xd xm
    set d [expr {$side * $xd}]
    set m [expr {$side * $xm}]
    set outer [expr {$side * 10.145}]
    set bar0 [expr {$side * 10.2}]
    set bar1 [expr {$side * 10.5}]

    # S side: DA1 over DA2, MA under DA2
    mos ${name}_DA1 pfet_01v8_lvt $d $yDA1 0.42 20 1
    mos ${name}_DA2 pfet_01v8_lvt $d $yDA2 0.42 20 1
    mos ${name}_MA pfet_01v8_lvt $m $yMA 1 5 1 botc 0

    # X side: the same, flipped about the wells' gap
    mos ${name}_MB pfet_01v8_lvt $m $yMB 1 5 1 topc 0
    mos ${name}_DB2 pfet_01v8_lvt $d $yDB2 0.42 20 1
    mos ${name}_DB1 pfet_01v8_lvt $d $yDB1 0.42 20 1

    # GA: diode gates, DA1 drain, MA gate
    rect m1 [expr {$d - $side * 5}] [gate ${name}_DA2 1] [expr {$d + $side * 5}] [gate ${name}_DA1 -1]
    rect m1 [expr {$m - $side * 2.4}] [gate ${name}_MA 1] [expr {$m + $side * 2.4}] [gate ${name}_DA2 -1]
    rect m1 [expr {$d + $outer + $side * 0.115}] [expr {$yDA1 + 0.21}] \
            [expr {$d + $outer - $side * 0.3}] [expr {[gate ${name}_DA1 -1] - 0.115}]

    # DA between the diodes, far end
    rect m1 [expr {$d - $bar0}] [expr {$yDA2 - 0.21}] [expr {$d - $bar1}] [expr {$yDA1 + 0.21}]

    # S: DA2 source to MA, near end
    rect m1 [expr {$d + $bar0}] [expr {$yDA2 + 0.21}] [expr {$d + $bar1}] [expr {$yMA - 0.2}]
    rect m1 [expr {$d + $bar1}] [expr {$yMA - 0.2}] [expr {$m + $side * 2.53}] [expr {$yMA + 0.2}]

    # GB: diode gates, DB1 drain, MB gate
    rect m1 [expr {$d - $side * 5}] [gate ${name}_DB1 1] [expr {$d + $side * 5}] [gate ${name}_DB2 -1]
    rect m1 [expr {$m - $side * 2.4}] [gate ${name}_MB -1] [expr {$m + $side * 2.4}] [gate ${name}_DB2 1]
    rect m1 [expr {$d - $outer - $side * 0.115}] [expr {$yDB1 - 0.21}] \
            [expr {$d - $outer + $side * 0.3}] [expr {[gate ${name}_DB1 1] + 0.115}]

    # DB between the diodes, near end
    rect m1 [expr {$d + $bar0}] [expr {$yDB1 - 0.21}] [expr {$d + $bar1}] [expr {$yDB2 + 0.21}]

    # X: DB2 source to MB, far end
    rect m1 [expr {$d - $bar0}] [expr {$yDB2 - 0.21}] [expr {$d - $bar1}] [expr {$yMB + 0.2}]

    # MA to MB: S outer, X inner
    set sx [expr {$m + $side * 2.645}]
    set xx [expr {$m - $side * 2.645}]
    vwire m1 $sx [expr {$yMA - 0.5}] [expr {$yMB + 0.5}] 0.23
    vwire m1 $xx [expr {$yMA - 0.5}] [expr {$yMB + 0.5}] 0.23

    # GA down to NA, GB down to NB
    stack [expr {$side * 14}] [gate ${name}_DA1 1]
    stack [expr {$side * 7}] [gate ${name}_DB1 -1]

    # S well tie and its feed
    set ring [expr {$side * 23.3}]
    set feed [expr {$side * 28.58}]
    set sbar [expr {$d + $side * 10.35 - $side * 0.8}]
    hwire m2 $yMA $feed $sbar 0.3
    via1 $sbar $yMA
    tap $ring $yMA
    via2 $feed $yMA
}

load -1 XL1
load 1 XL2

# X across the axis, to the X well tie and the capacitors
hwire m1 $yMB -15.655 15.655 0.4
vwire m1 0 $yMB -44.04 0.3
tap 0 -44.04
stack 0 $yMB

set sTop [expr {$yDA1 + 1.41}]
set sBottom [expr {$yMA - 1.38}]
ring n -23.3 $sBottom -0.9 $sTop
ring n 0.9 $sBottom 23.3 $sTop
ring n -23.3 [expr {$yDB1 - 1.41}] 23.3 -44.04

# =============================================================================
# NMOS: load sinks, cascodes, mirror N4 N1 N2 N3
# =============================================================================

set yS -54.34
set yC -59.52
set yM -74.15

# sinks under their load nodes
mos NA1 nfet_01v8_lvt -11.355 $yS 2 5 1
mos NB1 nfet_01v8_lvt -4.355 $yS 2 5 1
mos NB2 nfet_01v8_lvt 4.355 $yS 2 5 1
mos NA2 nfet_01v8_lvt 11.355 $yS 2 5 1
foreach name {NA1 NB1 NB2 NA2} {
    lassign $device($name) x
    set drain [expr {$x < 0 ? [sd $name 0] : [sd $name 1]}]
    stack $drain $yS
}
track [gate NA1 1] -32 11.355 [list -11.355 -4.355 4.355 11.355]
pin VCTL m2 -31.8 [gate NA1 1]

# cascodes over their mirror devices
mos N4C nfet_01v8_lvt -19.88 $yC 5 2 1 botc 0
mos N1C nfet_01v8_lvt -1.59 $yC 5 2 1 botc 0
mos N2C nfet_01v8_lvt 1.59 $yC 5 2 1 botc 0
mos N3C nfet_01v8_lvt 19.88 $yC 5 2 1 botc 0
foreach x {-18.735 -2.735 2.735 18.735} { stack $x [expr {$yC + 1}] }
track [gate N1C 1] -32 19.88 [list -19.88 -1.59 1.59 19.88]
pin VBNC m2 -31.8 [gate N1C 1]

# mirror N4 N1 | N2 N3 between short dummies
mos DNL nfet_01v8_lvt -23.06 $yM 20 2 1 topc 0
mos N41 nfet_01v8_lvt -10.735 $yM 20 10 2 topc 0
mos N23 nfet_01v8_lvt 10.735 $yM 20 10 2 topc 0
mos DNR nfet_01v8_lvt 23.06 $yM 20 2 1 topc 0
foreach name {DNL DNR} {
    set strip [gate $name -1]
    rect m1 [expr {[sd $name 0] - 0.115}] [expr {$strip - 0.115}] [expr {[sd $name 1] + 0.115}] [expr {$yM - 9.6}]
}

# mirror drains up to the cascode sources
foreach x {-21.025 -0.445 0.445 21.025} {
    vwire m1 $x [expr {$yM + 9.9}] [expr {$yC - 2.4}] 0.23
}

# mirror gates, D1 left and D2 right
gatebar N41 -1
gatebar N23 -1
track [gate N41 -1] [finger N41 0] -2.5 [list [finger N41 0] [finger N41 1]]
track [gate N23 -1] 2.5 [finger N23 1] [list [finger N23 0] [finger N23 1]]
via2 -2.735 [gate N41 -1]
via2 2.735 [gate N23 -1]

# two groups, so every n-diffusion lies within 15 um of a tie
ring p -25.05 [expr {$yC - 3.2}] 25.05 -52.2
ring p -25.05 [expr {$yM - 11.14}] 25.05 [expr {$yM + 10.83}]

# VSS, the two groups joined in metal outside the rings
track [expr {$yS - 0.6}] -26.5 25.05 [list -8.71 -1.71 1.71 8.71]
vwire m3 -26.5 [expr {$yS - 0.6}] $yM
via2 -26.5 [expr {$yS - 0.6}]
via2 -26.5 $yM
track $yM -32 25.05 [list -24.205 -21.915 -10.735 10.735 21.915 24.205] 0.4
foreach y [list [expr {$yS - 0.6}] $yM] {
    tap -25.05 $y
    tap 25.05 $y
}
pin VSS m2 -31.8 $yM

# =============================================================================
# Trunks between the rows, on m3
# =============================================================================

# SP feeds M1 and XL1, SN feeds M2 and XL2
vwire m3 -28.58 [expr {$yA1 - 2.5}] $yMA
vwire m3 28.58 [expr {$yA1 - 2.5}] [expr {$yB + 4}]
vwire m3 0 [expr {$yA1 - 2.5}] [expr {$yB + 2}]
vwire m3 28.58 [expr {$yB + 2}] $yMA

# D1 and D2 to the cascodes and mirror gates
vwire m3 -2.735 [expr {$yB - 4}] [gate N41 -1]
vwire m3 2.735 [expr {$yB - 2}] [gate N23 -1]

# OUT and P1 up to the PMOS mirror
vwire m3 -18.735 [expr {$yA2 + 1}] [expr {$yC + 1}]
vwire m3 18.735 [gate MP 1] [expr {$yC + 1}]
pin OUT m3 -18.735 -5

# load gates to the sinks
foreach side {-1 1} {
    vwire m3 [expr {$side * 14}] [gate XL1_DA1 1] $yS
    vwire m3 [expr {$side * 7}] [gate XL1_DB1 -1] $yS
}

# =============================================================================
# X capacitors, top plates facing
# =============================================================================

set yE [expr {$yM - 12.6}]
set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 22 l 22]
getcell $cap child 0 0 parent 0 0
identify CX1
select cell CX1
lassign [box values] x0 y0 x1 y1
set width [expr {($x1 - $x0) / 200.0}]
set height [expr {($y1 - $y0) / 200.0}]
sideways
move to [um [expr {-2.0 - $width}]] [um [expr {$yE - $height}]]
getcell $cap child 0 0 parent 0 0
identify CX2
select cell CX2
move to [um 2.0] [um [expr {$yE - $height}]]
select clear

set yX [expr {$yE - $height / 2}]
vwire m3 0 $yMB $yX
via3 0 $yX
rect m4 -2.6 [expr {$yX - 0.5}] 2.6 [expr {$yX + 0.5}]

# VSS to the bottom plates
foreach x {-20 20} {
    tap $x [expr {$yM - 11.14}]
    via2 $x [expr {$yM - 11.14}]
    vwire m3 $x [expr {$yM - 11.14}] [expr {$yE - 0.5}]
}

# =============================================================================
# Output
# =============================================================================

select top cell
gds write $out/bhal_ota.gds
quit -noprompt
