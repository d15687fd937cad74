# -----------------------------------------------------------------------------
# bhal.tcl  Magic layout of the whole bhal filter
# -----------------------------------------------------------------------------

source layout/draw.tcl

set out build/layout
file mkdir $out
drc off
snap internal
foreach cell {bhal_ota bhal_replica bhal_bias} { gds read $out/$cell.gds }

# =============================================================================
# Top-level primitives
# =============================================================================

# The blocks wire on m3 and below, so m4 runs north-south and m5 east-west
# over them. Vias are placed only where a net is meant to join.

# Every m4 column is kept on record, and one that would touch another
# net's column stops the build.
proc column {net x y0 y1} {
    global columns
    foreach other $columns {
        lassign $other n xo lo hi
        if {$n ne $net && abs($xo - $x) < 1.7 && min($y0, $y1) < $hi + 1 && max($y0, $y1) > $lo - 1} {
            error "m4 column of $net at x $x meets $n at x $xo"
        }
    }
    lappend columns [list $net $x [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]]
    vwire m4 $x $y0 $y1 1.2
}
set columns {}
proc line {y x0 x1} { hwire m5 $y [expr {min($x0, $x1) - 0.8}] [expr {max($x0, $x1) + 0.8}] 1.6 }

# m4 to m5 at a crossing
proc join {x y} {
    rect m4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    via4 $x $y
}

# from a block's m3 (or m2) up to an m4 pad
proc land {x y {from m3}} {
    if {$from eq "m2"} { via2 $x $y }
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via3 $x $y
    rect m4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}

# a block's port, in the top cell's microns
proc portAt {instance name} {
    global placed
    lassign $placed($instance) cell dx dy flip
    load $cell
    box 0 0 0 0
    findlabel $name
    lassign [box values] x0 y0 x1 y1
    load bhal
    set x [expr {[magic::i2u [expr {$x0 + $x1}]] / 2.0}]
    set y [expr {[magic::i2u [expr {$y0 + $y1}]] / 2.0}]
    return [list [expr {$dx + $flip * $x}] [expr {$dy + $y}]]
}

# a block's outline in its own microns
proc outline {cell} {
    load $cell
    select top cell
    set box [lmap v [box values] {magic::i2u $v}]
    load bhal
    return $box
}

# place a block with its own origin at x y; flip -1 mirrors it about x
proc place {instance cell x y {flip 1}} {
    global placed
    set placed($instance) [list $cell $x $y $flip]
    if {$flip < 0} {
        getcell $cell h child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell child 0 0 parent [um $x] [um $y]
    }
    identify $instance
}

load bhal

# =============================================================================
# Floorplan
# =============================================================================

# Bottom to top: the capacitor array, the bias, a channel of m5 lines that
# carry the bias and replica nets, and the two OTA cores mirrored about the
# replica. A gradient across the block reaches both cores alike, and the
# replica between them sees their mean, so the Gm that it sets averages out.
set capPitchX   22.0
set capPitchY   21.0
set capCols     10
set capRowCount 8
set xArray      16.0
set arrayWidth  [expr {$capCols * $capPitchX}]
set arrayHeight [expr {$capRowCount * $capPitchY}]
set xCentre     [expr {$xArray + $arrayWidth / 2}]

lassign [outline bhal_bias] biasX0 biasY0 biasX1 biasY1
lassign [outline bhal_replica] repX0 repY0 repX1 repY1
lassign [outline bhal_ota] otaX0 otaY0 otaX1 otaY1

set yBias [expr {$arrayHeight + 5 - $biasY0}]

# channel lines, bottom to top: bias nets low, replica nets high
set channel {TRIM0 TRIM1 TRIM2 TRIM3 IREF VBNC VBPC ISR VBN VBP VSS VDD VCTL VREF VCM}
set yChannel [expr {$yBias + $biasY1 + 4}]
set k 0
foreach net $channel {
    set lineY($net) [expr {$yChannel + 1.6 + $k * 3.2}]
    incr k
}
set channelTop [expr {$yChannel + $k * 3.2 + 2}]

set yReplica [expr {$channelTop + 2 - $repY0}]
set xReplica [expr {$xCentre - ($repX0 + $repX1) / 2}]

# cores level with the replica's foot, the rails' riser gap on the left
set gapLeft  17.5
set gapRight 6.0
set yOta  [expr {$channelTop + 2 - $otaY0}]
set xOta1 [expr {$xReplica + $repX0 - $gapLeft - $otaX1}]
set xOta2 [expr {$xReplica + $repX1 + $gapRight - $otaX0}]

# the shared rails' risers come down the gap left of the replica, so the
# bias and its rising ports start right of them
set xGap  [expr {$xOta1 - $otaX0 + 1.6}]
set xBias [expr {$xGap + 6 * 1.8 + 2 - $biasX0}]

place XBIAS bhal_bias $xBias $yBias
place XREP bhal_replica $xReplica $yReplica
place XOTA1 bhal_ota $xOta1 $yOta -1
place XOTA2 bhal_ota $xOta2 $yOta

# =============================================================================
# Capacitor array
# =============================================================================

# Unit MIM capacitors on a 22 by 21 um pitch over one VSS plate of m3.
# Rows 1 to 5 hold C1 (A) and C2 (B, and c the 16 um unit) about a common
# centre: every slot's image through the centre of those rows holds the
# same capacitor, so a linear gradient moves C1 and C2 alike and Q holds.
# Both count odd, so the two slots either side of the centre hold one of
# each, and two inner corners are dummies. Row 6 holds the prefilter's CIN
# (P). A ring of dummies (D), top plate tied down, gives every unit the
# same neighbours.
set capRows {
    {D D D D D D D D D D}
    {D D B A A A A B A D}
    {D B A A A B A A A D}
    {D B A A A c A A B D}
    {D A A A B A A A B D}
    {D A B A A A A B D D}
    {D P P P P P P P P D}
    {D D D D D D D D D D}
}

# capm sits 0.73 um left of the generator's origin. A dummy's top plate
# crosses on m4 to its own bottom-plate contact. A working unit takes its
# via3 array over the right half only and its via4 over the left half,
# because the kit does not allow a via4 on a MIM's contact.
proc mim {x y size dummy {tab 0}} {
    if {$dummy} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
                      w $size l $size nx 1 ny 1]
    } else {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
                      w $size l $size nx 1 ny 1 ccov 50]
    }
    getcell $cell child 0 0 parent [um [expr {$x + 0.73}]] [um $y]
    set half [expr {$size / 2.0}]
    if {$dummy} {
        rect m4 [expr {$x + $half - 0.3}] [expr {$y - 3}] [expr {$x + $half + 1.3}] [expr {$y + 3}]
        return
    }
    set yTab [expr {$y + $tab}]
    rect m4 [expr {$x - $half + 0.3}] [expr {$yTab - 0.8}] [expr {$x + 0.5}] [expr {$yTab + 0.8}]
    via4 [expr {$x - $half + 1.5}] $yTab
    return [expr {$x - $half + 1.5}]
}

# top plates: C1 on an m5 line above each row's centre, C2 below, CIN on
# it; C1 and CIN leave by the left side, C2 by the right, beyond the core
set xN1Bus  [expr {$xArray - 3}]
set xInfBus [expr {$xArray - 6}]
set xOutBus [expr {max($xArray + $arrayWidth + 3, $xOta2 + $otaX1 + 2)}]
set netOf(A) N1
set netOf(B) OUT
set netOf(c) OUT
set netOf(P) INF
set offset(N1) 4.5
set offset(OUT) -4.5
set offset(INF) 0.0

rect m3 [expr {$xArray - 0.2}] -0.2 [expr {$xArray + $arrayWidth + 0.2}] [expr {$arrayHeight + 0.2}]
set j 0
foreach row $capRows {
    set y [expr {$arrayHeight - ($j + 0.5) * $capPitchY}]
    set i 0
    array unset taps
    foreach kind $row {
        set x [expr {$xArray + ($i + 0.5) * $capPitchX}]
        if {$kind eq "D"} {
            mim $x $y 20 1
        } else {
            set net $netOf($kind)
            set size [expr {$kind eq "c" ? 16 : 20}]
            lappend taps($net) [mim $x $y $size 0 $offset($net)]
        }
        incr i
    }
    foreach net [array names taps] {
        set yLine [expr {$y + $offset($net)}]
        set bus [dict get [list N1 $xN1Bus OUT $xOutBus INF $xInfBus] $net]
        line $yLine $bus [lindex [lsort -real $taps($net)] [expr {$bus < $xArray ? "end" : 0}]]
        join $bus $yLine
    }
    incr j
}

set yRowBottom [expr {$arrayHeight - 5.5 * $capPitchY}]
set yInfRow [expr {$arrayHeight - 6.5 * $capPitchY}]

# =============================================================================
# Prefilter resistor
# =============================================================================

# One straight 200 um strip up the array's left edge, in its own guard
# ring; the IN end is at the foot, so the pin sits on the block's edge.
set xRin 4.5
set rin [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l 200 guard 1]
set yRin [expr {$arrayHeight / 2 + 10}]
getcell $rin child 0 0 parent [um $xRin] [um $yRin]
identify XRIN
set yRinTop [expr {$yRin + 101.0}]
set yRinFoot [expr {$yRin - 101.0}]
stack $xRin $yRinTop
land $xRin $yRinTop
stack $xRin $yRinFoot
land $xRin $yRinFoot
hwire m4 $yRinTop $xRin $xInfBus 1.2
line $yRinFoot 0.0 $xRin
join $xRin $yRinFoot
pin IN m5 0.8 $yRinFoot

# =============================================================================
# Core ports and rails
# =============================================================================

# Each core's ports sit on m2 at its inner edge (OUT on an m3 trunk). The
# landings keep 0.6 um off the core's own VBP trunk beside the VDD port.
set coreRails {VBPC VBP VDD INN VCTL VBNC VSS}
foreach net {VBPC VBP VDD INP INN VCTL VBNC VSS OUT} {
    foreach instance {XOTA1 XOTA2} {
        lassign [portAt $instance $net] x y
        set flip [lindex $placed($instance) 3]
        set inset [expr {$net eq "VDD" ? 1.4 : 0.6}]
        switch $net {
            OUT     { set x [expr {$x}] }
            VBP     { set x [expr {$x + $flip * 0.1}] }
            default { set x [expr {$x + $flip * $inset}] }
        }
        set core($instance,$net) [list $x $y]
    }
}

proc coreLand {instance net from} {
    global core
    lassign $core($instance,$net) x y
    land $x $y $from
    return [list $x $y]
}

# shared rails, each level with its port on both cores
foreach net {VBPC VBP VDD INN VCTL VBNC VSS} {
    set from [expr {$net eq "VBP" ? "m3" : "m2"}]
    lassign [coreLand XOTA1 $net $from] x1 y
    lassign [coreLand XOTA2 $net $from] x2 y
    line $y $x1 $x2
    join $x1 $y
    join $x2 $y
    set rail($net) $y
}

# OUT: INN rail, on to the second core's OUT trunk
lassign $core(XOTA2,OUT) xOut2 yOut2
land $xOut2 $rail(INN)
join $xOut2 $rail(INN)
line $rail(INN) [lindex $core(XOTA2,INN) 0] $xOut2

# N1: first core's OUT trunk to the second core's INP, level with INP
lassign $core(XOTA1,INP) xInp1 yInp
lassign $core(XOTA1,OUT) xOut1 yOut1
land $xOut1 $yInp
join $xOut1 $yInp
lassign [coreLand XOTA2 INP m2] xInp2 yInp
line $yInp $xOut1 $xInp2
join $xInp2 $yInp
coreLand XOTA1 INP m2

# =============================================================================
# Capacitor buses and risers
# =============================================================================

# C1 and CIN up the left side, over the first core, to N1's rail and to an
# INF line just under it
set yInf [expr {$yInp - 3.2}]
column N1 $xN1Bus [expr {$yRowBottom - 5}] $yInp
join $xN1Bus $yInp
line $yInp $xN1Bus $xOut1
column INF $xInfBus [expr {$yInfRow - 1}] $yInf
join $xInfBus $yInf
line $yInf $xInfBus $xInp1
column INF $xInp1 $yInf $yInp
join $xInp1 $yInf

# C2 up the right side to OUT's rail, and the pin at the block's edge
column OUT $xOutBus [expr {$yRowBottom - 5}] $rail(INN)
join $xOutBus $rail(INN)
line $rail(INN) $xOut2 $xOutBus
pin OUT m4 [expr {$xOutBus + 0.4}] [expr {$yRowBottom - 4}]

# the array's plate up to VSS's channel line, from the top plate of the
# corner dummy, which is tied to it
set xArrayVss [expr {$xArray + 0.5 * $capPitchX}]
column VSS $xArrayVss [expr {$arrayHeight - 6}] $lineY(VSS)
join $xArrayVss $lineY(VSS)

# shared rails down the left gap to their channel lines
set k 0
foreach net {VBPC VBP VDD VCTL VBNC VSS} {
    set x [expr {$xGap + $k * 1.8}]
    column $net $x $lineY($net) $rail($net)
    join $x $rail($net)
    join $x $lineY($net)
    set reach($net) [list $x]
    incr k
}
lappend reach(VSS) $xArrayVss

# =============================================================================
# Channel
# =============================================================================

# replica ports drop to their lines, bias ports rise to theirs
foreach net {VDD VSS VCM VREF VBP VBN ISR VCTL} {
    lassign [portAt XREP $net] x y
    land $x $y
    column $net $x $lineY($net) $y
    join $x $lineY($net)
    lappend reach($net) $x
}
foreach net {VDD VSS IREF TRIM3 TRIM2 TRIM1 TRIM0 VBP VBPC VBNC VBN ISR} {
    lassign [portAt XBIAS $net] x y
    land $x $y
    column $net $x $y $lineY($net)
    join $x $lineY($net)
    lappend reach($net) $x
}

# lines; supplies, references, trim and the bias lines for the master run
# on to the block's left edge
foreach net $channel {
    set xs $reach($net)
    if {$net in {VDD VSS VCM VREF IREF TRIM3 TRIM2 TRIM1 TRIM0 VBP VBPC VBNC VCTL}} {
        lappend xs 0.0
        pin $net m5 0.8 $lineY($net)
    }
    line $lineY($net) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# =============================================================================
# Output
# =============================================================================

# the abstract for place and route: outline, pins, and the rest as
# obstruction
select top cell
gds write $out/bhal.gds
lef write $out/bhal.lef -hide
quit -noprompt
