# KAYCOL trim DAC layout

namespace eval trimdac {
    # Set the device sizes
    variable unit_w 1.0
    variable unit_l 16
    variable switch_w 0.42
    variable switch_l 0.15
    variable invp_w 0.84
    variable invp_l 0.15
    variable ref_finger_w 2.0
    variable ref_l 1.0
    variable refa_nf 3

    # Assign the array positions
    # Row 0 is at the bottom and column c mirrors column 21 - c. D is a diode unit.
    # The netlist has 87 units for 88 slots, so X marks a spare slot that holds a dummy.
    variable plan {
        {S1 D S3 S5 S7 D S6 S4 D S2 B2  B2 S2 D S4 S6 D S7 S5 S3 D S1}
        {S1 D S3 S5 S7 D S6 S4 X S2 B1  B0 S2 D S4 S6 D S7 S5 S3 D S1}
        {S1 D S3 S5 S7 D S6 S4 D S2 CAL B1 S2 D S4 S6 D S7 S5 S3 D S1}
        {S1 D S3 S5 S7 D S6 S4 D S2 B2  B2 S2 D S4 S6 D S7 S5 S3 D S1}
    }

    # Order the input pins along the bottom edge
    variable groups {S1 S2 S3 S4 S5 S6 S7 B0 B1 B2 CAL}

    # Place the switch cells along the top
    # Each row gives the group, the x of its cell and the x at which its input crosses the array.
    # A cell sits 0.6 um right of an array line, so that its node and input lines pass between
    # the array lines. B1 sits on its own array line at x = 33.2, which rises into the cell.
    variable switch_row {
        S1  15.23  8.00
        S2  17.13 11.00
        S3  19.03 13.33
        S4  20.93 17.13
        S5  22.83 19.03
        S6  24.73 22.83
        S7  26.63 26.63
        B0  28.53 28.53
        B1  33.90 33.90
        B2  36.13 36.13
        CAL 38.03 38.03
    }

    # Stack the channel rows, nearest the array first
    # An input that changes x shares a row with a short centre track. S4 runs below S2,
    # S6 below S5 and S5 below S3, because each of those inputs rises where the other leaves.
    variable channel_rows {
        NS1
        NS3
        NS5
        NS7
        NS6
        NS4
        NS2
        {NB0 S1 S4 S6}
        {NCAL S2 S5}
        {NB2 S3}
        {NB1 NBIAS}
    }

    variable lines
}

proc trimdac::rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Draw a via1 with 0.03 um of extra metal along x
proc trimdac::via {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc trimdac::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
}

# Draw a tap ring with met1 all round
proc trimdac::ring {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {set tap psd; set cont psc} else {set tap nsd; set cont nsc}
    set w 0.5
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $w}]] \
        [list $x1 [expr {$y2 - $w}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $w}] $y2] \
        [list [expr {$x2 - $w}] $y1 $x2 $y2]]
    foreach s $sides {
        lassign $s a b c d
        rect $tap $a $b $c $d
        rect locali $a $b $c $d
        rect $cont [expr {$a + 0.165}] [expr {$b + 0.165}] [expr {$c - 0.165}] [expr {$d - 0.165}]
        rect viali [expr {$a + 0.165}] [expr {$b + 0.165}] [expr {$c - 0.165}] [expr {$d - 0.165}]
        rect metal1 [expr {$a + 0.09}] [expr {$b + 0.09}] [expr {$c - 0.09}] [expr {$d - 0.09}]
    }
}

# Record points on a met2 line
proc trimdac::line_via {net x y} {
    variable lines
    lappend lines([list $net [format %.3f $x]]) [list via $y]
}

proc trimdac::line_end {net x y} {
    variable lines
    lappend lines([list $net [format %.3f $x]]) [list end $y]
}

proc trimdac::draw_lines {} {
    variable lines
    foreach key [array names lines] {
        set x [lindex $key 1]
        set low 1e9
        set high -1e9
        foreach point $lines($key) {
            lassign $point kind y
            if {$kind eq "via"} {
                via $x $y
                set bottom [expr {$y - 0.16}]
                set top [expr {$y + 0.16}]
            } else {
                set bottom $y
                set top $y
            }
            if {$bottom < $low} {set low $bottom}
            if {$top > $high} {set high $top}
        }
        rect metal2 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
    }
}

# Generate a device cell
proc trimdac::generate {device args} {
    box 0 0 0 0
    magic::gencell sky130::$device GEN_TMP {*}$args
    select cell GEN_TMP
    set made [instance list celldef]
    delete
    return $made
}

proc trimdac::place {cell x y {orient 0}} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    if {$orient == 0} {
        getcell $cell
    } else {
        getcell $cell $orient
    }
}

proc draw_kaycol_trimdac {} {
    namespace eval trimdac {
        array unset lines
        array unset track_lo
        array unset track_hi
        array unset chan_y

        load kaycol_trimdac
        select top cell
        snap internal

        set width 58.0

        # Generate the device cells
        set unit [generate sky130_fd_pr__nfet_01v8 w $unit_w l $unit_l nf 1 \
            guard 0 full_metal 1 topc 1 botc 0]
        set nsw [generate sky130_fd_pr__nfet_01v8 w $switch_w l $switch_l nf 1 \
            guard 0 full_metal 1 topc 1 botc 0]
        set pinv [generate sky130_fd_pr__pfet_01v8 w $invp_w l $invp_l nf 1 \
            guard 0 full_metal 1 topc 1 botc 0]
        set refa [generate sky130_fd_pr__pfet_01v8 w $ref_finger_w l $ref_l nf $refa_nf \
            guard 0 full_metal 1 topc 1 botc 0]
        set refb [generate sky130_fd_pr__pfet_01v8 w $ref_finger_w l $ref_l nf 1 \
            guard 0 full_metal 1 topc 1 botc 0]

        # Size the unit array
        set col_pitch 1.9
        set array_x 9.5
        set array_y 1.95
        set unit_h 16.58
        set unit_wx 1.57

        # Locate the pads and gate strip of a unit turned by 90 degrees
        set pad_l 0.13
        set pad_r 1.13
        set pad_depth 0.26
        set patch_depth 0.58
        set strip_l 1.29
        set strip_r 1.52
        set line_off 0.63
        set source_gap 1.0
        set drain_gap 1.0
        set ncols [expr {[llength [lindex $plan 0]] + 2}]
        set nrows [expr {[llength $plan] + 2}]

        # Stack the dummy row, R0 to R3 and the dummy row
        set channels {source drain source drain source}
        set gaps {}
        foreach kind $channels {lappend gaps [set ${kind}_gap]}
        set y $array_y
        for {set r 0} {$r < $nrows} {incr r} {
            set row_y($r) $y
            if {$r < $nrows - 1} {set y [expr {$y + $unit_h + [lindex $gaps $r]}]}
        }
        set array_top [expr {$row_y([expr {$nrows - 1}]) + $unit_h}]
        set array_right [expr {$array_x + $col_pitch * ($ncols - 1) + $unit_wx}]

        # Draw the array guard ring
        set aring_x1 [expr {$array_x - 0.95}]
        set aring_x2 [expr {$array_right + 0.95}]
        set aring_y1 [expr {$array_y - 0.95}]
        set aring_y2 [expr {$array_top + 0.95}]
        ring p $aring_x1 $aring_y1 $aring_x2 $aring_y2

        # Space the channel rows above the array ring
        set row_pitch 0.46
        set row_y0 [expr {$aring_y2 + 0.21}]
        set i 0
        foreach row $channel_rows {
            foreach net $row {set chan_y($net) [expr {$row_y0 + $row_pitch * $i}]}
            incr i
        }
        set row_top [expr {$row_y0 + $row_pitch * ($i - 1)}]

        # Tie the array ring to VSS
        foreach yv [list [expr {$aring_y1 + 0.25}] [expr {$aring_y2 - 0.25}]] {
            rect metal1 [expr {$aring_x2 - 0.5}] [expr {$yv - 0.16}] 57.7 [expr {$yv + 0.16}]
            via 57.4 $yv
        }

        # Tap every channel and bus the sources
        # A unit is longer than the 15 um latch-up reach (LU.2), so every row end gets a tap strip.
        for {set r 0} {$r < $nrows - 1} {incr r} {
            set yb [expr {$row_y($r) + $unit_h}]
            set yt [expr {$yb + 0.3}]
            rect psd $aring_x1 $yt $aring_x2 [expr {$yt + 0.4}]
            rect locali $aring_x1 $yt $aring_x2 [expr {$yt + 0.4}]
            rect psc [expr {$aring_x1 + 0.165}] [expr {$yt + 0.115}] [expr {$aring_x2 - 0.165}] [expr {$yt + 0.285}]
            if {[lindex $channels $r] ne "source"} continue
            rect viali [expr {$aring_x1 + 0.165}] [expr {$yt + 0.115}] [expr {$aring_x2 - 0.165}] [expr {$yt + 0.285}]
            rect metal1 [expr {$aring_x1 + 0.09}] $yb 57.7 [expr {$yb + $source_gap}]
            via 57.4 [expr {$yb + $source_gap / 2.0}]
        }

        # Offset the lines of the two centre columns
        set centre_lines(10) {CAL 0.36 B1 0.90 B2 1.58}
        set centre_lines(11) {B0 0.36 B1 0.90 B2 -0.32}

        # Check that every other column holds one group, since it gets one line
        for {set c 0} {$c < $ncols - 2} {incr c} {
            if {[info exists centre_lines($c)]} continue
            set held {}
            foreach row $plan {
                set g [lindex $row $c]
                if {$g ne "X" && [lsearch $held $g] < 0} {lappend held $g}
            }
            if {[llength $held] > 1} {error "column $c of the plan mixes $held"}
        }

        for {set r 0} {$r < $nrows} {incr r} {
            for {set k 0} {$k < $ncols} {incr k} {
                set x0 [expr {$array_x + $col_pitch * $k}]
                set y0 $row_y($r)
                place $unit $x0 $y0 90

                set active [expr {$r > 0 && $r < $nrows - 1 && $k > 0 && $k < $ncols - 1}]
                set g X
                if {$active} {set g [lindex $plan [expr {$r - 1}] [expr {$k - 1}]]}

                # Find the drain end, at the top in rows R0 and R2
                set drain_top [expr {($r % 2) == 1}]
                set top_pad [list [expr {$x0 + $pad_l}] [expr {$y0 + $unit_h - $patch_depth}] [expr {$x0 + $strip_r}] [expr {$y0 + $unit_h}]]
                set bottom_pad [list [expr {$x0 + $pad_l}] $y0 [expr {$x0 + $strip_r}] [expr {$y0 + $patch_depth}]]

                # Short every terminal of a dummy to VSS
                if {$g eq "X"} {
                    rect metal1 {*}$top_pad
                    rect metal1 {*}$bottom_pad
                    if {$r == 0 || ($r < $nrows - 1 && !$drain_top)} {
                        rect metal1 [expr {$x0 + $pad_l}] [expr {$y0 + $unit_h - $pad_depth}] [expr {$x0 + $pad_r}] [expr {$y0 + $unit_h}]
                    }
                    if {$r == $nrows - 1 || ($r > 0 && $drain_top)} {
                        rect metal1 [expr {$x0 + $pad_l}] $y0 [expr {$x0 + $pad_r}] [expr {$y0 + $pad_depth}]
                    }
                    continue
                }

                # Reach the source bus
                if {$drain_top} {
                    rect metal1 [expr {$x0 + $pad_l}] $y0 [expr {$x0 + $pad_r}] [expr {$y0 + $pad_depth}]
                } else {
                    rect metal1 [expr {$x0 + $pad_l}] [expr {$y0 + $unit_h - $pad_depth}] [expr {$x0 + $pad_r}] [expr {$y0 + $unit_h}]
                }

                # Join a diode's drain to its gate
                set net N$g
                if {$g eq "D"} {
                    set net NBIAS
                    if {$drain_top} {rect metal1 {*}$top_pad} else {rect metal1 {*}$bottom_pad}
                }

                # Extend the drain into the channel
                set c [expr {$k - 1}]
                set xl [expr {$x0 + $line_off}]
                if {[info exists centre_lines($c)]} {
                    set xl [expr {$x0 + [dict get $centre_lines($c) $g]}]
                }
                if {$drain_top} {
                    set ye1 [expr {$y0 + $unit_h}]
                    set ye2 [expr {$ye1 + 0.3}]
                    rect metal1 [expr {$x0 + $pad_l}] [expr {$y0 + $unit_h - $pad_depth}] [expr {$x0 + $pad_r}] $ye2
                    set yv [expr {$ye1 + 0.15}]
                } else {
                    set ye2 $y0
                    set ye1 [expr {$y0 - 0.3}]
                    rect metal1 [expr {$x0 + $pad_l}] $ye1 [expr {$x0 + $pad_r}] [expr {$y0 + $pad_depth}]
                    set yv [expr {$y0 - 0.15}]
                }
                # Bridge to a line beside the unit
                if {$xl > $x0 + $pad_r - 0.13} {
                    rect metal1 [expr {$x0 + $pad_l}] [expr {min($ye1, $ye2)}] [expr {$xl + 0.16}] [expr {max($ye1, $ye2)}]
                } elseif {$xl < $x0 + $pad_l + 0.13} {
                    rect metal1 [expr {$xl - 0.16}] [expr {min($ye1, $ye2)}] [expr {$x0 + $pad_r}] [expr {max($ye1, $ye2)}]
                }
                line_via $net $xl $yv
                if {$net ne "NBIAS"} {
                    line_via $net $xl $chan_y($net)
                }
            }
        }

        # Bias every active gate from the mid-row buses, skipping the spare
        for {set r 1} {$r < $nrows - 1} {incr r} {
            set yg [expr {$row_y($r) + 8.14}]
            set start 1
            for {set k 1} {$k < $ncols} {incr k} {
                set g X
                if {$k < $ncols - 1} {set g [lindex $plan [expr {$r - 1}] [expr {$k - 1}]]}
                if {$g eq "X"} {
                    set end [expr {$k - 1}]
                    if {$end >= $start} {
                        rect metal1 [expr {$array_x + $col_pitch * $start + $strip_l}] $yg \
                            [expr {$array_x + $col_pitch * $end + $strip_r}] [expr {$yg + 0.3}]
                    }
                    set start [expr {$k + 1}]
                }
            }
        }

        # Lay out the switch rows above the channel
        set sw_base [expr {$row_top + 0.05}]
        set height [expr {$sw_base + 10.35}]
        set pby [expr {$sw_base + 0.93}]
        set by1 [expr {$sw_base + 4.76}]
        set by2 [expr {$sw_base + 6.16}]
        set by3 [expr {$sw_base + 7.56}]
        foreach {g x x_in} $switch_row {
            set cell_x($g) $x
            set input_x($g) $x_in
        }
        set first_x [lindex $switch_row 1]
        set cal_x $cell_x(CAL)
        set ring_x1 [expr {$first_x - 2.0}]
        set ring_x2 [expr {$cal_x + 2.7}]
        set vdd_cal_x [expr {$cal_x + 1.6}]

        # Draw the switch guard rings
        rect nwell [expr {$ring_x1 - 0.18}] $sw_base [expr {$ring_x2 + 0.18}] [expr {$sw_base + 3.56}]
        ring n $ring_x1 [expr {$sw_base + 0.18}] $ring_x2 [expr {$sw_base + 3.38}]
        ring p $ring_x1 [expr {$sw_base + 3.96}] $ring_x2 [expr {$sw_base + 9.35}]

        # Join the n-tap ring to VDD
        rect metal1 0.3 [expr {$sw_base + 0.27}] [expr {$ring_x1 + 0.41}] [expr {$sw_base + 0.59}]
        via 0.6 [expr {$sw_base + 0.43}]

        # Join the p-tap ring to VSS
        rect metal1 [expr {$ring_x2 - 0.5}] [expr {$sw_base + 8.94}] 57.7 [expr {$sw_base + 9.26}]
        via 57.4 [expr {$sw_base + 9.1}]

        foreach {g x x_in} $switch_row {
            set xn [expr {$x - 0.7}]
            set xb [expr {$x + 0.7}]
            set cal [expr {$g eq "CAL"}]

            # Place the inverter and switches
            place $pinv [expr {$x - 0.545}] $pby
            place $nsw [expr {$x - 0.365}] $by1
            place $nsw [expr {$x - 0.365}] $by2
            place $nsw [expr {$x - 0.365}] $by3

            # Tie the pfet source to VDD
            rect metal1 [expr {$x - 0.335}] [expr {$sw_base + 0.5}] [expr {$x - 0.105}] [expr {$pby + 0.4}]
            # Take the pfet drain to the complement
            rect metal1 [expr {$x + 0.105}] [expr {$pby + 0.6}] [expr {$xb + 0.16}] [expr {$pby + 0.86}]
            line_via ${g}B $xb [expr {$pby + 0.73}]
            # Contact the pfet gate
            rect metal1 [expr {$x - 0.16}] [expr {$pby + 1.34}] [expr {$x + 0.16}] [expr {$pby + 1.6}]
            line_via $g $x [expr {$pby + 1.47}]

            # Tie the nfet inverter source to VSS
            rect metal1 [expr {$x - 0.335}] [expr {$sw_base + 4.3}] [expr {$x - 0.105}] [expr {$by1 + 0.2}]
            # Take the nfet drain to the complement
            rect metal1 [expr {$x + 0.105}] [expr {$by1 + 0.21}] [expr {$xb + 0.16}] [expr {$by1 + 0.47}]
            line_via ${g}B $xb [expr {$by1 + 0.34}]
            # Contact the inverter gate
            rect metal1 [expr {$x - 0.16}] [expr {$by1 + 0.695}] [expr {$x + 0.16}] [expr {$by1 + 0.955}]
            line_via $g $x [expr {$by1 + 0.825}]

            # Join both switch sources to the group node
            foreach by [list $by2 $by3] {
                rect metal1 [expr {$xn - 0.16}] [expr {$by + 0.21}] [expr {$x - 0.105}] [expr {$by + 0.47}]
                line_via N$g $xn [expr {$by + 0.34}]
            }
            line_via N$g $xn $chan_y(N$g)

            # Steer the lower switch to TRA, or to VDD for CAL
            if {$cal} {
                rect metal1 [expr {$x + 0.105}] [expr {$by2 + 0.21}] [expr {$vdd_cal_x + 0.16}] [expr {$by2 + 0.47}]
                line_via VDD $vdd_cal_x [expr {$by2 + 0.34}]
                line_via VDD $vdd_cal_x [expr {$sw_base + 3.13}]
            } else {
                rect metal1 [expr {$x + 0.105}] [expr {$by1 + 1.2}] [expr {$x + 0.335}] [expr {$by2 + 0.2}]
                set last_tra_x $x
            }
            # Steer the upper switch to TRB
            rect metal1 [expr {$x + 0.105}] [expr {$by2 + 1.2}] [expr {$x + 0.335}] [expr {$by3 + 0.2}]

            # Drive the switch gates
            set gate_a $g
            set gate_b ${g}B
            if {$cal} {set gate_a ${g}B; set gate_b $g}
            foreach by [list $by2 $by3] gate [list $gate_a $gate_b] {
                if {$gate eq $g} {
                    rect metal1 [expr {$x - 0.16}] [expr {$by + 0.695}] [expr {$x + 0.16}] [expr {$by + 0.955}]
                    line_via $g $x [expr {$by + 0.825}]
                } else {
                    rect metal1 [expr {$x - 0.16}] [expr {$by + 0.695}] [expr {$xb + 0.16}] [expr {$by + 0.955}]
                    line_via ${g}B $xb [expr {$by + 0.825}]
                }
            }
        }

        # Run the TRA and TRB buses along the switch row
        rect metal1 [expr {$first_x + 0.105}] [expr {$by1 + 1.1}] [expr {$last_tra_x + 0.335}] [expr {$by1 + 1.36}]
        rect metal1 [expr {$first_x + 0.105}] [expr {$by2 + 1.1}] [expr {$cal_x + 0.335}] [expr {$by2 + 1.36}]

        # Bring TRA and TRB up to their pins
        # The B1 cell lies under the TRB pin, so TRB rises at x = 32.7 and steps over above the ring.
        set tra_x 30.0
        set trb_x 32.7
        line_via TRA $tra_x [expr {$by1 + 1.23}]
        line_end TRA $tra_x $height
        pin TRA metal2 29.7 [expr {$height - 0.8}] 30.3 $height
        line_via TRB $trb_x [expr {$by2 + 1.23}]
        line_end TRB $trb_x [expr {$height - 0.5}]
        rect metal2 [expr {$trb_x - 0.13}] [expr {$height - 0.8}] 33.8 [expr {$height - 0.5}]
        pin TRB metal2 33.7 [expr {$height - 0.8}] 34.3 $height

        # Bring each input up from its pin
        set i 0
        foreach g $groups {
            set pin_x [expr {8.0 + 3.0 * $i}]
            set x $cell_x($g)
            set x_in $input_x($g)
            pin $g metal2 [expr {$pin_x - 0.3}] 0.0 [expr {$pin_x + 0.3}] 0.8
            rect metal2 [expr {min($pin_x - 0.3, $x_in - 0.13)}] 0.4 [expr {max($pin_x + 0.3, $x_in + 0.13)}] 0.8
            line_end $g $x_in 0.4
            if {$x_in != $x} {
                # Carry it over to its cell
                set y $chan_y($g)
                rect metal1 [expr {min($x, $x_in) - 0.16}] [expr {$y - 0.16}] \
                    [expr {max($x, $x_in) + 0.16}] [expr {$y + 0.16}]
                line_via $g $x_in $y
                line_via $g $x $y
            }
            incr i
        }

        # Run the node tracks
        foreach key [array names lines] {
            lassign $key net xv
            if {[string index $net 0] ne "N" || $net eq "NBIAS"} continue
            set g [string range $net 1 end]
            if {![info exists track_lo($g)] || $xv < $track_lo($g)} {set track_lo($g) $xv}
            if {![info exists track_hi($g)] || $xv > $track_hi($g)} {set track_hi($g) $xv}
        }
        foreach g $groups {
            set y $chan_y(N$g)
            rect metal1 [expr {$track_lo($g) - 0.16}] [expr {$y - 0.16}] \
                [expr {$track_hi($g) + 0.16}] [expr {$y + 0.16}]
        }

        # Place the reference pair in its own ring
        set ref_x2 [expr {$ring_x1 - 1.38}]
        set ref_x1 [expr {$ref_x2 - 8.72}]
        set ref_top [expr {$height - 1.18}]
        set ref_bottom [expr {$ref_top - 4.41}]
        rect nwell [expr {$ref_x1 - 0.18}] [expr {$ref_bottom - 0.18}] [expr {$ref_x2 + 0.18}] [expr {$ref_top + 0.18}]
        ring n $ref_x1 $ref_bottom $ref_x2 $ref_top
        set ref_y [expr {$ref_bottom + 0.8}]
        set refa_x [expr {$ref_x1 + 1.145}]
        set refb_x [expr {$refa_x + 4.79}]
        place $refa $refa_x $ref_y
        place $refb $refb_x $ref_y
        set ref_mid [expr {$ref_y + 1.31}]

        # Join the reference ring to VDD
        rect metal1 0.3 [expr {$ref_bottom + 0.09}] [expr {$ref_x1 + 0.41}] [expr {$ref_bottom + 0.41}]
        via 0.6 [expr {$ref_bottom + 0.25}]

        # Tie the MPREFA sources to VDD
        foreach off {0.21 2.79} {
            rect metal1 [expr {$refa_x + $off}] [expr {$ref_bottom + 0.32}] [expr {$refa_x + $off + 0.23}] [expr {$ref_y + 0.4}]
        }

        # Join NREF on met2
        set nref_xs [list [expr {$refa_x + 1.615}] [expr {$refa_x + 4.195}] [expr {$refb_x + 0.325}]]
        foreach xv $nref_xs {
            rect metal1 [expr {$xv - 0.13}] [expr {$ref_mid - 0.16}] [expr {$xv + 0.13}] [expr {$ref_mid + 0.16}]
            rect via1 [expr {$xv - 0.13}] [expr {$ref_mid - 0.13}] [expr {$xv + 0.13}] [expr {$ref_mid + 0.13}]
        }
        rect metal2 [expr {[lindex $nref_xs 0] - 0.13}] [expr {$ref_mid - 0.16}] \
            [expr {[lindex $nref_xs 2] + 0.13}] [expr {$ref_mid + 0.16}]

        # Strap the gates to VBP
        rect metal1 [expr {$refa_x + 0.49}] [expr {$ref_y + 2.47}] [expr {$refb_x + 1.45}] [expr {$ref_y + 2.79}]
        set vbp_x [expr {$refb_x + 1.2}]
        line_via VBP $vbp_x [expr {$ref_y + 2.63}]

        # Bring VBP up to its pin
        line_end VBP $vbp_x [expr {$height - 0.5}]
        rect metal2 [expr {$vbp_x - 0.13}] [expr {$height - 0.8}] 19.8 [expr {$height - 0.5}]
        pin VBP metal2 19.7 [expr {$height - 0.8}] 20.3 $height

        # Take the MPREFB drain down to the first diode line
        set nbias_x [expr {$refb_x + 1.615}]
        set xd [expr {$array_x + $col_pitch * 2 + $line_off}]
        set y $chan_y(NBIAS)
        rect metal1 [expr {$nbias_x - 0.13}] [expr {$ref_mid - 0.16}] [expr {$nbias_x + 0.13}] [expr {$ref_mid + 0.16}]
        line_via NBIAS $nbias_x $ref_mid
        line_via NBIAS $nbias_x $y
        rect metal1 [expr {$nbias_x - 0.16}] [expr {$y - 0.16}] [expr {$xd + 0.16}] [expr {$y + 0.16}]
        line_via NBIAS $xd $y

        draw_lines

        # Draw the supply stripes
        pin VDD metal2 0.0 0.0 1.2 $height
        pin VSS metal2 56.8 0.0 $width $height

        # Name the bias node on a diode line
        box [format %.3fum [expr {$xd - 0.13}]] [format %.3fum [expr {$row_y(2) + 2.0}]] \
            [format %.3fum [expr {$xd + 0.13}]] [format %.3fum [expr {$row_y(2) + 2.3}]]
        label NBIAS c metal2

        # Fix the outline
        box 0 0 [format %.3fum $width] [format %.3fum $height]
        property FIXED_BBOX [box values]
        select clear
        puts "kaycol_trimdac: [format %.2f $width] x [format %.2f $height] um"
    }
}

# Build the GDS when this file is the script given to Magic
if {[file tail [info script]] eq [file tail [lindex $argv end]]} {
    set build [file normalize [file join [file dirname [info script]] .. build]]
    draw_kaycol_trimdac
    cd $build
    save kaycol_trimdac
    gds write kaycol_trimdac.gds
    quit -noprompt
}
