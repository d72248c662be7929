# Detector bank layout for sky130A, drawn in Magic

# Device table
# Columns are name, model, W, L, nf, drain, gate and source. W is the total
# width, drawn as nf unit fingers of W/nf.
set device_table {
    code_latch {
        Mtn   nfet      0.42  0.15  1   Q         LOAD      D
        Mtp   pfet      0.42  0.15  1   Q         LOADB     D
        Mfp   pfet      0.42  0.5   1   QB        Q         VAUX
        Mfn   nfet      0.42  0.5   1   QB        Q         VSS
        Mkp   pfet      0.42  4     1   Q         QB        VAUX
        Mkn   nfet      0.42  4     1   Q         QB        VSS
    }
    detector_channel {
        Msv   nfet_lvt  1     0.5   1   VIN       CAL_SELB  VPD
        Mst   nfet_lvt  1     0.5   1   VIN       CAL_SEL   TAP
        Mref  nfet_lvt  120   0.5   15  r         VSS       VSS
        Mrh   nfet_lvt  8     0.5   1   rh        VSS       VSS
        Msh   nfet      0.42  1     1   r         HALFB     rh
        Mr0   nfet_lvt  16    0.5   2   r0        VSS       VSS
        Ms0   nfet      0.42  1     1   r         q0        r0
        Mr2   nfet_lvt  64    0.5   8   r2        VSS       VSS
        Ms2   nfet      0.42  1     1   r         q2        r2
        Mcr   nfet_lvt  64    0.5   4   a         VIN       r
        Mpd   pfet      26    4     13  a         a         VAUX
        Mpo   pfet      20    4     10  x         a         VAUX
        Mp1   pfet      6     4     3   a         a         m1
        Msp1  pfet      0.42  1     1   m1        q1        VAUX
        Mp3   pfet      24    4     12  x         a         m3
        Msp3  pfet      0.42  1     1   m3        qb3       VAUX
        Mci   nfet_lvt  64    0.5   4   x         VIN       N
        Mhy   nfet      1.26  1     1   N         VIN       hy
        Msy   nfet      0.42  1     1   hy        WR        hz
        Msc   nfet      0.42  1     1   hz        CAL_SELB  S
        Mhold pfet      0.42  1     1   x         READY     VAUX
        Mp2   pfet      0.42  2     1   y         x         VAUX
        Mn2   nfet_lvt  0.42  1     1   y         VSS       VSS
        Mp3o  pfet      0.42  0.5   1   z         y         VAUX
        Mn3o  nfet      0.42  0.5   1   z         y         VSS
        Mp4o  pfet      0.42  0.5   1   WR        z         VAUX
        Mn4o  nfet      0.42  0.5   1   WR        z         VSS
        Mrbp  pfet      0.42  0.5   1   ready_b   READY     VAUX
        Mrbn  nfet      0.42  0.5   1   ready_b   READY     VSS
        Mry   nfet      0.42  0.5   1   y         ready_b   VSS
    }
    detector_bank {
        Mcbp  pfet      0.42  0.5   1   CAL_SELB  CAL_SEL   VAUX
        Mcbn  nfet      0.42  0.5   1   CAL_SELB  CAL_SEL   VSS
        Mhbp  pfet      0.42  0.5   1   HALFB     HALF      VAUX
        Mhbn  nfet      0.42  0.5   1   HALFB     HALF      VSS
        Mlbp  pfet      0.42  0.5   1   LOADB     LOAD      VAUX
        Mlbn  nfet      0.42  0.5   1   LOADB     LOAD      VSS
        Mi250 nfet      79.8  1     7   n250      vin250    s250
        Md250 nfet      79.8  1     7   s250      s250      VSS
        Mi310 nfet      40    1     4   n310      vin310    s310
        Md310 nfet      40    1     4   s310      s310      VSS
        Mi370 nfet      20.2  1     2   n370      vin370    s370
        Md370 nfet      20.2  1     2   s370      s370      VSS
        Mi420 nfet      10.8  1     1   n420      vin420    s420
        Md420 nfet      10.8  1     1   s420      s420      VSS
    }
}

set levels {250 310 370 420}
set output_folder build/layout
file mkdir $output_folder

# Rules and pitches (um)
# Gate contacts sit 0.40 below the diffusion, deeper than the kit's
# generator puts them, so that their local interconnect clears the
# source/drain strips diagonally.
set sd_end 0.29
set sd_min 0.29
set poly_gap 0.21
set pad_half 0.165
set gate_contact_drop 0.40
set endcap 0.13
set segment_gap 0.30
set flavour_gap 0.60
set track_pitch 0.50
set track_half 0.15
set first_sd_track 0.55
set first_gate_track 1.00
set trunk_pitch 0.80
set trunk_half 0.20
set ring_clearance 0.60
set ring_margin 0.55

foreach {cell rows} $device_table {
    foreach {name model width length fingers drain gate source} $rows {
        set finger_width [expr {double($width) / $fingers}]
        if {abs($finger_width * 200 - round($finger_width * 200)) > 1e-6} {
            error "$cell $name: finger width $finger_width is off the 5 nm grid"
        }
        set device($cell,$name) [list $model $finger_width $length $fingers $drain $gate $source]
    }
}

# Painting helpers

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc layers_of {model} {
    switch $model {
        nfet     { return {ndiff ndc nfet VSS} }
        nfet_lvt { return {ndiff ndc nfetlvt VSS} }
        pfet     { return {pdiff pdc pfet VAUX} }
    }
    error "unknown model $model"
}

proc rail_of {model} {
    return [lindex [layers_of $model] 3]
}

# Finger sequences
# A segment is one diffusion strip {model width nodes gates lengths}, with
# its source/drain nodes alternating with the gates.

proc finger_list {cell name} {
    lassign $::device($cell,$name) model width length fingers drain gate source
    return [list $model $width $length $fingers $drain $gate $source]
}

proc chain {cell names} {
    set segments {}
    set current {}
    for {set index 0} {$index < [llength $names]} {incr index} {
        lassign [finger_list $cell [lindex $names $index]] model width length fingers drain gate source
        set next {}
        if {$index + 1 < [llength $names]} {
            set next [finger_list $cell [lindex $names [expr {$index + 1}]]]
        }
        set start {}
        if {$current ne {}} {
            lassign $current cmodel cwidth cnodes
            set last [lindex $cnodes end]
            if {$cmodel eq $model && $cwidth == $width && ($last eq $drain || $last eq $source)} {
                set start $last
            } else {
                lappend segments $current
                set current {}
            }
        }
        if {$start eq {}} {
            set start [pick_start $model $width $fingers $drain $source $next]
            set current [list $model $width [list $start] {} {}]
        }
        set other [expr {$start eq $drain ? $source : $drain}]
        lassign $current cmodel cwidth nodes gates lengths
        for {set finger 1} {$finger <= $fingers} {incr finger} {
            lappend nodes [expr {$finger % 2 ? $other : $start}]
            lappend gates $gate
            lappend lengths $length
        }
        set current [list $model $width $nodes $gates $lengths]
    }
    lappend segments $current
    return $segments
}

proc pick_start {model width fingers drain source next} {
    foreach start [list $drain $source] {
        set end [expr {$fingers % 2 ? ($start eq $drain ? $source : $drain) : $start}]
        if {$next ne {}} {
            lassign $next nmodel nwidth nlength nfingers ndrain ngate nsource
            if {$nmodel eq $model && $nwidth == $width && ($end eq $ndrain || $end eq $nsource)} {
                return $start
            }
        }
    }
    set rail [rail_of $model]
    if {$source eq $rail || $drain eq $rail} { return $rail }
    return $drain
}

# Interdigitated rows
# Finger pairs around each drain node are spread evenly and mirrored about
# the row centre. Odd fingers go to the row ends. A device split over several
# rows gives each row its part of the fingers.
proc interleave {cell rail names {part 0} {parts 1}} {
    set counts {}
    set singles {}
    foreach name $names {
        lassign [finger_list $cell $name] model width length fingers drain gate source
        set fingers [expr {($fingers + $parts - 1 - $part) / $parts}]
        set node [expr {$drain eq $rail ? $source : $drain}]
        set unit($name) [list $node $gate $length]
        lappend counts [expr {$fingers / 2}]
        if {$fingers % 2} { lappend singles $name }
    }
    set half_counts {}
    set centre {}
    foreach name $names count $counts {
        lappend half_counts [expr {$count / 2}]
        if {$count % 2} { lappend centre $name }
    }
    set half [spread $names $half_counts]
    set order [concat $half $centre [lreverse $half]]

    set nodes [list $rail]
    set gates {}
    set lengths {}
    foreach name $order {
        lassign $unit($name) node gate length
        lappend nodes $node $rail
        lappend gates $gate $gate
        lappend lengths $length $length
    }
    set extra {}
    foreach name $singles position {left right} {
        if {$name eq {}} { continue }
        lassign $unit($name) node gate length
        if {$position eq "left"} {
            set nodes [linsert $nodes 0 $node]
            set gates [linsert $gates 0 $gate]
            set lengths [linsert $lengths 0 $length]
        } elseif {$position eq "right"} {
            lappend nodes $node
            lappend gates $gate
            lappend lengths $length
        } else {
            lappend extra [list $model $width [list $rail $node] [list $gate] [list $length]]
        }
    }
    return [concat [list [list $model $width $nodes $gates $lengths]] $extra]
}

proc spread {names counts} {
    set total 0
    foreach count $counts { incr total $count }
    foreach name $names { set placed($name) 0 }
    set order {}
    for {set slot 1} {$slot <= $total} {incr slot} {
        set best {}
        set best_lag -1e9
        foreach name $names count $counts {
            set lag [expr {double($count) * $slot / $total - $placed($name)}]
            if {$count > $placed($name) && $lag > $best_lag + 1e-9} {
                set best $name
                set best_lag $lag
            }
        }
        incr placed($best)
        lappend order $best
    }
    return $order
}

# Row-end dummies
# A row that ends on a signal node gets a dummy on its own diffusion, so that
# every dummy terminal stays on the rail and LVS can drop it.
proc add_dummies {segments} {
    lassign [lindex $segments 0] model width nodes gates lengths
    set rail [rail_of $model]
    set length [lindex $lengths 0]
    if {[lindex $nodes 0] eq $rail} {
        set segments [lreplace $segments 0 0 [list $model $width [linsert $nodes 0 $rail] \
            [linsert $gates 0 $rail] [linsert $lengths 0 $length]]]
    } else {
        set segments [linsert $segments 0 [list $model $width [list $rail $rail] [list $rail] [list $length]]]
    }
    lassign [lindex $segments end] model width nodes gates lengths
    set length [lindex $lengths end]
    if {[lindex $nodes end] eq $rail} {
        lappend nodes $rail
        lappend gates $rail
        lappend lengths $length
        set segments [lreplace $segments end end [list $model $width $nodes $gates $lengths]]
    } else {
        lappend segments [list $model $width [list $rail $rail] [list $rail] [list $length]]
    }
    return $segments
}

proc row_segments {cell spec} {
    set segments {}
    foreach directive $spec {
        switch [lindex $directive 0] {
            chain      { set segments [concat $segments [chain $cell [lindex $directive 1]]] }
            interleave { set segments [concat $segments [interleave $cell {*}[lrange $directive 1 end]]] }
            dummies    { set segments [add_dummies $segments] }
        }
        set segments [join_segments $segments]
    }
    return $segments
}

# Shared end nodes
proc join_segments {segments} {
    set joined {}
    foreach segment $segments {
        if {$joined ne {}} {
            set previous [lindex $joined end]
            set done 0
            foreach left [list $previous [turn $previous]] {
                foreach right [list $segment [turn $segment]] {
                    lassign $left model width nodes gates lengths
                    lassign $right next_model next_width next_nodes next_gates next_lengths
                    if {!$done && $model eq $next_model && $width == $next_width && [lindex $nodes end] eq [lindex $next_nodes 0]} {
                        set joined [lreplace $joined end end [list $model $width [concat $nodes [lrange $next_nodes 1 end]] \
                            [concat $gates $next_gates] [concat $lengths $next_lengths]]]
                        set done 1
                    }
                }
            }
            if {$done} { continue }
        }
        lappend joined $segment
    }
    return $joined
}

proc turn {segment} {
    lassign $segment model width nodes gates lengths
    return [list $model $width [lreverse $nodes] [lreverse $gates] [lreverse $lengths]]
}

# Tracks and trunks
# Each net runs on its own horizontal metal2 tracks. Nets with two or more
# tracks, and ports, also get a vertical metal3 trunk.

proc new_cell {name} {
    load $name
    drc off
    set ::tracks {}
    array unset ::trunk
    array unset ::span
}

proc add_track {net y points {extents {}}} {
    lappend ::tracks [list $net $y $points $extents]
}

proc via1_at {x y} {
    square via1 $x $y 0.13
}

proc via2_at {x y} {
    square via2 $x $y 0.14
}

proc finish_cell {} {
    foreach track $::tracks {
        lassign $track net y points extents
        set low 1e9
        set high -1e9
        foreach point $points {
            lassign $point x kind
            set low [expr {min($low, $x - 0.2)}]
            set high [expr {max($high, $x + 0.2)}]
            if {$kind eq "v1"} { via1_at $x $y } else { via2_at $x $y }
        }
        if {[info exists ::trunk($net)]} {
            set x $::trunk($net)
            via2_at $x $y
            set low [expr {min($low, $x - 0.2)}]
            set high [expr {max($high, $x + 0.2)}]
            lappend trunk_ys($net) $y
        }
        foreach x $extents {
            set low [expr {min($low, $x)}]
            set high [expr {max($high, $x)}]
        }
        rect m2 $low [expr {$y - $::track_half}] $high [expr {$y + $::track_half}]
    }
    array unset ::via2_ys
    foreach net [array names ::trunk] {
        set low 1e9
        set high -1e9
        if {[info exists trunk_ys($net)]} {
            set ::via2_ys($net) $trunk_ys($net)
            set low [expr {[tcl::mathfunc::min {*}$trunk_ys($net)] - 0.2}]
            set high [expr {[tcl::mathfunc::max {*}$trunk_ys($net)] + 0.2}]
        }
        if {[info exists ::span($net)]} {
            set low [expr {min($low, [tcl::mathfunc::min {*}$::span($net)])}]
            set high [expr {max($high, [tcl::mathfunc::max {*}$::span($net)])}]
        }
        if {$low > $high} { continue }
        set x $::trunk($net)
        rect m3 [expr {$x - $::trunk_half}] $low [expr {$x + $::trunk_half}] $high
    }
}

proc track_count {} {
    foreach track $::tracks {
        incr count([lindex $track 0])
    }
    return [array get count]
}

# Trunk assignment
proc assign_trunks {x} {
    foreach {net count} [track_count] {
        if {$count > 1 && ![info exists ::trunk($net)]} {
            lappend nets $net
        }
    }
    if {![info exists nets]} { return $x }
    foreach net [lsort -dictionary $nets] {
        set ::trunk($net) $x
        set x [expr {$x - $::trunk_pitch}]
    }
    return $x
}

# Gate pads wider than a short gate push the neighbouring gates apart to keep
# the poly spacing.
proc overhang {length} {
    return [expr {max(0.0, $::pad_half - $length / 2.0)}]
}

proc row_nets {segments} {
    set sd {}
    set gate {}
    set wmax 0
    foreach segment $segments {
        lassign $segment model width nodes gates lengths
        set wmax [expr {max($wmax, $width)}]
        foreach node $nodes { if {[lsearch $sd $node] < 0} { lappend sd $node } }
        foreach net $gates { if {[lsearch $gate $net] < 0} { lappend gate $net } }
    }
    return [list $sd $gate $wmax]
}

# Finger row
# Source/drain strips rise on metal1 to the tracks above the row and gate
# stubs fall to the tracks below, so the two never meet.
proc draw_row {segments x0 y0} {
    lassign [row_nets $segments] sd_nets gate_nets wmax
    foreach net $sd_nets index [indices $sd_nets] {
        set sd_y($net) [expr {$y0 + $wmax + $::first_sd_track + $::track_pitch * $index}]
    }
    foreach net $gate_nets index [indices $gate_nets] {
        set gate_y($net) [expr {$y0 - $::first_gate_track - $::track_pitch * $index}]
    }
    set x $x0
    set previous {}
    set contact_y [expr {$y0 - $::gate_contact_drop}]
    foreach segment $segments {
        lassign $segment model width nodes gates lengths
        lassign [layers_of $model] diffusion contact gate_layer
        if {$previous ne {}} {
            set x [expr {$x + ($previous eq $gate_layer ? $::segment_gap : $::flavour_gap)}]
        }
        set previous $gate_layer
        set start $x
        set top [expr {$y0 + $width}]
        set centres {}
        set gate_edges {}
        set count [llength $gates]
        for {set index 0} {$index <= $count} {incr index} {
            if {$index == 0 || $index == $count} {
                set region $::sd_end
            } else {
                set region [expr {max($::sd_min, $::poly_gap \
                    + [overhang [lindex $lengths [expr {$index - 1}]]] + [overhang [lindex $lengths $index]])}]
            }
            lappend centres [expr {$x + $region / 2.0}]
            set x [expr {$x + $region}]
            if {$index < $count} {
                lappend gate_edges $x
                set x [expr {$x + [lindex $lengths $index]}]
            }
        }
        rect $diffusion $start $y0 $x $top

        foreach edge $gate_edges length $lengths net $gates {
            set centre [expr {$edge + $length / 2.0}]
            rect $gate_layer $edge $y0 [expr {$edge + $length}] $top
            rect poly $edge $top [expr {$edge + $length}] [expr {$top + $::endcap}]
            rect poly $edge [expr {$contact_y - $::pad_half}] [expr {$edge + $length}] $y0
            if {$length < 2 * $::pad_half} {
                square poly $centre $contact_y $::pad_half
            }
            square pc $centre $contact_y 0.085
            rect li [expr {$centre - 0.085}] [expr {$contact_y - 0.175}] [expr {$centre + 0.085}] [expr {$contact_y + 0.175}]
            square mcon $centre $contact_y 0.085
            set track $gate_y($net)
            rect m1 [expr {$centre - 0.13}] [expr {$track - 0.16}] [expr {$centre + 0.13}] [expr {$contact_y + 0.145}]
            lappend gate_points($net) [list $centre v1]
        }

        foreach centre $centres net $nodes {
            rect $contact [expr {$centre - 0.085}] [expr {$y0 + 0.06}] [expr {$centre + 0.085}] [expr {$top - 0.06}]
            rect li [expr {$centre - 0.085}] [expr {$y0 - 0.02}] [expr {$centre + 0.085}] [expr {$top + 0.02}]
            rect mcon [expr {$centre - 0.085}] [expr {$y0 + 0.06}] [expr {$centre + 0.085}] [expr {$top - 0.06}]
            set track $sd_y($net)
            rect m1 [expr {$centre - 0.13}] $y0 [expr {$centre + 0.13}] [expr {$track + 0.16}]
            lappend sd_points($net) [list $centre v1]
        }
    }
    foreach net $sd_nets { add_track $net $sd_y($net) $sd_points($net) }
    foreach net $gate_nets { add_track $net $gate_y($net) $gate_points($net) }
    set bottom [expr {$y0 - $::first_gate_track - $::track_pitch * ([llength $gate_nets] - 1)}]
    set top [expr {$y0 + $wmax + $::first_sd_track + $::track_pitch * ([llength $sd_nets] - 1)}]
    return [list $x0 $bottom $x $top]
}

proc indices {items} {
    set numbers {}
    for {set index 0} {$index < [llength $items]} {incr index} { lappend numbers $index }
    return $numbers
}

# Guard ring
proc guard_ring {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set contact psc
        set diffusion psd
        set rail VSS
    } else {
        set contact nsc
        set diffusion nsd
        set rail VAUX
        rect nwell [expr {$x1 - 0.265}] [expr {$y1 - 0.265}] [expr {$x2 + 0.265}] [expr {$y2 + 0.265}]
    }
    foreach {ax ay bx by vertical} [list $x1 $y1 $x1 $y2 1  $x2 $y1 $x2 $y2 1  $x1 $y1 $x2 $y1 0  $x1 $y2 $x2 $y2 0] {
        if {$vertical} {
            rect $diffusion [expr {$ax - 0.085}] [expr {$ay - 0.085}] [expr {$ax + 0.085}] [expr {$by + 0.085}]
            rect $contact [expr {$ax - 0.085}] [expr {$ay + 0.3}] [expr {$ax + 0.085}] [expr {$by - 0.3}]
            rect li [expr {$ax - 0.085}] [expr {$ay - 0.085}] [expr {$ax + 0.085}] [expr {$by + 0.085}]
        } else {
            rect $diffusion [expr {$ax - 0.085}] [expr {$ay - 0.085}] [expr {$bx + 0.085}] [expr {$ay + 0.085}]
            rect $contact [expr {$ax + 0.3}] [expr {$ay - 0.085}] [expr {$bx - 0.3}] [expr {$ay + 0.085}]
            rect li [expr {$ax - 0.085}] [expr {$ay - 0.085}] [expr {$bx + 0.085}] [expr {$ay + 0.085}]
        }
    }
    square mcon $x1 $y1 0.085
    square m1 $x1 $y1 0.16
    add_track $rail $y1 [list [list $x1 v1]]
}

# Rows in one guard ring
proc draw_group {cell kind specs x y} {
    set ring_bottom $y
    set first 1
    set left 1e9
    set right -1e9
    foreach spec $specs {
        set segments [row_segments $cell $spec]
        lassign [row_nets $segments] sd_nets gate_nets wmax
        set below [expr {$::first_gate_track + $::track_pitch * ([llength $gate_nets] - 1)}]
        if {$first} {
            set y0 [expr {$y + $::ring_margin + $below}]
            set first 0
        } else {
            set y0 [expr {$top + $::track_pitch + $below}]
        }
        lassign [draw_row $segments $x $y0] row_left bottom row_right top
        set left [expr {min($left, $row_left)}]
        set right [expr {max($right, $row_right)}]
    }
    set ring_top [expr {$top + $::ring_margin}]
    set x1 [expr {$left - $::ring_clearance}]
    set x2 [expr {$right + $::ring_clearance}]
    guard_ring $kind $x1 $ring_bottom $x2 $ring_top
    set grow [expr {$kind eq "p" ? 0.265 : 0.085}]
    return [list [expr {$x1 - $grow}] [expr {$ring_bottom - $grow}] [expr {$x2 + $grow}] [expr {$ring_top + $grow}]]
}

proc label_pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Code latch

set latch_ports {D Q QB LOAD LOADB VAUX VSS}

new_cell code_latch
set latch_nmos [draw_group code_latch n {{{chain {Mtn Mkn Mfn}}}} 0 0]
set latch_pmos [draw_group code_latch p {{{chain {Mtp Mkp Mfp}}}} 0 [expr {[lindex $latch_nmos 3] + 0.8}]]
set x [expr {min([lindex $latch_nmos 0], [lindex $latch_pmos 0]) - 1.0}]
foreach net $latch_ports {
    set trunk($net) $x
    set x [expr {$x - $trunk_pitch}]
}
set latch_bottom [expr {[lindex $latch_nmos 1] - 0.3}]
set latch_top [expr {[lindex $latch_pmos 3] + 0.3}]
foreach net $latch_ports {
    set span($net) [list $latch_bottom $latch_top]
}
finish_cell
foreach net $latch_ports { set latch_pin($net) $trunk($net) }
set latch_left [expr {$x + $trunk_pitch - 0.5}]
set latch_right [expr {max([lindex $latch_nmos 2], [lindex $latch_pmos 2])}]

# Level stacks

set stack_rows {
    250 {{{chain {Mi250 Md250}} {dummies}}}
    310 {{{chain {Mi310 Md310}} {dummies}}}
    370 {{{chain {Mi370 Md370}} {dummies}}}
    420 {{{chain {Mi420 Md420}} {dummies}}}
}
set stack_height 0
foreach level $levels {
    new_cell level_stack_$level
    set outline [draw_group detector_bank n [dict get $stack_rows $level] 0 0]
    set x [expr {[lindex $outline 0] - 1.0}]
    set stack_ports [list VSS vin$level n$level s$level]
    foreach net $stack_ports {
        set trunk($net) $x
        set x [expr {$x - $trunk_pitch}]
    }
    set x [assign_trunks $x]
    set bottom [expr {[lindex $outline 1] - 0.3}]
    set top [expr {[lindex $outline 3] + 0.3}]
    foreach net $stack_ports {
        set span($net) [list $bottom $top]
    }
    finish_cell
    foreach net $stack_ports {
        set stack_trunk($level,$net) $trunk($net)
        set stack_vias($level,$net) {}
        if {[info exists via2_ys($net)]} { set stack_vias($level,$net) $via2_ys($net) }
    }
    set stack_box($level) [list [expr {$x + $trunk_pitch - 0.5}] $bottom [lindex $outline 2] $top]
    set stack_height [expr {max($stack_height, $top - $bottom)}]
}

# Detector channel

set shared_nets {VSS VAUX VPD READY CAL_SEL CAL_SELB HALFB LOAD LOADB}
set exit_nets {TAP WR T0 T1 T2 T3}
set bus_nets {}
for {set bit 0} {$bit < 4} {incr bit} {
    foreach net [list q$bit qb$bit] {
        foreach {key value} [array get device detector_channel,*] {
            if {[lsearch [lrange $value 4 6] $net] >= 0 && [lsearch $bus_nets $net] < 0} { lappend bus_nets $net }
        }
    }
}
lappend bus_nets LOAD LOADB VAUX VSS

new_cell detector_channel
set y 0.5
foreach net [concat $exit_nets $bus_nets] {
    set bus_y($net) $y
    set y [expr {$y + $track_pitch}]
}
set bus_top $y

# Rows, bottom up
set nmos_rows {
    {{chain {Ms0 Msh Ms2 Mhy Msy Msc Mn3o Mn4o Mry Mrbn}}}
    {{chain {Msv Mst Mcr Mci Mn2}}}
    {{interleave VSS {Mref Mr2 Mr0 Mrh}} {dummies}}
}
set pmos_rows {
    {{chain {Msp1 Msp3 Mhold Mp2 Mp3o Mp4o Mrbp}}}
    {{chain {Mp1}} {interleave VAUX {Mpd Mpo} 1 2} {dummies}}
    {{interleave VAUX {Mpd Mpo} 0 2} {chain {Mp3}} {dummies}}
}
set channel_nmos [draw_group detector_channel n $nmos_rows 0 [expr {$bus_top + 1.0}]]

# Code latches
set latch_x [expr {[lindex $channel_nmos 2] + 1.5 - $latch_left}]
set latch_y [expr {$bus_top + 1.2 - $latch_bottom}]
set slot_x [expr {[lindex $channel_nmos 2] + 1.5}]
for {set bit 0} {$bit < 4} {incr bit} {
    box values 0 0 0 0
    getcell code_latch child 0 0 parent [um $latch_x] [um $latch_y]
    set pins [list D T$bit Q q$bit QB qb$bit LOAD LOAD LOADB LOADB VAUX VAUX VSS VSS]
    foreach {latch_port net} $pins {
        if {[info exists bus_y($net)]} {
            set px [expr {$latch_x + $latch_pin($latch_port)}]
            lappend bus_points($net) [list $px v2]
            rect m3 [expr {$px - $trunk_half}] [expr {$bus_y($net) - 0.2}] [expr {$px + $trunk_half}] \
                [expr {$latch_y + $latch_bottom + 0.5}]
        }
    }
    set latch_x [expr {$latch_x + $latch_right - $latch_left + 1.0}]
}
set latch_band_top [expr {$latch_y + $latch_top}]

# The level stacks differ between channels, so every channel leaves a slot
# above its latches where the bank places the stack.
set slot_y [expr {$latch_band_top + 1.0}]
set pmos_y [expr {max([lindex $channel_nmos 3], $slot_y + $stack_height) + 1.5 + 0.265}]
set channel_pmos [draw_group detector_channel p $pmos_rows 0 $pmos_y]
set channel_height [expr {[lindex $channel_pmos 3] + 0.5}]

foreach net [concat $exit_nets $bus_nets] {
    set points {}
    if {[info exists bus_points($net)]} { set points $bus_points($net) }
    add_track $net $bus_y($net) $points
}

set x [expr {[lindex $channel_nmos 0] - 1.0}]
foreach net $shared_nets {
    set trunk($net) $x
    set span($net) [list 0 $channel_height]
    set x [expr {$x - $trunk_pitch}]
}

# Stack link trunks
# They stop 1 um short of the channel top because the channel above uses the
# same columns.
foreach net {VIN N S} {
    set trunk($net) $x
    set span($net) [list $bus_top [expr {$channel_height - 1.0}]]
    set x [expr {$x - $trunk_pitch}]
}
set x [assign_trunks $x]
set channel_left [expr {$x + $trunk_pitch - 1.0}]

# Exits to the left edge
set exit_tracks {}
foreach track $tracks {
    lassign $track net y points extents
    if {[lsearch $exit_nets $net] >= 0 && $y == $bus_y($net)} {
        set track [list $net $y $points [list $channel_left]]
    }
    lappend exit_tracks $track
}
set tracks $exit_tracks
finish_cell
set channel_trunk [array get trunk]
foreach net {VIN N S VSS} {
    set channel_vias($net) $via2_ys($net)
}

# Bank

new_cell detector_bank
set channel_x [expr {1.0 - $channel_left}]
foreach level $levels band {0 1 2 3} {
    set base [expr {$band * $channel_height}]
    box values 0 0 0 0
    getcell detector_channel child 0 0 parent [um $channel_x] [um $base]
    set stack_x($level) [expr {$channel_x + $slot_x - [lindex $stack_box($level) 0]}]
    set stack_y($level) [expr {$base + $slot_y - [lindex $stack_box($level) 1]}]
    box values 0 0 0 0
    getcell level_stack_$level child 0 0 parent [um $stack_x($level)] [um $stack_y($level)]

    foreach port {TAP T0 T1 T2 T3 WR} {
        set name [expr {$port eq "TAP" ? "TAP$level" : ($port eq "WR" ? "WR$band" : "T${level}_[string index $port 1]")}]
        set y [expr {$base + $bus_y($port)}]
        set x [expr {$channel_x + $channel_left}]
        set pin($name) [list m2 $x [expr {$y - $track_half}] [expr {$x + 0.6}] [expr {$y + $track_half}]]
    }
}

# Stack links on metal4
# Each link is kept clear of the via2 cuts on both trunks to avoid stacking
# via3 on them.
proc clear_of {y others gap} {
    foreach other $others {
        if {abs($y - $other) < $gap} { return 0 }
    }
    return 1
}

array set channel_trunk_x $channel_trunk
foreach level $levels band {0 1 2 3} {
    set base [expr {$band * $channel_height}]
    set taken {}
    foreach {net port} [list VSS VSS vin$level VIN n$level N s$level S] {
        set from [expr {$channel_x + $channel_trunk_x($port)}]
        set to [expr {$stack_x($level) + $stack_trunk($level,$net)}]
        set avoid {}
        foreach other $channel_vias($port) { lappend avoid [expr {$base + $other}] }
        foreach other $stack_vias($level,$net) { lappend avoid [expr {$stack_y($level) + $other}] }
        set y [expr {$stack_y($level) + [lindex $stack_box($level) 1] + 0.5}]
        while {![clear_of $y $avoid 0.5] || ![clear_of $y $taken 0.8]} {
            set y [expr {$y + 0.1}]
        }
        if {$y > $stack_y($level) + [lindex $stack_box($level) 3]} {
            error "no room for the $net link of level stack $level"
        }
        lappend taken $y
        square via3 $from $y 0.16
        square via3 $to $y 0.16
        rect m4 [expr {$from - 0.2}] [expr {$y - 0.2}] [expr {$to + 0.2}] [expr {$y + 0.2}]
    }
}

# Shared inverters
set tracks {}
array unset trunk
array unset span
set stack_top [expr {4 * $channel_height}]
set inverter_n [draw_group detector_bank n {{{chain {Mcbn Mhbn Mlbn}}}} [expr {$channel_x + 1.0}] [expr {$stack_top + 1.5}]]
set inverter_p [draw_group detector_bank p {{{chain {Mcbp Mhbp Mlbp}}}} [expr {$channel_x + 1.0}] [expr {[lindex $inverter_n 3] + 1.5}]]
set pin_y [expr {[lindex $inverter_p 3] + 1.0}]
foreach {net x} $channel_trunk {
    if {[lsearch $shared_nets $net] >= 0} {
        set trunk($net) [expr {$channel_x + $x}]
        set span($net) [list [expr {$stack_top - 0.5}] $pin_y]
    }
}
set trunk(HALF) [expr {$channel_x + $channel_left - 0.5}]
set span(HALF) [list $pin_y]
finish_cell

foreach net {VSS VAUX VPD READY CAL_SEL LOAD HALF} {
    set x $trunk($net)
    set pin($net) [list m3 [expr {$x - $trunk_half}] [expr {$pin_y - 0.6}] [expr {$x + $trunk_half}] $pin_y]
}
foreach name [lsort -dictionary [array names pin]] {
    label_pin $name {*}$pin($name)
}

set cells [concat code_latch [lmap level $levels {string cat level_stack_ $level}] detector_channel detector_bank]
foreach cell $cells {
    cellname filepath $cell $output_folder
}
writeall force {*}$cells
select top cell
set area [box values]
puts "BANK [um [expr {[lindex $area 0] / 200.0}]] [um [expr {[lindex $area 1] / 200.0}]] [um [expr {[lindex $area 2] / 200.0}]] [um [expr {[lindex $area 3] / 200.0}]]"
gds write $output_folder/detector_bank.gds

quit -noprompt
