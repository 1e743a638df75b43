# TIA layout

drc off

set output build/layout/tia.gds

# Set the row and rail heights
set nrow 0.0
set prow 18.0
set pitch 0.48
set vss_rail {-4.6 -2.6}
set vdd_rail {20.6 22.6}

# Reserve the channel tracks on metal3
set track_gain_low {4.0 4.6}
set track_first {5.3 6.3}
set track_second {7.0 8.0}
set track_out {8.7 10.7}
set track_gain_high {13.4 14.0}

# Snap to the 5 nm grid
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Paint one rectangle, in um
proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Return the middle of a range
proc middle {range} {
    return [expr {([lindex $range 0] + [lindex $range 1]) / 2.0}]
}

# Stack vias from metal $from to metal $to on a square of side $size
proc stack {x y from to {size 0.4}} {
    set metals {_ metal1 metal2 metal3 metal4}
    set vias {_ via1 via2 via3}
    set half [expr {$size / 2.0}]
    for {set k $from} {$k < $to} {incr k} {
        set pad [expr {$half + 0.06}]
        rect [lindex $metals $k] [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        rect [lindex $metals [expr {$k + 1}]] [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        rect [lindex $vias $k] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Generate one kit device and place its origin at x y
proc device {name generator x y args} {
    global devices
    set cell [magic::gencell_makecell sky130::$generator {*}$args]
    load tia
    box 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $name
    dict set devices $name [dict create x $x y $y {*}$args]
}

# Draw a MOS device of 4 um fingers unless w is given
# Metal1 covers the half of each finger where its bus runs, drains toward the channel and sources
# toward the rail, so drain and source metal1 never face each other. With full strips the input
# impedance at ss read 2 ohm higher.
proc mos {name type nf x y {w 4}} {
    if {$type eq "n"} {
        device $name sky130_fd_pr__nfet_01v8_lvt $x $y w $w l 0.15 nf $nf viagb 100 viasrc -50 viadrn +50
    } else {
        device $name sky130_fd_pr__pfet_01v8 $x $y w $w l 0.15 nf $nf viagt 100 viasrc +50 viadrn -50
    }
    dict set ::devices $name type $type
}

# Look up a device parameter
proc param {name key} {
    return [dict get $::devices $name $key]
}

# Return the x of a source or drain strip
proc strip_x {name index} {
    return [expr {[param $name x] + ($index - [param $name nf] / 2.0) * $::pitch}]
}

# Return the half height of the device's fixed box, along which its guard ring runs
proc half_height {name} {
    set offset [expr {[param $name type] eq "n" ? 0.785 : 0.83}]
    return [expr {[param $name w] / 2.0 + $offset}]
}

# Return the half width of the device's fixed box
proc half_width {name} {
    return [expr {[param $name nf] * $::pitch / 2.0 + 0.57}]
}

# Return the top or bottom row of gate heads
proc head_range {name side} {
    set start [expr {[param $name type] eq "n" ? 0.16 : 0.205}]
    set low [expr {[param $name w] / 2.0 + $start}]
    set high [expr {$low + 0.23}]
    set y [param $name y]
    if {$side eq "top"} {
        return [list [expr {$y + $low}] [expr {$y + $high}]]
    }
    return [list [expr {$y - $high}] [expr {$y - $low}]]
}

# Join the gate heads of one side with a bar that runs out to x_from
proc gate_bar {name side x_from} {
    set range [head_range $name $side]
    set last [expr {[strip_x $name [param $name nf]] - $::pitch / 2.0 + 0.145}]
    rect metal1 $x_from [lindex $range 0] $last [lindex $range 1]
}

# Run a source or drain bus on metal2, with vias on the even or odd strips
proc bus {name parity y1 y2 {x_left ""} {x_right ""}} {
    set y [param $name y]
    set nf [param $name nf]
    set left [expr {$x_left eq "" ? [strip_x $name 0] - 0.2 : $x_left}]
    set right [expr {$x_right eq "" ? [strip_x $name $nf] + 0.2 : $x_right}]
    rect metal2 $left [expr {$y + $y1}] $right [expr {$y + $y2}]

    # keep the vias on the finger, even where the bus runs on to a rail
    set edge [expr {[param $name w] / 2.0 - 0.1}]
    set bottom [expr {$y + max($y1, -$edge)}]
    set top [expr {$y + min($y2, $edge)}]
    for {set i 0} {$i <= $nf} {incr i} {
        if {($i % 2) != $parity} continue
        set x [strip_x $name $i]
        rect metal1 [expr {$x - 0.13}] [expr {$bottom + 0.02}] [expr {$x + 0.13}] [expr {$top - 0.02}]
        rect via1 [expr {$x - 0.13}] [expr {$bottom + 0.05}] [expr {$x + 0.13}] [expr {$top - 0.05}]
    }
}

# Tie the guard ring to its rail through via1 along the ring's metal1
proc guard_tap {name} {
    set x [param $name x]
    set y [param $name y]
    set span [expr {[param $name nf] * $::pitch / 2.0 + 0.2}]
    set edge [half_height $name]
    if {[param $name type] eq "n"} {
        set centre [expr {$y - $edge}]
        set rail [lindex $::vss_rail 0]
    } else {
        set centre [expr {$y + $edge}]
        set rail [lindex $::vdd_rail 1]
    }
    rect metal1 [expr {$x - $span}] [expr {$centre - 0.16}] [expr {$x + $span}] [expr {$centre + 0.16}]
    rect metal2 [expr {$x - $span}] [expr {min($centre - 0.16, $rail)}] [expr {$x + $span}] [expr {max($centre + 0.16, $rail)}]
    rect via1 [expr {$x - $span}] [expr {$centre - 0.13}] [expr {$x + $span}] [expr {$centre + 0.13}]
}

# Keep the bus rows near the finger ends, and metal2 off most of the gates
set lower {-1.8 -1.0}
set upper {1.0 1.8}

# Run a bus on the lower or upper row
proc lower_bus {name parity args} {
    bus $name $parity {*}$::lower {*}$args
}

proc upper_bus {name parity args} {
    bus $name $parity {*}$::upper {*}$args
}

# Draw an inverter, NMOS below and PMOS above, gates tied by one strap
proc inverter {prefix nf_n nf_p x} {
    global nrow prow
    mos n$prefix n $nf_n $x $nrow
    mos p$prefix p $nf_p $x $prow
    set strap [expr {$x - max([half_width n$prefix], [half_width p$prefix]) - 0.4}]
    gate_bar n$prefix top [expr {$strap - 0.15}]
    gate_bar n$prefix bottom [expr {$strap - 0.15}]
    gate_bar p$prefix top [expr {$strap - 0.15}]
    gate_bar p$prefix bottom [expr {$strap - 0.15}]
    rect metal1 [expr {$strap - 0.15}] [lindex [head_range n$prefix bottom] 0] [expr {$strap + 0.15}] [lindex [head_range p$prefix top] 1]

    # take the sources to the rails and the drains to the buses facing the channel
    bus n$prefix 0 [expr {[lindex $::vss_rail 0] - $nrow}] [lindex $::lower 1]
    upper_bus n$prefix 1
    bus p$prefix 0 [lindex $::upper 0] [expr {[lindex $::vdd_rail 1] - $prow}]
    lower_bus p$prefix 1
    guard_tap n$prefix
    guard_tap p$prefix
    return $strap
}

# Draw a transmission gate, each gate on its own strap and track
proc switch_pair {prefix nf_n nf_p x} {
    global nrow prow
    mos n$prefix n $nf_n $x $nrow
    mos p$prefix p $nf_p $x $prow
    set strap_n [expr {$x - [half_width n$prefix] - 0.4}]
    set strap_p [expr {$x - [half_width p$prefix] - 0.4}]
    foreach side {top bottom} {
        gate_bar n$prefix $side [expr {$strap_n - 0.15}]
        gate_bar p$prefix $side [expr {$strap_p - 0.15}]
    }
    rect metal1 [expr {$strap_n - 0.15}] [lindex [head_range n$prefix bottom] 0] [expr {$strap_n + 0.15}] [lindex $::track_gain_low 1]
    rect metal1 [expr {$strap_p - 0.15}] [lindex $::track_gain_high 0] [expr {$strap_p + 0.15}] [lindex [head_range p$prefix top] 1]
    stack $strap_n [middle $::track_gain_low] 1 3
    stack $strap_p [middle $::track_gain_high] 1 3

    # put the odd strips on the channel side and the even strips on the rail side
    upper_bus n$prefix 1
    lower_bus n$prefix 0
    lower_bus p$prefix 1
    upper_bus p$prefix 0
    guard_tap n$prefix
    guard_tap p$prefix
}

# Draw a vertical or a horizontal wire
proc riser {layer x width y1 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc hwire {layer y_range x1 x2} {
    rect $layer [expr {min($x1, $x2)}] [lindex $y_range 0] [expr {max($x1, $x2)}] [lindex $y_range 1]
}

# Start the top cell
cellname create tia
load tia
set devices [dict create]

# Place the columns left to right along the row
set x_switch 7.77
set x_gain 18.35
set x_first 26.05
set x_miller 41.19
set x_second 55.61
set x_local 64.27
set x_third 79.41
set row_left -2.5
set row_right 92.0

# Draw the rails and the PMOS well
rect metal2 $row_left [lindex $vss_rail 0] $row_right [lindex $vss_rail 1]
rect metal2 $row_left [lindex $vdd_rail 0] $row_right [lindex $vdd_rail 1]
rect nwell -1.5 [expr {$prow - 3.2}] [expr {$row_right - 0.5}] [expr {$prow + 3.2}]

# Draw the gain switch across the feedback segment
switch_pair switch 15 30 $x_switch

# Draw the gain control inverter, single fingers
mos ngain n 1 $x_gain $nrow 1
mos pgain p 1 $x_gain $prow 2
set gain_strap [expr {$x_gain - 1.2}]
set n_head [head_range ngain top]
set p_head [head_range pgain bottom]
rect metal1 $gain_strap [lindex $n_head 0] [expr {$x_gain + 0.145}] [lindex $n_head 1]
rect metal1 $gain_strap [lindex $p_head 0] [expr {$x_gain + 0.145}] [lindex $p_head 1]
rect metal1 $gain_strap [lindex $n_head 0] [expr {$gain_strap + 0.3}] [lindex $p_head 1]
stack [expr {$gain_strap + 0.15}] [middle $track_gain_high] 1 3

# Widen the unused gate heads, which alone are under the metal1 area minimum
set n_head [head_range ngain bottom]
set p_head [head_range pgain top]
rect metal1 [expr {$x_gain - 0.3}] [lindex $n_head 0] [expr {$x_gain + 0.3}] [lindex $n_head 1]
rect metal1 [expr {$x_gain - 0.3}] [lindex $p_head 0] [expr {$x_gain + 0.3}] [lindex $p_head 1]
set source [strip_x ngain 0]
set drain [strip_x ngain 1]
rect metal1 [expr {$source - 0.13}] -0.49 [expr {$source + 0.13}] -0.17
rect via1 [expr {$source - 0.13}] -0.46 [expr {$source + 0.13}] -0.2
rect metal2 [expr {$source - 0.13}] [lindex $vss_rail 0] [expr {$source + 0.13}] -0.17
rect metal1 [expr {$drain - 0.13}] 0.17 [expr {$drain + 0.13}] 0.49
rect via1 [expr {$drain - 0.13}] 0.2 [expr {$drain + 0.13}] 0.46
rect metal1 [expr {$source - 0.13}] [expr {$prow + 0.17}] [expr {$source + 0.13}] [expr {$prow + 0.49}]
rect via1 [expr {$source - 0.13}] [expr {$prow + 0.2}] [expr {$source + 0.13}] [expr {$prow + 0.46}]
rect metal2 [expr {$source - 0.13}] [expr {$prow + 0.17}] [expr {$source + 0.13}] [lindex $vdd_rail 1]
rect metal1 [expr {$drain - 0.13}] [expr {$prow - 0.49}] [expr {$drain + 0.13}] [expr {$prow - 0.17}]
rect via1 [expr {$drain - 0.13}] [expr {$prow - 0.46}] [expr {$drain + 0.13}] [expr {$prow - 0.2}]
rect metal2 [expr {$drain - 0.13}] 0.17 [expr {$drain + 0.27}] [expr {$prow - 0.17}]
stack [expr {$drain + 0.07}] [middle $track_gain_low] 2 3 0.28
guard_tap ngain
guard_tap pgain

puts "tia: gain switch and gain inverter placed"

# Draw the first inverter
set first_strap [inverter first 6 18 $x_first]

# Draw the Miller switch
switch_pair millerlow 16 32 $x_miller

# Draw the second inverter
set second_strap [inverter second 5 15 $x_second]

# Draw the local feedback switch
switch_pair local 4 8 $x_local

# Draw the third inverter
set third_strap [inverter third 14 42 $x_third]

puts "tia: inverters and switches placed"

# Link the drains across the channel on metal2
riser metal2 $x_switch 2.0 [expr {$nrow + 1.0}] [expr {$prow - 1.0}]
riser metal2 $x_first 1.0 [expr {$nrow + 1.0}] [expr {$prow - 1.0}]
riser metal2 $x_miller 1.0 [expr {$nrow + 1.0}] [expr {$prow - 1.0}]
riser metal2 $x_second 1.0 [expr {$nrow + 1.0}] [expr {$prow - 1.0}]
riser metal2 [expr {$x_local + 0.7}] 0.45 [expr {$nrow + 1.0}] [expr {$prow - 1.0}]
riser metal2 $x_third 2.0 [expr {$nrow + 1.0}] [expr {$prow - 1.0}]

# Run the channel tracks
hwire metal3 $track_gain_low [expr {[param nswitch x] - [half_width nswitch] - 0.65}] [expr {[param nlocal x] - [half_width nlocal] - 0.15}]
hwire metal3 $track_gain_high $row_left [expr {[param plocal x] - [half_width plocal] - 0.15}]
hwire metal3 $track_first [expr {$x_first - 0.5}] 54.8
hwire metal3 $track_second [expr {$x_second - 0.5}] [expr {$third_strap + 0.25}]
hwire metal3 $track_out [expr {$x_switch - 1.0}] [expr {$x_third + 1.0}]

# Tap the tracks onto the drains and gate straps
stack $x_first [middle $track_first] 2 3
stack $second_strap [middle $track_first] 1 3
stack $x_second [middle $track_second] 2 3
stack [expr {$x_local + 0.7}] [middle $track_second] 2 3 0.28
stack $third_strap [middle $track_second] 1 3
stack $x_third [middle $track_out] 2 3 1.4
stack $x_switch [middle $track_out] 2 3 1.4

# Place the feedback resistor, two segments with their feedback ends facing
device rfeedbackinput sky130_fd_pr__res_generic_po 3.0 -13.79 w 4 l 10.147
device rfeedbackoutput sky130_fd_pr__res_generic_po 9.5 -12.805 w 4 l 8.183
rect metal1 4.5 -8.3 8.0 -7.0

# Take the feedback node up to both switch buses on metal4
set x_feedback 6.4
stack $x_feedback -7.65 1 4 0.9
riser metal4 $x_feedback 1.2 -7.65 [expr {$prow + [middle $upper]}]
stack $x_feedback [expr {$nrow + [middle $lower]}] 2 4 0.9
stack $x_feedback [expr {$prow + [middle $upper]}] 2 4 0.9

# Take the output end of the feedback resistor up to the output track
set x_out 10.6
stack $x_out -17.93 1 4 0.9
riser metal4 $x_out 1.2 -17.93 [middle $track_out]
stack $x_out [middle $track_out] 3 4 0.9

# Drop the input end of the feedback resistor onto the input trunk
set trunk_in {-24.5 -23.3}
stack 3.0 -19.97 1 4 0.9
riser metal4 3.0 1.2 -19.97 [lindex $trunk_in 0]
hwire metal4 $trunk_in 1.0 42.0

# Place the Miller capacitors, top plates on metal4 to the input trunk
device cmiller sky130_fd_pr__cap_mim_m3_1 25.5 -9.45 w 5.5 l 5.5
device cmillerlow sky130_fd_pr__cap_mim_m3_1 43.0 -14.2 w 15 l 15
riser metal4 23.75 1.5 [lindex $trunk_in 0] -10.0
riser metal4 41.0 2.0 [lindex $trunk_in 0] -18.0

# Take the input trunk up to the first inverter gates
set x_in 20.0
riser metal4 $x_in 1.2 [lindex $trunk_in 0] 12.3
hwire metal4 {11.7 12.3} $x_in [expr {$first_strap + 0.3}]
stack $first_strap 12.0 1 4 0.4

# Place the Miller resistor, first node at the top and Miller node at the bottom
device rmiller sky130_fd_pr__res_generic_po 31.0 -13.13 w 1 l 7.834
stack 31.0 -8.1 1 4 0.5
riser metal4 31.0 0.6 -8.1 [middle $track_first]
stack 31.0 [middle $track_first] 3 4 0.5
stack 31.0 -18.1 1 3 0.5
riser metal3 31.0 0.8 -18.1 -12.0
hwire metal3 {-12.8 -12.0} 28.9 33.4

# Take the Miller node up to the Miller switch bus, extended left
riser metal3 33.0 0.8 -12.8 [expr {$nrow + [middle $upper]}]
rect metal2 32.6 [expr {$nrow + [lindex $upper 0]}] [expr {[strip_x nmillerlow 0] - 0.2}] [expr {$nrow + [lindex $upper 1]}]
stack 33.0 [expr {$nrow + [middle $upper]}] 2 3 0.5

# Take the low-gain capacitor plate up to the other switch buses
set x_miller_low 44.4
riser metal3 $x_miller_low 0.8 -6.7 [expr {$nrow + [middle $lower]}]
stack $x_miller_low [expr {$nrow + [middle $lower]}] 2 4 0.5
riser metal4 $x_miller_low 0.6 [expr {$nrow + [middle $lower]}] [expr {$prow + [middle $upper]}]
stack $x_miller_low [expr {$prow + [middle $upper]}] 2 4 0.5

# Place the local feedback resistor, both segments joined at the bottom
device rlocalupper sky130_fd_pr__res_generic_po 54.5 -11.23 w 2 l 4.033
device rlocallower sky130_fd_pr__res_generic_po 58.5 -10.02 w 2 l 1.613
rect metal1 54.0 -14.0 59.0 -13.3
rect metal1 58.0 -14.0 59.0 -11.5
stack 56.3 -13.65 1 4 0.5
hwire metal4 {-14.0 -13.3} 56.0 [expr {$x_local - 0.3}]
riser metal4 [expr {$x_local - 0.3}] 0.6 -14.0 [expr {$prow + [middle $upper]}]
stack [expr {$x_local - 0.3}] [expr {$nrow + [middle $lower]}] 2 4 0.5
stack [expr {$x_local - 0.3}] [expr {$prow + [middle $upper]}] 2 4 0.5

# Take the local resistor tops to the first and second tracks
stack 54.5 -8.1 1 4 0.5
riser metal4 54.5 0.6 -8.1 [middle $track_first]
stack 54.5 [middle $track_first] 3 4 0.5
stack 58.5 -8.1 1 4 0.5
riser metal4 58.5 0.6 -8.1 [middle $track_second]
stack 58.5 [middle $track_second] 3 4 0.5

# Label the ports on metal
proc port_label {name layer x1 y1 x2 y2 index} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make $index
}
port_label in metal4 1.0 [lindex $trunk_in 0] 2.0 [lindex $trunk_in 1] 1
port_label out metal3 [expr {$x_third - 1.0}] [lindex $track_out 0] $x_third [lindex $track_out 1] 2
port_label gain_high metal3 $row_left [lindex $track_gain_high 0] [expr {$row_left + 0.6}] [lindex $track_gain_high 1] 3
port_label vdd metal2 $row_left [lindex $vdd_rail 0] [expr {$row_left + 1.0}] [lindex $vdd_rail 1] 4
port_label vss metal2 $row_left [lindex $vss_rail 0] [expr {$row_left + 1.0}] [lindex $vss_rail 1] 5

# Write the GDS
select top cell
units microns
puts "tia: [box width] um x [box height] um"
file mkdir [file dirname $output]
gds write $output
puts "tia: wrote $output"
quit -noprompt
