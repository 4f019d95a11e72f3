drc off
snap internal
set outdir [file normalize build/layout]
file mkdir $outdir
cd $outdir
foreach old [glob -nocomplain *.mag *.ext ring.gds] { file delete $old }

proc um {v} { return [expr {round($v * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc label_at {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name FreeSans 0.1um 0 0 0 c $layer
}

proc port_at {name layer x y} {
    label_at $name $layer $x $y
    port make
}

# vias, centred on (x, y)
proc via1 {x y} {
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    rect metal2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
    rect metal3 [expr {$x-0.18}] [expr {$y-0.18}] [expr {$x+0.18}] [expr {$y+0.18}]
}

proc via3 {x y} {
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect metal3 [expr {$x-0.18}] [expr {$y-0.2}] [expr {$x+0.18}] [expr {$y+0.2}]
    rect metal4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}

# wires: met2 and met4 run along x, met1 and met3 along y
proc m1v {x y1 y2} { rect metal1 [expr {$x-0.115}] $y1 [expr {$x+0.115}] $y2 }
proc m2h {y x1 x2} { rect metal2 $x1 [expr {$y-0.13}] $x2 [expr {$y+0.13}] }
proc m3v {x y1 y2} { rect metal3 [expr {$x-0.18}] $y1 [expr {$x+0.18}] $y2 }
proc m4h {y x1 x2} { rect metal4 $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}] }

# substrate and well tap strip with its met1 rail, one edge on y0
proc tapstrip {kind x1 x2 y0 dir} {
    if {$kind eq "p"} {
        set diff psubdiff
        set cont psubdiffcont
    } else {
        set diff nsubdiff
        set cont nsubdiffcont
    }
    set c1 [expr {$y0 + $dir * 0.12}]
    set c2 [expr {$y0 + $dir * 0.29}]
    rect $diff $x1 $y0 $x2 [expr {$y0 + $dir * 0.41}]
    rect locali [expr {$x1 + 0.1}] $y0 [expr {$x2 - 0.1}] $c2
    rect $cont [expr {$x1 + 0.2}] $c1 [expr {$x2 - 0.2}] $c2
    rect viali [expr {$x1 + 0.2}] $c1 [expr {$x2 - 0.2}] $c2
    rect metal1 $x1 $y0 $x2 [expr {$y0 + $dir * 0.48}]
}

# kit device with its origin at (x, y); returns its met1 stripes and gate pads
proc device {parent inst type x y params {align centre}} {
    box 0 0 0 0
    magic::gencell sky130::$type $inst {*}$params guard 0
    set def [instance list celldef $inst]
    load $def
    select top cell
    set bbox [box values]
    save $def
    load $parent
    select cell $inst
    set llx [expr {$x + [lindex $bbox 0] / 200.0}]
    set lly [expr {$y + [lindex $bbox 1] / 200.0}]
    move to [format %.3fum $llx] [format %.3fum $lly]
    select clear

    set stripes {}
    set pads {}
    set section ""
    set handle [open $def.mag]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> section]} continue
        if {$section ne "viali" || ![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} continue
        set xc [expr {$x + ($x1 + $x2) / 400.0}]
        if {$y2 - $y1 > 40} {
            lappend stripes [list $xc [expr {$y + ($y1 - 12) / 200.0}] [expr {$y + ($y2 + 12) / 200.0}]]
        } else {
            lappend pads [list $xc [expr {$y + ($y1 - 6) / 200.0}] [expr {$y + ($y2 + 6) / 200.0}]]
        }
    }
    close $handle

    # put the diffusion edge, not the cell origin, on y
    set shift 0.0
    if {$align eq "bottom"} {
        set shift [expr {$y - [lindex [lsort -real -index 1 $stripes] 0 1]}]
    } elseif {$align eq "top"} {
        set shift [expr {$y - [lindex [lsort -real -index 2 $stripes] end 2]}]
    }
    if {$shift != 0.0} {
        select cell $inst
        move to [format %.3fum $llx] [format %.3fum [expr {$lly + $shift}]]
        select clear
        set stripes [lmap item $stripes {lassign $item a b c; list $a [expr {$b + $shift}] [expr {$c + $shift}]}]
        set pads [lmap item $pads {lassign $item a b c; list $a [expr {$b + $shift}] [expr {$c + $shift}]}]
    }
    return [list [lsort -real -index 0 $stripes] [lsort -real -index 0 $pads]]
}

# stripe and pad hookups
proc stripe_up {stripe y} {
    lassign $stripe x y1 y2
    m1v $x $y2 [expr {$y + 0.16}]
    via1 $x $y
}

proc stripe_down {stripe y} {
    lassign $stripe x y1 y2
    m1v $x [expr {$y - 0.16}] $y1
    via1 $x $y
}

proc stripe_rail {stripe y} {
    lassign $stripe x y1 y2
    if {$y > $y2} { m1v $x $y2 $y } else { m1v $x $y $y1 }
}

proc pad_to {pad y} {
    lassign $pad x y1 y2
    if {$y < $y1} { m1v $x [expr {$y - 0.16}] $y2 } else { m1v $x $y1 [expr {$y + 0.16}] }
    via1 $x $y
}

# gate tied to the neighbouring source stripe; the bridge keeps clear of the drain
proc pad_bridge {pad stripe} {
    lassign $pad px py1 py2
    lassign $stripe sx sy1 sy2
    if {$sx < $px} {
        set x1 [expr {$sx - 0.115}]
        set x2 [expr {$px - 0.05}]
    } else {
        set x1 [expr {$px + 0.05}]
        set x2 [expr {$sx + 0.115}]
    }
    if {$py1 > $sy2} {
        rect metal1 $x1 [expr {$sy2 - 0.1}] $x2 $py2
    } else {
        rect metal1 $x1 $py1 $x2 [expr {$sy1 + 0.1}]
    }
}

# a bar over every finger's gate pad
proc pad_bar {pads} {
    set first [lindex $pads 0]
    set last [lindex $pads end]
    rect metal1 [expr {[lindex $first 0] - 0.145}] [lindex $first 1] \
        [expr {[lindex $last 0] + 0.145}] [lindex $first 2]
}

set pfet sky130_fd_pr__pfet_01v8
set nfet sky130_fd_pr__nfet_01v8
set pgate {topc 0 botc 1}
set ngate {topc 1 botc 0}

# ring stage
# pfet and nfet of each column face each other across the gate tracks, their drains
# joined by one met1 column beside the gate, to keep the ring nodes short; the column
# keeps 0.35 um from the gate column, because their coupling is a miller load on the node
set stage_width 14.6
set stage_height 15.8
set stage_pins {in_a 1.5 out_a 3.65 rstn 5.0 out_b 10.95 in_b 13.1 rstp 12.0
    vbn 5.75 y_outb 6.23 y_rstn 6.71 y_rstp 7.19 y_outa 7.67 vbp 8.15}
proc draw_ring_stage {} {
    global pfet nfet pgate ngate stage_width stage_height stage_pins
    set W $stage_width
    set H $stage_height
    dict with stage_pins {}
    load ring_stage -silent

    set xa1 0.9;  set xa2 2.1;  set xa3 3.3
    set xc1 6.86; set xc2 10.3
    set xb3 11.5; set xb2 12.7; set xb1 13.9
    set yp 8.9
    set yn 4.9

    # gate tracks, bottom up
    set c_vbn $vbn; set c_outb $y_outb; set c_rstn $y_rstn
    set c_rstp $y_rstp; set c_outa $y_outa; set c_vbp $vbp
    set top_bus [expr {$yp + 0.25}]
    set bot_bus [expr {$yn - 0.25}]
    set x_vdd 8.6; set x_vss 9.3

    # pfets, bottoms on yp
    # wide devices grow in height, so the stage keeps its width and the hops their length
    set d [device ring_stage xmps $pfet $xc1 $yp [concat {w 6 l 0.3 nf 8} $pgate] bottom]
    set ps [lindex $d 0]; set ps_pads [lindex $d 1]
    set d [device ring_stage xmrt $pfet $xc2 $yp [concat {w 6 l 0.15 nf 1} $pgate] bottom]
    set rt [lindex $d 0]; set rt_pad [lindex $d 1 0]
    foreach {name x w} [list xmrpa $xa1 4.2 xmkpa $xa2 2.1 xmpa $xa3 6 xmpb $xb3 6 xmkpb $xb2 2.1 xmrpb $xb1 4.2] {
        set d [device ring_stage $name $pfet $x $yp [concat [list w $w l 0.15 nf 1] $pgate] bottom]
        set stripes($name) [lindex $d 0]
        set pad($name) [lindex $d 1 0]
    }

    # nfets, tops on yn
    # three fingers of 4 um carry 3 to 5 % less than the schematic's single 12 um device,
    # four of 3 um carried 5 to 9 % less
    set d [device ring_stage xmns $nfet $xc1 $yn [concat {w 4 l 0.3 nf 3} $ngate] top]
    set ns [lindex $d 0]; set ns_pads [lindex $d 1]
    set d [device ring_stage xmrb $nfet $xc2 $yn [concat {w 3 l 0.15 nf 1} $ngate] top]
    set rb [lindex $d 0]; set rb_pad [lindex $d 1 0]
    foreach {name x w} [list xmrna $xa1 1.05 xmkna $xa2 1.05 xmna $xa3 3 xmnb $xb3 3 xmknb $xb2 1.05 xmrnb $xb1 1.05] {
        set d [device ring_stage $name $nfet $x $yn [concat [list w $w l 0.15 nf 1] $ngate] top]
        set stripes($name) [lindex $d 0]
        set pad($name) [lindex $d 1 0]
    }

    # rails, well and taps
    tapstrip p 0 $W 0 1
    tapstrip n 0 $W $H -1
    rect nwell -0.18 [expr {$yp - 0.9}] [expr {$W + 0.18}] [expr {$H + 0.18}]
    set rail_vdd [expr {$H - 0.3}]
    set rail_vss 0.3

    # starved rails
    set i 0
    foreach stripe $ps {
        if {$i % 2 == 0} { stripe_rail $stripe $rail_vdd } else { via1 [lindex $stripe 0] $top_bus }
        incr i
    }
    pad_bar $ps_pads
    pad_to [list $xc1 [lindex $ps_pads 0 1] [lindex $ps_pads 0 2]] $c_vbp
    set i 0
    foreach stripe $ns {
        if {$i % 2 == 0} { stripe_rail $stripe $rail_vss } else { via1 [lindex $stripe 0] $bot_bus }
        incr i
    }
    pad_bar $ns_pads
    pad_to [list $xc1 [lindex $ns_pads 0 1] [lindex $ns_pads 0 2]] $c_vbn

    # a side drains on the right stripe, b side on the left
    foreach {p n side} {xmrpa xmrna 1 xmkpa xmkna 1 xmpa xmna 1 xmpb xmnb -1 xmkpb xmknb -1 xmrpb xmrnb -1} {
        set drain [expr {$side > 0 ? 1 : 0}]
        set source [expr {1 - $drain}]
        set x [expr {[lindex $pad($p) 0] + $side * 0.58}]
        set column($p) $x
        set top [expr {[lindex $stripes($p) $drain 1] + 0.3}]
        set bottom [expr {[lindex $stripes($n) $drain 2] - 0.3}]
        m1v $x $bottom $top
        foreach stripe [list [lindex $stripes($p) $drain] [lindex $stripes($n) $drain]] y [list $top $bottom] {
            set sx [lindex $stripe 0]
            rect metal1 [expr {min($sx, $x) - 0.115}] [expr {min($y, $y + ($y == $top ? -0.3 : 0.3))}] \
                [expr {max($sx, $x) + 0.115}] [expr {max($y, $y + ($y == $top ? -0.3 : 0.3))}]
        }
        if {$p in {xmrpa xmrpb}} {
            stripe_rail [lindex $stripes($p) $source] $rail_vdd
            stripe_rail [lindex $stripes($n) $source] $rail_vss
        } else {
            via1 [lindex $stripes($p) $source 0] $top_bus
            via1 [lindex $stripes($n) $source 0] $bot_bus
        }
    }
    pad_bridge $pad(xmrpa) [lindex $stripes(xmrpa) 0]
    pad_bridge $pad(xmrnb) [lindex $stripes(xmrnb) 1]

    # rail clamps
    via1 [lindex $rt 1 0] $top_bus
    via1 [lindex $rt 0 0] [expr {$yp + 2.0}]
    m2h [expr {$yp + 2.0}] [expr {$x_vss - 0.185}] [expr {[lindex $rt 0 0] + 0.16}]
    via1 [lindex $rb 1 0] $bot_bus
    via1 [lindex $rb 0 0] [expr {$yn - 1.0}]
    m2h [expr {$yn - 1.0}] [expr {$x_vdd - 0.185}] [expr {[lindex $rb 0 0] + 0.16}]
    m2h $top_bus [expr {[lindex $stripes(xmkpa) 0 0] - 0.16}] [expr {[lindex $stripes(xmkpb) 1 0] + 0.16}]
    m2h $bot_bus [expr {[lindex $stripes(xmkna) 0 0] - 0.16}] [expr {[lindex $stripes(xmknb) 1 0] + 0.16}]

    # gates of the inverters and keepers
    foreach {p n} {xmkpa xmkna xmpa xmna xmpb xmnb xmkpb xmknb} {
        m1v [lindex $pad($p) 0] [lindex $pad($n) 1] [lindex $pad($p) 2]
    }

    # gate tracks
    m2h $c_vbp 0 $W
    m2h $c_vbn 0 $W
    foreach p {xmrpa xmkpa xmpa} { via1 $column($p) $c_outa }
    via1 $xb2 $c_outa
    m2h $c_outa [expr {$column(xmrpa) - 0.16}] [expr {$xb2 + 0.16}]
    foreach p {xmrpb xmkpb xmpb} { via1 $column($p) $c_outb }
    via1 $xa2 $c_outb
    m2h $c_outb [expr {$xa2 - 0.16}] [expr {$column(xmrpb) + 0.16}]
    pad_to $rt_pad $c_rstp
    pad_to $pad(xmrpb) $c_rstp
    m2h $c_rstp [expr {$xc2 - 0.16}] [expr {$xb1 + 0.16}]
    pad_to $pad(xmrna) $c_rstn
    pad_to $rb_pad $c_rstn
    m2h $c_rstn [expr {$xa1 - 0.16}] [expr {$xc2 + 0.16}]
    via1 $xa3 $c_rstp
    m2h $c_rstp [expr {$in_a - 0.185}] [expr {$xa3 + 0.16}]
    via1 $xb3 $c_rstn
    m2h $c_rstn [expr {$xb3 - 0.16}] [expr {$in_b + 0.185}]

    # met3 pins and supply drops
    # node pins stop at their tracks, and the top cell runs each one up to its own lane only
    m3v $in_a [expr {$c_rstp - 0.4}] [expr {$c_rstp + 0.4}]
    via2 $in_a $c_rstp
    m3v $in_b [expr {$c_rstn - 0.4}] [expr {$c_rstn + 0.4}]
    via2 $in_b $c_rstn
    m3v $out_a 0 [expr {$c_outa + 0.2}]
    via2 $out_a $c_outa
    m3v $out_b 0 [expr {$c_outb + 0.2}]
    via2 $out_b $c_outb
    m3v $rstn [expr {$c_rstn - 0.2}] $H
    via2 $rstn $c_rstn
    m3v $rstp [expr {$c_rstp - 0.2}] $H
    via2 $rstp $c_rstp
    m3v $x_vss 0.1 [expr {$yp + 2.2}]
    via2 $x_vss [expr {$yp + 2.0}]
    via2 $x_vss 0.24
    via1 $x_vss 0.24
    m3v $x_vdd [expr {$yn - 1.2}] [expr {$H - 0.1}]
    via2 $x_vdd [expr {$yn - 1.0}]
    via2 $x_vdd [expr {$H - 0.24}]
    via1 $x_vdd [expr {$H - 0.24}]

    set n 1
    foreach {name layer x y} [list ina metal3 $in_a $c_rstp inb metal3 $in_b $c_rstn \
            outa metal3 $out_a $c_outa outb metal3 $out_b $c_outb \
            vbp metal2 0.5 $c_vbp vbn metal2 0.5 $c_vbn \
            rstn metal3 $rstn [expr {$H - 0.5}] rstp metal3 $rstp [expr {$H - 0.5}] \
            vdd metal1 0.1 [expr {$H - 0.24}] vss metal1 0.1 0.24] {
        port_at $name $layer $x $y
        port index $n
        incr n
    }
    property FIXED_BBOX "0 0 [um $W] [um $H]"
    save ring_stage
}

# phase buffer, nfets under the vss rail that it shares with the stage above
set buffer_width 7.3
set buffer_height 12.5
proc draw_ring_phasebuf {cell {dummy 0}} {
    global pfet nfet buffer_width buffer_height
    set W $buffer_width
    set H $buffer_height
    load $cell -silent
    set pg {topc 1 botc 0}
    set ng {topc 0 botc 1}

    set x1 1.0; set x2 2.4; set x3 3.8
    set yp 2.6
    set yn 8.4
    set p_out 0.95; set p_tap 1.55; set p_mid 2.15
    set c_in 7.0; set c_mid 7.6
    set n_mid 10.45; set n_tap 11.0; set n_out 11.55
    set x_in 0.5; set x_mid 5.0; set x_out 5.8; set x_tap 6.6

    # input inverter as tall as the tap inverter, four times the minimum area against threshold mismatch
    set d [device $cell xmp1 $pfet $x1 [expr {$yp + 1.68}] [concat {w 3.36 l 0.15 nf 1} $pg]]
    set p1 [lindex $d 0]; set p1_pad [lindex $d 1 0]
    set d [device $cell xmp2 $pfet $x2 [expr {$yp + 1.26}] [concat {w 2.52 l 0.15 nf 1} $pg]]
    set p2 [lindex $d 0]; set p2_pad [lindex $d 1 0]
    set d [device $cell xmp3 $pfet $x3 [expr {$yp + 1.68}] [concat {w 3.36 l 0.15 nf 1} $pg]]
    set p3 [lindex $d 0]; set p3_pad [lindex $d 1 0]
    set d [device $cell xmn1 $nfet $x1 [expr {$yn + 0.84}] [concat {w 1.68 l 0.15 nf 1} $ng]]
    set n1 [lindex $d 0]; set n1_pad [lindex $d 1 0]
    set d [device $cell xmn2 $nfet $x2 [expr {$yn + 0.63}] [concat {w 1.26 l 0.15 nf 1} $ng]]
    set n2 [lindex $d 0]; set n2_pad [lindex $d 1 0]
    set d [device $cell xmn3 $nfet $x3 [expr {$yn + 0.84}] [concat {w 1.68 l 0.15 nf 1} $ng]]
    set n3 [lindex $d 0]; set n3_pad [lindex $d 1 0]

    tapstrip n 0 $W 0 1
    tapstrip p 0 $W $H -1
    rect nwell -0.18 -0.18 [expr {$W + 0.18}] [expr {$yp + 3.36 + 0.9}]

    # sources to the rails, drains to the buses
    foreach s [list $p1 $p2 $p3] bus [list $p_mid $p_out $p_tap] {
        stripe_rail [lindex $s 0] 0.3
        if {$dummy && $bus == $p_tap} { stripe_rail [lindex $s 1] 0.3 } else { stripe_down [lindex $s 1] $bus }
    }
    foreach s [list $n1 $n2 $n3] bus [list $n_mid $n_out $n_tap] {
        stripe_rail [lindex $s 0] [expr {$H - 0.3}]
        if {$dummy && $bus == $n_tap} { stripe_rail [lindex $s 1] [expr {$H - 0.3}] } else { stripe_up [lindex $s 1] $bus }
    }
    m2h $p_mid [expr {[lindex $p1 1 0] - 0.16}] [expr {$x_mid + 0.185}]
    m2h $p_out [expr {[lindex $p2 1 0] - 0.16}] [expr {$x_out + 0.185}]
    if {!$dummy} { m2h $p_tap [expr {[lindex $p3 1 0] - 0.16}] [expr {$x_tap + 0.185}] }
    m2h $n_mid [expr {[lindex $n1 1 0] - 0.16}] [expr {$x_mid + 0.185}]
    m2h $n_out [expr {[lindex $n2 1 0] - 0.16}] [expr {$x_out + 0.185}]
    if {!$dummy} { m2h $n_tap [expr {[lindex $n3 1 0] - 0.16}] [expr {$x_tap + 0.185}] }

    # gates
    foreach ppad [list $p1_pad $p2_pad $p3_pad] npad [list $n1_pad $n2_pad $n3_pad] {
        m1v [lindex $ppad 0] [lindex $ppad 1] [lindex $npad 2]
    }
    via1 $x1 $c_in
    m2h $c_in [expr {$x_in - 0.185}] [expr {$x1 + 0.16}]
    via1 $x2 $c_mid
    via1 $x3 $c_mid
    m2h $c_mid [expr {$x2 - 0.16}] [expr {$x_mid + 0.185}]

    # met3 pins
    m3v $x_in [expr {$c_in - 0.2}] $H
    via2 $x_in $c_in
    m3v $x_mid [expr {$p_mid - 0.2}] [expr {$n_mid + 0.2}]
    foreach y [list $p_mid $c_mid $n_mid] { via2 $x_mid $y }
    m3v $x_out 0 [expr {$n_out + 0.2}]
    foreach y [list $p_out $n_out] { via2 $x_out $y }
    if {!$dummy} {
        m3v $x_tap 0 [expr {$n_tap + 0.2}]
        foreach y [list $p_tap $n_tap] { via2 $x_tap $y }
    }

    set pins [list in metal3 $x_in [expr {$H - 0.8}] out metal3 $x_out 0.5]
    if {!$dummy} { lappend pins tap metal3 $x_tap 0.5 }
    lappend pins vdd metal1 0.1 0.24 vss metal1 0.1 [expr {$H - 0.24}]
    set n 1
    foreach {name layer x y} $pins {
        port_at $name $layer $x $y
        port index $n
        incr n
    }
    property FIXED_BBOX "0 0 [um $W] [um $H]"
    save $cell
}

# reset inverter
set inv_width 3.0
set inv_height 5.6
proc draw_ring_inv {} {
    global pfet nfet inv_width inv_height
    set W $inv_width
    set H $inv_height
    load ring_inv -silent
    set x 1.2
    set x_out 2.3
    set n_out 0.9; set c_in 2.45; set p_out 4.6
    set d [device ring_inv xmn $nfet $x 1.51 {w 0.42 l 0.15 nf 1 topc 1 botc 0}]
    set n [lindex $d 0]; set n_pad [lindex $d 1 0]
    set d [device ring_inv xmp $pfet $x 3.62 {w 0.84 l 0.15 nf 1 topc 0 botc 1}]
    set p [lindex $d 0]; set p_pad [lindex $d 1 0]
    tapstrip p 0 $W 0 1
    tapstrip n 0 $W $H -1
    rect nwell -0.18 2.6 [expr {$W + 0.18}] [expr {$H + 0.18}]
    stripe_rail [lindex $n 0] 0.3
    stripe_down [lindex $n 1] $n_out
    stripe_rail [lindex $p 0] [expr {$H - 0.3}]
    stripe_up [lindex $p 1] $p_out
    m2h $n_out [expr {[lindex $n 1 0] - 0.16}] [expr {$x_out + 0.185}]
    m2h $p_out [expr {[lindex $p 1 0] - 0.16}] [expr {$x_out + 0.185}]
    m1v $x [lindex $n_pad 1] [lindex $p_pad 2]
    via1 $x $c_in
    m2h $c_in 0 [expr {$x + 0.16}]
    m3v $x_out [expr {$n_out - 0.2}] [expr {$p_out + 0.2}]
    via2 $x_out $n_out
    via2 $x_out $p_out
    set i 1
    foreach {name layer px py} [list in metal2 0.1 $c_in out metal3 $x_out 2.7 \
            vdd metal1 0.1 [expr {$H - 0.24}] vss metal1 0.1 0.24] {
        port_at $name $layer $px $py
        port index $i
        incr i
    }
    property FIXED_BBOX "0 0 [um $W] [um $H]"
    save ring_inv
}

proc ring_bias_box {x0 y0 x1 y1} {
    box values {*}[lmap value [list $x0 $y0 $x1 $y1] {expr {round($value * 200)}}]
}

proc ring_bias_rect {layer x0 y0 x1 y1} {
    ring_bias_box [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

proc ring_bias_via {x y} {
    ring_bias_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    ring_bias_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    ring_bias_rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

# met1 column from a pin to the track of its net
proc ring_bias_column {net x y} {
    upvar 1 tracks tracks spans spans
    set track [dict get $tracks $net]
    ring_bias_rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $track
    ring_bias_via $x $track
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] left right
        dict set spans $net [list [expr {min($left, $x)}] [expr {max($right, $x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
}

# one finger, gate contact facing the tracks
proc ring_bias_mos {type name w l cx edge left gate right} {
    upvar 1 tracks tracks spans spans rails rails
    set strip [expr {$l / 2.0 + 0.145}]
    if {$type eq "nfet"} {
        set bottom [expr {$edge - 0.13}]
        set rail [lindex $rails 0]
        set sign 1
        set pad [expr {$edge + $w + 0.16}]
        set jog [expr {$edge + $w - 0.26}]
        set other $edge
        set half [expr {$l / 2.0 + 0.29}]
    } else {
        set bottom [expr {$edge - 0.5}]
        set rail [lindex $rails 1]
        set sign -1
        set pad [expr {$edge - 0.16}]
        set jog $edge
        set other [expr {$edge + $w}]
        set half [expr {$l / 2.0 + 0.47}]
    }
    ring_bias_box [expr {$cx - $half}] $bottom [expr {$cx - $half}] $bottom
    set parameters [dict merge [sky130::sky130_fd_pr__${type}_01v8_defaults] \
        [list w $w l $l nf 1 guard 0 topc [expr {$sign > 0}] botc [expr {$sign < 0}]]]
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name {*}$parameters
    ring_bias_column $gate $cx $pad

    # a pin bound for a track jogs outward first, since the gate contact sits 0.05 um from the strip
    foreach net [list $left $right] side {-1 1} {
        set x [expr {$cx + $side * $strip}]
        if {$net eq [lindex $rail 0]} {
            ring_bias_rect metal1 [expr {$x - 0.115}] $other [expr {$x + 0.115}] [lindex $rail 1]
        } else {
            set column [expr {$x + $side * 0.4}]
            ring_bias_rect metal1 [expr {$x - $side * 0.115}] $jog [expr {$column + $side * 0.13}] [expr {$jog + 0.26}]
            ring_bias_column $net $column [expr {$jog + 0.13}]
        }
    }
}

# upright res_high_po
proc ring_bias_res {name l cx bottom low high} {
    upvar 1 tracks tracks spans spans rails rails
    ring_bias_box [expr {$cx - 0.345}] $bottom [expr {$cx - 0.345}] $bottom
    set parameters [dict merge [sky130::sky130_fd_pr__res_high_po_0p69_defaults] [list l $l guard 0]]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 $name {*}$parameters
    set top [expr {$bottom + $l + 4.16}]

    foreach net [list $low $high] y [list [expr {$bottom + 1.08}] [expr {$top - 1.08}]] side {-1 1} {
        if {$net eq [lindex $rails 0 0]} {
            ring_bias_rect metal1 [expr {$cx - 0.115}] [lindex $rails 0 1] [expr {$cx + 0.115}] $y
        } else {
            set column [expr {$cx + $side * 0.8}]
            ring_bias_rect metal1 $cx [expr {$y - 0.13}] $column [expr {$y + 0.13}]
            ring_bias_column $net $column $y
        }
    }
}

# band legs and stage bias diodes, total width in um as in the schematic
set bias_widths {xmleg 9.43 xmleg0 3.02 xmleg1 7.07 xmleg2 10.23 xmbp 5.4 xmbm 5.4 xmbn 4}

proc draw_ring_bias {} {
    global bias_widths bias_size
    dict with bias_widths {}
    load ring_bias
    set units [units]
    set snap [snap]
    units internal
    snap internal

    # clear an earlier drawing
    ring_bias_box -1000 -1000 1000 1000
    select area
    delete

    # tracks, bottom up
    set order {vdd band1 band0 vbn vbp iring vctrl leg2s leg2 leg1 leg0 leg ctl dump refp vref srca srcb vbn1 vbn2}
    set tracks [dict create]
    set y 12.1
    foreach net $order {
        dict set tracks $net $y
        set y [expr {$y + 0.6}]
    }
    set spans [dict create]

    set nmos 1.6
    set pmos [expr {$y + 0.5}]
    set height [expr {$pmos + 9.2}]
    set rails [list {vss 0.4} [list vdd [expr {$height - 0.4}]]]

    # resistors
    ring_bias_res xrref 18.3 1.2 $nmos vss vref
    ring_bias_res xrdeg 4 3.6 $nmos srca srcb

    # pmos row under the vdd rail
    # fingers of 7 um or more stay in the model bin of the whole device
    # tails side by side next to their diode
    set devices {
        xmrefp 8 0.5 {vdd refp refp} xmrefo 4 0.5 {vdd refp vref}
        xmtaila 6.5 0.5 {vdd refp srca} xmtailb 6.5 0.5 {vdd refp srcb}
    }
    # pair fingers as abba abba baab baab, one centroid and one edge finger for each side
    foreach finger {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} device {v r r v v r r v r v v r r v v r} {
        if {$device eq "v"} {
            lappend devices xmv_$finger 7.5 0.5 {srca vctrl dump}
        } else {
            lappend devices xmr_$finger 7.5 0.5 {srcb vref ctl}
        }
    }
    # stage bias diode and its copy for vbn, one finger each
    lappend devices xmbm $xmbm 0.3 {vdd vbp vbn} xmbp $xmbp 0.3 {vdd vbp vbp}
    set left 5.7
    set x $left
    set previous 0
    foreach {name w l nets} $devices {
        set x [expr {$x + ($previous + $l) / 2.0 + 0.9}]
        ring_bias_mos pfet $name $w $l $x $pmos {*}$nets
        set x [expr {$x + 0.7}]
        set previous $l
    }
    set right [expr {$x + $previous / 2.0 + 0.9}]

    # n-well and its tap under the vdd rail
    ring_bias_rect nwell [expr {$left - 0.3}] [expr {$pmos - 0.5}] [expr {$right + 0.3}] [expr {$height - 0.09}]
    ring_bias_rect nsubdiff $left [expr {$height - 0.8}] $right [expr {$height - 0.27}]
    ring_bias_rect locali $left [expr {$height - 0.7}] $right [expr {$height - 0.37}]
    ring_bias_rect nsubdiffcont [expr {$left + 0.1}] [expr {$height - 0.62}] [expr {$right - 0.1}] [expr {$height - 0.45}]
    ring_bias_rect viali [expr {$left + 0.1}] [expr {$height - 0.62}] [expr {$right - 0.1}] [expr {$height - 0.45}]

    # nmos row over the vss rail
    # reference pair in abba order, mirror legs beside xmctl in the same orientation
    set devices [list \
        xmref_0 8 0.5 {vss iring iring} xmrefc_0 8 0.5 {vss iring refp} \
        xmrefc_1 8 0.5 {vss iring refp} xmref_1 8 0.5 {vss iring iring} \
        xmdump_0 8 0.5 {vss dump dump} xmdump_1 8 0.5 {vss dump dump} \
        xmctl_0 8 0.5 {vss ctl ctl} xmctl_1 8 0.5 {vss ctl ctl} \
        xmleg $xmleg 0.5 {vss ctl leg} xmleg0 $xmleg0 0.5 {vss ctl leg0} \
        xmleg1 $xmleg1 0.5 {vss ctl leg1} xmleg2 $xmleg2 0.5 {vss ctl leg2} \
        xmsw 2 0.15 {leg vdd vbp} xmsw0 2 0.15 {leg0 band0 vbp} \
        xmsw1 2 0.15 {leg1 band1 vbp} xmsw2a 2 0.15 {leg2 band0 leg2s} \
        xmsw2b 2 0.15 {leg2s band1 vbp} xmbn_0 $xmbn 0.3 {vss vbn vbn1} \
        xmbn_1 $xmbn 0.3 {vbn1 vbn vbn2} xmbn_2 $xmbn 0.3 {vbn2 vbn vbn}]
    set x [expr {$right + 1.5}]
    set previous 0
    foreach {name w l nets} $devices {
        set x [expr {$x + ($previous + $l) / 2.0 + 0.9}]
        ring_bias_mos nfet $name $w $l $x $nmos {*}$nets
        set x [expr {$x + 0.7}]
        set previous $l
    }
    set width [expr {$x + $previous / 2.0 + 2.0}]
    set bias_size [list $width $height]

    # vdd track up to the rail, at the far end
    set column [expr {$width - 0.6}]
    ring_bias_column vdd $column [lindex $rails 1 1]

    # substrate tap under the vss rail
    ring_bias_rect psubdiff 0.2 0.27 [expr {$width - 0.2}] 0.8
    ring_bias_rect locali 0.2 0.37 [expr {$width - 0.2}] 0.7
    ring_bias_rect psubdiffcont 0.3 0.45 [expr {$width - 0.3}] 0.62
    ring_bias_rect viali 0.3 0.45 [expr {$width - 0.3}] 0.62

    # rails
    ring_bias_rect metal1 0 0 $width 0.8
    ring_bias_rect metal1 0 [expr {$height - 0.8}] $width $height

    # tracks, ports out to the stage side
    set ports {vctrl band0 band1 iring vbp vbn}
    dict for {net span} $spans {
        lassign $span x0 x1
        if {$net in $ports} {
            set x1 $width
        } else {
            set x1 [expr {$x1 + 0.16}]
        }
        set y [dict get $tracks $net]
        ring_bias_rect metal2 [expr {$x0 - 0.16}] [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
    }

    # port labels
    set index 1
    foreach net $ports {
        set y [dict get $tracks $net]
        ring_bias_rect metal2 [expr {$width - 0.4}] [expr {$y - 0.13}] $width [expr {$y + 0.13}]
        label $net c metal2
        port make $index
        incr index
    }
    ring_bias_rect metal1 0 [expr {$height - 0.8}] $width $height
    label vdd c metal1
    port make $index
    ring_bias_rect metal1 0 0 $width 0.8
    label vss c metal1
    port make [incr index]

    select clear
    snap $snap
    units {*}$units
    save ring_bias
}

# top cell
proc draw_ring {} {
    global stage_width stage_height buffer_width buffer_height inv_height stage_pins bias_size
    set P $stage_width
    set H $stage_height
    load ring -silent

    set y_buffer 36.0
    set y_stage [expr {$y_buffer + $buffer_height}]
    set y_top [expr {$y_stage + $H}]
    set x_buffer [expr {[dict get $stage_pins out_a] - 0.5}]
    set row_end [expr {10 * $P}]

    # the ring is folded, slice i holding stage order(i), so that every hop spans
    # two slices; the hop sets each node's wire load and with it the phase step
    set order {0 9 1 8 2 7 3 6 4 5}
    foreach stage $order slice {0 1 2 3 4 5 6 7 8 9} { set position($stage) $slice }

    for {set k 0} {$k < 10} {incr k} {
        set x [expr {$position($k) * $P}]
        box values [um $x] [um $y_stage] [um $x] [um $y_stage]
        getcell ring_stage
        identify xs$k
    }

    # a and b buffers of each slice sit under the stage's outa and outb pins
    set phases {}
    for {set slice 0} {$slice < 10} {incr slice} {
        set k [lindex $order $slice]
        if {$k % 2 == 0} {
            set pair [list $k [expr {$k + 10}]]
        } else {
            set pair [list [expr {$k + 10}] $k]
        }
        foreach phase $pair side {0 1} {
            set x [expr {$x_buffer + (2 * $slice + $side) * $buffer_width}]
            box values [um $x] [um $y_buffer] [um $x] [um $y_buffer]
            getcell [expr {$phase in {6 9 19} ? "ring_phasebuf" : "ring_phasebuf_dummy"}]
            identify xbuf$phase
            set buffer_x($phase) $x
        }
    }

    # ring nodes on met4 over the stages, padded to the longest hop
    dict with stage_pins {}
    set routes {}
    for {set k 0} {$k < 10} {incr k} {
        set from [expr {$position($k) * $P}]
        if {$k < 9} {
            set to [expr {$position([expr {$k + 1}]) * $P}]
            lappend routes a$k [expr {$from + $out_a}] [expr {$to + $in_a}] $y_outa $y_rstp
            lappend routes b$k [expr {$from + $out_b}] [expr {$to + $in_b}] $y_outb $y_rstn
        } else {
            set to [expr {$position(0) * $P}]
            lappend routes a$k [expr {$from + $out_a}] [expr {$to + $in_b}] $y_outa $y_rstn
            lappend routes b$k [expr {$from + $out_b}] [expr {$to + $in_a}] $y_outb $y_rstp
        }
    }
    set longest 0
    foreach {net x1 x2 y1 y2} $routes {
        set longest [expr {max($longest, abs($x2 - $x1))}]
        set pin_y($net) [list [expr {$y_stage + $y1}] [expr {$y_stage + $y2}]]
    }
    set spans {}
    foreach {net x1 x2 y1 y2} $routes {
        set left [expr {min($x1, $x2)}]
        set right [expr {max($x1, $x2)}]
        set extra [expr {$longest - ($right - $left)}]
        set grow [expr {min($extra, $row_end - $right)}]
        lappend spans [list [expr {$left - ($extra - $grow)}] [expr {$right + $grow}] $net $x1 $x2]
    }

    # hops share lanes end to end; the lanes are spread over the stage height because
    # the coupling between neighbouring nodes, complementary ones above all, slows the ring
    set lane_ends {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span left right net x1 x2
        set lane 0
        while {$lane < [llength $lane_ends] && [lindex $lane_ends $lane] + 1.5 > $left} { incr lane }
        if {$lane == [llength $lane_ends]} { lappend lane_ends $right } else { lset lane_ends $lane $right }
        set node_lane($net) [list $lane $left $right $x1 $x2]
    }
    set lanes [llength $lane_ends]
    # lanes stay off the upper part of the tall pfets, whose vdd stripes load a node more
    # than a closer lane pitch does
    set lane_pitch [expr {($H - 5.2) / ($lanes - 1)}]
    # lanes are stacked in this order so that hops that run side by side for their whole
    # length are never neighbours
    set lane_slot {0 6 1 3 5 2 4}
    if {$lanes != [llength $lane_slot]} { error "ring nodes need $lanes lanes" }
    foreach net [array names node_lane] {
        lassign $node_lane($net) lane left right x1 x2
        set y [expr {$y_stage + 0.6 + [lindex $lane_slot $lane] * $lane_pitch}]
        m4h $y [expr {$left - 0.2}] [expr {$right + 0.2}]
        lassign $pin_y($net) y1 y2
        m3v $x1 [expr {min($y, $y1) - 0.2}] [expr {max($y, $y1) + 0.2}]
        m3v $x2 [expr {min($y, $y2) - 0.2}] [expr {max($y, $y2) + 0.2}]
        via3 $x1 $y
        via3 $x2 $y
        label_at $net metal4 [expr {($x1 + $x2) / 2.0}] $y
    }

    # phase outputs, reordered below the buffers; every route is padded to the
    # longest so that all twenty phases carry the same wire
    set pitch $buffer_width
    set pin_x0 5.0
    set longest 0
    for {set j 0} {$j < 20} {incr j} {
        set longest [expr {max($longest, abs($buffer_x($j) + 5.8 - ($pin_x0 + $j * $pitch)))}]
    }
    set channel_end [expr {$pin_x0 + 22 * $pitch + 2.0}]

    # vss shields on both sides of the twenty, so the end phases see the same neighbours
    foreach slot {0 21} {
        set y [expr {1.0 + $slot * 1.4}]
        m4h $y -1.7 $channel_end
        via3 -1.5 $y
    }
    for {set j 0} {$j < 23} {incr j} {
        set y [expr {1.0 + ($j < 20 ? $j + 1 : $j + 2) * 1.4}]
        set pin [expr {$pin_x0 + $j * $pitch}]
        if {$j < 20} {
            set name ph$j
            set from [expr {$buffer_x($j) + 5.8}]
        } else {
            set name [lindex {ckl cka ckb} [expr {$j - 20}]]
            set from [expr {$buffer_x([lindex {6 9 19} [expr {$j - 20}]]) + 6.6}]
        }
        m3v $from $y $y_buffer
        m3v $pin 0 $y
        via3 $from $y
        via3 $pin $y
        set left [expr {min($from, $pin)}]
        set right [expr {max($from, $pin)}]
        if {$j < 20} {
            set extra [expr {$longest - ($right - $left)}]
            set grow [expr {min($extra, $channel_end - $right)}]
            set right [expr {$right + $grow}]
            set left [expr {$left - ($extra - $grow)}]
        }
        m4h $y [expr {$left - 0.2}] [expr {$right + 0.2}]
        port_at $name metal3 $pin 0.2
    }

    # reset: stage 0 takes rst and rstb, every other stage is tied off
    set y_tie [expr {$y_top + 0.6}]
    m2h $y_tie -3.0 $row_end
    for {set k 0} {$k < 10} {incr k} {
        set x [expr {$position($k) * $P}]
        if {$k == 0} continue
        m3v [expr {$x + $rstn}] [expr {$y_top - 0.5}] [expr {$y_tie + 0.2}]
        via2 [expr {$x + $rstn}] $y_tie
        via2 [expr {$x + $rstp}] [expr {$y_top - 0.24}]
        via1 [expr {$x + $rstp}] [expr {$y_top - 0.24}]
    }
    set x_inv 6.0
    set y_inv [expr {$y_tie - 0.15}]
    box values [um $x_inv] [um $y_inv] [um $x_inv] [um $y_inv]
    getcell ring_inv
    identify xrstinv
    via1 [expr {$x_inv + 0.5}] [expr {$y_inv + 0.24}]
    set x0 [expr {$position(0) * $P}]
    set y_rst [expr {$y_inv + 2.45}]
    set y_rstb [expr {$y_inv + 1.6}]
    m3v [expr {$x0 + $rstn}] [expr {$y_top - 0.5}] [expr {$y_inv + $inv_height + 2.0}]
    via2 [expr {$x0 + $rstn}] $y_rst
    m2h $y_rst [expr {$x0 + $rstn}] [expr {$x_inv + 0.3}]
    via2 [expr {$x_inv + 2.3}] $y_rstb
    m2h $y_rstb [expr {$x_inv + 2.3}] [expr {$x0 + $rstp}]
    via2 [expr {$x0 + $rstp}] $y_rstb
    m3v [expr {$x0 + $rstp}] [expr {$y_top - 0.5}] [expr {$y_rstb + 0.2}]
    port_at rst metal3 [expr {$x0 + $rstn}] [expr {$y_inv + $inv_height + 1.8}]
    label_at rstb metal2 [expr {$x0 + 11.0}] $y_rstb

    # stage bias above the row, its vss rail on the tie strap
    set x_bias 14.0
    set y_bias [expr {$y_tie - 0.3}]
    lassign $bias_size bias_width bias_height
    box values [um $x_bias] [um $y_bias] [um $x_bias] [um $y_bias]
    getcell ring_bias
    identify xbias
    for {set x [expr {$x_bias + 1.0}]} {$x < $x_bias + $bias_width - 1.0} {set x [expr {$x + 4.0}]} {
        via1 $x $y_tie
    }
    set bias_edge [expr {$x_bias + $bias_width}]
    set y_pins [expr {$y_bias + $bias_height + 1.5}]
    set column [expr {$bias_edge + 1.0}]
    foreach {net y} {vctrl 15.7 iring 15.1 band0 13.3 band1 12.7} {
        set y [expr {$y_bias + $y}]
        m2h $y [expr {$bias_edge - 0.2}] [expr {$column + 0.185}]
        via2 $column $y
        m3v $column [expr {$y - 0.2}] $y_pins
        port_at $net metal3 $column [expr {$y_pins - 0.2}]
        set column [expr {$column + 0.8}]
    }
    foreach {net y y_row} [list vbp 14.5 $vbp vbn 13.9 $vbn] x [list [expr {$row_end + 1.0}] [expr {$row_end + 1.8}]] {
        set y [expr {$y_bias + $y}]
        set y_row [expr {$y_stage + $y_row}]
        m2h $y [expr {$bias_edge - 0.2}] [expr {$x + 0.185}]
        via2 $x $y
        m3v $x [expr {$y_row - 0.2}] [expr {$y + 0.2}]
        via2 $x $y_row
        m2h $y_row [expr {$row_end - 0.2}] [expr {$x + 0.185}]
    }
    set y_bias_vdd [expr {$y_bias + $bias_height - 0.4}]
    m2h $y_bias_vdd -2.7 [expr {$x_bias + 1.0}]
    via1 [expr {$x_bias + 1.0}] $y_bias_vdd
    via2 -2.5 $y_bias_vdd

    # supplies: met3 straps at both ends of the rows
    set y_vdd_top [expr {$y_top - 0.24}]
    set y_vss [expr {$y_stage}]
    set y_vdd_bottom [expr {$y_buffer + 0.24}]
    set y_inv_vdd [expr {$y_inv + $inv_height - 0.24}]
    foreach {x_vss x_vdd x_end} [list -1.5 -2.5 0.0 [expr {$row_end + 4.0}] [expr {$row_end + 5.0}] $row_end] {
        m3v $x_vss [expr {$x_vss < 0 ? 0.6 : $y_vss - 0.5}] [expr {$y_tie + 0.2}]
        m3v $x_vdd [expr {$y_vdd_bottom - 0.2}] [expr {max($y_inv_vdd, $x_vdd < 0 ? $y_bias_vdd : 0) + 0.2}]
        set x1 [expr {min($x_vdd, $x_end) - 0.2}]
        set x2 [expr {max($x_vdd, $x_end) + 0.2}]
        rect metal1 $x1 [expr {$y_vdd_top - 0.24}] $x2 [expr {$y_vdd_top + 0.24}]
        rect metal1 $x1 [expr {$y_vdd_bottom - 0.24}] [expr {max($x2, $x_buffer + 20 * $buffer_width)}] [expr {$y_vdd_bottom + 0.24}]
        rect metal1 [expr {min($x_vss, $x_end) - 0.2}] [expr {$y_vss - 0.48}] [expr {max($x_vss, $x_end) + 0.2}] [expr {$y_vss + 0.48}]
        foreach y [list $y_vdd_top $y_vdd_bottom] {
            via1 $x_vdd $y
            via2 $x_vdd $y
        }
        via1 $x_vss $y_vss
        via2 $x_vss $y_vss
        via2 $x_vss $y_tie
    }
    m2h $y_inv_vdd -2.7 [expr {$x_inv + 0.5}]
    via2 -2.5 $y_inv_vdd
    via1 [expr {$x_inv + 0.5}] $y_inv_vdd
    port_at vdd metal3 -2.5 [expr {$y_stage + 2.0}]
    port_at vss metal3 -1.5 [expr {$y_stage + 2.0}]
    label_at vbp metal2 [expr {$P * 0.5}] [expr {$y_stage + $vbp}]
    label_at vbn metal2 [expr {$P * 0.5}] [expr {$y_stage + $vbn}]
    save ring
}

draw_ring_stage
draw_ring_phasebuf ring_phasebuf
# dummy taps keep the gate load on mid but switch nothing
draw_ring_phasebuf ring_phasebuf_dummy 1
draw_ring_inv
draw_ring_bias
draw_ring
load ring
writeall force
gds write ring.gds
quit -noprompt
