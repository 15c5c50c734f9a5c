# Mixer core layout: I and Q switching quads side by side, their rppd loads above

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out

# npn13G2 from the kit's cell library, kept as drawn there
gds readonly true
gds read [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_pr gds sg13g2_pr.gds]
load mixer_core -silent

set vias {}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# vias go in last, over the metal already painted
proc via {layer x y width height} {
    lappend ::vias [list $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch $::ports $name] + 1}]
}

proc npn {name x y mirrored} {
    box values 0 0 0 0
    if {$mirrored} {
        getcell npn13G2 v child 0 0 parent $x $y
    } else {
        getcell npn13G2 child 0 0 parent $x $y
    }
    identify $name
}

set ports {vdd vss ei_p ei_n eq_p eq_n loi_p loi_n loq_p loq_n i_p i_n q_p q_n}

# Floor plan
set pitch 6.7
set row_y {18.0 10.44 3.78 -3.78 -10.44 -18.0}
set ring 21.3
set ring_top 22.53
set ring_width 0.6
set bottom -24.0
set load_y 62.0
set strip_pitch 3.48
set out_track {p {23.6 24.1} n {24.7 25.2}}

# Switches of the quad: collector, base, emitter
set switch {1 {c_p lo_p e_p} 2 {c_n lo_n e_p} 3 {c_n lo_p e_n} 4 {c_p lo_n e_n}}

# Each row and each column holds every switch once, so all four centroids
# fall on the array's centre
set pattern {{1 2 3 4} {3 4 1 2} {2 1 4 3} {4 3 2 1}}

# Row tracks in Metal3, in the cell's own y (collector side up). Rows swap
# each pair in turn so that p and n see the same neighbours over the array.
set track_pairs {
    {c_p c_n e_p e_n lo_p lo_n}
    {c_n c_p e_n e_p lo_n lo_p}
    {c_p c_n e_n e_p lo_p lo_n}
    {c_n c_p e_p e_n lo_n lo_p}
}
set track_y {{1.70 2.15} {2.60 3.05} {0.12 0.57} {-0.57 -0.12} {-2.15 -1.70} {-3.05 -2.60}}

# Metal4 straps across the rows, p and n mirrored about the quad's centre line
set strap_x {c_p -1.0 c_n 1.0 lo_p -5.5 lo_n 5.5 e_p -8.0 e_n 8.0}

proc quad {tag xc nets} {
    global pitch row_y ring ring_top ring_width bottom switch pattern track_pairs track_y strap_x out_track

    # Dummy frame, every pin tied to the substrate ring
    for {set j 0} {$j < 6} {incr j} {
        set y [lindex $row_y $j]
        set mirrored [expr {$j % 2 == 0}]
        set sign [expr {$mirrored ? -1 : 1}]
        for {set i 0} {$i < 6} {incr i} {
            if {$j > 0 && $j < 5 && $i > 0 && $i < 5} continue
            set x [expr {$xc + ($i - 2.5) * $pitch}]
            npn dummy_${tag}_${j}_$i $x $y $mirrored
            rect metal1 [expr {$x - 0.975}] [expr {$y - 1.26 * $sign}] [expr {$x + 0.975}] [expr {$y + 1.25 * $sign}]
            if {$j == 0} {
                rect metal1 [expr {$x - 0.25}] $y [expr {$x + 0.25}] [expr {$ring_top - 0.3}]
            } elseif {$j == 5} {
                rect metal1 [expr {$x - 0.25}] $y [expr {$x + 0.25}] [expr {0.3 - $ring_top}]
            } else {
                set edge [expr {$i == 0 ? $xc - $ring + 0.3 : $xc + $ring - 0.3}]
                rect metal1 $x [expr {$y - 0.25}] $edge [expr {$y + 0.25}]
            }
        }
    }

    # Substrate ring, contacts 0.15 um inside its diffusion
    foreach {layer margin} {psd 0 psc 0.15} {
        set x1 [expr {$xc - $ring + $margin}]
        set x2 [expr {$xc + $ring - $margin}]
        set outer [expr {$ring_top - $margin}]
        set inner [expr {$ring_top - $ring_width + $margin}]
        rect $layer $x1 $inner $x2 $outer
        rect $layer $x1 [expr {-$outer}] $x2 [expr {-$inner}]
        rect $layer $x1 [expr {-$outer}] [expr {$x1 + $ring_width - 2 * $margin}] $outer
        rect $layer [expr {$x2 - $ring_width + 2 * $margin}] [expr {-$outer}] $x2 $outer
    }

    # Switching devices and their row tracks
    for {set r 0} {$r < 4} {incr r} {
        set y [lindex $row_y [expr {$r + 1}]]
        set sign [expr {$r % 2 == 0 ? 1 : -1}]
        set centre [dict create]
        foreach net [lindex $track_pairs $r] span $track_y {
            lassign $span low high
            rect metal3 [expr {$xc - 11.0}] [expr {$y + $sign * $low}] [expr {$xc + 11.0}] [expr {$y + $sign * $high}]
            dict set centre $net [expr {$y + $sign * ($low + $high) / 2.0}]
        }
        for {set c 0} {$c < 4} {incr c} {
            set x [expr {$xc + ($c - 1.5) * $pitch}]
            set number [lindex $pattern $r $c]
            lassign [dict get $switch $number] collector base emitter
            npn xq${tag}${number}_${r}_$c $x $y [expr {$sign < 0}]

            # stubs on the outer side of each device, mirrored about the centre line
            set stub [expr {$c < 2 ? $x - 0.45 : $x + 0.45}]
            foreach net [list $collector $base] pad {1.13 -1.13} {
                set from [expr {$y + $sign * $pad}]
                set to [dict get $centre $net]
                set end [expr {$to + ($to > $from ? 0.15 : -0.15)}]
                rect metal2 [expr {$stub - 0.15}] $from [expr {$stub + 0.15}] $end
                via via1 $stub $from 0.3 0.2
                via via2 $stub $to 0.3 0.3
            }
            via via2 $x [dict get $centre $emitter] 0.3 0.3
        }
        foreach net {c_p c_n lo_p lo_n e_p e_n} {
            via via3 [expr {$xc + [dict get $strap_x $net]}] [dict get $centre $net] 0.8 0.25
        }
    }

    # Straps: collectors up to the loads, LO and emitters down to the pins
    set reach {c_p -13.8 c_n -13.8 lo_p 9.0 lo_n 9.0 e_p 11.2 e_n 11.2}
    foreach net {c_p c_n} side {p n} {
        set x [expr {$xc + [dict get $strap_x $net]}]
        lassign [dict get $out_track $side] low high
        rect metal4 [expr {$x - 0.5}] [dict get $reach $net] [expr {$x + 0.5}] $high
        via via3 $x [expr {($low + $high) / 2.0}] 0.8 0.3
    }
    foreach net {lo_p lo_n e_p e_n} {
        set x [expr {$xc + [dict get $strap_x $net]}]
        rect metal4 [expr {$x - 0.5}] [dict get $reach $net] [expr {$x + 0.5}] [expr {$bottom + 0.5}]
        pin [dict get $nets $net] metal4 [expr {$x - 0.5}] $bottom [expr {$x + 0.5}] [expr {$bottom + 0.5}]
    }
}

# Load: ten rppd strips of 3 um, outer two as dummies tied to vdd, inner
# eight interleaved ABBAABBA so that both sides share one centroid
proc load {tag xc nets} {
    global load_y strip_pitch out_track ring_top

    box values 0 0 0 0
    getcell rppd_load child 0 0 parent $xc $load_y
    identify xl$tag

    set pad_low [expr {$load_y - 34.84}]
    set pad_high [expr {$load_y + 34.84}]
    set sides {d p n n p p n n p d}
    for {set k 0} {$k < 10} {incr k} {
        set x [expr {$xc + ($k - 4.5) * $strip_pitch}]
        via via2 $x $pad_high 2.0 0.3
        set side [lindex $sides $k]
        if {$side eq "d"} {
            rect metal3 [expr {$x - 1.0}] [expr {$pad_low - 0.3}] [expr {$x + 1.0}] [expr {$pad_high + 0.3}]
            via via2 $x $pad_low 2.0 0.3
            continue
        }
        lassign [dict get $out_track $side] low high
        set centre [expr {($low + $high) / 2.0}]
        rect metal2 [expr {$x - 0.3}] [expr {$centre - 0.15}] [expr {$x + 0.3}] $pad_low
        via via2 $x $centre 0.6 0.3
    }
    set left [expr {$xc - 3.5 * $strip_pitch - 0.6}]
    set right [expr {$xc + 3.5 * $strip_pitch + 0.6}]
    foreach side {p n} {
        lassign [dict get $out_track $side] low high
        rect metal3 [expr {$left + 1.0}] $low $right $high
        pin [dict get $nets $side] metal3 $left $low [expr {$left + 1.0}] $high
    }

    # guard ring of the load to the quad's substrate ring
    foreach x [list [expr {$xc - 17.72}] [expr {$xc + 17.72}]] {
        rect metal1 [expr {$x - 0.15}] [expr {$ring_top - 0.3}] [expr {$x + 0.15}] [expr {$load_y - 35.59}]
    }
}

# one generated load cell, placed by its own origin
box values 0 0 0 0
magic::gencell sg13g2::rppd generated w 3 l 69.2 nx 10 bar 0
set generated [instance list celldef generated]
select cell generated
delete
cellname rename $generated rppd_load

set x_i [expr {-$ring - 1.5}]
set x_q [expr {$ring + 1.5}]
quad i $x_i {c_p i_p c_n i_n lo_p loi_p lo_n loi_n e_p ei_p e_n ei_n}
quad q $x_q {c_p q_p c_n q_n lo_p loq_p lo_n loq_n e_p eq_p e_n eq_n}
load i $x_i {p i_p n i_n}
load q $x_q {p q_p n q_n}

# vdd rail over the top ends of both loads
set rail [expr {$load_y + 34.84}]
set rail_left [expr {$x_i - 4.5 * $strip_pitch - 1.0}]
set rail_right [expr {$x_q + 4.5 * $strip_pitch + 1.0}]
rect metal3 [expr {$rail_left + 2.0}] [expr {$rail - 0.3}] $rail_right [expr {$rail + 0.3}]
pin vdd metal3 $rail_left [expr {$rail - 0.3}] [expr {$rail_left + 2.0}] [expr {$rail + 0.3}]

# vss shield between the quads, Metal1 to Metal4, joining both substrate rings
rect metal1 [expr {$x_i + $ring - 0.3}] [expr {-$ring_top}] [expr {$x_q - $ring + 0.3}] $ring_top
foreach layer {metal2 metal3} {
    rect $layer -0.8 [expr {-$ring_top}] 0.8 $ring_top
}
rect metal4 -0.8 [expr {$bottom + 0.5}] 0.8 $ring_top
pin vss metal4 -0.8 $bottom 0.8 [expr {$bottom + 0.5}]
foreach y {-18.0 -6.0 6.0 18.0} {
    via via1 0 [expr {$y - 2.0}] 1.2 1.2
    via via2 0 $y 1.2 1.2
    via via3 0 [expr {$y + 2.0}] 1.2 1.2
}

foreach cut $vias {
    rect {*}$cut
}

# Magic's GDS, then the finished one with EXTBlock over the rppd bodies,
# which Magic leaves out
set written [file join $out mixer_core_magic.gds]
gds write $written
exec $::env(PYTHON_EXE) [file join $root layout extblock.py] $written [file join $out mixer_core.gds] >@ stdout 2>@ stderr
quit -noprompt
