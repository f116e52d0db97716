drc off
units microns
snap internal
cellname create vco_bank
load vco_bank

# HELPERS
proc rect {layer x0 y0 x1 y1} {
    set xl [expr {min($x0, $x1)}]
    set xh [expr {max($x0, $x1)}]
    set yl [expr {min($y0, $y1)}]
    set yh [expr {max($y0, $y1)}]
    box ${xl}um ${yl}um ${xh}um ${yh}um
    foreach type $layer {paint $type}
}

proc pad {layers x y w h} {
    rect $layers [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc tag {text layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $text c $layer
}

# The generators place a cell by its lower left corner, so each one is moved to its centre afterwards.
proc place {device name x y turn args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    if {$turn} {rotate 90}
    lassign [box values] x0 y0 x1 y1
    move e [expr {$x - ($x0 + $x1) / 2.0}]um
    move n [expr {$y - ($y0 + $y1) / 2.0}]um
    select clear
}

# TopVia1 needs 0.42 of TopMetal1 around it, so the cut area is kept well inside the pad.
proc bus_stack {x y} {
    pad {m5 m6} $x $y 2.0 2.0
    pad via5 $x $y 1.0 1.0
    pad {via6 m7} $x $y 2.0 2.0
}

# FLOORPLAN
set edge 4.2                 ;# inner edge of every bit's bottom plates
set track0 20.6              ;# first pull-up resistor
set track_pitch 2.4
set bus 31.5                 ;# tank bus centre
set bus_width 2.0
set unit 6.8                 ;# cap_cmim unit side
set cell_pitch [expr {$unit + 1.8}]   ;# cap_cmim array pitch
set finger 0.51              ;# switch finger pitch
set b_track {-0.9 -0.3 0.3 0.9}

# BIT ROWS
set y 0.0
foreach bit {3 2 1 0} {
    set nf [expr {7 << $bit}]
    set units [expr {1 << $bit}]
    set nx [expr {$units == 1 ? 1 : 2}]
    set ny [expr {$units / $nx}]
    set half [expr {$nf * $finger / 2.0}]
    set below [expr {max($half + 1.24, $ny * $cell_pitch / 2.0)}]
    set above [expr {max($half + 4.07, $ny * $cell_pitch / 2.0)}]
    set yc($bit) [expr {$y + $below}]
    set y [expr {$yc($bit) + $above + 1.7}]   ;# the arrays' row straps reach their edges, and TopMetal1 needs 1.64 apart
}
set top_edge [expr {$y + 1.31}]   ;# the bit lines end above the top row

proc bit_row {bit} {
    global yc edge track0 track_pitch bus bus_width unit cell_pitch finger b_track
    set c $yc($bit)
    set nf [expr {7 << $bit}]
    set units [expr {1 << $bit}]
    set nx [expr {$units == 1 ? 1 : 2}]
    set ny [expr {$units / $nx}]
    set half [expr {$nf * $finger / 2.0}]
    set plates [expr {$nx * $cell_pitch - 0.6}]
    set track [expr {$track0 + $bit * $track_pitch}]
    set bline [lindex $b_track $bit]
    if {$ny > 1} {
        set y_top [expr {$c + $cell_pitch / 2.0}]
        set y_bottom [expr {$bit == 3 ? $c + 1.5 * $cell_pitch : $c - $cell_pitch / 2.0}]
    } else {
        set y_top [expr {$c + 1.0}]
        set y_bottom [expr {$c - 2.0}]
    }

    # Switch, turned so that its fingers run across the centre line
    place sg13_lv_nmos XMS$bit 0 $c 1 w 2.5 l 0.13 nf $nf guard 1 conn_gates 1

    # Pull-downs above the switch
    set y_pull [expr {$c + $half + 2.52}]
    place sg13_lv_nmos XMA$bit -1.3 $y_pull 0 w 1 l 0.13 nf 1 guard 1
    place sg13_lv_nmos XMB$bit 1.3 $y_pull 0 w 1 l 0.13 nf 1 guard 1
    foreach s {-1 1} {
        rect m1 [expr {$s * 1.685}] [expr {$y_pull - 0.3}] [expr {$s * 2.75}] [expr {$y_pull + 0.3}]
        rect via2 [expr {$s * 0.945}] [expr {$y_pull - 0.3}] [expr {$s * 1.145}] [expr {$y_pull + 0.3}]
        rect m2 [expr {$s * 1.04}] [expr {$y_pull - 0.865}] [expr {$s * 1.56}] [expr {$y_pull - 0.575}]
        rect m1 [expr {$s * 1.76}] [expr {$c - 0.3}] [expr {$s * 2.75}] [expr {$c + 0.3}]
    }

    # Drains to the left bar, sources to the right bar
    for {set k 0} {$k <= $nf} {incr k} {
        set ys [expr {$c + ($k - $nf / 2.0) * $finger}]
        set s [expr {$k % 2 ? 1 : -1}]
        rect via2 [expr {$s * 0.25}] [expr {$ys - 0.1}] [expr {$s * 1.0}] [expr {$ys + 0.1}]
    }
    foreach s {-1 1} {
        rect m3 [expr {$s * 0.15}] [expr {$c - $half - 0.1}] [expr {$s * 1.07}] [expr {$y_pull + 0.3}]
        rect m3 [expr {$s * 0.15}] [expr {$y_pull - 0.3}] [expr {$s * 1.2}] [expr {$y_pull + 0.3}]
        rect m3 [expr {$s * 1.07}] [expr {$y_top - 0.4}] [expr {$s * 3.51}] [expr {$y_top + 0.4}]
        rect {via3 via4} [expr {$s * 2.89}] [expr {$y_top - 0.4}] [expr {$s * 3.51}] [expr {$y_top + 0.4}]
    }

    # Gate line below the switch and above the pull-downs
    set y_gate [expr {$c - $half - 1.04}]
    foreach s {-1 1} {
        rect m2 [expr {$s * 1.37}] [expr {$y_gate - 0.15}] [expr {$s * 1.57}] [expr {$c - $half + 0.1}]
    }
    rect m2 -1.57 [expr {$y_gate - 0.15}] 1.57 [expr {$y_gate + 0.15}]
    set y_pull_gate [expr {$y_pull + 0.725}]
    rect m2 -1.4 [expr {$y_pull_gate - 0.15}] 1.4 [expr {$y_pull_gate + 0.15}]
    foreach yg [list $y_gate $y_pull_gate] {
        pad {via2 via3} $bline $yg 0.3 0.3
        pad m3 $bline $yg 0.4 0.4
    }
    rect m4 [expr {$bline - 0.15}] [expr {$y_gate - 0.15}] [expr {$bline + 0.15}] $::top_edge
    tag b$bit m4 $bline [expr {$::top_edge - 0.3}]

    # Capacitor arrays
    set x_array [expr {$edge + $plates / 2.0}]
    set y_span [expr {$ny * $cell_pitch / 2.0 - 0.3}]
    foreach s {-1 1} side {A B} {
        place cap_cmim XC$side$bit [expr {$s * $x_array}] $c 0 w $unit l $unit nx $nx ny $ny
        if {$nx > 1} {
            rect m5 [expr {$s * ($edge + $cell_pitch - 0.65)}] [expr {$c - $y_span}] \
                [expr {$s * ($edge + $cell_pitch + 0.05)}] [expr {$c + $y_span}]
        }
    }
    set outer [expr {$edge + $plates}]

    # Each side alike: bottom plates to its switch bar, top plates to its tank bus
    foreach s {-1 1} {
        rect m5 [expr {$s * 2.89}] [expr {$y_top - 0.4}] [expr {$s * ($edge + 0.3)}] [expr {$y_top + 0.4}]
        rect m6 [expr {$s * ($edge + 1.8)}] [expr {$y_top - 0.82}] [expr {$s * ($bus - 1.0)}] [expr {$y_top + 0.82}]
        pad {m6 via6 m7} [expr {$s * $bus}] $y_top 2.0 2.0
    }

    # Pull-up resistors, switch node end at the top, joined to the bottom plates
    foreach s {-1 1} side {A B} {
        place rppd XR$side$bit [expr {$s * $track}] $::y_resistor 0 w 0.5 l 60 bar 0
        set y_end [expr {$::y_resistor + 30.24}]
        pad m2 [expr {$s * $track}] $y_end 0.4 0.5
        pad {via2 m3} [expr {$s * $track}] $y_end 0.36 0.37
        rect m3 [expr {$s * $track - 0.2}] [expr {$y_bottom - 0.4}] [expr {$s * $track + 0.2}] [expr {$y_end + 0.185}]
        pad {m3 via3 via4 m5} [expr {$s * $track}] $y_bottom 0.8 0.8
        rect m5 [expr {$s * ($outer - 0.3)}] [expr {$y_bottom - 0.4}] [expr {$s * $track}] [expr {$y_bottom + 0.4}]
    }
}

set y_resistor [expr {$yc(0) + 4.4 - 30.24}]
foreach bit {0 1 2 3} {bit_row $bit}

# Tank ends of the pull-ups
set y_tank [expr {$y_resistor - 30.24}]
foreach s {-1 1} {
    foreach bit {0 1 2 3} {
        pad {via2 m3 via3 m4} [expr {$s * ($track0 + $bit * $track_pitch)}] $y_tank 0.4 0.4
    }
    rect m4 [expr {$s * ($track0 - 0.2)}] [expr {$y_tank - 0.2}] [expr {$s * $bus}] [expr {$y_tank + 0.2}]
    pad {m4 via4} [expr {$s * $bus}] $y_tank 1.0 1.0
    # Half a micron low, to keep TopMetal1 clear of bit 3's tank pad above
    bus_stack [expr {$s * $bus}] [expr {$y_tank - 0.5}]
}

# VARACTOR ROWS
# Each pair is a coupling capacitor above its varactor, which sits against its mirror at the centre line.
proc varactor_pair {name control cap units y_cap_top} {
    global bus
    set plate [expr {$cap / 2.0 + 0.6}]
    set y_cap [expr {$y_cap_top - 0.3 - $plate}]
    set y_dev [expr {$y_cap - $plate - 4.95}]
    set half [expr {$units * 4 * 0.63 / 2.0 + 0.97}]
    set x_dev [expr {$half + 0.3}]
    set x_res 26.25
    foreach s {-1 1} n {1 2} {
        place cap_cmim XC$name$n [expr {$s * ($plate + 0.6)}] $y_cap 0 w $cap l $cap
        place sg13_lv_nmos XM$name$n [expr {$s * $x_dev}] $y_dev 0 w 5 l 0.25 nf [expr {$units * 4}] guard 1 conn_gates 1
        place rppd XR$name$n [expr {$s * $x_res}] $y_dev 1 w 0.5 l 9.6 bar 0

        # Tank side of the coupling capacitor
        rect m6 [expr {$s * ($plate + 0.6 + $cap / 2.0 - 1.0)}] [expr {$y_cap - 0.82}] [expr {$s * ($bus - 1.0)}] [expr {$y_cap + 0.82}]
        pad {m6 via6 m7} [expr {$s * $bus}] $y_cap 2.0 2.0

        # Varactor gate and its bias resistor to the bottom plate
        set x_gate [expr {$s * $x_dev}]
        rect m2 [expr {$x_gate - 0.4}] [expr {$y_dev + 2.62}] [expr {$x_gate + 0.4}] [expr {$y_dev + 4.45}]
        pad {via2 via3 via4} $x_gate [expr {$y_dev + 4.05}] 0.8 0.8
        set y_plate [expr {$y_cap - $plate + 0.5}]
        rect m5 [expr {$x_gate - 0.4}] [expr {$y_dev + 3.65}] [expr {$x_gate + 0.4}] $y_plate
        set x_inner [expr {$s * ($x_res - 5.04)}]
        pad {via2 m3 via3 via4} $x_inner $y_dev 0.8 0.8
        rect m5 [expr {$x_inner - 0.4}] [expr {$y_dev - 0.4}] [expr {$x_inner + 0.4}] $y_plate

        # Bias end of the resistor
        set x_outer [expr {$s * ($x_res + 5.04)}]
        pad {via2 m3} $x_outer $y_dev 0.4 0.4
        rect m3 [expr {$x_outer - 0.2}] [expr {$y_dev - 1.8}] [expr {$x_outer + 0.2}] [expr {$y_dev + 0.2}]
    }

    # Control node across both varactors, vgate under it
    set x_strip [expr {$x_dev + $units * 2 * 0.63 + 0.1}]
    rect m2 -$x_strip [expr {$y_dev - 0.5}] $x_strip [expr {$y_dev + 0.5}]
    tag $control m2 0 $y_dev
    set x_bias [expr {$x_res + 5.04 + 0.2}]
    rect m3 -$x_bias [expr {$y_dev - 1.8}] $x_bias [expr {$y_dev - 1.4}]
    return [list $y_dev [expr {$y_dev - 3.55}]]
}

lassign [varactor_pair VP vp 25.5 7 -2.0] y_vp y_next
lassign [varactor_pair VI vi 26.0 6 [expr {$y_next - 1.0}]] y_vi y_next
foreach s {-1 1} {
    set x [expr {$s * (26.25 + 5.04)}]
    rect m3 [expr {$x - 0.2}] [expr {$y_vi - 1.8}] [expr {$x + 0.2}] [expr {$y_vp - 1.4}]
}
tag vgate m3 [expr {-26.25 - 5.04}] [expr {$y_vp - 1.6}]

# FIXED CAPACITOR
# Two halves, one above the other and turned, so that each tank node has one top plate and one bottom plate.
set cf 15.11
set cf_half [expr {$cf / 2.0 + 0.6}]
set y_f1 [expr {$y_next - 1.3 - $cf_half}]
set y_f2 [expr {$y_f1 - 2 * $cf_half - 1.0}]
foreach name {XCF1 XCF2} y [list $y_f1 $y_f2] s {-1 1} {
    place cap_cmim $name 0 $y 0 w $cf l $cf
    # Top plate to the bus on side s, bottom plate to the other one
    rect m6 [expr {$s * ($cf / 2.0 - 1.2)}] [expr {$y - 0.82}] [expr {$s * ($bus - 1.0)}] [expr {$y + 0.82}]
    pad {m6 via6 m7} [expr {$s * $bus}] $y 2.0 2.0
    rect m5 [expr {-$s * ($cf_half - 0.3)}] [expr {$y - 0.5}] [expr {-$s * ($bus - 1.0)}] [expr {$y + 0.5}]
    bus_stack [expr {-$s * $bus}] $y
}
set y_fixed $y_f2

# TANK BUSES
set y_low [expr {$y_fixed - $cf_half - 1.0}]
set y_high [expr {$yc(0) + 2.0}]
foreach s {-1 1} net {outp outn} {
    rect m7 [expr {$s * ($bus - $bus_width / 2.0)}] $y_low [expr {$s * ($bus + $bus_width / 2.0)}] $y_high
    tag $net m7 [expr {$s * $bus}] [expr {$y_high - 1.0}]
}
# Ground rails beside the switches, which carry the pull-down sources
foreach s {-1 1} {
    rect m1 [expr {$s * 2.45}] [expr {$yc(3) - 0.3}] [expr {$s * 2.75}] [expr {$yc(0) + 6.0}]
}
tag vss m1 -2.6 $yc(0)

# OUTPUT
select top cell
port makeall
gds write vco_bank_magic.gds
quit -noprompt
