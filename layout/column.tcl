# bigkeep16 column layout

# set up units and generator options
snap internal
set options {guard 0 topc 0 botc 0 full_metal 0 viasrc 0 viadrn 0 viagate 0}

# paint one rectangle in microns
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# generate one device cell and return its name
proc device {model w l} {
    global options
    return [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf 1 {*}$options]
}

# place a cell with its origin at x, y
proc place {cell x y {orient 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0
}

# bit cell
# The right half is the left half turned by 180 degrees about the cell centre,
# so the two inverters need no crossing wire. Rows are mirrored in y, so each
# boundary shares its source, tap and bitline contacts with the next cell.
set cell_width 5.29
set cell_height 1.6

# paint a rectangle and its turned copy
proc pair {layer x1 y1 x2 y2} {
    global cell_width cell_height
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$cell_width - $x2}] [expr {$cell_height - $y2}] \
        [expr {$cell_width - $x1}] [expr {$cell_height - $y1}]
}

# place a device and its turned copy
proc pair_device {cell x y} {
    global cell_width cell_height
    place $cell $x $y 90
    place $cell [expr {$cell_width - $x}] [expr {$cell_height - $y}] 90
}

set access [device nfet_01v8 0.42 0.18]
set down [device nfet_01v8 0.84 0.15]
set up [device pfet_01v8 0.42 0.35]

load bitcell
pair_device $down 1.0 0.22
pair_device $access 0.79 1.365
pair_device $up 2.3 0.32

# join each inverter's gates and run them to the opposite storage node
pair poly 1.5 0.145 2.0 0.295
pair poly 2.6 0.325 2.72 0.495
pair poly 2.695 0.325 2.965 0.655
pair polycont 2.745 0.405 2.915 0.575
pair li 2.745 0.325 2.915 1.045

# tie each storage node together
pair li 0.62 0.355 0.79 1.215
pair li 1.27 0.355 2.1 0.725

# tap the well beside the source row
pair nsubdiff 2.78 -0.145 3.19 0.145
pair nsubdiffcont 2.9 -0.085 3.07 0.085
pair li 2.815 -0.085 3.155 0.085
rect nwell 1.78 -0.33 3.47 1.93

# contact the wordline at the cell edge
pair poly 0.17 1.105 0.46 1.435
pair polycont 0.22 1.185 0.39 1.355
pair li 0.22 1.105 0.39 1.435
pair mcon 0.22 1.185 0.39 1.355
pair metal1 0.14 1.08 0.47 1.46
pair via1 0.175 1.14 0.435 1.40
pair metal2 0.14 0.7 0.47 1.46
rect metal2 0 0.7 $cell_width 0.9

# run bitlines and supplies down the column
foreach {name x} {bl 0.79 vvss 1.21 vdd 2.3} {
    pair metal1 [expr {$x - 0.115}] -0.145 [expr {$x + 0.115}] [expr {$cell_height + 0.145}]
}
foreach x [list 1.21 2.3 [expr {$cell_width - 2.3}]] {
    pair mcon [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 0.085
}
pair mcon 0.705 [expr {$cell_height - 0.085}] 0.875 [expr {$cell_height + 0.085}]
