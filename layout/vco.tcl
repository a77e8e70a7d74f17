# Drawn ring oscillator

drc off
snap internal
set grid 200

# Round to the 5 nm grid
proc on_grid {value} {
    global grid
    return [expr {round($value * $grid) / double($grid)}]
}

# Paint a box in um
proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

# Draw a minimum via centred on a point
proc via {kind x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $kind]
    box values [on_grid [expr {$x - $half}]]um [on_grid [expr {$y - $half}]]um \
        [on_grid [expr {$x + $half}]]um [on_grid [expr {$y + $half}]]um
    sky130::${kind}_draw
}

# Label a net, and number it if it is a port
proc pin {name layer x y {index 0}} {
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# Paint a tap strip under a rail
proc rail {kind x1 x2 centre} {
    set y1 [expr {$centre - 0.25}]
    set y2 [expr {$centre + 0.25}]
    rect ${kind}d [expr {$x1 - 0.12}] $y1 [expr {$x2 + 0.12}] $y2
    rect ${kind}c $x1 [expr {$centre - 0.085}] $x2 [expr {$centre + 0.085}]
    rect li [expr {$x1 - 0.08}] [expr {$centre - 0.085}] [expr {$x2 + 0.08}] [expr {$centre + 0.085}]
    rect mcon $x1 [expr {$centre - 0.085}] $x2 [expr {$centre + 0.085}]
    rect m1 [expr {$x1 - 0.12}] $y1 [expr {$x2 + 0.12}] $y2
}

# Place a kit transistor by the lower left corner of its diffusion
proc fet {name model w l nf x y contacts} {
    set params [dict merge [sky130::${model}_defaults] \
        [list w $w l $l nf $nf guard 0 topc [expr {$contacts ne "s"}] botc [expr {$contacts ne "n"}]]]
    load $name -silent
    sky130::${model}_draw $params

    # Locate the diffusion, because the generator centres the device on its contacts
    select top cell
    select area ndiff,ndiffc,nfet,pdiff,pdiffc,pfet,pfetlvt
    lassign [lmap value [select bbox] {on_grid [magic::i2u $value]}] left bottom right top
    set pitch [expr {($right - $left - 0.29) / $nf}]
    load vco -silent
    set origin_x [on_grid [expr {$x - $left}]]
    set origin_y [on_grid [expr {$y - $bottom}]]
    box values ${origin_x}um ${origin_y}um ${origin_x}um ${origin_y}um
    getcell $name child 0 0 parent ${origin_x}um ${origin_y}um
    set width [expr {$right - $left}]

    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$x + 0.145 + $i * $pitch}]
    }
    set reach [expr {[string match *pfet* $model] ? 0.32 : 0.275}]
    return [dict create strips $strips pitch $pitch bottom $y top [expr {$y + $w}] \
        padtop [expr {$y + $w + $reach}] padbottom [expr {$y - $reach}] \
        left $x right [expr {$x + $width}] lastpad [expr {$x + $width - $pitch / 2}]]
}

# Pick the strips of one parity (0 even, 1 odd)
proc pick {device parity} {
    set chosen {}
    set i 0
    foreach x [dict get $device strips] {
        if {$i % 2 == $parity} {
            lappend chosen $x
        }
        incr i
    }
    return $chosen
}

# Carry strips of one parity on m1 to a rail
proc extend {device parity y} {
    foreach x [pick $device $parity] {
        if {$y < [dict get $device bottom]} {
            rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [dict get $device bottom]
        } else {
            rect m1 [expr {$x - 0.115}] [dict get $device top] [expr {$x + 0.115}] $y
        }
    }
}

# Tie strips of one parity to an m2 bar at height y, from x1 if given
proc bar {device parity y {x1 ""} {x2 ""}} {
    set chosen [pick $device $parity]
    foreach x $chosen {
        via via1 $x $y
    }
    if {$x1 eq ""} {set x1 [expr {[lindex $chosen 0] - 0.13}]}
    if {$x2 eq ""} {set x2 [expr {[lindex $chosen end] + 0.13}]}
    rect m2 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
}

# Find the heights of the m2 bars on a device
proc upper {device} {return [expr {[dict get $device top] - 0.16}]}
proc lower {device} {return [expr {[dict get $device bottom] + 0.16}]}
proc middle {device} {return [expr {([dict get $device top] + [dict get $device bottom]) / 2.0}]}

# Draw a gate bar over the contacts above or below the fingers
proc gate {device side x1 {x2 ""}} {
    if {$x2 eq ""} {set x2 [expr {[dict get $device lastpad] + 0.05}]}
    if {$side eq "n"} {
        set pad [dict get $device padtop]
        rect m1 $x1 [expr {$pad - 0.115}] $x2 [expr {$pad + 0.215}]
    } else {
        set pad [dict get $device padbottom]
        rect m1 $x1 [expr {$pad - 0.215}] $x2 [expr {$pad + 0.115}]
    }
}

# Place a MIM capacitor by its right edge and top
proc mim {name w right top} {
    set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $w]]
    load $name -silent
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
    load vco -silent
    set half [expr {($w + 1.86) / 2.0}]
    set x [on_grid [expr {$right - $half}]]
    set y [on_grid [expr {$top - ($w + 0.4) / 2.0}]]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $name child 0 0 parent ${x}um ${y}um
}

load vco -silent

# Set the floorplan
set column 18.6
set first 9.2
set restore_x [expr {$first + 3 * $column}]
set right_end [expr {$restore_x + 5.5}]
set track 0.6
set return_track 1.6
set rail_vdd 6.52
set rail_vss -9.525
set band_rails {-13.45 -20.25 -27.85}
set rail_strip -38.8
set vss_trunk 0.5
set ibias_trunk 1.3
set vbp_trunk 2.1
set vdd_drop 2.75
set inverter_x 4.0
set ring_taps {-22.5 -29.8}

# Paint the well and the rails. The well reaches down to 0.1 um, where the generator's own
# well ends below the gate contacts of the p switches.
puts "vco: wells and rails"
rect nwell 0 0.1 [expr {$right_end + 0.4}] 9.8
rail ns 0.3 $right_end $rail_vdd
rail ps 0.5 $right_end $rail_vss
foreach y [concat $band_rails $rail_strip] {
    rail ps 0.5 $right_end $y
}

# Place the control bias. The long n diode and p sink get a strip of their own under the
# band bank, and the p diode sits in the row of the control p sources.
puts "vco: control bias"
set p_diode [fet p_diode sky130_fd_pr__pfet_01v8_lvt 2 0.7 6 2.8 3.92 s]
extend $p_diode 0 $rail_vdd
extend $p_diode 1 [dict get $p_diode padbottom]
set n_diode [fet n_diode sky130_fd_pr__nfet_01v8 2 2 29 2.8 [expr {$rail_strip + 0.6}] n]
extend $n_diode 0 $rail_strip
extend $n_diode 1 [dict get $n_diode padtop]
gate $n_diode n [expr {$ibias_trunk - 0.2}] [expr {[lindex [dict get $n_diode strips] end] + 0.115}]
set p_sink [fet p_sink sky130_fd_pr__nfet_01v8 2 2 29 2.8 [expr {$rail_strip - 2.6}] s]
extend $p_sink 0 $rail_strip
bar $p_sink 1 [middle $p_sink] [expr {$vbp_trunk - 0.2}]
gate $p_sink s [expr {$ibias_trunk - 0.2}]

# Draw the three stages
for {set k 1} {$k <= 3} {incr k} {
    puts "vco: stage $k"
    set x [expr {$first + ($k - 1) * $column}]
    set previous [expr {$k == 1 ? 3 : $k - 1}]
    set edge [expr {$x + 10.6}]

    # Place the current sources, fixed rows outside and control rows beside the switches
    set source_pa [fet source_pf$k sky130_fd_pr__pfet_01v8_lvt 2 0.7 15 [expr {$x + 0.6}] 7.12 n]
    extend $source_pa 0 $rail_vdd
    bar $source_pa 1 [middle $source_pa]
    set source_pb [fet source_pc$k sky130_fd_pr__pfet_01v8_lvt 2 0.7 15 [expr {$x + 0.6}] 3.92 s]
    extend $source_pb 0 $rail_vdd
    bar $source_pb 1 [middle $source_pb]
    set source_na [fet source_nc$k sky130_fd_pr__nfet_01v8 2 0.5 16 [expr {$x + 0.6}] [expr {$rail_vss + 0.6}] n]
    extend $source_na 0 $rail_vss
    bar $source_na 1 [middle $source_na]
    set source_nb [fet source_nf$k sky130_fd_pr__nfet_01v8 2 0.5 22 [expr {$x + 0.6}] [expr {$rail_vss - 2.6}] s]
    extend $source_nb 0 $rail_vss
    bar $source_nb 1 [middle $source_nb]

    # Place the switches and join their gates
    set switch_p [fet switch_p$k sky130_fd_pr__pfet_01v8 2 0.15 14 [expr {$x + 1.6}] 0.6 b]
    set n_width [expr {$k == 1 ? 2 : 1}]
    set switch_n [fet switch_n$k sky130_fd_pr__nfet_01v8 $n_width 0.15 13 [expr {$x + 1.6}] [expr {-0.6 - $n_width}] b]
    set far [expr {max([dict get $switch_p lastpad], [dict get $switch_n lastpad]) + 0.05}]
    gate $switch_p n [expr {$x + 1.0}]
    gate $switch_n s [expr {$x + 1.0}]
    rect m1 [expr {$x + 1.0}] [expr {[dict get $switch_n padtop] - 0.115}] $far [expr {[dict get $switch_p padbottom] + 0.115}]
    rect m1 [expr {$x + 0.95}] [expr {[dict get $switch_n padbottom] - 0.215}] [expr {$x + 1.35}] [expr {[dict get $switch_p padtop] + 0.215}]

    # Wire the ring node and the source node
    bar $switch_p 0 [upper $switch_p] "" [expr {$k == 1 ? $x + 9.875 : ""}]
    bar $switch_p 1 [lower $switch_p] "" [expr {$k == 1 ? $x + 10.315 : ""}]
    bar $switch_n 1 [upper $switch_n]
    rect m2 [expr {$x + 2.37}] [expr {[upper $switch_n] - 0.18}] [expr {$x + 2.63}] [expr {[lower $switch_p] + 0.18}]
    rect m2 [expr {$x + 5.87}] [expr {[upper $switch_p] - 0.18}] [expr {$x + 6.13}] [expr {[middle $source_pa] + 0.18}]
    via via2 [expr {$x + 2.5}] $track
    via via1 [expr {$x + 1.15}] $track
    via via2 [expr {$x + 1.15}] $track

    if {$k == 1} {
        # Add the enable pair
        set enable_p [fet enable_p1 sky130_fd_pr__pfet_01v8 1 0.15 1 [expr {$x + 9.6}] 0.6 b]
        set enable_n [fet enable_n1 sky130_fd_pr__nfet_01v8 2 0.15 13 [expr {$x + 1.6}] -5.775 b]
        set enable_x [lindex [dict get $enable_p strips] 0]
        via via1 $enable_x [upper $enable_p]
        via via1 [lindex [dict get $enable_p strips] 1] [lower $enable_p]
        rect m2 [expr {$enable_x - 0.13}] [expr {[upper $enable_p] - 0.18}] [expr {$enable_x + 0.13}] [expr {[upper $switch_p] + 0.18}]
        gate $enable_p n [expr {$x + 9.05}]
        gate $enable_p s [expr {$x + 9.05}]
        rect m1 [expr {$x + 9.05}] [expr {[dict get $enable_p padbottom] - 0.215}] [expr {$x + 9.35}] [expr {[dict get $enable_p padtop] + 0.215}]
        gate $enable_n n [expr {$x + 1.0}]
        gate $enable_n s [expr {$x + 1.0}] [expr {$x + 9.4}]
        rect m1 [expr {$x + 1.0}] [expr {[dict get $enable_n padbottom] - 0.215}] [expr {$x + 1.3}] [expr {[dict get $enable_n padtop] + 0.215}]
        via via1 [expr {$x + 9.2}] 0.2
        via via1 [expr {$x + 9.2}] [expr {[dict get $enable_n padbottom] - 0.05}]
        rect m2 [expr {$x + 9.07}] [expr {[dict get $enable_n padbottom] - 0.23}] [expr {$x + 9.33}] 0.38
        pin en m2 [expr {$x + 9.2}] -3.0 7

        # Wire the series node and the source node
        bar $switch_n 0 [lower $switch_n]
        bar $enable_n 0 [upper $enable_n]
        bar $enable_n 1 [lower $enable_n]
        rect m2 [expr {$x + 3.87}] [expr {[upper $enable_n] - 0.18}] [expr {$x + 4.13}] [expr {[lower $switch_n] + 0.18}]
        rect m2 [expr {$x + 4.87}] [expr {[middle $source_nb] - 0.18}] [expr {$x + 5.13}] [expr {[lower $enable_n] + 0.18}]
    } else {
        bar $switch_n 0 [lower $switch_n]
        rect m2 [expr {$x + 4.87}] [expr {[middle $source_nb] - 0.18}] [expr {$x + 5.13}] [expr {[lower $switch_n] + 0.18}]
    }

    # Place the band capacitors and their switches
    mim cap${k}b2 8.6 $edge -12.8
    mim cap${k}b1 5.35 $edge -23.18
    mim cap${k}b0 3.37 $edge -30.67
    set bit 2
    foreach fingers {4 2 1} bottom {-17.2 -24.0 -31.6} rail $band_rails {
        set bank [fet bank_switch$k$bit sky130_fd_pr__nfet_01v8 2.8 0.15 $fingers [expr {$edge + 1.5}] $bottom b]
        gate $bank s [expr {$edge + 0.9}]
        rect m1 [expr {$edge + 0.9}] [expr {[dict get $bank padbottom] - 0.215}] [expr {$edge + 1.2}] [expr {[dict get $bank padtop] + 0.215}]
        bar $bank 0 [upper $bank]
        set tap [lindex [dict get $bank strips] 0]
        rect m2 [expr {$tap - 0.13}] [upper $bank] [expr {$tap + 0.13}] $rail
        via via1 $tap $rail
        bar $bank 1 [lower $bank] [expr {$edge + 0.25}]
        via via2 [expr {$edge + 0.45}] [lower $bank]
        rect m3 [expr {$edge - 0.3}] [expr {[lower $bank] - 0.165}] [expr {$edge + 0.6}] [expr {[lower $bank] + 0.165}]
        set band_bar($bit) [dict get $bank padtop]

        # Place the keeper beside the switch and join its gate to the inverted band line
        set keeper [fet keeper$k$bit sky130_fd_pr__nfet_01v8 0.42 0.15 1 [expr {[dict get $bank right] + 0.6}] $bottom s]
        set keeper_x [dict get $keeper left]
        set ring [lindex [dict get $keeper strips] 1]
        bar $keeper 0 [lower $keeper] [expr {[lindex [pick $bank 1] end] - 0.13}]
        gate $keeper s $keeper_x
        set line [expr {$band_bar($bit) - 4.7}]
        rect m1 $keeper_x [expr {$line - 0.115}] [expr {$keeper_x + 0.3}] [dict get $keeper padbottom]
        set keeper_end($bit) [expr {$keeper_x + 0.3}]

        # Lift the ring side to m4
        set reach [expr {$bit == 2 ? $bottom + 0.9 : [lindex $ring_taps [expr {$bit == 0}]]}]
        rect m1 [expr {$ring - 0.115}] [dict get $keeper top] [expr {$ring + 0.115}] $reach
        via via1 $ring $reach
        via via2 $ring $reach
        via via3 $ring $reach
        rect m3 [expr {$ring - 0.25}] [expr {$reach - 0.25}] [expr {$ring + 0.25}] [expr {$reach + 0.25}]
        set keeper_ring($bit) $ring
        set keeper_reach($bit) $reach
        incr bit -1
    }

    # Run the ring node from the spine to the keepers on m4, through the gaps between the
    # capacitors. Each bottom plate also has an m4 strip along its capacitor's right edge, and
    # m3 must keep 1.2 um from the plates, so the keepers take their vias beyond the switches.
    foreach y $ring_taps far [list $keeper_ring(2) $keeper_ring(0)] {
        rect m4 [expr {$edge - 3.2}] [expr {$y - 0.15}] [expr {$far + 0.165}] [expr {$y + 0.15}]
    }
    rect m4 [expr {$keeper_ring(2) - 0.165}] [lindex $ring_taps 0] [expr {$keeper_ring(2) + 0.165}] $keeper_reach(2)

    # Drop the ring node to the capacitor top plates
    via via3 [expr {$edge - 2.9}] $track
    set spine_top [expr {$k == 3 ? $return_track + 0.15 : $track + 0.2}]
    rect m4 [expr {$edge - 3.2}] -34.3 [expr {$edge - 2.6}] $spine_top
    foreach row {pa pb na nb} {
        set last_pad($row) [dict get [set source_$row] lastpad]
    }
}

# Draw the shared gate lines
puts "vco: bias and band lines"
gate $source_pa n [expr {$first + 0.2}] [expr {$last_pad(pa) + 0.05}]
gate $source_pb s [expr {$vbp_trunk - 0.2}] [expr {$last_pad(pb) + 0.05}]
gate $source_na n [expr {$ibias_trunk - 0.2}] [expr {$last_pad(na) + 0.05}]
gate $source_nb s [expr {$first + 0.2}] [expr {$last_pad(nb) + 0.05}]
foreach bit {0 1 2} {
    set pad $band_bar($bit)
    rect m1 0 [expr {$pad - 0.115}] [expr {$first + 2 * $column + 14.5}] [expr {$pad + 0.215}]
}

# Bring vdd down on m2 to the band inverters
puts "vco: band inverters"
via via1 $vdd_drop $rail_vdd
set x $inverter_x
rect m2 [expr {$vdd_drop - 0.15}] [expr {$band_bar(0) - 4.035}] [expr {$vdd_drop + 0.15}] [expr {$rail_vdd + 0.18}]

# Draw an inverter at the left end of each band row, and run its output below the switches
foreach bit {0 1 2} {
    set pad $band_bar($bit)
    set rail [lindex $band_rails [expr {2 - $bit}]]
    set line [expr {$pad - 4.7}]
    set inverter_n [fet band_inv_n$bit sky130_fd_pr__nfet_01v8 0.42 0.15 1 $x [expr {$pad - 1.22}] s]
    set inverter_p [fet band_inv_p$bit sky130_fd_pr__pfet_01v8 0.84 0.15 1 $x [expr {$pad - 3.255}] n]
    lassign [dict get $inverter_n strips] source drain

    # Join the gates to the band line
    rect m1 [expr {$x - 0.6}] [expr {$pad - 2.21}] [expr {[dict get $inverter_n lastpad] + 0.05}] [expr {$pad - 1.38}]
    rect m1 [expr {$x - 0.6}] [expr {$pad - 2.21}] [expr {$x - 0.3}] $pad

    # Ground the n source on the rail above
    rect m1 [expr {$source - 0.115}] [dict get $inverter_n top] [expr {$source + 0.115}] [expr {$pad - 0.45}]
    via via1 $source [expr {$pad - 0.45}]
    rect m2 [expr {$source - 0.13}] [expr {$pad - 0.45}] [expr {$source + 0.13}] $rail
    via via1 $source $rail

    # Tie the p source and its well to vdd
    set tap [expr {$pad - 3.855}]
    rail ns [expr {$x - 0.3}] [expr {$x + 0.3}] $tap
    rect nwell [expr {$x - 0.6}] [expr {$tap - 0.43}] [expr {$x + 0.91}] [expr {$pad - 2.835}]
    extend $inverter_p 0 $tap
    via via1 [expr {$x - 0.1}] $tap
    rect m2 [expr {$vdd_drop - 0.15}] [expr {$tap - 0.18}] [expr {$x + 0.03}] [expr {$tap + 0.18}]

    # Join the drains to the inverted line
    via via1 $drain [middle $inverter_n]
    via via1 $drain [middle $inverter_p]
    via via1 $drain $line
    rect m2 [expr {$drain - 0.13}] $line [expr {$drain + 0.13}] [middle $inverter_n]
    rect m1 [expr {$x + 0.4}] [expr {$line - 0.115}] $keeper_end($bit) [expr {$line + 0.215}]
}

# Join the control and ground lines at the left end
via via1 $vbp_trunk [expr {[dict get $source_pb padbottom] - 0.05}]
rect m2 [expr {$vbp_trunk - 0.13}] [expr {[middle $p_sink] - 0.18}] [expr {$vbp_trunk + 0.13}] [expr {[dict get $source_pb padbottom] + 0.13}]
via via1 $ibias_trunk [expr {[dict get $source_na padtop] + 0.05}]
via via1 $ibias_trunk [expr {[dict get $n_diode padtop] + 0.05}]
via via1 $ibias_trunk [expr {[dict get $p_sink padbottom] - 0.05}]
rect m2 [expr {$ibias_trunk - 0.13}] [expr {[dict get $p_sink padbottom] - 0.23}] \
    [expr {$ibias_trunk + 0.13}] [expr {[dict get $source_na padtop] + 0.23}]
foreach y [concat $rail_vss $band_rails $rail_strip] {
    via via1 $vss_trunk $y
}
rect m2 [expr {$vss_trunk - 0.13}] [expr {$rail_strip - 0.18}] [expr {$vss_trunk + 0.13}] [expr {$rail_vss + 0.18}]

# Run the ring wires
puts "vco: ring wires"
for {set k 1} {$k <= 3} {incr k} {
    set x [expr {$first + ($k - 1) * $column}]
    rect m3 [expr {$x + 2.35}] [expr {$track - 0.15}] [expr {$x + $column + 1.35}] [expr {$track + 0.15}]
    pin n$k m3 [expr {$x + 4.0}] $track
}

# Return n3 to the first stage on m4, because an m3 wire beside n1 and n2 couples to them
# and slows the ring.
via via3 [expr {$first + 1.15}] $track
rect m3 [expr {$first + 0.9}] [expr {$track - 0.25}] [expr {$first + 1.4}] [expr {$track + 0.25}]
rect m4 [expr {$first + 0.95}] [expr {$track - 0.2}] [expr {$first + 1.35}] [expr {$return_track + 0.15}]
rect m4 [expr {$first + 0.95}] [expr {$return_track - 0.15}] [expr {$first + 2 * $column + 8.0}] [expr {$return_track + 0.15}]

# Draw the level restore
puts "vco: level restore"
set x $restore_x
set restore_p [fet restore1_p sky130_fd_pr__pfet_01v8 1 0.15 1 [expr {$x + 1.6}] 0.6 b]
set restore_n [fet restore1_n sky130_fd_pr__nfet_01v8 1 0.15 1 [expr {$x + 1.6}] -1.6 b]
set out_p [fet restore2_p sky130_fd_pr__pfet_01v8 2 0.15 2 [expr {$x + 3.2}] 0.6 b]
set out_n [fet restore2_n sky130_fd_pr__nfet_01v8 2 0.15 1 [expr {$x + 3.2}] -2.6 b]
foreach {p n start} [list $restore_p $restore_n [expr {$x + 1.0}] $out_p $out_n [expr {$x + 2.6}]] {
    gate $p n $start
    gate $n s $start
    rect m1 $start [expr {[dict get $n padtop] - 0.115}] [expr {max([dict get $p lastpad], [dict get $n lastpad]) + 0.05}] \
        [expr {[dict get $p padbottom] + 0.115}]
    rect m1 [expr {$start - 0.05}] [expr {[dict get $n padbottom] - 0.215}] [expr {$start + 0.35}] [expr {[dict get $p padtop] + 0.215}]
    set supply [lindex [dict get $p strips] 0]
    bar $p 0 [upper $p]
    rect m2 [expr {$supply - 0.13}] [upper $p] [expr {$supply + 0.13}] $rail_vdd
    via via1 $supply $rail_vdd
    set ground [lindex [dict get $n strips] 0]
    bar $n 0 [lower $n]
    rect m2 [expr {$ground - 0.13}] $rail_vss [expr {$ground + 0.13}] [lower $n]
    via via1 $ground $rail_vss
}
via via1 [expr {$x + 1.15}] $track
via via2 [expr {$x + 1.15}] $track
bar $restore_p 1 [lower $restore_p] "" [expr {$x + 2.88}]
bar $restore_n 1 [upper $restore_n]
set node [lindex [dict get $restore_p strips] 1]
rect m2 [expr {$node - 0.13}] [expr {[upper $restore_n] - 0.18}] [expr {$node + 0.13}] [expr {[lower $restore_p] + 0.18}]
via via1 [expr {$x + 2.75}] [lower $restore_p]
pin restore m2 $node 0
bar $out_p 1 [lower $out_p]
bar $out_n 1 [upper $out_n]
set node [lindex [dict get $out_p strips] 1]
rect m2 [expr {$node - 0.17}] [expr {[upper $out_n] - 0.18}] [expr {$node + 0.13}] [expr {[lower $out_p] + 0.18}]

# Label the ports in the schematic's order
pin ibias m2 $ibias_trunk -8.0 1
pin vbnf m1 [expr {$first + 0.4}] [expr {[dict get $source_nb padbottom] - 0.05}] 2
pin vbpf m1 [expr {$first + 0.4}] [expr {[dict get $source_pa padtop] + 0.05}] 3
pin band0 m1 0.15 [expr {$band_bar(0) + 0.05}] 4
pin band1 m1 0.15 [expr {$band_bar(1) + 0.05}] 5
pin band2 m1 0.15 [expr {$band_bar(2) + 0.05}] 6
pin out m2 [expr {$node - 0.02}] 0 8
pin vdd m1 0.4 [expr {$rail_vdd + 0.2}] 9
pin vss m1 0.9 [expr {$rail_vss + 0.2}] 10

# Write the layout
select top cell
puts [format "vco: %.2f um by %.2f um" [magic::i2u [box width]] [magic::i2u [box height]]]
gds write vco.gds
quit -noprompt
