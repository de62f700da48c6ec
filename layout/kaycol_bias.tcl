# KAYCOL bias layout

namespace eval kaycol_bias {

    # Device sizes
    variable pmos_w 2.0 ;# PMOS current family finger
    variable pmos_l 1.0
    variable core_w 2.0 ;# MB1, MB2 finger
    variable core_l 2.0
    variable start_w 0.42
    variable start_l 8.0
    variable mr2_w 8.0
    variable mr2_l 0.5
    variable mr3_w 2.4
    variable mr3_l 0.75
    variable ms_w 1.0
    variable ms_l 1.0
    variable rb_leg 5.69 ;# snake leg; Magic extracts the four-leg snake as l = 19
    variable rb_dummy_l 1.56 ;# straight dummy as long as the snake

    # Outline and pins
    variable cell_w 58.0
    variable cell_h 21.0
    variable pin_vbp 20.0
    variable pin_vbc 24.0
    variable pin_ibcol 28.0
    variable pin_ibcmp 32.0
    variable x_mr2 11.0

    proc rect {layer x1 y1 x2 y2} {
        box ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
    }

    proc via1 {x y} {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }

    # Vertical met2 strap with a via at each end
    proc stub {x y1 y2} {
        via1 $x $y1
        via1 $x $y2
        rect metal2 [expr {$x - 0.16}] [expr {min($y1, $y2) - 0.16}] \
            [expr {$x + 0.16}] [expr {max($y1, $y2) + 0.16}]
    }

    # Horizontal met1 bus
    proc bus {y x1 x2} {
        rect metal1 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    }

    proc label_at {name layer x1 y1 x2 y2} {
        box ${x1}um ${y1}um ${x2}um ${y2}um
        label $name FreeSans 0.1 0 0 0 c $layer
    }

    # Signal pin, 0.6 um of met2 centred on x
    proc pin {name x y1 y2} {
        rect metal2 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
        label_at $name metal2 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    }

    # Generator instance with its origin (device centre) at x, y
    proc device {gen name x y args} {
        box 0 0 0 0
        magic::gencell $gen $name {*}$args
        set def [instance list celldef $name]
        select cell $name
        delete
        getcell $def child 0 0 parent $x $y
        identify $name
    }

    # Column and gate centres of a multi-finger device about its origin
    proc col_x {x0 nf l j} { return [expr {$x0 + ($j - $nf / 2.0) * ($l + 0.29)}] }
    proc gate_x {x0 nf l i} { return [expr {$x0 + ($i - ($nf - 1) / 2.0) * ($l + 0.29)}] }
    proc diff_w {nf l} { return [expr {$nf * $l + ($nf + 1) * 0.29}] }

    # Tap ring on a centre line, drawn as the generators draw their guard rings
    proc ring {x1 y1 x2 y2 contact diff} {
        foreach side [list [list $x1 $y1 $x2 $y1] [list $x1 $y2 $x2 $y2] \
                          [list $x1 $y1 $x1 $y2] [list $x2 $y1 $x2 $y2]] {
            lassign $side a b c d
            set horizontal [expr {$b == $d}]
            rect locali [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
            rect metal1 [expr {$a - 0.15}] [expr {$b - 0.15}] [expr {$c + 0.15}] [expr {$d + 0.15}]
            if {$horizontal} {
                set inner [list [expr {$a + 0.215}] [expr {$b - 0.085}] [expr {$c - 0.215}] [expr {$d + 0.085}]]
            } else {
                set inner [list [expr {$a - 0.085}] [expr {$b + 0.215}] [expr {$c + 0.085}] [expr {$d - 0.215}]]
            }
            rect $contact {*}$inner
            rect $diff [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
            rect viali {*}$inner
        }
    }

    proc draw {} {
        foreach name {pmos_w pmos_l core_w core_l start_w start_l mr2_w mr2_l mr3_w mr3_l
                ms_w ms_l rb_leg rb_dummy_l cell_w cell_h pin_vbp pin_vbc pin_ibcol pin_ibcmp x_mr2} {
            variable $name
        }
        set pfet sky130::sky130_fd_pr__pfet_01v8
        set nfet sky130::sky130_fd_pr__nfet_01v8
        set lvt sky130::sky130_fd_pr__nfet_01v8_lvt
        set res sky130::sky130_fd_pr__res_high_po_0p35

        set saved_units [units]
        set saved_snap [snap]
        load kaycol_bias
        units microns
        snap internal

        # Clear what an earlier run left in the cell
        box -10 -10 [expr {$cell_w + 10}] [expr {$cell_h + 10}]
        select area
        delete
        box 0 0 0 0

        # Rows and channel heights
        set nmos_ring_bottom 1.5
        set nmos_ring_top 11.8
        set y_nsu 12.3
        set y_vbc 13.0
        set y_vbn 13.7
        set y_vbp 14.4
        set pmos_ring_bottom 15.1
        set y_pmos 17.1
        set pmos_ring_top 19.2
        set y_ibcol 19.9
        set y_ibcmp 20.5

        # Place the PMOS current family
        # One row of equal fingers in three diffusions: dummy and MR1, MB3 and MB4
        # interleaved ABBAABBAAB, MC1, MC2 and dummy.
        set nf_side 3
        set nf_pair 10
        set nf_copy 5
        set row_left 3.3
        set x_left [expr {$row_left + [diff_w $nf_side $pmos_l] / 2.0}]
        set x_pair [expr {$row_left + [diff_w $nf_side $pmos_l] + 0.4 + [diff_w $nf_pair $pmos_l] / 2.0}]
        set x_right [expr {$x_pair + [diff_w $nf_pair $pmos_l] / 2.0 + 0.4 + [diff_w $nf_copy $pmos_l] / 2.0}]
        device $pfet XPL $x_left $y_pmos w $pmos_w l $pmos_l nf $nf_side guard 0 full_metal 1
        device $pfet XPA $x_pair $y_pmos w $pmos_w l $pmos_l nf $nf_pair guard 0 full_metal 1
        device $pfet XPR $x_right $y_pmos w $pmos_w l $pmos_l nf $nf_copy guard 0 full_metal 1

        # Place the start-up chain
        # MS1A, MS1B and MS1C share one diffusion as three fingers in series.
        set x_start [expr {$x_right + [diff_w $nf_copy $pmos_l] / 2.0 + 1.0 + [diff_w 3 $start_l] / 2.0}]
        device $pfet XPS $x_start $y_pmos w $start_w l $start_l nf 3 guard 0 full_metal 1

        # Surround the PMOS with an n-well ring
        set pmos_ring_left 2.6
        set pmos_ring_right [expr {$x_start + [diff_w 3 $start_l] / 2.0 + 0.75}]
        rect nwell [expr {$pmos_ring_left - 0.4}] [expr {$pmos_ring_bottom - 0.45}] \
            [expr {$pmos_ring_right + 0.4}] [expr {$pmos_ring_top + 0.45}]
        ring $pmos_ring_left $pmos_ring_bottom $pmos_ring_right $pmos_ring_top nsubdiffcont nsubdiff

        # Join the family gates on the lower pads
        set pad_lo [expr {$y_pmos - $pmos_w / 2.0 - 0.435}]
        set pad_hi [expr {$y_pmos - $pmos_w / 2.0 - 0.205}]
        set y_bar [expr {($pad_lo + $pad_hi) / 2.0}]
        set bar_left [expr {[gate_x $x_left $nf_side $pmos_l 1] - $pmos_l / 2.0 + 0.02}]
        set bar_right [expr {[gate_x $x_right $nf_copy $pmos_l 3] + $pmos_l / 2.0 - 0.02}]
        rect metal1 $bar_left $pad_lo $bar_right $pad_hi

        # Tie the dummy gates to the ring
        set top_pad_lo [expr {$y_pmos + $pmos_w / 2.0 + 0.205}]
        foreach x [list [gate_x $x_left $nf_side $pmos_l 0] [gate_x $x_right $nf_copy $pmos_l 4]] {
            rect metal1 [expr {$x - $pmos_l / 2.0 + 0.02}] $top_pad_lo \
                [expr {$x + $pmos_l / 2.0 - 0.02}] [expr {$top_pad_lo + 0.23}]
            rect metal1 [expr {$x - 0.24}] $top_pad_lo [expr {$x + 0.24}] $pmos_ring_top
        }

        # Take the sources up to the ring
        set y_up [expr {$y_pmos + 0.5}]
        set y_down [expr {$y_pmos - 0.5}]
        foreach j {0 1 3} {
            stub [col_x $x_left $nf_side $pmos_l $j] $y_up $pmos_ring_top
        }
        foreach j {0 2 4 5} {
            stub [col_x $x_right $nf_copy $pmos_l $j] $y_up $pmos_ring_top
        }
        foreach j {1 3 5 7 9} {
            stub [col_x $x_pair $nf_pair $pmos_l $j] $y_up $pmos_ring_top
        }
        stub [col_x $x_start 3 $start_l 0] $y_pmos $pmos_ring_top

        # Take the drains down to the channel
        stub [col_x $x_left $nf_side $pmos_l 2] $y_down $y_vbc
        foreach j {0 4 8} {
            set x [col_x $x_pair $nf_pair $pmos_l $j]
            stub $x $y_down $y_vbp
            via1 $x $y_bar
        }
        foreach j {2 6 10} {
            stub [col_x $x_pair $nf_pair $pmos_l $j] $y_down $y_vbn
        }
        stub [col_x $x_start 3 $start_l 3] $y_pmos $y_nsu

        # Bring IBCOL to its pin
        set x_ibcol [col_x $x_right $nf_copy $pmos_l 1]
        stub $x_ibcol $y_up $y_ibcol
        via1 $pin_ibcol $y_ibcol
        rect metal1 [expr {$x_ibcol - 0.16}] [expr {$y_ibcol - 0.17}] [expr {$pin_ibcol + 0.16}] \
            [expr {$y_ibcol + 0.17}]
        pin IBCOL $pin_ibcol [expr {$y_ibcol - 0.16}] $cell_h

        # Bring IBCMP to its pin
        # Its jog runs above IBCOL's and crosses IBCOL's pin on metal1.
        set x_ibcmp [col_x $x_right $nf_copy $pmos_l 3]
        stub $x_ibcmp $y_up $y_ibcmp
        via1 $pin_ibcmp $y_ibcmp
        bus $y_ibcmp [expr {$x_ibcmp - 0.16}] [expr {$pin_ibcmp + 0.16}]
        pin IBCMP $pin_ibcmp [expr {$y_ibcmp - 0.16}] $cell_h

        # Tie the start-up gates to VSS
        set start_pad_lo [expr {$y_pmos + $start_w / 2.0 + 0.205}]
        set start_pad_hi [expr {$y_pmos + $start_w / 2.0 + 0.435}]
        set y_start_gate [expr {($start_pad_lo + $start_pad_hi) / 2.0}]
        set x_gate_end [expr {[gate_x $x_start 3 $start_l 2] + $start_l / 2.0 - 0.02}]
        rect metal1 [expr {[gate_x $x_start 3 $start_l 0] - $start_l / 2.0 + 0.02}] $start_pad_lo \
            $x_gate_end $start_pad_hi
        via1 [expr {$x_gate_end - 0.26}] $y_start_gate
        rect metal2 [expr {$x_gate_end - 0.42}] [expr {$y_start_gate - 0.16}] \
            [expr {$cell_w - 0.1}] [expr {$y_start_gate + 0.16}]

        # Place the replica branch
        # MR2 sits low in the cell, in the generator's own orientation, to face M16 below.
        set y_mr2 [expr {$nmos_ring_bottom + 1.1 + $mr2_w / 2.0}]
        device $lvt XMR2 $x_mr2 $y_mr2 w $mr2_w l $mr2_l nf 1 guard 0 full_metal 1
        set x_mr3 13.0
        set y_mr3 [expr {$nmos_ring_bottom + 1.3 + $mr3_w / 2.0}]
        device $nfet XMR3 $x_mr3 $y_mr3 w $mr3_w l $mr3_l nf 1 guard 0 full_metal 1

        # Connect MR2 as a diode on VBC
        set x_vbc_col [col_x $x_mr2 1 $mr2_l 0]
        set mr2_top [expr {$y_mr2 + $mr2_w / 2.0}]
        rect metal1 [expr {$x_vbc_col - 0.16}] [expr {$mr2_top - 0.46}] \
            [expr {$x_mr2 - 0.1}] [expr {$mr2_top + 0.39}]
        stub $x_vbc_col [expr {$mr2_top - 0.3}] $y_vbc

        # Join NREP
        set x_nrep_a [col_x $x_mr2 1 $mr2_l 1]
        set x_nrep_b [col_x $x_mr3 1 $mr3_l 0]
        rect metal1 [expr {$x_nrep_a - 0.115}] [expr {$y_mr3 - 0.7}] \
            [expr {$x_nrep_b + 0.115}] [expr {$y_mr3 - 0.3}]
        set mr3_top [expr {$y_mr3 + $mr3_w / 2.0}]
        rect metal1 [expr {$x_nrep_b - 0.115}] [expr {$mr3_top - 0.1}] \
            [expr {$x_mr3 - 0.1}] [expr {$mr3_top + 0.39}]
        stub [col_x $x_mr3 1 $mr3_l 1] [expr {$y_mr3 - 0.8}] $nmos_ring_bottom

        # Place the start-up sinks
        # MS2 and MS3 share their source; MS2's gate lines up with a VBN drain above.
        set x_ms [expr {[col_x $x_pair $nf_pair $pmos_l 6] + ($ms_l + 0.29) / 2.0}]
        set y_ms 9.0
        device $nfet XMS $x_ms $y_ms w $ms_w l $ms_l nf 2 guard 0 full_metal 1
        set y_ms_pad [expr {$y_ms + $ms_w / 2.0 + 0.275}]
        stub [col_x $x_ms 2 $ms_l 0] $y_ms $y_nsu
        stub [gate_x $x_ms 2 $ms_l 1] $y_ms_pad $y_nsu
        stub [gate_x $x_ms 2 $ms_l 0] $y_ms_pad $y_vbn
        stub [col_x $x_ms 2 $ms_l 2] $y_ms $y_vbp
        stub [col_x $x_ms 2 $ms_l 1] $y_ms $nmos_ring_bottom

        # Place the bias core
        # MB1 sits between the two halves of MB2, with a dummy at each end.
        set y_core 9.0
        set core_left 26.0
        set gap 0.4
        set x 0
        set x_core {}
        foreach nf {1 2 1 2 1} {
            lappend x_core [expr {$core_left + $x + [diff_w $nf $core_l] / 2.0}]
            set x [expr {$x + [diff_w $nf $core_l] + $gap}]
        }
        lassign $x_core x_d1 x_mb2a x_mb1 x_mb2b x_d2
        device $nfet XD1 $x_d1 $y_core w $core_w l $core_l nf 1 guard 0 full_metal 1
        device $nfet XMB2A $x_mb2a $y_core w $core_w l $core_l nf 2 guard 0 full_metal 1
        device $nfet XMB1 $x_mb1 $y_core w $core_w l $core_l nf 1 guard 0 full_metal 1
        device $nfet XMB2B $x_mb2b $y_core w $core_w l $core_l nf 2 guard 0 full_metal 1
        device $nfet XD2 $x_d2 $y_core w $core_w l $core_l nf 1 guard 0 full_metal 1

        # Join the VBN gates and MB1's drain
        set core_top [expr {$y_core + $core_w / 2.0}]
        set core_pad_lo [expr {$core_top + 0.16}]
        set core_pad_hi [expr {$core_top + 0.39}]
        rect metal1 [expr {[gate_x $x_mb2a 2 $core_l 0] - $core_l / 2.0 + 0.02}] $core_pad_lo \
            [expr {[gate_x $x_mb2b 2 $core_l 1] + $core_l / 2.0 - 0.02}] $core_pad_hi
        set x_vbn_col [col_x $x_mb1 1 $core_l 1]
        rect metal1 [expr {$x_vbn_col - 0.115}] [expr {$core_top - 0.1}] \
            [expr {$x_vbn_col + 0.115}] [expr {$core_pad_lo + 0.1}]
        stub $x_mb1 [expr {($core_pad_lo + $core_pad_hi) / 2.0}] $y_vbn

        # Tie the dummies to the ring
        foreach xd [list $x_d1 $x_d2] {
            rect metal1 [expr {[col_x $xd 1 $core_l 0] - 0.115}] [expr {$core_top - 0.1}] \
                [expr {[col_x $xd 1 $core_l 1] + 0.115}] $core_pad_hi
            rect metal1 [expr {$xd - $core_l / 2.0 + 0.02}] $core_pad_lo \
                [expr {$xd + $core_l / 2.0 - 0.02}] $nmos_ring_top
        }

        # Take the MB2 drains up and sources down
        set y_nrb 5.5
        foreach xm [list $x_mb2a $x_mb2b] {
            stub $xm $y_core $y_vbp
            stub [col_x $xm 2 $core_l 0] $y_core $y_nrb
            stub [col_x $xm 2 $core_l 2] $y_core $y_nrb
        }
        stub [col_x $x_mb1 1 $core_l 0] $y_core $nmos_ring_bottom

        # Place RB with a dummy on each side
        set x_rb 49.0
        set y_rb 5.6
        set leg_pitch 0.83
        device $res XRB $x_rb $y_rb l $rb_leg nx 4 snake 1 guard 0 full_metal 1
        set rb_bottom [expr {$y_rb - $rb_leg / 2.0}]
        set rb_top [expr {$y_rb + $rb_leg / 2.0}]
        set x_nrb_end [expr {$x_rb - 1.5 * $leg_pitch}]
        set x_vss_end [expr {$x_rb + 1.5 * $leg_pitch}]
        foreach xe [list $x_nrb_end $x_vss_end] {
            rect viali [expr {$xe - 0.095}] [expr {$rb_bottom + 0.085}] \
                [expr {$xe + 0.095}] [expr {$rb_bottom + 2.075}]
            rect metal1 [expr {$xe - 0.125}] [expr {$rb_bottom + 0.025}] \
                [expr {$xe + 0.125}] [expr {$rb_bottom + 2.135}]
        }
        rect metal1 [expr {$x_vss_end - 0.125}] $nmos_ring_bottom [expr {$x_vss_end + 0.125}] \
            [expr {$rb_bottom + 0.2}]
        foreach {name xd} [list XRD1 [expr {$x_rb - 2.5 * $leg_pitch}] XRD2 [expr {$x_rb + 2.5 * $leg_pitch}]] {
            device $res $name $xd $y_rb l $rb_dummy_l nx 1 guard 0 full_metal 1
            rect metal1 [expr {$xd - 0.125}] $nmos_ring_bottom [expr {$xd + 0.125}] [expr {$rb_bottom + 0.2}]
            rect metal1 [expr {$xd - 0.125}] [expr {$rb_top - 0.2}] [expr {$xd + 0.125}] $nmos_ring_top
        }

        # Run NRB from MB2 to RB
        bus $y_nrb [expr {[col_x $x_mb2a 2 $core_l 0] - 0.16}] [expr {$x_nrb_end + 0.125}]
        rect metal1 [expr {$x_nrb_end - 0.125}] [expr {$rb_bottom + 2.0}] [expr {$x_nrb_end + 0.125}] $y_nrb
        label_at NRB metal1 30.0 [expr {$y_nrb - 0.1}] 30.2 [expr {$y_nrb + 0.1}]

        # Surround the NMOS groups with substrate rings
        set left_ring_left 9.7
        set left_ring_right 18.7
        set right_ring_left 25.0
        set right_ring_right 52.8
        ring $left_ring_left $nmos_ring_bottom $left_ring_right $nmos_ring_top psubdiffcont psubdiff
        ring $right_ring_left $nmos_ring_bottom $right_ring_right $nmos_ring_top psubdiffcont psubdiff
        rect metal1 $left_ring_right [expr {$nmos_ring_bottom - 0.15}] $right_ring_left \
            [expr {$nmos_ring_bottom + 0.15}]

        # Run the channel buses
        bus $y_nsu [expr {[col_x $x_ms 2 $ms_l 0] - 0.16}] [expr {[col_x $x_start 3 $start_l 3] + 0.16}]
        bus $y_vbc [expr {[col_x $x_left $nf_side $pmos_l 2] - 0.16}] [expr {$pin_vbc + 0.3}]
        bus $y_vbn [expr {[col_x $x_pair $nf_pair $pmos_l 2] - 0.16}] [expr {$x_mb1 + 0.16}]
        bus $y_vbp [expr {[col_x $x_pair $nf_pair $pmos_l 0] - 0.16}] [expr {$x_mb2b + 0.16}]
        label_at VBN metal1 22.0 [expr {$y_vbn - 0.1}] 22.2 [expr {$y_vbn + 0.1}]

        # Drop VBP and VBC to their pins
        via1 $pin_vbp $y_vbp
        pin VBP $pin_vbp 0 [expr {$y_vbp + 0.16}]
        via1 $pin_vbc $y_vbc
        pin VBC $pin_vbc 0 [expr {$y_vbc + 0.16}]

        # Draw the supply stripes
        rect metal2 0 0 1.2 $cell_h
        label_at VDD metal2 0 0 1.2 1.2
        rect metal2 [expr {$cell_w - 1.2}] 0 $cell_w $cell_h
        label_at VSS metal2 [expr {$cell_w - 1.2}] 0 $cell_w 1.2

        # Tie the rings to the stripes
        rect metal1 0.1 [expr {$pmos_ring_bottom - 0.15}] [expr {$pmos_ring_left + 0.15}] \
            [expr {$pmos_ring_top + 0.15}]
        rect via1 0.25 $pmos_ring_bottom 0.95 $pmos_ring_top
        # The VSS strap stops below the ring's top, because NSU drops onto its bus just above
        # and wide metal1 needs 0.28 um of space.
        set strap_top [expr {$nmos_ring_top - 0.5}]
        rect metal1 [expr {$right_ring_right - 0.15}] [expr {$nmos_ring_bottom - 0.15}] \
            [expr {$cell_w - 0.1}] $strap_top
        rect via1 [expr {$cell_w - 0.95}] $nmos_ring_bottom [expr {$cell_w - 0.25}] [expr {$strap_top - 0.15}]

        select clear
        box 0 0 0 0
        units {*}$saved_units
        snap $saved_snap
    }
}

proc draw_kaycol_bias {} {
    kaycol_bias::draw
}

# Build the cell when Magic runs this file
if {[file tail [lindex $argv end]] eq [file tail [info script]]} {
    cd [file join [file dirname [file normalize [info script]]] .. build]
    puts "Drawing kaycol_bias"
    # A saved cell from an earlier run would name generator cells that were never saved.
    file delete -force kaycol_bias.mag
    draw_kaycol_bias
    save kaycol_bias
    gds write kaycol_bias.gds
    puts "Wrote build/kaycol_bias.gds"
    quit -noprompt
}
