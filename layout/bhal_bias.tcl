# -----------------------------------------------------------------------------
# bhal_bias.tcl  Magic layout of the bhal bias block
# -----------------------------------------------------------------------------

source layout/draw.tcl

set out build/layout
file mkdir $out
drc off
snap internal
load bhal_bias

# label an inner net for the benches' probes, with no port
proc mark {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] \
               [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

# contact on a ring's line, up to m1
proc ringTie {x y} {
    rect li [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    cut $x $y 0.17 sky130::mcon_draw
}

# =============================================================================
# Unit array
# =============================================================================

# The mirror units (2/16) and their cascodes (1/2) are turned a quarter so
# that the channel runs up the row: source and drain contacts at the ends,
# the gate contact strip on the left. The kit's cell is centred on its
# outline, which sits 0.155 um left of the device with one gate contact.
proc unit {x y w l} {
    global unitCell
    set key $w/$l
    if {![info exists unitCell($key)]} {
        set unitCell($key) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
                                w $w l $l nf 1 guard 0 topc 0]
    }
    getcell $unitCell($key) 90 child 0 0 parent [um [expr {$x - 0.155}]] [um $y]
}

set pitch      2.9
set columns    33
set centre     16

# contact rows from a unit's centre: mirror ends, cascode ends, gate strips
set mirrorEnd  8.145
set cascodeEnd    1.145
set mirrorGate -1.275
set cascodeGate   -0.775

proc column {c} { return [expr {$c * $::pitch}] }

# m3 trunk slots, four to a column
proc slot {c s} { return [expr {[column $c] - 1.05 + 0.7 * $s}] }

# Rows from the bottom. Rows 0 and 3 hold the input mirror with the base
# units, rows 1 and 2 the trim segments; each row is the other's image
# through the array's centre, so every group shares its centroid with MI.
# The odd groups meet on the centre column: MI under NPC, MO1 under RO1.
#   D dummy   I MI   N NPC   V DVN   On MOn   Qn ROn
set pattern(0) {D N N V V I I O0 I Q0 I I O0 I Q0 I I I Q0 I O0 I I Q0 I O0 I I I V V N D}
set pattern(1) {D O0 Q0 O0 Q0 O0 Q0 O0 Q0 O4 O4 O4 O4 O3 O3 O2 O1 Q2 Q3 Q3 Q4 Q4 Q4 Q4 Q0 O0 Q0 O0 Q0 O0 Q0 O0 D}
foreach {row image} {3 0 2 1} {
    set pattern($row) [lreverse $pattern($image)]
}
lset pattern(3) $centre N
lset pattern(2) $centre Q1

# Each row is a mirror row with its cascode row on the drain side. Rows 0
# and 1 face each other across one Y channel, as do rows 2 and 3, and rows
# 1 and 2 share their source ring. The cascode sits 0.6 um past the end of
# the mirror's diffusion, and a Y channel holds four m2 levels.
set mirrorToCascode 10.18
set channelSpan  5.3
set ringGap      9.12
set yMirror(0)   0.0
set yCascode(0)     $mirrorToCascode
set yCascode(1)     [expr {$yCascode(0) + $channelSpan}]
set yMirror(1)   [expr {$yCascode(1) + $mirrorToCascode}]
set yMirror(2)   [expr {$yMirror(1) + 2 * $ringGap}]
set yCascode(2)     [expr {$yMirror(2) + $mirrorToCascode}]
set yCascode(3)     [expr {$yCascode(2) + $channelSpan}]
set yMirror(3)   [expr {$yCascode(3) + $mirrorToCascode}]
array set side   {0 1 1 -1 2 1 3 -1}

set yBottom      [expr {$yMirror(0) - $ringGap}]
set yTop         [expr {$yMirror(3) + $ringGap}]
set yRing(01)    [expr {($yCascode(0) + $yCascode(1)) / 2}]
set yRing(23)    [expr {($yCascode(2) + $yCascode(3)) / 2}]
set yRing(12)    [expr {$yMirror(1) + $ringGap}]
set xLeft        -2.2
set xRight       [expr {[column [expr {$columns - 1}]] + 1.85}]

# nets of each unit: mirror drain, cascode drain
array set xNet {I NI N VBPC V VBN O0 O0 O1 O1 O2 O2 O3 O3 O4 O4 Q0 Q0 Q1 Q1 Q2 Q2 Q3 Q3 Q4 Q4}
array set yNet {I IREF O0 VBP O1 S1 O2 S2 O3 S3 O4 S4 Q0 ISR Q1 U1 Q2 U2 Q3 U3 Q4 U4}

# X levels over each mirror row, from its drain end; the gate level is at
# the source end
set xLevels(0) {NI O0 Q0 VBPC VBN}
set xLevels(1) {O0 Q0 O4 O3 O2 Q2 Q3 Q4}
set xLevels(2) $xLevels(1)
set xLevels(3) $xLevels(0)
proc xLevel {row net} {
    global yMirror side xLevels
    set k [lsearch $xLevels($row) $net]
    return [expr {$yMirror($row) + $side($row) * (6.5 - 0.7 * $k)}]
}
proc gateLevel {row} {
    global yMirror side
    return [expr {$yMirror($row) - $side($row) * 6.5}]
}

# Y levels in each channel, from the lower cascode row up
array set channelOf {0 01 1 01 2 23 3 23}
set yLevels(01) {IREF VBP ISR SEG}
set yLevels(23) {SEG VBP ISR IREF}
array set yBase [list 01 [expr {$yCascode(0) + 1.6}] 23 [expr {$yCascode(2) + 1.6}]]
proc yLevel {channel net} {
    global yLevels yBase
    set k [lsearch $yLevels($channel) $net]
    if {$k < 0} { set k [lsearch $yLevels($channel) SEG] }
    return [expr {$yBase($channel) + 0.7 * $k}]
}

# Trunks on m3, as column and slot. Segments have one trunk for each
# channel, joined over the array; the rest have one.
set trunks {
    IREF  {6 0}   VBP   {7 0}   ISR   {26 0}  VBNC  {24 0}
    VBPC  {31 0}  VBN   {30 0}  NI    {8 2}   O0    {5 2}   Q0    {27 2}
    O2    {15 2}  O3    {14 2}  O4    {11 2}  Q2    {17 2}  Q3    {19 2}  Q4    {22 2}
    S1/01 {16 0}  S2/01 {15 0}  S3/01 {13 0}  S4/01 {10 0}
    U2/01 {17 0}  U3/01 {18 0}  U4/01 {21 0}
    U1/23 {16 1}  U2/23 {15 1}  U3/23 {13 1}  U4/23 {10 1}
    S2/23 {17 1}  S3/23 {18 1}  S4/23 {21 1}
}
foreach {name place} $trunks {
    set trunkX($name) [slot {*}$place]
}

# -----------------------------------------------------------------------------
# Units, gate vias and stubs
# -----------------------------------------------------------------------------

# members of each track: vias(region,net) lists the x of every via on it
foreach row {0 1 2 3} {
    set s $side($row)
    set ym $yMirror($row)
    set yc $yCascode($row)
    set channel $channelOf($row)
    for {set c 0} {$c < $columns} {incr c} {
        set x [column $c]
        set kind [lindex $pattern($row) $c]
        unit $x $ym 2 16
        unit $x $yc 1 2

        # dummies: the mirror unit under one m1 plate, the cascode under
        # another, tied down to the channel's ring
        if {$kind eq "D"} {
            rect m1 [expr {$x - 1.39}] [expr {$ym - 8.26}] [expr {$x + 1.0}] [expr {$ym + 8.26}]
        }
        if {$kind in {D N V}} {
            rect m1 [expr {$x - 0.89}] [expr {$yc - 1.26}] [expr {$x + 0.5}] [expr {$yc + 1.26}]
            set xTie [expr {$x - $s * 0.35}]
            vwire m1 $xTie $yc $yRing($channel) 0.26
            ringTie $xTie $yRing($channel)
        }
        if {$kind eq "D"} { continue }

        # gate
        set xGate [expr {$x + $mirrorGate}]
        if {$kind eq "V"} {
            via1 $xGate [xLevel $row VBN]
            lappend vias($row,VBN) $xGate
        } else {
            via1 $xGate [gateLevel $row]
            lappend vias($row,IREF) $xGate
        }

        # X: mirror drain, down to its level and, with a cascode, up to it
        set net $xNet($kind)
        set yDrain [expr {$ym + $s * $mirrorEnd}]
        if {$kind in {N V}} {
            vwire m1 $x [xLevel $row $net] $yDrain 0.26
        } else {
            vwire m1 $x [xLevel $row $net] [expr {$yc - $s * $cascodeEnd}] 0.26
        }
        if {$net in {O1 Q1}} {
            mark $net m1 $x [xLevel $row $net]
        } else {
            via1 $x [xLevel $row $net]
            lappend vias($row,$net) $x
        }

        if {$kind in {N V}} { continue }

        # cascode gate
        via1 [expr {$x + $cascodeGate}] $yc
        lappend vias(cascode$row,VBNC) [expr {$x + $cascodeGate}]

        # Y: cascode drain into the channel. The two rows on a channel
        # run their stubs 0.35 um either side of the column, so that
        # they pass each other.
        set net $yNet($kind)
        set xStub [expr {$x - $s * 0.35}]
        set yStub [yLevel $channel $net]
        vwire m1 $xStub [expr {$yc + $s * $cascodeEnd}] $yStub 0.26
        via1 $xStub $yStub
        lappend vias($channel,$net) $xStub
    }

    # sources to the ring on their side, on one m1 bar that stops 0.14 um
    # short of the gate strips
    set ySource [expr {$ym - $s * $ringGap}]
    rect m1 [expr {[column 0] - 1.39}] [expr {$ym - $s * 8.12}] \
            [expr {[column [expr {$columns - 1}]] + 1.0}] [expr {$ySource - $s * 0.2}]
    for {set c 0} {$c < $columns} {incr c} {
        ringTie [column $c] $ySource
    }
}

# =============================================================================
# Tracks and trunks
# =============================================================================

# one m2 track per net and region, from its first via to its last and to
# its trunk
proc span {region net y extra} {
    global vias
    set all [concat $vias($region,$net) $extra]
    hwire m2 $y [expr {[tcl::mathfunc::min {*}$all] - 0.2}] [expr {[tcl::mathfunc::max {*}$all] + 0.2}]
}

# trunk x of a net in a region, if it lands there
proc trunkIn {net channel} {
    global trunkX
    foreach key [list $net $net/$channel] {
        if {[info exists trunkX($key)]} { return $trunkX($key) }
    }
    return {}
}

# landing points of each trunk
foreach row {0 1 2 3} {
    foreach net $xLevels($row) {
        if {![info exists vias($row,$net)]} { continue }
        set xTrunk [trunkIn $net -]
        span $row $net [xLevel $row $net] $xTrunk
        if {$xTrunk ne {}} { lappend land($net) [xLevel $row $net] }
    }
    span $row IREF [gateLevel $row] $trunkX(IREF)
    lappend land(IREF) [gateLevel $row]
    span cascode$row VBNC $yCascode($row) $trunkX(VBNC)
    lappend land(VBNC) $yCascode($row)
}
foreach channel {01 23} {
    foreach net {IREF VBP ISR S1 S2 S3 S4 U1 U2 U3 U4} {
        if {![info exists vias($channel,$net)]} { continue }
        set xTrunk [trunkIn $net $channel]
        span $channel $net [yLevel $channel $net] $xTrunk
        set key $net
        if {![info exists trunkX($net)]} { set key $net/$channel }
        lappend land($key) [yLevel $channel $net]
    }
}

# trunks that leave the array run on to the top region
set leaving {IREF VBP ISR VBNC VBPC VBN}
foreach name [array names land] {
    if {$name in $leaving || [string match */* $name]} { continue }
    set landings $land($name)
    set x $trunkX($name)
    vwire m3 $x [expr {[tcl::mathfunc::min {*}$landings] - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$landings] + 0.2}] 0.3
    foreach y $landings { via2 $x $y }
}

# internal nets, on their tracks
foreach net {NI O0 Q0 O2 O3 O4 Q2 Q3 Q4} {
    foreach row {0 1 2 3} {
        if {[info exists vias($row,$net)]} {
            mark $net m2 [lindex $vias($row,$net) 0] [xLevel $row $net]
            break
        }
    }
}

# one ring for each row, neighbours sharing an edge
ring p $xLeft $yBottom  $xRight $yRing(01)
ring p $xLeft $yRing(01) $xRight $yRing(12)
ring p $xLeft $yRing(12) $xRight $yRing(23)
ring p $xLeft $yRing(23) $xRight $yTop

# =============================================================================
# Top region: segment bus, switches, DNC and the PMOS well
# =============================================================================

# trunk leaving the array, up to yEnd, landing on its array tracks and on
# the levels given
proc riser {name yEnd args} {
    global land trunkX
    set x $trunkX($name)
    set landings [concat $land($name) $args]
    vwire m3 $x [expr {[tcl::mathfunc::min {*}$landings] - 0.2}] $yEnd 0.3
    foreach y $landings { via2 $x $y }
}

# Bus levels over the top ring, one for each segment net and for the
# switches' VBP and ISR sides
set bus {S4 U4 S3 U3 S2 U2 S1 U1 VBP ISR}
set yBus [expr {$yTop + 1.12}]
proc bus {net} { return [expr {$::yBus + 0.7 * [lsearch $::bus $net]}] }

# switch pairs under their trim pads, TRIM3 on the left; each pair is MSn
# then RSn, source contacts on the left
set ySwitch 87.0
set pairs {4 32.0 3 40.0 2 48.0 1 56.0}
set xDummyL 29.0
set xDummyR 59.0

# pads along the top edge, in port order
set yPad    96.0
array set xPad {
    VDD 2.0  VSS 8.0  IREF 16.35  TRIM3 32.0  TRIM2 40.0  TRIM1 48.0  TRIM0 56.0
    VBP 66.0  VBPC 88.85  VBNC 95.0  VBN 101.0  ISR 107.0
}

# PMOS well: PDA PDB PV on one row, the DPC and PN stacks over it with
# their VBPC gates facing; DNC over the switch row
set xA      70.5
set xB      [expr {$xA + 15.2}]
set xV      [expr {$xB + 15.2}]
set xD      [expr {$xA + 3.0}]
set yP1     85.25
set yP2     [expr {$yP1 + 5.2}]
set yP3     [expr {$yP2 + 2.4}]
set wellL   [expr {$xA - 8.29}]
set wellR   [expr {$xA + 38.69}]
set wellB   [expr {$yP1 - 4.75}]
set wellT   [expr {$yP3 + 1.5}]
set xDNC    40.0

# outer ring
set edgeL   -2.8
set edgeB   [expr {$yBottom - 0.6}]
set edgeR   [expr {$wellR + 1.6}]
set edgeT   $yPad

# -----------------------------------------------------------------------------
# Switches
# -----------------------------------------------------------------------------

foreach {n xPair} $pairs {
    mos MS$n nfet_01v8 [expr {$xPair - 1}] $ySwitch 1 0.5 1 botc 0
    mos RS$n nfet_01v8 [expr {$xPair + 1}] $ySwitch 1 0.5 1 botc 0

    # sources to their segment, drains to VBP and ISR
    foreach {name k net} [list MS$n 0 S$n MS$n 1 VBP RS$n 0 U$n RS$n 1 ISR] {
        set x [sd $name $k]
        vwire m1 $x [bus $net] $ySwitch 0.26
        via1 $x [bus $net]
        lappend busX($net) $x
    }

    # gates on their trim pad
    set yGate [gate MS$n 1]
    via1 [expr {$xPair - 1}] $yGate
    via1 [expr {$xPair + 1}] $yGate
    hwire m2 $yGate [expr {$xPair - 1.2}] [expr {$xPair + 1.2}]
    via2 $xPair $yGate
    vwire m3 $xPair $yGate $yPad 0.3
}

# dummies at the row's ends, down to the top ring
foreach {name x} [list DSL $xDummyL DSR $xDummyR] {
    mos $name nfet_01v8 $x $ySwitch 1 0.5 1 botc 0
    tie $name 1
    vwire m1 $x $yTop [expr {$ySwitch + 0.3}] 0.26
    ringTie $x $yTop
}

# segment trunks land on the bus
foreach net {S1 S2 S3 S4 U1 U2 U3 U4} {
    foreach channel {01 23} {
        if {![info exists trunkX($net/$channel)]} { continue }
        riser $net/$channel [bus $net] [bus $net]
        lappend busX($net) $trunkX($net/$channel)
    }
}
foreach net {S1 S2 S3 S4 U1 U2 U3 U4} {
    set x0 [tcl::mathfunc::min {*}$busX($net)]
    set x1 [tcl::mathfunc::max {*}$busX($net)]
    hwire m2 [bus $net] [expr {$x0 - 0.2}] [expr {$x1 + 0.2}]
    mark $net m2 [expr {($x0 + $x1) / 2}] [bus $net]
}

# VBP from its trunk to the switches and on to the well; ISR from the
# switches across the well to its pad
hwire m2 [bus VBP] [expr {$trunkX(VBP) - 0.2}] [expr {$xPad(VBP) + 0.2}]
hwire m2 [bus ISR] [expr {[tcl::mathfunc::min {*}$busX(ISR)] - 0.2}] [expr {$xPad(ISR) + 0.2}]
riser VBP [bus VBP] [bus VBP]
riser ISR [bus ISR] [bus ISR]

# -----------------------------------------------------------------------------
# DNC: VBNC diode, source up to the outer ring
# -----------------------------------------------------------------------------

set yDNC [expr {$yP3 - 0.485}]
mos DNC nfet_01v8_lvt $xDNC $yDNC 0.42 20 1 botc 0
gatebar DNC 1
rect m1 [expr {[sd DNC 1] - 0.115}] [expr {$yDNC - 0.21}] \
        [expr {[sd DNC 1] + 0.115}] [expr {[gate DNC 1] + 0.115}]
hwire m1 [gate DNC 1] [expr {[finger DNC 0] + 9.0}] [expr {[sd DNC 1] + 0.115}] 0.23
set x [expr {[sd DNC 0] - 0.6}]
hwire m1 $yDNC $x [sd DNC 0] 0.3
vwire m1 $x $yDNC $edgeT 0.26
ringTie $x $edgeT

# -----------------------------------------------------------------------------
# PMOS well
# -----------------------------------------------------------------------------

# VBP diodes and PV, tops aligned so that one gate bar serves all three
mos PDA pfet_01v8 $xA $yP1 7.5 14 1 botc 0
mos PDB pfet_01v8 $xB $yP1 7.5 14 1 botc 0
mos PV  pfet_01v8 $xV [expr {$yP1 + 2}] 3.5 14 1 botc 0
set yGateP [gate PDA 1]
hwire m1 $yGateP [expr {$xA - 6.98}] [expr {$xV + 6.98}] 0.23

# DPC2 into DPC1, PN2 into PN1
mos DPC2 pfet_01v8 $xD $yP2 1 20 1 botc 0
mos DPC1 pfet_01v8 [expr {$xD + 21.2}] $yP2 1 20 1 botc 0
mos PN2  pfet_01v8 $xD $yP3 1 20 1 topc 0
mos PN1  pfet_01v8 [expr {$xD + 21.2}] $yP3 1 20 1 topc 0
rect m1 [expr {$xD - 9.98}] [expr {[gate DPC2 1] - 0.115}] \
        [expr {$xD + 31.18}] [expr {[gate PN2 -1] + 0.115}]

ring n $wellL $wellB $wellR $wellT

# VBP: diode drains to the gate bar
foreach {name k} {PDA 1 PDB 0} {
    set x [sd $name $k]
    rect m1 [expr {$x - 0.115}] $yP1 [expr {$x + 0.115}] $yGateP
}

# VDD: sources down to the well's ring, or out to its left side
foreach {name k} {PDA 0 PDB 1 PV 0} {
    set x [sd $name $k]
    vwire m1 $x $wellB [expr {$yP1 + 1}] 0.26
    ringTie $x $wellB
}
foreach name {DPC2 PN2} {
    lassign $device($name) x y
    hwire m1 $y $wellL [sd $name 0] 0.26
    ringTie $wellL $y
}

# DP and QN bridges
foreach {left right net} {DPC2 DPC1 DP PN2 PN1 QN} {
    lassign $device($left) x y
    hwire m1 $y [sd $left 1] [sd $right 0] 0.3
    mark $net m1 [expr {([sd $left 1] + [sd $right 0]) / 2}] $y
}

# VBPC: DPC1 drain up to the shared gate bar
set x [sd DPC1 1]
rect m1 [expr {$x - 0.115}] $yP2 [expr {$x + 0.115}] [expr {[gate DPC1 1] + 0.115}]
rect m1 [expr {$x - 0.5}] [expr {[gate DPC1 1] - 0.115}] [expr {$x + 0.115}] [expr {[gate DPC1 1] + 0.115}]

# VBN: PV drain to a strap over the row
set yVBN [lindex $device(PV) 1]
via1 [sd PV 1] $yVBN
hwire m2 $yVBN [expr {$trunkX(VBN) - 0.2}] [expr {[sd PV 1] + 0.2}]

# VBNC: DNC and PN1 drain on one strap
via1 [expr {[sd DNC 1] - 0.5}] [gate DNC 1]
via1 [sd PN1 1] $yP3
hwire m2 $yP3 [expr {[sd DNC 1] - 0.7}] [expr {[sd PN1 1] + 0.2}]

# VDD strap along the well's top side
foreach x {70.0 85.0 100.0} { tap $x $wellT }
hwire m2 $wellT $xPad(VDD) 100.2

# -----------------------------------------------------------------------------
# Trunks into the top region and pads
# -----------------------------------------------------------------------------

set yVBPC [expr {([gate DPC1 1] + [gate PN1 -1]) / 2}]
riser IREF $yPad
riser VBNC $yP3 $yP3
riser VBN  $yVBN $yVBN
riser VBPC $yPad
stack $trunkX(VBPC) $yVBPC

# pads reached from above
vwire m3 $xPad(VBP) [expr {[bus VBP] - 0.2}] $yPad 0.3
via2 $xPad(VBP) [bus VBP]
stack $xPad(VBP) $yGateP
vwire m3 $xPad(ISR) [expr {[bus ISR] - 0.2}] $yPad 0.3
via2 $xPad(ISR) [bus ISR]
vwire m3 $xPad(VBN) [expr {$yVBN - 0.2}] $yPad 0.3
via2 $xPad(VBN) $yVBN
vwire m3 $xPad(VBNC) [expr {$yP3 - 0.2}] $yPad 0.3
via2 $xPad(VBNC) $yP3
vwire m3 $xPad(VDD) [expr {$wellT - 0.2}] $yPad 0.3
via2 $xPad(VDD) $wellT

# VSS pad on the outer ring
tap $xPad(VSS) $edgeT
via2 $xPad(VSS) $edgeT

foreach name {VDD VSS IREF TRIM3 TRIM2 TRIM1 TRIM0 VBP VBPC VBNC VBN ISR} {
    rect m3 [expr {$xPad($name) - 0.5}] [expr {$yPad - 0.5}] \
            [expr {$xPad($name) + 0.5}] [expr {$yPad + 0.5}]
    pin $name m3 $xPad($name) $yPad
}

# =============================================================================
# Outer ring, tied to the rings inside
# =============================================================================

ring p $edgeL $edgeB $edgeR $edgeT
foreach y [list $yBottom $yRing(01) $yRing(12) $yRing(23) $yTop] {
    hwire m1 $y $edgeL $xLeft 0.3
    hwire m1 $y $xRight $edgeR 0.3
    foreach x [list $edgeL $xLeft $xRight $edgeR] { ringTie $x $y }
}
foreach c {4 16 28} {
    vwire m1 [column $c] $edgeB $yBottom 0.3
    ringTie [column $c] $edgeB
}

# =============================================================================
# Output
# =============================================================================

select top cell
gds write $out/bhal_bias.gds
quit -noprompt
