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
proc device {model w l args} {
    global options
    set parameters [dict merge $options $args]
    return [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf 1 {*}$parameters]
}

# place a cell with its origin at x, y
proc place {cell x y {orient 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0
}

# draw the bit cell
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

# generate and place the cell's six devices
set access [device nfet_01v8 0.42 0.18]
set down [device nfet_01v8 0.84 0.15]
set up [device pfet_01v8 0.42 0.35]
load bitcell
pair_device $down 1.0 0.22
pair_device $access 0.79 1.365
pair_device $up 2.3 0.32

# join each inverter's gates and run them to the opposite storage node
# The two gate contacts sit 0.28 um apart in y, so Magic does not bridge their
# NPC across the drain contact between them.
pair poly 1.5 0.145 2.0 0.295
pair poly 2.6 0.285 2.72 0.495
pair poly 2.695 0.285 2.965 0.615
pair polycont 2.745 0.365 2.915 0.535
pair li 2.745 0.285 2.915 1.045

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

# run bitlines, supplies and substrate ties down the cell
foreach x {0.79 1.21 1.755 2.3} {
    pair metal1 [expr {$x - 0.115}] -0.145 [expr {$x + 0.115}] [expr {$cell_height + 0.145}]
}
foreach x [list 1.21 2.3 [expr {$cell_width - 2.3}]] {
    pair mcon [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 0.085
}
pair mcon 0.705 [expr {$cell_height - 0.085}] 0.875 [expr {$cell_height + 0.085}]

# build the column
# Rows stack upwards from y = 0, odd rows mirrored. The periphery hangs below
# the array and is mirror-symmetric about the column centre wherever the
# circuit is, so the sense amplifier sees equal loads on both sides.
load column
set rows 16
set width $cell_width
set middle [expr {$width / 2.0}]
set top [expr {$rows * $cell_height}]

# paint a rectangle and its mirror image about the column centre
proc sym {layer x1 y1 x2 y2} {
    global width
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2
}

# paint a contact cut centred on x, y
proc cut {layer x y} {
    set half [expr {$layer in {via1 m2c} ? 0.13 : 0.085}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# label a port on metal, with a little metal of the top cell under it
proc pin {name layer x y} {
    rect $layer [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.07}] [expr {$y + 0.07}]
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# place the array
for {set row 0} {$row < $rows} {incr row} {
    if {$row % 2 == 0} {
        place bitcell 0 [expr {$row * $cell_height}]
        set wordline [expr {$row * $cell_height + 0.8}]
    } else {
        place bitcell 0 [expr {($row + 1) * $cell_height}] v
        set wordline [expr {($row + 1) * $cell_height - 0.8}]
    }
    pin wl$row metal2 $middle $wordline
}

# paint a row of substrate ties
proc tap_row {y x1 x2 contacts} {
    rect psubdiff $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    foreach x $contacts {
        cut psubdiffcont $x $y
    }
}
# tie the substrate above the array
set tie_top [expr {$top + 0.65}]
tap_row $tie_top 0.3 4.99 {0.6 1.755 2.645 3.535 4.69}
foreach x {1.755 3.535} {
    rect metal1 [expr {$x - 0.115}] $top [expr {$x + 0.115}] [expr {$tie_top + 0.145}]
    cut mcon $x $tie_top
}

# strap the cell supplies above the tie row
set strap_vdd [expr {$top + 1.15}]
set strap_vvss [expr {$top + 1.75}]
foreach {x y} [list 2.3 $strap_vdd 2.99 $strap_vdd 1.21 $strap_vvss 4.08 $strap_vvss] {
    rect metal1 [expr {$x - 0.115}] $top [expr {$x + 0.115}] [expr {$y + 0.16}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    cut via1 $x $y
}
rect metal2 2.1 [expr {$strap_vdd - 0.16}] 3.19 [expr {$strap_vdd + 0.16}]
rect metal2 1.01 [expr {$strap_vvss - 0.16}] 4.28 [expr {$strap_vvss + 0.16}]
pin vdd metal2 $middle $strap_vdd
pin vvss metal2 $middle $strap_vvss

# add the write driver
# The pull-downs hang off the bitlines just below the array, inside the
# 1.27 um gap that keeps the cell well (vdd) apart from the periphery well (vddp).
set write_y -1.1
set pull [device nfet_01v8 1.5 0.15]
place $pull 0.95 $write_y 90
place $pull [expr {$width - 0.95}] $write_y 90
sym poly 1.8 [expr {$write_y - 0.075}] 2.11 [expr {$write_y + 0.075}]
sym poly 1.84 [expr {$write_y - 0.165}] 2.11 [expr {$write_y + 0.165}]
sym polycont 1.89 [expr {$write_y - 0.085}] 2.06 [expr {$write_y + 0.085}]
sym li 1.89 [expr {$write_y - 0.165}] 2.42 [expr {$write_y + 0.165}]
sym mcon 2.17 [expr {$write_y - 0.085}] 2.34 [expr {$write_y + 0.085}]
sym metal1 2.11 [expr {$write_y - 0.145}] 2.4 [expr {$write_y + 0.145}]
pin wbl metal1 2.255 $write_y
pin wblb metal1 [expr {$width - 2.255}] $write_y

# land the bitlines on the pull-down drains
sym metal1 0.675 [expr {$write_y + 0.075}] 0.905 0
rect mcon 0.705 [expr {$write_y + 0.135}] 0.875 [expr {$write_y + 0.305}]
rect mcon [expr {$width - 0.875}] [expr {$write_y + 0.135}] [expr {$width - 0.705}] [expr {$write_y + 0.305}]

# tie the substrate below the write driver and reach its sources
set tie_write -1.9
tap_row $tie_write 0.2 5.09 {0.6 1.755 2.645 3.535 4.69}
sym li 0.3 $tie_write 0.47 [expr {$write_y - 0.135}]
foreach x {1.755 3.535} {
    rect metal1 [expr {$x - 0.115}] [expr {$tie_write - 0.145}] [expr {$x + 0.115}] 0
    cut mcon $x $tie_write
}

# add the precharge and equalizer
set precharge_y -3.15
set charge [device pfet_01v8 0.6 0.15]
set equal [device pfet_01v8 0.42 0.15]
place $charge 0.8 $precharge_y 90
place $charge [expr {$width - 0.8}] $precharge_y 90
place $equal $middle [expr {$precharge_y + 0.4}]
rect poly 0.04 [expr {$precharge_y - 0.075}] [expr {$width - 0.37}] [expr {$precharge_y + 0.075}]
rect poly [expr {$middle - 0.075}] $precharge_y [expr {$middle + 0.075}] [expr {$precharge_y + 0.1}]

# join the bitline contacts through the equalizer
sym li 1.0 [expr {$precharge_y + 0.135}] 2.51 [expr {$precharge_y + 0.305}]
sym mcon 0.705 [expr {$precharge_y + 0.135}] 0.875 [expr {$precharge_y + 0.305}]

# feed vddp along the source row and tap the periphery well
rect li 0.48 [expr {$precharge_y - 0.305}] [expr {$width - 0.48}] [expr {$precharge_y - 0.135}]
set well_tap [expr {$precharge_y - 0.55}]
rect nsubdiff [expr {$middle - 0.205}] [expr {$well_tap - 0.145}] [expr {$middle + 0.205}] [expr {$well_tap + 0.145}]
cut nsubdiffcont $middle $well_tap
rect li [expr {$middle - 0.165}] [expr {$well_tap - 0.085}] [expr {$middle + 0.165}] [expr {$precharge_y - 0.135}]
cut mcon $middle [expr {$precharge_y - 0.22}]

# bring a gate row out to a horizontal metal2 line, its contact x to the right of the left edge
proc gate_line {name y {x 0}} {
    global width middle
    rect poly [expr {$x + 0.04}] [expr {$y - 0.165}] [expr {$x + 0.31}] [expr {$y + 0.165}]
    rect polycont [expr {$x + 0.09}] [expr {$y - 0.085}] [expr {$x + 0.26}] [expr {$y + 0.085}]
    rect li [expr {$x + 0.09}] [expr {$y - 0.165}] [expr {$x + 0.26}] [expr {$y + 0.165}]
    cut mcon [expr {$x + 0.175}] $y
    rect metal1 [expr {$x + 0.015}] [expr {$y - 0.19}] [expr {$x + 0.335}] [expr {$y + 0.19}]
    cut via1 [expr {$x + 0.175}] $y
    rect metal2 0 [expr {$y - 0.16}] $width [expr {$y + 0.16}]
    pin $name metal2 $middle $y
}
gate_line pre_n $precharge_y

# add the isolation pair
set iso_y [expr {$precharge_y - 1.0}]
set iso [device pfet_01v8 1 0.15]
place $iso 1.0 $iso_y 90
place $iso [expr {$width - 1.0}] $iso_y 90
rect poly 0.04 [expr {$iso_y - 0.075}] [expr {$width - 0.37}] [expr {$iso_y + 0.075}]
gate_line iso $iso_y
sym mcon 0.705 [expr {$iso_y + 0.135}] 0.875 [expr {$iso_y + 0.305}]
sym mcon 0.705 [expr {$iso_y - 0.305}] 0.875 [expr {$iso_y - 0.135}]

# run the bitlines from the write driver to the isolation pair
sym metal1 0.675 [expr {$iso_y + 0.075}] 0.905 [expr {$write_y + 0.4}]

# add the cross-coupled pull-ups
set up_y [expr {$iso_y - 1.075}]
set load [device pfet_01v8 1 0.3]
place $load 1.0 $up_y 90
place $load [expr {$width - 1.0}] $up_y 90
sym mcon 0.705 [expr {$up_y + 0.21}] 0.875 [expr {$up_y + 0.38}]

# take each pull-up gate to a contact beside it
sym poly 1.6 [expr {$up_y - 0.15}] 1.7 [expr {$up_y + 0.15}]
sym poly 1.69 [expr {$up_y - 0.165}] 1.96 [expr {$up_y + 0.165}]
sym polycont 1.74 [expr {$up_y - 0.085}] 1.91 [expr {$up_y + 0.085}]
sym li 1.74 [expr {$up_y - 0.165}] 1.91 [expr {$up_y + 0.165}]
sym mcon 1.74 [expr {$up_y - 0.085}] 1.91 [expr {$up_y + 0.085}]

# cross the gates over with a twist
# Each gate net runs half its length on the track above the row and half on the
# track below it, so sat and sab see the same coupling to iso and to the well
# tap. One straight crossing put 0.29 fF of iso on sab against 0.12 fF on sat,
# which moved the extracted offset by 27 mV. Only the short bridge where the
# two nets cross is in metal3.
set cross_high [expr {$up_y + 0.4}]
set cross_low [expr {$up_y - 0.4}]
set drop 2.395
sym metal1 1.665 [expr {$up_y - 0.145}] 1.985 [expr {$cross_high + 0.16}]
sym via1 1.695 [expr {$cross_high - 0.13}] 1.955 [expr {$cross_high + 0.13}]

# run sat from the right gate over the left drop to the sat line
rect metal2 [expr {$drop - 0.14}] [expr {$cross_high - 0.16}] [expr {$width - 1.665}] [expr {$cross_high + 0.16}]
rect metal2 [expr {$drop - 0.14}] [expr {$cross_low - 0.16}] [expr {$drop + 0.14}] [expr {$cross_high + 0.16}]
rect metal2 0.63 [expr {$cross_low - 0.16}] [expr {$drop + 0.14}] [expr {$cross_low + 0.16}]
rect metal1 0.63 [expr {$cross_low - 0.16}] 0.95 [expr {$cross_low + 0.16}]
cut via1 0.79 $cross_low

# run sab from the left gate over the bridge and the right drop to the sab line
set bridge [expr {$width - $drop}]
rect metal2 1.665 [expr {$cross_high - 0.16}] 2.095 [expr {$cross_high + 0.16}]
rect via2 1.77 [expr {$cross_high - 0.14}] 2.05 [expr {$cross_high + 0.14}]
rect metal3 1.725 [expr {$cross_high - 0.205}] [expr {$bridge + 0.205}] [expr {$cross_high + 0.205}]
rect metal3 [expr {$bridge - 0.205}] [expr {$up_y - 0.305}] [expr {$bridge + 0.205}] [expr {$cross_high + 0.205}]
rect via2 [expr {$bridge - 0.14}] [expr {$up_y - 0.24}] [expr {$bridge + 0.14}] [expr {$up_y + 0.04}]
rect metal2 [expr {$bridge - 0.14}] [expr {$cross_low - 0.16}] [expr {$bridge + 0.14}] [expr {$up_y + 0.085}]
rect metal2 [expr {$bridge - 0.14}] [expr {$cross_low - 0.16}] [expr {$width - 0.63}] [expr {$cross_low + 0.16}]
rect metal1 [expr {$width - 0.95}] [expr {$cross_low - 0.16}] [expr {$width - 0.63}] [expr {$cross_low + 0.16}]
cut via1 [expr {$width - 0.79}] $cross_low

# tap the well below the pull-ups and feed their sources
set load_tap [expr {$up_y - 0.855}]
rect nsubdiff 0.3 [expr {$load_tap - 0.145}] [expr {$width - 0.3}] [expr {$load_tap + 0.145}]
rect li 0.34 [expr {$load_tap - 0.085}] [expr {$width - 0.34}] [expr {$load_tap + 0.085}]
foreach x {0.6 1.755 2.645 3.535 4.69} {
    cut nsubdiffcont $x $load_tap
}
sym li 0.48 [expr {$load_tap - 0.085}] 0.65 [expr {$up_y - 0.21}]
rect nwell 0 [expr {$load_tap - 0.325}] $width -2.2

# join the two vddp rows
rect metal1 [expr {$middle - 0.115}] [expr {$load_tap - 0.145}] [expr {$middle + 0.115}] [expr {$precharge_y - 0.075}]
cut mcon $middle $load_tap
pin vddp metal1 $middle $iso_y

# add the input pair
# Common centroid ABBA: the outer fingers are xpair_t (gate sab, drain sat), the
# inner ones xpair_b. A fingers take their gate contact above the row, B
# fingers below it, so each gate row is one straight strip. No dummies are
# drawn at the ends yet.
set pair_y [expr {$load_tap - 1.2}]
set finger_a [device nfet_01v8_lvt 1 0.5 topc 1]
set finger_b [device nfet_01v8_lvt 1 0.5 botc 1]
place $finger_a 0.62 [expr {$pair_y + 0.155}]
place $finger_b 1.97 [expr {$pair_y - 0.155}]
place $finger_b [expr {$width - 1.97}] [expr {$pair_y - 0.155}]
place $finger_a [expr {$width - 0.62}] [expr {$pair_y + 0.155}]

# join the shared tail and sab contacts
sym li 0.93 [expr {$pair_y - 0.3}] 1.66 [expr {$pair_y + 0.1}]
rect li 2.28 [expr {$pair_y - 0.3}] [expr {$width - 2.28}] [expr {$pair_y + 0.1}]

# tie the A gates to sab above the row and the B gates to sat below it
rect li 0.37 [expr {$pair_y + 0.69}] [expr {$width - 0.37}] [expr {$pair_y + 0.86}]
rect li 2.28 [expr {$pair_y + 0.4}] 2.45 [expr {$pair_y + 0.86}]
rect li 0.14 [expr {$pair_y - 0.86}] [expr {$width - 0.14}] [expr {$pair_y - 0.69}]
sym li 0.14 [expr {$pair_y - 0.86}] 0.31 [expr {$pair_y - 0.4}]

# run sat and sab down from the isolation pair
set sat_end [expr {$pair_y + 0.185}]
rect metal1 0.675 $sat_end 0.905 [expr {$iso_y - 0.075}]
rect metal1 0.11 $sat_end 0.905 [expr {$pair_y + 0.475}]
rect mcon 0.14 [expr {$pair_y + 0.245}] 0.31 [expr {$pair_y + 0.415}]
rect metal1 [expr {$width - 0.905}] [expr {$pair_y + 0.63}] [expr {$width - 0.675}] [expr {$iso_y - 0.075}]
cut mcon [expr {$width - 0.79}] [expr {$pair_y + 0.775}]
pin sat metal1 0.79 [expr {$iso_y - 0.6}]
pin sab metal1 [expr {$width - 0.79}] [expr {$iso_y - 0.6}]

# join both tail contacts in metal1
rect metal1 1.15 [expr {$pair_y - 0.345}] [expr {$width - 1.15}] [expr {$pair_y - 0.055}]
sym mcon 1.21 [expr {$pair_y - 0.285}] 1.38 [expr {$pair_y - 0.115}]

# add the tail
set tail_y [expr {$pair_y - 1.45}]
set tail [device nfet_01v8_lvt 1.5 0.15]
place $tail $middle $tail_y 90
cut mcon $middle [expr {$tail_y + 0.22}]
rect metal1 [expr {$middle - 0.115}] [expr {$tail_y + 0.075}] [expr {$middle + 0.115}] [expr {$pair_y - 0.055}]

# bring sae out beside the tail
rect poly 1.7 [expr {$tail_y - 0.075}] 1.8 [expr {$tail_y + 0.075}]
gate_line sae $tail_y 1.44

# tie the substrate below the tail and reach its source
set tie_bottom [expr {$tail_y - 0.8}]
tap_row $tie_bottom 0.2 5.09 {0.6 1.755 2.645 3.535 4.69}
rect li [expr {$middle - 0.085}] $tie_bottom [expr {$middle + 0.085}] [expr {$tail_y - 0.135}]

# join the two lower tie rows along the right edge
rect metal1 4.85 [expr {$tie_bottom - 0.145}] 5.08 [expr {$tie_write + 0.145}]
cut mcon 4.965 $tie_bottom
cut mcon 4.965 $tie_write
pin vss metal1 4.965 [expr {$tie_write - 0.6}]

# write the layout
gds write build/layout/column.gds
quit -noprompt
