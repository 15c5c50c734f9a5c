# Mixer core layout: I and Q switching quads side by side, their rppd loads above

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out

# npn13G2 from the kit's cell library, kept as drawn there
gds readonly true
gds read [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_pr gds sg13g2_pr.gds]
load mixer_core -silent

# SG13G2 Layout Rules, sections 5.16 to 5.20: widths, spaces of wide lines, cuts
set grid 0.005
set min_width {metal1 0.16 metal2 0.2 metal3 0.2 metal4 0.2}
set space {metal1 0.22 metal2 0.24 metal3 0.24 metal4 0.24}
set cut 0.19
set cut_space 0.22
# Magic draws a via 0.005 um beyond its cuts, and a wire covers that by 0.045 more
set via_border 0.005
set endcap 0.045

# SG13G2 Process Specification, section 2.15 Maximum Current Densities (11 years
# at 105 C): mA per um of width, mA per cut
set limit {metal1 1.0 metal2 2.0 metal3 2.0 metal4 2.0}
set cut_limit 0.4

# Floor plan
set strip_width 3.0
set ring_gap 0.6
set ring_width 0.6
set contact_inset 0.15
set signal_width 0.45
set strap_width 1.0
set shield_width 1.6
set pin_length 1.0

set ports {vdd vss ei_p ei_n eq_p eq_n loi_p loi_n loq_p loq_n i_p i_n q_p q_n}

# Switches of the quad: collector, base, emitter
set switch {1 {c_p lo_p e_p} 2 {c_n lo_n e_p} 3 {c_n lo_p e_n} 4 {c_p lo_n e_n}}

# Each row and each column holds every switch once, so all four centroids
# fall on the array's centre
set pattern {{1 2 3 4} {3 4 1 2} {2 1 4 3} {4 3 2 1}}
set rows [llength $pattern]

# Row tracks in Metal3, collector pair above the device, emitter pair over it
# and LO pair below (in its own y). Rows swap each pair in turn so that p and n
# see the same neighbours over the array.
set track_nets {
    {c_p c_n e_p e_n lo_p lo_n}
    {c_n c_p e_n e_p lo_n lo_p}
    {c_p c_n e_n e_p lo_p lo_n}
    {c_n c_p e_p e_n lo_n lo_p}
}

proc snap {x} {
    expr {round($x / $::grid) * $::grid}
}

proc middle {low high} {
    snap [expr {($low + $high) / 2.0}]
}

# Width for a share of a DC current, in steps of two grid units so that a
# wire centred on the grid keeps its edges on it
proc width {layer load {share 1}} {
    set need [expr {[dict get $::amps $load] / double($share) / [dict get $::limit $layer]}]
    set step [expr {2 * $::grid}]
    expr {max([dict get $::min_width $layer], ceil($need / $step - 1e-6) * $step)}
}

proc cuts {load {share 1}} {
    expr {max(1, int(ceil([dict get $::amps $load] / double($share) / $::cut_limit - 1e-6)))}
}

# side of a via holding n cuts in a line, and of the metal that lands on it
proc span {n} {
    expr {$n * $::cut + ($n - 1) * $::cut_space + 2 * $::via_border}
}

proc landing {n} {
    expr {[span $n] + 2 * $::endcap}
}

# cuts in as many columns as a wire's width takes, then in rows
proc array_of {count room} {
    set fit [expr {int(($room - [landing 1] + $::cut + $::cut_space) / ($::cut + $::cut_space))}]
    set columns [expr {max(1, min($count, $fit))}]
    list $columns [expr {int(ceil(double($count) / $columns))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# vias go in last, over the metal already painted
set vias {}
proc via {layer x y columns {rows 1}} {
    set half_x [expr {[span $columns] / 2.0}]
    set half_y [expr {[span $rows] / 2.0}]
    lappend ::vias [list $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch $::ports $name] + 1}]
}

proc npn {name x y {orientation {}}} {
    box values 0 0 0 0
    getcell npn13G2 {*}$orientation child 0 0 parent $x $y
    identify $name
}

# bounding box of the paint of some layers inside a box, subcells included
proc extent {layers x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    select clear
    select area $layers
    if {[lindex [what -list] 0] eq ""} {
        error "mixer_core: no $layers in $x1 $y1 $x2 $y2"
    }
    set found [select bbox]
    select clear
    return $found
}

# substrate ring around a box: diffusion, and contacts with Metal1 inside it
proc ring {x1 y1 x2 y2} {
    global ring_width contact_inset
    foreach {layer margin} [list psd 0 psc $contact_inset] {
        set a1 [expr {$x1 - $ring_width + $margin}]
        set b1 [expr {$y1 - $ring_width + $margin}]
        set a2 [expr {$x2 + $ring_width - $margin}]
        set b2 [expr {$y2 + $ring_width - $margin}]
        set side [expr {$ring_width - 2 * $margin}]
        rect $layer $a1 $b1 $a2 [expr {$b1 + $side}]
        rect $layer $a1 [expr {$b2 - $side}] $a2 $b2
        rect $layer $a1 $b1 [expr {$a1 + $side}] $b2
        rect $layer [expr {$a2 - $side}] $b1 $a2 $b2
    }
}

# Load resistors as the schematic sizes them
set netlist [open [file join $root circuits load.spice]]
set sizes {}
foreach line [split [read $netlist] \n] {
    if {[regexp -nocase {^x\S*\s+\S+\s+\S+\s+\S+\s+rppd\s.*\mw=(\S+)\s.*\ml=(\S+)} $line -> w l]} {
        lappend sizes [list [expr {$w * 1e6}] [expr {$l * 1e6}]]
    }
}
close $netlist
if {[llength $sizes] != 2 || [lindex $sizes 0] != [lindex $sizes 1]} {
    error "mixer_core: expected two equal rppd loads in load.spice, found $sizes"
}
lassign [lindex $sizes 0] load_width load_length
set strips [expr {round($load_width / $strip_width)}]
if {abs($strips * $strip_width - $load_width) > 1e-6 || $strips % 2} {
    error "mixer_core: a load of $load_width um is no even number of $strip_width um strips"
}

# Strips ABBA..ABBA between two dummies on vdd, so that both sides share one centroid
set sides d
for {set k 0} {$k < $strips / 2} {incr k} {
    lappend sides p n n p
}
lappend sides d

# Largest DC current of any bench, mA: through the vdd pin and rail, each
# load's supply and output net, each quad emitter net and its straps, each clamp
set amps {vdd 4.5 output 2.5 emitter 2.0 clamp 0.6}
set rail_width [width metal3 vdd]
set output_width [width metal3 output]
set collector_strap [width metal4 output]
set emitter_strap [width metal4 emitter]
set clamp_bar [width metal1 clamp]
set clamp_landing [width metal2 clamp]

# A row track, a device's stub and a strip's tap carry their share
set collector_track [width metal3 output $rows]
set emitter_track [width metal3 emitter $rows]
set collector_stub [expr {max([width metal2 output $rows], [landing [cuts output $rows]])}]
set base_stub [expr {max([dict get $min_width metal2], [landing 1])}]
set tap_width [expr {max([width metal2 output $strips], [landing 1])}]

# The kit's npn13G2 about its origin: outline, pads and emitter plate
box values 0 0 0 0
getcell npn13G2 child 0 0 parent 0 0
set npn_box [box values]
identify probe
expand
lassign $npn_box left bottom right top
set pads [extent allm1 {*}$npn_box]
findlabel probe/E
set emitter_y [lindex [box values] 1]
set emitter_m1 [extent allm1 $left $emitter_y $right [expr {$emitter_y + $grid}]]
set beside [expr {[lindex $emitter_m1 2] + $grid}]
set collector_pad [extent allm1 $beside $emitter_y $right $top]
set base_pad [extent allm1 $beside $bottom $right $emitter_y]
set plate [extent allm2 {*}$npn_box]
select cell probe
delete
set collector_y [middle [lindex $collector_pad 1] [lindex $collector_pad 3]]
set base_y [middle [lindex $base_pad 1] [lindex $base_pad 3]]
set pad_x [middle [lindex $pads 0] [lindex $pads 2]]
set plate_y [middle [lindex $plate 1] [lindex $plate 3]]
set cell_w [expr {$right - $left}]
set cell_h [expr {$top - $bottom}]

# The generated load cell: strips, head metal and guard ring about its origin
box values 0 0 0 0
magic::gencell sg13g2::rppd generated w $strip_width l $load_length nx [llength $sides] bar 0
set generated [instance list celldef generated]
select cell generated
delete
cellname rename $generated rppd_load
box values 0 0 0 0
getcell rppd_load child 0 0 parent 0 0
set load_box [box values]
identify probe
expand
set guard [instance list abutment probe]
set strip_x {}
for {set k 0} {$k < [llength $sides]} {incr k} {
    findlabel probe/R1_$k
    lassign [box values] x head_y
    lappend strip_x $x
}
findlabel probe/R2_0
set heads [lsort -real [list $head_y [lindex [box values] 1]]]
lassign $load_box load_left load_bottom load_right load_top
set strip [lindex $strip_x 0]
set divide [middle {*}$heads]
set head_low [extent allm2 $strip $load_bottom [expr {$strip + $grid}] $divide]
set head_high [extent allm2 $strip $divide [expr {$strip + $grid}] $load_top]
select cell probe
delete
set head_low [middle [lindex $head_low 1] [lindex $head_low 3]]
set head_high [middle [lindex $head_high 1] [lindex $head_high 3]]

# Quad: cells abutting in a square, the outer ones dummies, centred on y = 0
set frame [expr {$rows + 2}]
set frame_w [expr {$frame * $cell_w / 2.0}]
set frame_h [expr {$frame * $cell_h / 2.0}]
set ring_x [expr {$frame_w + $ring_gap + $ring_width}]
set ring_y [expr {$frame_h + $ring_gap + $ring_width}]
set foot [expr {-$ring_y - $pin_length}]

set s3 [dict get $space metal3]
set low [expr {[lindex $collector_pad 3] + $s3}]
set track_y [list [list $low [expr {$low + $collector_track}]]]
set low [expr {$low + $collector_track + $s3}]
lappend track_y [list $low [expr {$low + $collector_track}]]
lappend track_y [list [expr {$plate_y + $s3 / 2}] [expr {$plate_y + $s3 / 2 + $emitter_track}]]
lappend track_y [list [expr {$plate_y - $s3 / 2 - $emitter_track}] [expr {$plate_y - $s3 / 2}]]
set high [expr {[lindex $base_pad 1] - $s3}]
lappend track_y [list [expr {$high - $signal_width}] $high]
set high [expr {$high - $signal_width - $s3}]
lappend track_y [list [expr {$high - $signal_width}] $high]
set row_cuts [dict create c_p [cuts output $rows] c_n [cuts output $rows] \
    e_p [cuts emitter $rows] e_n [cuts emitter $rows] lo_p 1 lo_n 1]

# Metal4 straps, p and n mirrored about the quad's centre line
set quarter [expr {$cell_w / 4.0}]
set strap_x [dict create c_p -$quarter c_n $quarter]
dict set strap_x lo_p [expr {-3 * $quarter}]
dict set strap_x lo_n [expr {3 * $quarter}]
dict set strap_x e_p [expr {-5 * $quarter}]
dict set strap_x e_n [expr {5 * $quarter}]
set strap_w [dict create lo_p $strap_width lo_n $strap_width e_p $emitter_strap e_n $emitter_strap]
set track_half [expr {max(($rows - 1) * $cell_w / 2.0 + [landing 2] / 2.0, 5 * $quarter + $emitter_strap / 2.0)}]

# Clamps: one pair per path above its quad, abutting, the second turned by 180
# degrees about a point between the output tracks. The load's taps pass down
# beside their emitter plates.
set clamp_dx $right
set clamp_reach [expr {max($top, -$bottom)}]
foreach x $strip_x side $sides {
    set clear [expr {abs(abs($x) - $clamp_dx) - ([lindex $plate 2] - [lindex $plate 0]) / 2.0 - $tap_width / 2.0}]
    if {$side ne "d" && $clear < [dict get $space metal2]} {
        error "mixer_core: the tap at $x um runs over a clamp's emitter plate"
    }
}
set clamp_y [expr {$ring_y + $ring_gap + $clamp_reach}]
set clamp_ring_x [expr {$clamp_dx + $right + $ring_gap + $ring_width}]
set clamp_ring_y [expr {$clamp_y + $clamp_reach + $ring_gap + $ring_width}]
set out_low [expr {$clamp_y + $s3 / 2}]
set out_high [expr {max($out_low + $output_width, $clamp_y + $collector_y + [span 1] / 2.0)}]
set out_track [dict create p [list $out_low $out_high] n [list [expr {2 * $clamp_y - $out_high}] [expr {2 * $clamp_y - $out_low}]]]

set load_y [expr {$clamp_ring_y + $ring_gap - $load_bottom}]
set x_q [expr {max($ring_x, $load_right) + $shield_width / 2.0 + $ring_gap}]
set x_i [expr {-$x_q}]

proc quad {tag xc nets} {
    global cell_w cell_h left bottom top frame frame_w frame_h ring_x ring_y ring_gap ring_width
    global switch pattern rows track_nets track_y row_cuts strap_x strap_w track_half out_track
    global pads pad_x collector_y base_y collector_stub base_stub collector_strap signal_width foot pin_length

    # Dummy frame, every pin tied to the substrate ring
    lassign $pads x1 y1 x2 y2
    set half [expr {$signal_width / 2.0}]
    for {set j 0} {$j < $frame} {incr j} {
        set mirrored [expr {$j % 2 == 0}]
        set sign [expr {$mirrored ? -1 : 1}]
        set cell_bottom [expr {$frame_h - ($j + 1) * $cell_h}]
        set y [expr {$mirrored ? $cell_bottom + $top : $cell_bottom - $bottom}]
        set row_y($j) $y
        for {set i 0} {$i < $frame} {incr i} {
            set x [expr {$xc - $frame_w + $i * $cell_w - $left}]
            if {$j > 0 && $j < $frame - 1 && $i > 0 && $i < $frame - 1} {
                lappend inner_x($j) $x
                continue
            }
            npn dummy_${tag}_${j}_$i $x $y [expr {$mirrored ? "v" : ""}]
            rect metal1 [expr {$x + $x1}] [expr {$y + $sign * $y1}] [expr {$x + $x2}] [expr {$y + $sign * $y2}]
            if {$j == 0 || $j == $frame - 1} {
                set edge [expr {($j == 0 ? 1 : -1) * ($ring_y - $ring_width / 2.0)}]
                rect metal1 [expr {$x - $half}] $y [expr {$x + $half}] $edge
            } else {
                set edge [expr {$xc + ($i == 0 ? -1 : 1) * ($ring_x - $ring_width / 2.0)}]
                rect metal1 $x [expr {$y - $half}] $edge [expr {$y + $half}]
            }
        }
    }
    ring [expr {$xc - $frame_w - $ring_gap}] [expr {-$frame_h - $ring_gap}] [expr {$xc + $frame_w + $ring_gap}] [expr {$frame_h + $ring_gap}]

    # Switching devices, their row tracks and the cuts down to each device
    for {set r 0} {$r < $rows} {incr r} {
        set y $row_y([expr {$r + 1}])
        set sign [expr {$r % 2 == 0 ? 1 : -1}]
        set centre [dict create]
        foreach net [lindex $track_nets $r] span $track_y {
            lassign $span low high
            rect metal3 [expr {$xc - $track_half}] [expr {$y + $sign * $low}] [expr {$xc + $track_half}] [expr {$y + $sign * $high}]
            dict set centre $net [expr {$y + $sign * ($low + $high) / 2.0}]
        }
        for {set c 0} {$c < $rows} {incr c} {
            set x [expr {[lindex $inner_x([expr {$r + 1}]) $c] + $pad_x}]
            set number [lindex $pattern $r $c]
            lassign [dict get $switch $number] collector base emitter
            npn xq${tag}${number}_${r}_$c [expr {$x - $pad_x}] $y [expr {$sign < 0 ? "v" : ""}]
            foreach net [list $collector $base] pad [list $collector_y $base_y] stub [list $collector_stub $base_stub] {
                set from [expr {$y + $sign * $pad}]
                set to [dict get $centre $net]
                set overhang [expr {[span 1] / 2.0 * ($to > $from ? 1 : -1)}]
                rect metal2 [expr {$x - $stub / 2.0}] [expr {$from - $overhang}] [expr {$x + $stub / 2.0}] [expr {$to + $overhang}]
                via via1 $x $from [dict get $row_cuts $net]
                via via2 $x $to [dict get $row_cuts $net]
            }
            via via2 $x [dict get $centre $emitter] [dict get $row_cuts $emitter]
        }
        dict for {net offset} $strap_x {
            via via3 [expr {$xc + $offset}] [dict get $centre $net] [dict get $row_cuts $net]
            lappend reach($net) [dict get $centre $net]
        }
    }

    # Straps: collectors up to the output tracks, LO and emitters down to the pins
    set overhang [expr {[span 1] / 2.0 + $::endcap}]
    set half [expr {$collector_strap / 2.0}]
    foreach net {c_p c_n} side {p n} {
        set x [expr {$xc + [dict get $strap_x $net]}]
        lassign [dict get $out_track $side] low high
        rect metal4 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$reach($net)] - $overhang}] [expr {$x + $half}] $high
        via via3 $x [middle $low $high] {*}[array_of [cuts output] $collector_strap]
    }
    foreach net {lo_p lo_n e_p e_n} {
        set x [expr {$xc + [dict get $strap_x $net]}]
        set half [expr {[dict get $strap_w $net] / 2.0}]
        rect metal4 [expr {$x - $half}] [expr {$foot + $pin_length}] [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$reach($net)] + $overhang}]
        pin [dict get $nets $net] metal4 [expr {$x - $half}] $foot [expr {$x + $half}] [expr {$foot + $pin_length}]
    }
}

# Clamp pair of one path, each drawn in its own frame: collector and base joined
# on Metal1 and cut up to the track above, emitter cut up to the track below
proc clamps {tag xc} {
    global clamp_dx clamp_y clamp_ring_x clamp_reach ring_gap ring_width out_track space
    global pad_x collector_y base_pad collector_pad emitter_m1 plate clamp_bar clamp_landing
    lassign [dict get $out_track n] low high
    set emitter_y [middle [expr {max([lindex $plate 1], $low - $clamp_y)}] [expr {min([lindex $plate 3], $high - $clamp_y)}]]
    set count [cuts clamp]
    set half [expr {[landing $count] / 2.0}]
    set inner [expr {[lindex $emitter_m1 0] - [dict get $space metal1]}]
    foreach name {xc1 xc2} turn {1 -1} {
        set x [expr {$xc - $turn * $clamp_dx}]
        npn $name$tag $x $clamp_y [expr {$turn < 0 ? "180" : ""}]
        rect metal1 [expr {$x + $turn * ($inner - $clamp_bar)}] [expr {$clamp_y + $turn * [lindex $base_pad 1]}] \
            [expr {$x + $turn * $inner}] [expr {$clamp_y + $turn * [lindex $collector_pad 3]}]
        set cx [expr {$x + $turn * $pad_x}]
        set cy [expr {$clamp_y + $turn * $collector_y}]
        rect metal2 [expr {$cx - $half}] [expr {$cy - $clamp_landing / 2.0}] [expr {$cx + $half}] [expr {$cy + $clamp_landing / 2.0}]
        via via1 $cx $cy $count
        via via2 $cx $cy $count
        via via2 $cx [expr {$clamp_y + $turn * $emitter_y}] $count
    }
    ring [expr {$xc - $clamp_ring_x + $ring_width}] [expr {$clamp_y - $clamp_reach - $ring_gap}] \
        [expr {$xc + $clamp_ring_x - $ring_width}] [expr {$clamp_y + $clamp_reach + $ring_gap}]
}

# Load: taps from the lower heads down to the output tracks, dummy strips
# joined end to end, and the guard ring tied to the clamps' ring below
proc load {tag xc nets} {
    global load_y load_left load_right guard sides strip_x head_low head_high out_track
    global tap_width strips signal_width pin_length clamp_ring_y ring_width
    box values 0 0 0 0
    getcell rppd_load child 0 0 parent $xc $load_y
    identify xl$tag

    set low_y [expr {$load_y + $head_low}]
    set high_y [expr {$load_y + $head_high}]
    set taps [cuts output $strips]
    set reach [expr {[span $taps] / 2.0 + $::endcap}]
    foreach x $strip_x side $sides {
        set x [expr {$xc + $x}]
        via via2 $x $high_y $taps
        if {$side eq "d"} {
            rect metal2 [expr {$x - $signal_width / 2.0}] $low_y [expr {$x + $signal_width / 2.0}] $high_y
            continue
        }
        set centre [middle {*}[dict get $out_track $side]]
        rect metal2 [expr {$x - $tap_width / 2.0}] [expr {$centre - $reach}] [expr {$x + $tap_width / 2.0}] $low_y
        via via2 $x $centre 1 $taps
    }
    set left [expr {$xc + $load_left}]
    foreach side {p n} {
        lassign [dict get $out_track $side] low high
        rect metal3 [expr {$left + $pin_length}] $low [expr {$xc + $load_right}] $high
        pin [dict get $nets $side] metal3 $left $low [expr {$left + $pin_length}] $high
    }
    set half [expr {$signal_width / 2.0}]
    rect metal1 [expr {$xc - $half}] [expr {$clamp_ring_y - $ring_width / 2.0}] [expr {$xc + $half}] [expr {$load_y + [lindex $guard 1]}]
}

quad i $x_i {c_p i_p c_n i_n lo_p loi_p lo_n loi_n e_p ei_p e_n ei_n}
quad q $x_q {c_p q_p c_n q_n lo_p loq_p lo_n loq_n e_p eq_p e_n eq_n}
clamps i $x_i
clamps q $x_q
load i $x_i {p i_p n i_n}
load q $x_q {p q_p n q_n}

# vdd rail over the upper heads of both loads
set rail_y [expr {$load_y + $head_high}]
set rail_left [expr {$x_i + $load_left}]
set half [expr {$rail_width / 2.0}]
rect metal3 [expr {$rail_left + $pin_length}] [expr {$rail_y - $half}] [expr {$x_q + $load_right}] [expr {$rail_y + $half}]
pin vdd metal3 $rail_left [expr {$rail_y - $half}] [expr {$rail_left + $pin_length}] [expr {$rail_y + $half}]

# vss shield between the quads, Metal1 to Metal4, joining both substrate rings
set edge [expr {$x_q - $ring_x + $ring_width / 2.0}]
rect metal1 -$edge -$ring_y $edge $ring_y
set half [expr {$shield_width / 2.0}]
foreach layer {metal2 metal3} {
    rect $layer -$half -$ring_y $half $ring_y
}
rect metal4 -$half [expr {$foot + $pin_length}] $half $ring_y
pin vss metal4 -$half $foot $half [expr {$foot + $pin_length}]
for {set j 0} {$j < $frame} {incr j} {
    via via[expr {$j % 3 + 1}] 0 [middle [expr {$frame_h - ($j + 1) * $cell_h}] [expr {$frame_h - $j * $cell_h}]] 2 2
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
