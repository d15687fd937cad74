# -----------------------------------------------------------------------------
# bhal_ota.tcl  Magic layout of the bhal OTA core
# -----------------------------------------------------------------------------

source layout/draw.tcl

set out build/layout
file mkdir $out
drc off
snap internal
load bhal_ota

# =============================================================================
# Floorplan
# =============================================================================

# row centres, top to bottom
set yMirrorP     0.0
set yTailA     -17.825
set yTailB     -31.075
set yPair      -46.7
set yDA1       -57.11
set yMB        -65.42
set ySink      -74.34
set yCasc      -79.52

# NMOS mirror unit and its rows
set unitW       10
set unitL       10

# A row's ring runs 0.83 um over the diffusion and 1.14 um under it, clear
# of the gate contacts. Neighbouring rows share an edge, and the first ring
# sits 0.6 um under the cascodes' ring.
set ringAbove  [expr {$unitW / 2.0 + 0.83}]
set ringBelow  [expr {$unitW / 2.0 + 1.14}]
set rowPitch   [expr {$ringAbove + $ringBelow}]
set yMirrorN   [expr {$yCasc - 3.2 - 0.6 - $ringAbove}]

# trunk columns, mirrored about the pair's axis at x = 0
set xSP         28.58
set xOut        18.735
set xD           2.735
set xNC         21.025
set xC           5.025
set xGA         14.0
set xGB          7.0
set xVSS        26.5
set xPin       -32.0

# =============================================================================
# VDD well: PMOS mirror over the tails
# =============================================================================

# P2 and P1 share one diffusion, cascodes outside
mos P21  pfet_01v8 0.0     $yMirrorP 20 20 2
mos P3   pfet_01v8 -22.485 $yMirrorP 5 2 1
mos P1C  pfet_01v8 22.485  $yMirrorP 5 2 1

# tails in common centroid, T1A T2A over T2B T1B, short dummies at the ends
mos TA   pfet_01v8 0.0 $yTailA 10.85 19.6 2
mos TB   pfet_01v8 0.0 $yTailB 10.85 19.6 2
foreach {name x y} [list DTAL -22.085 $yTailA DTAR 22.085 $yTailA \
                         DTBL -22.085 $yTailB DTBR 22.085 $yTailB] {
    mos $name pfet_01v8 $x $y 10.85 2 1
    tie $name 1
    tie $name -1
}

# one ring for each row, so that every p-diffusion lies within 15 um of a tie
ring n -29.605 [expr {$yMirrorP - 11.2}] 29.605 [expr {$yMirrorP + 11.2}]
ring n -29.605 [expr {$yTailA - 6.625}] 29.605 [expr {$yTailA + 6.625}]
ring n -29.605 [expr {$yTailB - 6.625}] 29.605 [expr {$yTailB + 6.625}]

# PC and PD
hwire m1 [expr {$yMirrorP - 1}] [sd P3 1] [sd P21 0]
hwire m1 [expr {$yMirrorP - 1}] [sd P21 2] [sd P1C 0]

# mirror gate and P1C drain, to N3C
gatebar P21 1
track [gate P21 1] [finger P21 0] $xOut [list [finger P21 0] [finger P21 1]]
via2 $xOut [gate P21 1]
track [expr {$yMirrorP + 1}] [sd P1C 1] $xOut [list [sd P1C 1]]
via2 $xOut [expr {$yMirrorP + 1}]

# P3 drain, to N4C
track [expr {$yMirrorP + 1}] -$xOut [sd P3 0] [list [sd P3 0]]
via2 -$xOut [expr {$yMirrorP + 1}]

# cascode gates
track [gate P3 1] $xPin [finger P1C 0] [list [finger P3 0] [finger P1C 0]]
pin VBPC m2 [expr {$xPin + 0.2}] [gate P3 1]

# supply, through the tail sources and dummies
track [expr {$yMirrorP - 3}] -29.605 29.605 [list [sd P21 1]]
foreach {y row left right} [list $yTailA TA DTAL DTAR $yTailB TB DTBL DTBR] {
    track $y $xPin 29.605 [list [sd $left 0] [sd $left 1] [sd $row 1] [sd $right 0] [sd $right 1]]
}
foreach y [list [expr {$yMirrorP - 3}] $yTailA $yTailB] {
    tap -29.605 $y
    tap 29.605 $y
}
pin VDD m2 [expr {$xPin + 0.2}] $yTailA

# tail gates, both rows on VBP
gatebar TA 1
gatebar TB 1
track [gate TA 1] $xPin [finger TA 1] [list [finger TA 0] [finger TA 1]]
track [gate TB 1] $xPin [finger TB 1] [list [finger TB 0] [finger TB 1]]
foreach row {TA TB} { via2 [expr {$xPin + 0.3}] [gate $row 1] }
vwire m3 [expr {$xPin + 0.3}] [gate TB 1] [gate TA 1]
pin VBP m2 [expr {$xPin + 0.2}] [gate TA 1]

# SP: T1A on the upper row, joining both trunks; T1B on the lower row
track [expr {$yTailA + 2.5}] -$xSP $xSP [list [sd TA 0]]
track [expr {$yTailB + 2.5}] [sd TB 2] $xSP [list [sd TB 2]]
foreach x [list -$xSP $xSP] { via2 $x [expr {$yTailA + 2.5}] }
via2 $xSP [expr {$yTailB + 2.5}]

# SN: T2A and T2B to the centre trunk
track [expr {$yTailA - 2.5}] 0.0 [sd TA 2] [list [sd TA 2]]
track [expr {$yTailB - 2.5}] [sd TB 0] 0.0 [list [sd TB 0]]
via2 0.0 [expr {$yTailA - 2.5}]
via2 0.0 [expr {$yTailB - 2.5}]

# =============================================================================
# Input pair: M1 halves in SP wells either side of M2 in its SN well
# =============================================================================

# dummy, M1A | M2 | M1B, dummy
mos DPL pfet_01v8_lvt -27.805 $yPair 12 4.8 1
mos M1A pfet_01v8_lvt -19.12  $yPair 12 4.8 2
mos M2  pfet_01v8_lvt 0.0     $yPair 12 4.8 4
mos M1B pfet_01v8_lvt 19.12   $yPair 12 4.8 2
mos DPR pfet_01v8_lvt 27.805  $yPair 12 4.8 1
foreach name {DPL DPR} {
    tie $name 1
    tie $name -1
}

set top    [expr {$yPair + 7.2}]
set bottom [expr {$yPair - 7.2}]
ring n -31.375 $bottom -13.005 $top
ring n -11.205 $bottom 11.205  $top
ring n 13.005  $bottom 31.375  $top

# SP: M1 sources, dummies and wells
foreach {side names} {-1 {DPL M1A} 1 {M1B DPR}} {
    set vias {}
    foreach name $names {
        lassign $device($name) x y w l nf
        for {set k 0} {$k <= $nf} {incr k 2} { lappend vias [sd $name $k] }
    }
    track [expr {$yPair + 4}] [expr {$side * 31.375}] [expr {$side * 14.03}] $vias
    tap [expr {$side * 31.375}] [expr {$yPair + 4}]
    via2 [expr {$side * $xSP}] [expr {$yPair + 4}]
}

# SN: M2 sources and well, on to the right load
track [expr {$yPair + 2}] -11.205 [expr {$xSP + 0.2}] [list [sd M2 0] [sd M2 2] [sd M2 4]]
tap -11.205 [expr {$yPair + 2}]
tap 11.205 [expr {$yPair + 2}]
via2 0.0 [expr {$yPair + 2}]
via2 $xSP [expr {$yPair + 2}]

# D1 and D2
track [expr {$yPair - 4}] [sd M1A 1] [sd M1B 1] [list [sd M1A 1] [sd M1B 1]]
via2 -$xD [expr {$yPair - 4}]
track [expr {$yPair - 2}] [sd M2 1] [sd M2 3] [list [sd M2 1] [sd M2 3]]
via2 $xD [expr {$yPair - 2}]

# INP on the M1 gates above, INN on the M2 gates below
gatebar M1A 1
gatebar M1B 1
gatebar M2 -1
track [gate M1A 1] $xPin [finger M1B 1] \
    [list [finger M1A 0] [finger M1A 1] [finger M1B 0] [finger M1B 1]]
track [gate M2 -1] $xPin [finger M2 3] \
    [list [finger M2 0] [finger M2 1] [finger M2 2] [finger M2 3]]
pin INP m2 [expr {$xPin + 0.2}] [gate M1A 1]
pin INN m2 [expr {$xPin + 0.2}] [gate M2 -1]

# =============================================================================
# Load cells, mirror images about the pair's axis
# =============================================================================

# S-side wells over the shared X well; each cell is a column of its
# diodes with MA and MB at the near end, so S and X cross the gap on m1
set yDA2 [expr {$yDA1 - 1.8}]
set yMA  [expr {$yDA2 - 1.95}]
set yDB2 [expr {$yMB - 1.95}]
set yDB1 [expr {$yDB2 - 1.8}]

# side -1 draws XL1 on SP, side 1 draws XL2 on SN
proc load {side name} {
    global yDA1 yMA yMB xSP xGA xGB
    set near [expr {$side * 12.1 + $side * 10.145}]

    loadCell $side $name 0.0 $yDA1 $yMB

    # GA and GB down to their sinks
    stack [expr {$side * $xGA}] [gate ${name}_DA1 1]
    stack [expr {$side * $xGB}] [gate ${name}_DB1 -1]

    # S well tie and feed
    set feed [expr {$side * $xSP}]
    set sbar [expr {$near - $side * 0.595}]
    hwire m2 $yMA $feed $sbar 0.3
    via1 $sbar $yMA
    tap [expr {$side * 23.3}] $yMA
    via2 $feed $yMA
}

load -1 XL1
load 1 XL2

# X across the axis, to the X well tie
hwire m1 $yMB -15.655 15.655
vwire m1 0.0 $yMB [expr {$yMB + 1.38}] 0.3
tap 0.0 [expr {$yMB + 1.38}]

set top    [expr {$yDA1 + 1.41}]
set bottom [expr {$yMA - 1.38}]
ring n -23.3 $bottom -0.9 $top
ring n 0.9   $bottom 23.3 $top
ring n -23.3 [expr {$yDB1 - 1.41}] 23.3 [expr {$yMB + 1.38}]

# =============================================================================
# NMOS: load sinks, cascodes, mirror N4 N1 N2 N3
# =============================================================================

# sinks under their load gates
mos NA1 nfet_01v8_lvt -11.355 $ySink 2 5 1
mos NB1 nfet_01v8_lvt -4.355  $ySink 2 5 1
mos NB2 nfet_01v8_lvt 4.355   $ySink 2 5 1
mos NA2 nfet_01v8_lvt 11.355  $ySink 2 5 1
foreach x [list -$xGA -$xGB $xGB $xGA] { stack $x $ySink }
track [gate NA1 1] $xPin 11.355 [list -11.355 -4.355 4.355 11.355]
pin VCTL m2 [expr {$xPin + 0.2}] [gate NA1 1]

# cascodes, sources to their drain trunks
mos N4C nfet_01v8_lvt -19.88 $yCasc 5 2 1 botc 0
mos N1C nfet_01v8_lvt -3.88  $yCasc 5 2 1 botc 0
mos N2C nfet_01v8_lvt 3.88   $yCasc 5 2 1 botc 0
mos N3C nfet_01v8_lvt 19.88  $yCasc 5 2 1 botc 0
foreach x [list -$xOut -$xD $xD $xOut] { stack $x [expr {$yCasc + 1}] }
foreach x [list -$xNC -$xC $xC $xNC] { stack $x [expr {$yCasc - 1}] }
track [gate N1C 1] $xPin 19.88 [list -19.88 -3.88 3.88 19.88]
pin VBNC m2 [expr {$xPin + 0.2}] [gate N1C 1]

# Mirror rows in common centroid, top to bottom N4A N1A, N2A N3A, N3B N2B,
# N1B N4B, so every device has its centroid on the axis. Each row is one
# two-finger cell on a shared source with a short dummy at either end.
set rows {
    NR1 D1 NC C1
    NR2 D2 C2 C3
    NR3 D2 C3 C2
    NR4 D1 C1 NC
}
array set column [list NC -$xNC C1 -$xC C2 $xC C3 $xNC D1 -$xD D2 $xD]

# each dummy's near contact 0.89 um past the outer drain contact, and
# the ring 2.725 um past the dummy's centre
set xDummy [expr {$unitL + 2.325}]
set xRing  [expr {$xDummy + 2.725}]

set y $yMirrorN
foreach {row gateNet leftNet rightNet} $rows {
    mos $row nfet_01v8_lvt 0.0 $y $unitW $unitL 2 topc 0
    mos ${row}L nfet_01v8_lvt -$xDummy $y $unitW 2 1 topc 0
    mos ${row}R nfet_01v8_lvt $xDummy $y $unitW 2 1 topc 0
    tie ${row}L -1
    tie ${row}R -1

    # drains to their trunks, left one above the sources, right one below
    track [expr {$y + 4}] [sd $row 0] $column($leftNet) [list [sd $row 0]]
    via2 $column($leftNet) [expr {$y + 4}]
    track [expr {$y - 4}] [sd $row 2] $column($rightNet) [list [sd $row 2]]
    via2 $column($rightNet) [expr {$y - 4}]

    # gates
    gatebar $row -1
    track [gate $row -1] [finger $row 0] [finger $row 1] [list [finger $row 0] [finger $row 1]]
    via2 $column($gateNet) [gate $row -1]

    # sources and dummies
    track $y -$xVSS $xRing [list [sd ${row}L 0] [sd ${row}L 1] [sd $row 1] [sd ${row}R 0] [sd ${row}R 1]]
    tap -$xRing $y
    tap $xRing $y
    via2 -$xVSS $y

    # each row in its own ring, so every n-diffusion lies within 15 um of a tie
    ring p -$xRing [expr {$y - $ringBelow}] $xRing [expr {$y + $ringAbove}]
    set yLast $y
    set y [expr {$y - $rowPitch}]
}
set tieBottom [expr {$yLast - $ringBelow}]

# sinks and cascodes in their own ring
ring p -25.05 [expr {$yCasc - 3.2}] 25.05 [expr {$ySink + 2.14}]

# VSS, the groups joined in metal outside their rings
track [expr {$ySink - 0.6}] -$xVSS 25.05 [list -8.71 -1.71 1.71 8.71]
tap -25.05 [expr {$ySink - 0.6}]
tap 25.05 [expr {$ySink - 0.6}]
via2 -$xVSS [expr {$ySink - 0.6}]
vwire m3 -$xVSS [expr {$ySink - 0.6}] $yLast
hwire m2 $yMirrorN $xPin -$xVSS
pin VSS m2 [expr {$xPin + 0.2}] $yMirrorN

# mirror drain trunks, from the cascode sources down to the lowest row
vwire m3 -$xNC [expr {$yCasc - 1}] [expr {$yLast - 4}]
vwire m3 -$xC [expr {$yCasc - 1}] [expr {$yLast + 4}]
vwire m3 $xC [expr {$yCasc - 1}] [expr {$yLast + $rowPitch - 4}]
vwire m3 $xNC [expr {$yCasc - 1}] [expr {$yLast + $rowPitch + 4}]

# =============================================================================
# Trunks between the rows, on m3
# =============================================================================

# SP to M1 and XL1, SN to M2 and XL2
vwire m3 -$xSP [expr {$yTailA + 2.5}] $yMA
vwire m3 $xSP [expr {$yTailA + 2.5}] [expr {$yPair + 4}]
vwire m3 0.0 [expr {$yTailA - 2.5}] [expr {$yPair + 2}]
vwire m3 $xSP [expr {$yPair + 2}] $yMA

# D1 and D2 to the cascodes and mirror gates
vwire m3 -$xD [expr {$yPair - 4}] [gate NR4 -1]
vwire m3 $xD [expr {$yPair - 2}] [gate NR3 -1]

# OUT and P1 up to the PMOS mirror
vwire m3 -$xOut [expr {$yMirrorP + 1}] [expr {$yCasc + 1}]
vwire m3 $xOut [gate P21 1] [expr {$yCasc + 1}]
pin OUT m3 -$xOut [expr {$yMirrorP - 5}]

# load gates to the sinks
foreach side {-1 1} {
    vwire m3 [expr {$side * $xGA}] [gate XL1_DA1 1] $ySink
    vwire m3 [expr {$side * $xGB}] [gate XL1_DB1 -1] $ySink
}

# =============================================================================
# Core guard ring, tied to VSS on the left
# =============================================================================

# Keep the bottom edge 0.6 um under the lowest mirror ring, as the
# cascodes' ring is over the first one. A shared edge puts the narrower
# ring's corner contacts too close to the wider ring's row of contacts.
set edge 32.6
ring p -$edge [expr {$tieBottom - 0.6}] $edge [expr {$yMirrorP + 12.4}]
hwire m2 $yMirrorN -$edge $xPin
tap -$edge $yMirrorN

# =============================================================================
# Output
# =============================================================================

select top cell
gds write $out/bhal_ota.gds
quit -noprompt
