# KAYCOL core layout

set here [file dirname [file normalize [info script]]]
source [file join $here kaycol_bias.tcl]
source [file join $here kaycol_ota.tcl]
source [file join $here kaycol_trimdac.tcl]

# Strip of 58 um: DAC at the bottom, op-amp above it, bias on top
set strip_w 58.0
set gap 3.0

# Give a length in microns
proc um {value} { return [format %.3fum $value] }

# Paint a box
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Paint a box and name its net
proc tag {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# Place a block by its lower-left corner
proc place {cell name y} {
    box [um 0] [um $y] [um 0] [um $y]
    getcell $cell child 0 0 parent [um 0] [um $y]
    identify $name
}

# Join two pins across a gap on met2
proc bridge {name x y1 y2} {
    tag $name metal2 [expr {$x - 0.3}] [expr {$y1 - 0.5}] [expr {$x + 0.3}] [expr {$y2 + 0.5}]
}

# Carry an op-amp pin over the bias on met3
proc riser {name x y1 y2} {
    rect metal2 [expr {$x - 0.3}] [expr {$y1 - 0.5}] [expr {$x + 0.3}] [expr {$y1 + 1.75}]
    rect metal2 [expr {$x - 0.225}] [expr {$y1 + 1.0}] [expr {$x + 0.225}] [expr {$y1 + 1.45}]
    rect via2 [expr {$x - 0.14}] [expr {$y1 + 1.085}] [expr {$x + 0.14}] [expr {$y1 + 1.365}]
    rect metal3 [expr {$x - 0.25}] [expr {$y1 + 0.975}] [expr {$x + 0.25}] $y2
    tag $name metal3 [expr {$x - 0.25}] [expr {$y2 - 1.0}] [expr {$x + 0.25}] $y2
}

# Read a drawn block's height from its outline
proc height {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [expr {round(($y2 - $y1) * [cif scale out] * 1000) / 1000.0}]
}

# Draw the blocks and stack their heights
draw_kaycol_bias
draw_kaycol_ota
draw_kaycol_trimdac
set y_dac 0.0
set y_ota [expr {$y_dac + [height kaycol_trimdac] + $gap}]
set y_bias [expr {$y_ota + [height kaycol_ota] + $gap}]
set core_h [expr {$y_bias + [height kaycol_bias]}]

# Stack them
load kaycol_core
place kaycol_trimdac xdac $y_dac
place kaycol_ota xota $y_ota
place kaycol_bias xbias $y_bias

# Run the supplies the whole height
tag VDD metal2 0.0 0.0 1.2 $core_h
tag VSS metal2 [expr {$strip_w - 1.2}] 0.0 $strip_w $core_h

# Join the DAC to the op-amp
set top_dac [expr {$y_ota - $gap}]
bridge VBP 20.0 $top_dac $y_ota
bridge TRA 30.0 $top_dac $y_ota
bridge TRB 34.0 $top_dac $y_ota

# Join the op-amp to the bias
set top_ota [expr {$y_bias - $gap}]
bridge VBP 20.0 $top_ota $y_bias
bridge VBC 24.0 $top_ota $y_bias

# Bring the op-amp's terminals to the top edge
riser INP 40.0 $top_ota $core_h
riser INN 44.0 $top_ota $core_h
riser OUT 48.0 $top_ota $core_h

# Label the bias outputs and the trim inputs on their pins
tag IBCOL metal2 27.7 [expr {$core_h - 0.8}] 28.3 $core_h
tag IBCMP metal2 31.7 [expr {$core_h - 0.5}] 32.3 $core_h
set trim_pins {S1 8.0 S2 11.0 S3 14.0 S4 17.0 S5 20.0 S6 23.0 S7 26.0 B0 29.0 B1 32.0 B2 35.0 CAL 38.0}
foreach {name x} $trim_pins {
    tag $name metal2 [expr {$x - 0.3}] $y_dac [expr {$x + 0.3}] [expr {$y_dac + 0.8}]
}

# Write the GDS
box 0 0 [um $strip_w] [um $core_h]
puts "kaycol_core: [format %.2f $strip_w] x [format %.2f $core_h] um"
file mkdir [file join $here .. build layout]
cd [file join $here .. build layout]
gds write kaycol_core.gds
quit -noprompt
