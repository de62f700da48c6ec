# KAYCOL op-amp layout

# Set the device sizes
set ::ota(wn)     3.0   ;# NMOS finger width (M3, M4, M7)
set ::ota(ln)     0.75
set ::ota(m7half) 12    ;# M7 fingers on each side of the load
set ::ota(wp)     2.0   ;# PMOS current-source finger width (M5, M6)
set ::ota(lp)     1.0
set ::ota(m5)     12    ;# M5 fingers
set ::ota(m6)     60    ;# M6 fingers
set ::ota(wi)     2.5   ;# input pair finger width
set ::ota(li)     0.5
set ::ota(piece)  6     ;# fingers in each quarter of M1 and M2
set ::ota(w16)    7.0   ;# M16 finger width, two fingers
set ::ota(l16)    0.5
set ::ota(cc)     17.0  ;# Cc side

set ::ota(width)  58.0
set ::ota(height) 45.0

proc ota_um {v} { return [format %.3fum $v] }

proc ota_rect {layer x1 y1 x2 y2} {
    box [ota_um $x1] [ota_um $y1] [ota_um $x2] [ota_um $y2]
    paint $layer
}

# Draw contacts with their pads
proc ota_mcon {x y} {
    ota_rect m1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    ota_rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
}

proc ota_via1 {x y} {
    ota_rect m1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    ota_rect m2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    ota_rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc ota_via2 {x y} {
    ota_rect m2 [expr {$x-0.225}] [expr {$y-0.225}] [expr {$x+0.225}] [expr {$y+0.225}]
    ota_rect m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    ota_rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

proc ota_via3 {x y} {
    ota_rect m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    ota_rect m4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    ota_rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# Draw straps
proc ota_vstrap {layer x y1 y2 {w 0.4}} {
    ota_rect $layer [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2
}
proc ota_hstrap {layer y x1 x2 {w 0.4}} {
    ota_rect $layer $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}]
}

# Draw a tap ring by its outer edges
proc ota_ring {tap cont xl yb xr yt} {
    set t 0.17
    foreach layer [list $tap li] {
        ota_rect $layer $xl $yb $xr [expr {$yb+$t}]
        ota_rect $layer $xl [expr {$yt-$t}] $xr $yt
        ota_rect $layer $xl $yb [expr {$xl+$t}] $yt
        ota_rect $layer [expr {$xr-$t}] $yb $xr $yt
    }
    # Contacts stop short of the corners, as in the kit's own rings.
    ota_rect $cont [expr {$xl+0.5}] $yb [expr {$xr-0.5}] [expr {$yb+$t}]
    ota_rect $cont [expr {$xl+0.5}] [expr {$yt-$t}] [expr {$xr-0.5}] $yt
    ota_rect $cont $xl [expr {$yb+0.5}] [expr {$xl+$t}] [expr {$yt-0.5}]
    ota_rect $cont [expr {$xr-$t}] [expr {$yb+0.5}] $xr [expr {$yt-0.5}]
}

# Place a kit transistor by the centre and bottom of its diffusion
proc ota_mos {type name xc yb w l nf topc botc {viagate 0}} {
    set pitch [expr {$l + 0.29}]
    set pmos [string match pfet* $type]
    set width [expr {$nf*$pitch + 0.29 + ($pmos ? 0.36 : 0.0)}]
    if {$pmos} {
        set below [expr {$botc ? 0.5 : 0.31}]
        set above [expr {$topc ? 0.5 : 0.31}]
    } else {
        set below [expr {$botc ? 0.44 : 0.13}]
        set above [expr {$topc ? 0.44 : 0.13}]
    }
    set x0 [expr {$xc - $width/2.0}]
    set y0 [expr {$yb - $below}]
    box [ota_um $x0] [ota_um $y0] [ota_um $x0] [ota_um $y0]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf \
        guard 0 full_metal 1 topc $topc botc $botc viagate $viagate

    # Check the generated footprint
    select cell $name
    set got [box values]
    set want [list [expr {round($x0*200)}] [expr {round($y0*200)}] \
        [expr {round(($x0+$width)*200)}] [expr {round(($y0+$below+$w+$above)*200)}]]
    foreach g $got e $want {
        if {abs($g - $e) > 1} { error "$name footprint $got, expected $want" }
    }
    select clear
    return [list $xc $yb $w $l $nf $pmos]
}

# Locate strip k and finger i of a placed device
proc ota_sx {dev k} {
    lassign $dev xc yb w l nf
    return [expr {$xc + ($k - $nf/2.0)*($l + 0.29)}]
}
proc ota_fx {dev i} {
    lassign $dev xc yb w l nf
    return [expr {$xc + ($i + 0.5 - $nf/2.0)*($l + 0.29)}]
}

# Locate the gate contact row on side t or b
proc ota_pad {dev side} {
    lassign $dev xc yb w l nf pmos
    set near [expr {$pmos ? 0.235 : 0.19}]
    set far  [expr {$pmos ? 0.405 : 0.36}]
    if {$side eq "t"} {
        return [list [expr {$yb+$w+$near}] [expr {$yb+$w+$far}]]
    }
    return [list [expr {$yb-$far}] [expr {$yb-$near}]]
}

# Extend strip k in metal1 to height y
proc ota_ext {dev k y} {
    lassign $dev xc yb w
    set x [ota_sx $dev $k]
    if {$y > $yb + $w/2.0} {
        ota_rect m1 [expr {$x-0.115}] [expr {$yb+$w-0.1}] [expr {$x+0.115}] $y
    } else {
        ota_rect m1 [expr {$x-0.115}] $y [expr {$x+0.115}] [expr {$yb+0.1}]
    }
}

proc ota_sv {dev k y} { ota_via1 [ota_sx $dev $k] $y }

# Run a gate stub from finger i to height y
proc ota_stub {dev i side y} {
    lassign $dev xc yb w l
    lassign [ota_pad $dev $side] p0 p1
    set x [ota_fx $dev $i]
    if {$side eq "t"} {
        ota_rect li [expr {$x-$l/2.0}] $p0 [expr {$x+$l/2.0}] $y
    } else {
        ota_rect li [expr {$x-$l/2.0}] $y [expr {$x+$l/2.0}] $p1
    }
}

# Tie dummy finger i to its outer strip k
proc ota_dummy {dev i k side} {
    lassign $dev xc yb w l
    lassign [ota_pad $dev $side] p0 p1
    set xs [ota_sx $dev $k]
    set xf [ota_fx $dev $i]
    set xa [expr {min($xs-0.085, $xf-$l/2.0)}]
    set xb [expr {max($xs+0.085, $xf+$l/2.0)}]
    ota_rect li $xa $p0 $xb $p1
    if {$side eq "t"} {
        ota_rect li [expr {$xs-0.085}] [expr {$yb+$w-0.2}] [expr {$xs+0.085}] $p1
    } else {
        ota_rect li [expr {$xs-0.085}] $p0 [expr {$xs+0.085}] [expr {$yb+0.2}]
    }
}

proc ota_label {name x1 y1 x2 y2} {
    box [ota_um $x1] [ota_um $y1] [ota_um $x2] [ota_um $y2]
    label $name c metal2
}

proc draw_kaycol_ota {} {
    global ota
    load kaycol_ota

    # Clear any saved copy
    box -1000um -1000um 1000um 1000um
    select area
    delete
    select clear

    set W $ota(width)
    set H $ota(height)
    set wn $ota(wn)
    set ln $ota(ln)
    set wp $ota(wp)
    set lp $ota(lp)
    set wi $ota(wi)
    set lin $ota(li)
    set w16 $ota(w16)

    # Stack the rows from the bottom edge
    set yn 2.8
    set ynt [expr {$yn + $wn}]
    set yvss [expr {$yn - 0.85}]
    set ygate [expr {$ynt + 0.65}]
    set ytrb [expr {$ynt + 1.2}]
    set yout [expr {$ynt + 1.9}]
    set rntop [expr {$ynt + 2.67}]
    set yjog [expr {$rntop + 0.53}]
    set yp2 [expr {$yjog + 1.8}]
    set yp1 [expr {$yp2 + $wp + 1.6}]
    set ymid [expr {$yp2 + $wp + 0.8}]
    set rptop [expr {$yp1 + $wp + 1.52}]
    set ytailh [expr {$rptop + 1.28}]
    set ytrah [expr {$ytailh + 0.8}]

    # Stack from the top edge
    set yb16 [expr {$H - 1.87 - $w16}]
    set ctop [expr {$yb16 - 2.23}]
    set cy [expr {$ctop - $ota(cc) - 0.4}]
    set yland [expr {$yp2 + $wp/2.0}]
    if {$cy + 0.2 - 1.34 < $yland + 0.25} { error "Cc does not fit between the PMOS rows and M16" }
    set rqtop [expr {$H - 2.8}]
    set yq1 [expr {$rqtop - 1.37 - $wi}]
    set yq2 [expr {$yq1 - 1.6 - $wi}]
    set rqbot [expr {$yq2 - 1.37}]
    if {$rqbot < $ytrah + 1.0} { error "input pair does not fit above the PMOS rows" }

    # ------------------------------------------------------------------
    # NMOS row: M7 halves either side of the M3/M4 load
    # ------------------------------------------------------------------
    set nh [expr {$ota(m7half) + 2}]
    set pn [expr {$ln + 0.29}]
    # Put the load's M4 drain strip half a pitch left of the TRA pin, so that
    # the TRB pin path clears the M7 gate contact on the right.
    set loadx [expr {30.0 - $pn/2.0}]
    set loadw [expr {6*$pn + 0.29}]
    set halfw [expr {$nh*$pn + 0.29}]
    set gap 1.0
    set xa [expr {$loadx - $loadw/2.0 - $gap - $halfw/2.0}]
    set xb [expr {$loadx + $loadw/2.0 + $gap + $halfw/2.0}]

    # Place the load and the M7 halves
    set load [ota_mos nfet_01v8 XLOAD $loadx $yn $wn $ln 6 1 0]
    set m7a [ota_mos nfet_01v8 XM7A $xa $yn $wn $ln $nh 1 0]
    set m7b [ota_mos nfet_01v8 XM7B $xb $yn $wn $ln $nh 1 0]
    lassign [ota_pad $m7a t] np0 np1

    # Join the M7 sources, drains and gates
    foreach dev [list $m7a $m7b] {
        for {set k 0} {$k <= $nh} {incr k} {
            if {$k % 2 == 0 && $k > 0 && $k < $nh} {
                ota_ext $dev $k [expr {$yout+0.2}]
            } else {
                ota_ext $dev $k [expr {$yvss-0.25}]
            }
        }
        ota_dummy $dev 0 0 t
        ota_dummy $dev [expr {$nh-1}] $nh t
        ota_rect li [expr {[ota_fx $dev 1]-$ln/2.0}] $np0 \
            [expr {[ota_fx $dev [expr {$nh-2}]]+$ln/2.0}] [expr {$ygate+0.1}]
    }

    # Join the load: dummy, M3, M4, M4, M3, dummy
    # The end dummies have gate, source and drain on TRB, so LVS drops them.
    foreach k {0 1 5 6} { ota_ext $load $k [expr {$ytrb+0.2}] }
    foreach k {2 4} { ota_ext $load $k [expr {$yvss-0.25}] }
    set yc [expr {$yn + $wn/2.0}]
    ota_sv $load 3 $yc
    ota_rect m2 [ota_sx $load 3] [expr {$yc-0.16}] 30.0 [expr {$yc+0.16}]
    ota_rect li [expr {[ota_fx $load 0]-$ln/2.0}] $np0 \
        [expr {[ota_fx $load 5]+$ln/2.0}] [expr {$ygate+0.1}]
    ota_hstrap m1 $ytrb [expr {[ota_sx $load 0]-0.115}] 34.16
    ota_via1 34.0 $ytrb

    # Close the M3 diode
    set xd [ota_fx $load 0]
    ota_rect li [expr {$xd-0.085}] $ygate [expr {$xd+0.085}] [expr {$ytrb+0.085}]
    ota_rect mcon [expr {$xd-0.085}] [expr {$ytrb-0.085}] [expr {$xd+0.085}] [expr {$ytrb+0.085}]

    # Bring the M7 gates out to TRA
    set ga [expr {([ota_sx $m7a $nh] + [ota_sx $load 0])/2.0}]
    set gb [expr {([ota_sx $load 6] + [ota_sx $m7b 0])/2.0}]
    ota_rect li [ota_fx $m7a [expr {$nh-2}]] [expr {$ygate-0.1}] [expr {$ga+0.15}] [expr {$ygate+0.1}]
    ota_rect li [expr {$gb-0.15}] [expr {$ygate-0.1}] [ota_fx $m7b 1] [expr {$ygate+0.1}]
    foreach x [list $ga $gb] {
        ota_mcon $x $ygate
        ota_via1 $x $ygate
    }
    ota_hstrap m2 $ygate [expr {$ga-0.16}] [expr {$gb+0.16}] 0.32

    # Run the source and output bars
    ota_hstrap m1 $yvss [expr {[ota_sx $m7a 0]-0.115}] 57.9 0.5
    ota_hstrap m1 $yout [expr {[ota_sx $m7a 2]-0.115}] 56.2 0.4
    ota_via1 56.0 $yout
    ota_via1 57.4 $yvss

    # Ring the row with VSS taps
    set rnl [expr {[ota_sx $m7a 0] - 1.045}]
    set rnr [expr {[ota_sx $m7b $nh] + 1.045}]
    ota_ring psd psc $rnl 1.0 $rnr $rntop
    ota_rect mcon [expr {$rnr-0.17}] [expr {$yvss-0.085}] $rnr [expr {$yvss+0.085}]

    # ------------------------------------------------------------------
    # PMOS current sources: two mirrored rows of M6, M5, M6
    # ------------------------------------------------------------------
    set drains [expr {($ota(m5) + $ota(m6))/4}]
    set np [expr {2*$drains + 2}]
    set xp 27.7
    set p2 [ota_mos pfet_01v8 XP2 $xp $yp2 $wp $lp $np 1 0]
    set p1 [ota_mos pfet_01v8 XP1 $xp $yp1 $wp $lp $np 0 1]
    set yvdd2 [expr {$yp2 - 0.65}]
    set yvdd1 [expr {$yp1 + $wp + 0.65}]

    # Centre M5 on the pair of rows
    set m5row [expr {$ota(m5)/4}]
    set first1 [expr {($drains - $m5row + 1)/2 + 1}]
    set first2 [expr {($drains - $m5row)/2 + 1}]
    set tail1 {}
    set tail2 {}
    for {set j 0} {$j < $m5row} {incr j} {
        lappend tail1 [expr {2*($first1 + $j)}]
        lappend tail2 [expr {2*($first2 + $j)}]
    }

    # Join the sources and drains
    foreach dev [list $p1 $p2] tail [list $tail1 $tail2] yv [list $yvdd1 $yvdd2] \
            side {b t} ytap [list [expr {$yp1+$wp/2.0}] [expr {$yp2+$wp/2.0}]] {
        for {set k 0} {$k <= $np} {incr k} {
            if {$k % 2 == 1 || $k == 0 || $k == $np} {
                ota_ext $dev $k $yv
            } elseif {[lsearch $tail $k] >= 0} {
                ota_sv $dev $k $ytap
            } else {
                ota_ext $dev $k $ymid
            }
        }
        ota_dummy $dev 0 0 $side
        ota_dummy $dev [expr {$np-1}] $np $side
    }

    # Strap each row's gates and join them at the left end only
    # A full li plate between the rows would put VBP under the OUT bar, and every output
    # step couples through VBP into the column current.
    lassign [ota_pad $p2 t] g20 g21
    lassign [ota_pad $p1 b] g10 g11
    set gl [expr {[ota_fx $p2 1]-$lp/2.0}]
    set gr [expr {[ota_fx $p2 [expr {$np-2}]]+$lp/2.0}]
    ota_rect li $gl $g20 $gr $g21
    ota_rect li $gl $g10 $gr $g11
    ota_rect li $gl $g20 [expr {$gl+0.4}] $g11
    set xvbp [expr {[ota_sx $p2 0]-0.6}]
    ota_rect li [expr {$xvbp-0.15}] [expr {$ymid-0.15}] [ota_fx $p2 1] [expr {$ymid+0.15}]
    ota_mcon $xvbp $ymid
    ota_via1 $xvbp $ymid
    ota_hstrap m2 $ymid [expr {$xvbp-0.16}] 20.0 0.32

    # Run the supply and output bars
    foreach yv [list $yvdd1 $yvdd2] {
        ota_hstrap m1 $yv 0.3 [expr {[ota_sx $p1 $np]+0.115}] 0.5
        ota_via1 0.6 $yv
        ota_rect mcon 1.6 [expr {$yv-0.085}] 1.77 [expr {$yv+0.085}]
    }
    ota_hstrap m1 $ymid [expr {[ota_sx $p1 2]-0.115}] 56.2 0.5
    ota_via1 56.0 $ymid

    # Collect the M5 drains into TAIL
    set kl [lindex [lsort -integer [concat $tail1 $tail2]] 0]
    set kr [lindex [lsort -integer [concat $tail1 $tail2]] end]
    for {set k $kl} {$k <= $kr} {incr k 2} {
        ota_vstrap m2 [ota_sx $p2 $k] [expr {$yp2+$wp/2.0-0.2}] [expr {$ytailh+0.2}]
    }
    ota_hstrap m2 $ytailh [expr {[ota_sx $p2 $kl]-0.2}] 31.8

    # Ring the rows with VDD taps
    ota_ring nsd nsc 1.6 [expr {$yjog+0.18}] [expr {[ota_sx $p2 $np]+1.16}] $rptop
    ota_rect nwell 1.42 $yjog [expr {[ota_sx $p2 $np]+1.34}] [expr {$rptop+0.18}]

    # ------------------------------------------------------------------
    # Input pair: cross-quad, ABBA over BAAB, in its own TAIL well
    # ------------------------------------------------------------------
    set pc $ota(piece)
    set ni [expr {4*$pc + 2}]
    set xi [expr {33.2 + $ni/2.0*($lin + 0.29)}]
    set q2 [ota_mos pfet_01v8 XQ2 $xi $yq2 $wi $lin $ni 1 1]
    set q1 [ota_mos pfet_01v8 XQ1 $xi $yq1 $wi $lin $ni 1 1]
    set yim [expr {$yq2 + $wi + 0.8}]

    # Side channels: INP, TAIL, TRA on the left, TRB, INN on the right
    set x1 30.8
    set x2 31.6
    set x3 32.4
    set x4 54.3
    set x5 55.0

    # A is M1 (INN, TRB), B is M2 (INP, TRA)
    set order(q1) {A B B A}
    set order(q2) {B A A B}
    set qtra(q1) [expr {$yq1 + 0.65}]
    set qtrb(q1) [expr {$yq1 + $wi - 0.65}]
    set qtra(q2) [expr {$yq2 + $wi - 0.65}]
    set qtrb(q2) [expr {$yq2 + 0.65}]
    set outer(q1) t
    set outer(q2) b
    set inner(q1) b
    set inner(q2) t
    set yinn(q1) [expr {$yq1 + $wi + 0.75}]
    set yinn(q2) [expr {$yq2 - 0.75}]

    foreach row {q1 q2} dev [list $q1 $q2] {
        # Run the sources to the middle
        for {set k 1} {$k < $ni} {incr k 2} { ota_ext $dev $k $yim }
        ota_ext $dev 0 $yim
        ota_ext $dev $ni $yim
        ota_dummy $dev 0 0 $outer($row)
        ota_dummy $dev [expr {$ni-1}] $ni $outer($row)

        # Wire each quarter's drains and gates
        for {set p 0} {$p < 4} {incr p} {
            set kind [lindex $order($row) $p]
            for {set j 0} {$j < $pc} {incr j} {
                set i [expr {1 + $p*$pc + $j}]
                if {$j % 2 == 0} {
                    set k [expr {$i + 1}]
                    if {$kind eq "A"} { ota_sv $dev $k $qtrb($row) } else { ota_sv $dev $k $qtra($row) }
                }
                if {$kind eq "A"} {
                    ota_stub $dev $i $outer($row) $yinn($row)
                } else {
                    ota_stub $dev $i $inner($row) $yim
                }
            }
        }

        # Run the drain bars out to the side channels
        ota_hstrap m2 $qtra($row) [expr {$x3-0.2}] [expr {[ota_sx $dev [expr {$ni-2}]]+0.16}]
        ota_hstrap m2 $qtrb($row) [expr {[ota_sx $dev 2]-0.16}] [expr {$x4+0.2}]

        # Run the INN bar on the outer side
        ota_hstrap li $yinn($row) [expr {[ota_fx $dev 1]-$lin/2.0}] [expr {$x5+0.15}] 0.3
        ota_mcon $x5 $yinn($row)
    }

    # Join the INP gates and the sources in the middle
    ota_hstrap li $yim [expr {$x1-0.15}] [expr {[ota_fx $q2 [expr {$ni-2}]]+$lin/2.0}] 0.39
    ota_hstrap m1 $yim [expr {$x2-0.16}] [expr {[ota_sx $q1 $ni]+0.115}] 0.6
    ota_mcon $x1 $yim
    ota_via1 $x2 $yim

    # Draw the side channels
    ota_vstrap m1 $x1 [expr {$yim-0.16}] [expr {$H-2.0}] 0.3
    ota_vstrap m2 $x2 [expr {$ytailh-0.2}] [expr {$yim+0.16}]
    ota_vstrap m2 $x3 [expr {$yjog-0.2}] [expr {$qtra(q1)+0.2}]
    ota_vstrap m2 $x4 [expr {$yjog-0.2}] [expr {$qtrb(q1)+0.2}]
    ota_vstrap m1 $x5 [expr {$yinn(q2)-0.16}] [expr {$yinn(q1)+0.16}] 0.3

    # Ring the pair with TAIL taps
    ota_ring nsd nsc 30.2 $rqbot 55.52 $rqtop
    ota_rect nwell 30.02 [expr {$rqbot-0.18}] 55.7 [expr {$rqtop+0.18}]
    set yt [expr {$rqbot+0.085}]
    ota_rect mcon [expr {$x2-0.085}] $rqbot [expr {$x2+0.085}] [expr {$rqbot+0.17}]
    ota_via1 $x2 $yt

    # ------------------------------------------------------------------
    # M16 at the top edge, in the generator's own orientation
    # ------------------------------------------------------------------
    set m16 [ota_mos nfet_01v8_lvt XM16 11.25 $yb16 $w16 $ota(l16) 2 1 1 100]
    set yt16 [expr {$yb16 + $w16}]
    ota_ring psd psc 9.3 [expr {$yb16-0.87}] 13.2 [expr {$H-1.0}]

    # Wire the outer strips to TRA and the middle strip to NZ
    set ytra16 [expr {$yt16 - 1.13}]
    set ynz16 [expr {$yb16 + 0.87}]
    ota_sv $m16 0 $ytra16
    ota_sv $m16 2 $ytra16
    ota_hstrap m2 $ytra16 7.4 [expr {[ota_sx $m16 2]+0.16}]
    ota_sv $m16 1 $ynz16

    # Run the gate to VBC
    set yg16 [expr {$yt16 + 0.275}]
    ota_hstrap m1 $yg16 [expr {[ota_fx $m16 0]-0.23}] 24.16 0.23
    ota_via1 24.0 $yg16

    # ------------------------------------------------------------------
    # Cc over the PMOS side, away from the pair
    # ------------------------------------------------------------------
    box [ota_um 8.0] [ota_um $cy] [ota_um 8.0] [ota_um $cy]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCC w $ota(cc) l $ota(cc) nx 1 ny 1

    # Tap the bottom plate for NZ
    ota_rect m3 10.75 [expr {$ctop-0.1}] 11.75 [expr {$ctop+1.0}]
    ota_via2 11.25 [expr {$ctop+0.6}]
    ota_vstrap m2 11.25 [expr {$ctop+0.6}] [expr {$ynz16+0.16}]

    # Drop the top plate
    # The stack lands on an M6 drain in the lower row, because met3 at the
    # output bar would sit within 1.34 um of capm.
    set xland [ota_sx $p2 [expr {[lindex $tail2 0] - 2}]]
    ota_rect m4 [expr {$xland-0.25}] [expr {$yland-0.25}] [expr {$xland+0.25}] [expr {$cy+1.0}]
    ota_via1 $xland $yland
    ota_via2 $xland $yland
    ota_via3 $xland $yland

    # ------------------------------------------------------------------
    # Trunks and pins
    # ------------------------------------------------------------------
    # Carry VBP through for the DAC below
    ota_vstrap m2 20.0 0.0 $H 0.6

    # Route TRA to the load, M7, the pair and M16
    ota_vstrap m2 30.0 0.0 [expr {$yjog+0.2}] 0.6
    ota_hstrap m2 $yjog 29.7 [expr {$x3+0.2}]
    ota_via1 $x3 $ytrah
    ota_via1 7.6 $ytrah
    ota_hstrap m1 $ytrah 7.44 [expr {$x3+0.16}]
    ota_vstrap m2 7.6 [expr {$ytrah-0.16}] [expr {$ytra16+0.2}]

    # Route TRB to the load and the pair
    ota_vstrap m2 34.0 0.0 [expr {$yjog+0.2}] 0.6
    ota_hstrap m2 $yjog 33.7 [expr {$x4+0.2}]

    # Route OUT to both stages, Cc and the pin
    ota_vstrap m2 56.0 [expr {$yout-0.2}] [expr {$H-1.4}]
    ota_hstrap m2 [expr {$H-1.6}] 47.7 56.2
    ota_vstrap m2 48.0 [expr {$H-1.8}] $H 0.6

    # Route INP and INN
    ota_hstrap m1 [expr {$H-2.2}] [expr {$x1-0.15}] 40.16
    ota_via1 40.0 [expr {$H-2.2}]
    ota_vstrap m2 40.0 [expr {$H-2.36}] $H 0.6
    ota_mcon 44.0 $yinn(q1)
    ota_via1 44.0 $yinn(q1)
    ota_vstrap m2 44.0 [expr {$yinn(q1)-0.16}] $H 0.6

    # Route VBC
    ota_vstrap m2 24.0 [expr {$yg16-0.16}] $H 0.6

    # ------------------------------------------------------------------
    # Supplies and labels
    # ------------------------------------------------------------------
    ota_rect m2 0.0 0.0 1.2 $H
    ota_rect m2 [expr {$W-1.2}] 0.0 $W $H

    # Tie the M16 ring to VSS along the top
    ota_hstrap m1 [expr {$H-0.6}] 9.8 57.9
    ota_via1 57.4 [expr {$H-0.6}]
    ota_rect m1 9.8 [expr {$H-1.25}] 10.3 [expr {$H-0.4}]
    ota_rect mcon 9.965 [expr {$H-1.17}] 10.135 [expr {$H-1.0}]

    ota_label VDD 0.0 0.0 1.2 $H
    ota_label VSS [expr {$W-1.2}] 0.0 $W $H
    ota_label VBP 19.7 [expr {$H-0.6}] 20.3 $H
    ota_label VBP 19.7 0.0 20.3 0.6
    ota_label VBC 23.7 [expr {$H-0.6}] 24.3 $H
    ota_label INP 39.7 [expr {$H-0.6}] 40.3 $H
    ota_label INN 43.7 [expr {$H-0.6}] 44.3 $H
    ota_label OUT 47.7 [expr {$H-0.6}] 48.3 $H
    ota_label TRA 29.7 0.0 30.3 0.6
    ota_label TRB 33.7 0.0 34.3 0.6
    ota_label NZ 11.05 [expr {$ctop+1.0}] 11.45 [expr {$ctop+1.6}]
    ota_label TAIL [expr {$x2-0.2}] [expr {$ytailh+5.0}] [expr {$x2+0.2}] [expr {$ytailh+6.0}]

    select clear
    box 0 0 0 0
}

# Build the cell when Magic is given this file
if {[file tail [lindex $::argv end]] eq "kaycol_ota.tcl"} {
    cd [file join [file dirname [file normalize [info script]]] .. build]
    puts "kaycol_ota: drawing"
    draw_kaycol_ota
    save kaycol_ota
    gds write kaycol_ota.gds
    puts "kaycol_ota: wrote [pwd]/kaycol_ota.gds"
    quit -noprompt
}
