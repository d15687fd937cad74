# -----------------------------------------------------------------------------
# draw.tcl  wire, via, pin and device primitives for the drawn blocks
# -----------------------------------------------------------------------------

# coordinates are microns, on the 5 nm grid
proc um {value} { return [format %.3fum $value] }

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
               [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc hwire {layer y x0 x1 {width 0.4}} {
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
proc via4 {x y} { cut $x $y 1.18 sky130::via4_draw }
proc stack {x y} { via1 $x $y; via2 $x $y }

# m2 track with a via1 down at each listed x; 0.4 wide covers the via pads
proc track {y x0 x1 vias} {
    hwire m2 $y [expr {min($x0, $x1) - 0.15}] [expr {max($x0, $x1) + 0.15}]
    foreach x $vias { via1 $x $y }
}

# ring through the centres of its contacts: n ties a well, p the substrate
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

# one kit device centred at x y, with no guard ring of its own
proc mos {name kind x y w l nf args} {
    global device
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$kind \
                  w $w l $l nf $nf guard 0 {*}$args]

    # the generator centres the outline, so a device with one row of gate
    # contacts sits off its origin by half the missing row
    set poly [expr {[string match p* $kind] ? 0.32 : 0.275}]
    set shift [expr {[string match p* $kind] ? 0.18 : 0.155}]
    set origin $y
    if {[dict exists $args botc] && ![dict get $args botc]} { set origin [expr {$y + $shift}] }
    if {[dict exists $args topc] && ![dict get $args topc]} { set origin [expr {$y - $shift}] }
    getcell $cell child 0 0 parent [um $x] [um $origin]
    identify $name
    set device($name) [list $x $y $w $l $nf $poly]
}

# diffusion contact k, 0 to nf from the left
proc sd {name k} {
    lassign $::device($name) x y w l nf
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
}

# centre of finger j, from the left
proc finger {name j} {
    lassign $::device($name) x y w l nf
    return [expr {$x + ($j + 0.5 - $nf / 2.0) * ($l + 0.29)}]
}

# gate contact row, side 1 above and -1 below
proc gate {name side} {
    lassign $::device($name) x y w l nf poly
    return [expr {$y + $side * ($w / 2.0 + $poly)}]
}

# m1 over the gate contacts of every finger
proc gatebar {name side} {
    lassign $::device($name) x y w l nf
    set half [expr {$l / 2.0 - 0.02}]
    hwire m1 [gate $name $side] [expr {[finger $name 0] - $half}] \
        [expr {[finger $name [expr {$nf - 1}]] + $half}] 0.23
}

# dummy: gate and both contacts on one net
proc tie {name side} {
    lassign $::device($name) x y w l nf
    rect m1 [expr {[sd $name 0] - 0.115}] [expr {$y + $side * ($w / 2.0 - 0.4)}] \
            [expr {[sd $name $nf] + 0.115}] [expr {[gate $name $side] + $side * 0.115}]
}

# one triode load cell as the OTA core draws it: the S-side diodes DA1 over
# DA2 over MA, the X side flipped below, side -1 or 1 about the axis at x0;
# it returns the heights of MA and DB1
proc loadCell {side name x0 yDA1 yMB} {
    set yDA2 [expr {$yDA1 - 1.8}]
    set yMA  [expr {$yDA2 - 1.95}]
    set yDB2 [expr {$yMB - 1.95}]
    set yDB1 [expr {$yDB2 - 1.8}]
    set d [expr {$x0 + $side * 12.1}]
    set m [expr {$x0 + $side * 18.3}]
    set near [expr {$d + $side * 10.145}]
    set far [expr {$d - $side * 10.145}]

    # S side: DA1 over DA2, MA under DA2
    mos ${name}_DA1 pfet_01v8_lvt $d $yDA1 0.42 20 1
    mos ${name}_DA2 pfet_01v8_lvt $d $yDA2 0.42 20 1
    mos ${name}_MA  pfet_01v8_lvt $m $yMA 1 5 1 botc 0

    # X side: the same, flipped about the gap between the wells
    mos ${name}_MB  pfet_01v8_lvt $m $yMB 1 5 1 topc 0
    mos ${name}_DB2 pfet_01v8_lvt $d $yDB2 0.42 20 1
    mos ${name}_DB1 pfet_01v8_lvt $d $yDB1 0.42 20 1

    # GA: diode gates, DA1 drain, MA gate
    rect m1 [expr {$d - 5}] [gate ${name}_DA2 1] [expr {$d + 5}] [gate ${name}_DA1 -1]
    rect m1 [expr {$m - 2.4}] [gate ${name}_MA 1] [expr {$m + 2.4}] [gate ${name}_DA2 -1]
    rect m1 [expr {$near + $side * 0.115}] [expr {$yDA1 + 0.21}] \
            [expr {$near - $side * 0.3}] [expr {[gate ${name}_DA1 -1] - 0.115}]

    # DA, far end
    rect m1 [expr {$far - $side * 0.055}] [expr {$yDA2 - 0.21}] \
            [expr {$far - $side * 0.355}] [expr {$yDA1 + 0.21}]

    # S: DA2 source to MA, near end
    rect m1 [expr {$near + $side * 0.055}] [expr {$yDA2 + 0.21}] \
            [expr {$near + $side * 0.355}] [expr {$yMA - 0.2}]
    rect m1 [expr {$near + $side * 0.355}] [expr {$yMA - 0.2}] \
            [expr {$m + $side * 2.53}] [expr {$yMA + 0.2}]

    # GB: diode gates, DB1 drain, MB gate
    rect m1 [expr {$d - 5}] [gate ${name}_DB1 1] [expr {$d + 5}] [gate ${name}_DB2 -1]
    rect m1 [expr {$m - 2.4}] [gate ${name}_MB -1] [expr {$m + 2.4}] [gate ${name}_DB2 1]
    rect m1 [expr {$far - $side * 0.115}] [expr {$yDB1 - 0.21}] \
            [expr {$far + $side * 0.3}] [expr {[gate ${name}_DB1 1] + 0.115}]

    # DB, near end
    rect m1 [expr {$near + $side * 0.055}] [expr {$yDB1 - 0.21}] \
            [expr {$near + $side * 0.355}] [expr {$yDB2 + 0.21}]

    # X: DB2 source up to MB, far end
    rect m1 [expr {$far - $side * 0.055}] [expr {$yDB2 - 0.21}] \
            [expr {$far - $side * 0.355}] [expr {$yMB + 0.2}]

    # MA to MB: S at the near contacts, X at the far ones
    foreach x [list [expr {$m + $side * 2.645}] [expr {$m - $side * 2.645}]] {
        vwire m1 $x [expr {$yMA - 0.5}] [expr {$yMB + 0.5}] 0.23
    }

    return [list $yMA $yDB1]
}
