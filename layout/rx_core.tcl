# RX core of Mikstak, drawn with Magic's SKY130 device generators
# magic -dnull -noconsole -rcfile sky130A.magicrc layout/rx_core.tcl
# Writes rx_core.gds and the .mag files to $LAYOUT_DIR (default build/layout)

# SIZES (xschem/rx_series_arm.sch, rx_shunt_arm.sch, dc_block.sch)
set l_switch 0.5         ;# all switch devices
set series_w 8           ;# stack device: finger width
set series_nf 26         ;# fingers a row
set series_rows 6        ;# two halves of 6 x 26 x 8 um: 2496 um, a near-square tub
set stack_devices 2      ;# in series from a to b
set shunt_w 7.5          ;# shunt device
set shunt_nf 17
set shunt_rows 3         ;# two halves of 3 x 17 x 7.5 um: 765 um
set float_w 0.35         ;# Rg, Rb, Rw
set float_l 33           ;# stack: 31 kohm, the 30 kohm floor (R2)
set shunt_float_l 65     ;# shunt: 61 kohm for half the stack device's width
set drain_w 0.35         ;# R_SD at each inner stack node
set drain_l 22
set return_w 1           ;# R_SD of ret and of the blocking capacitor
set return_l 12.5
set comp1 8              ;# Ccomp1 across the ANT-side device, um square
set unit_cap 30          ;# MIM unit of the large capacitors
set block_nx 5           ;# blocking capacitor: 20 units, 36 pF
set block_ny 4
set return_nx 8          ;# shunt return capacitor: 40 units, 72 pF
set return_ny 5
set delay_cap 20         ;# the shifter's Cdelay on latch_set, 0.8 pF: holds qb's fall back

# LEVEL SHIFTER (xschem/level_shifter.sch), a pfet over an nfet in each column:
# name, W, L, drain, gate, source
set shifter_p {
    Minput_p    2    0.5 inverted    in          vddl
    Mkeep_set   0.42 2   latch_set   latch_reset vddh
    Mkeep_reset 0.42 1   latch_reset latch_set   vddh
    Mq_p        4    0.5 q           latch_reset vddh
    Mqb_p       4    0.5 qb          latch_set   vddh
    Msense_p1   0.42 15  sense_mid   vddl        vddh
    Msense_p2   0.42 15  absent      vddl        sense_mid
}
set shifter_n {
    Minput_n    1    0.5 inverted    in          vss
    Mpull_set   2    0.5 latch_set   inverted    vss
    Mpull_reset 2    0.5 latch_reset in          vss
    Mq_n        2    0.5 q           latch_reset vss
    Mqb_n       2    0.5 qb          latch_set   vss
    Msense_n    0.42 2   absent      vddl        vss
    Mdefault    1    0.5 latch_set   absent      vss
}
set shifter_tracks {in inverted latch_set latch_reset q qb sense_mid absent vddl}

# FLOOR PLAN (spacings for the substrate network)
set tub_gap 8            ;# deep n-well to deep n-well in the stack, a tap strip between
set shunt_gap 200        ;# deep n-well of the stack's RX-side tub to the shunt's, at least
set tub_margin 1.63      ;# device p-well edge to deep n-well edge: ring 1.03 inside, 0.6 space
set bus_space 0.28       ;# metal2 wider than 3 um (met2.3b)
set res_pitch 4          ;# float resistors under each tub
set rail_w 2
set array_space 6        ;# capacitor array to the tap strip beside it

# RF METAL: each device's drain sheet over one half and its source sheet over the other
set split4 1.0           ;# metal4 gap between a device's drain and source sheets
set inset5 0.5           ;# metal5 in from its metal4 sheet on every side (met5.2: 1.6 um apart)
set bar_h 4              ;# metal4 bars along each array's top and lower sides, 0.5 um out (met4.5b)
set strip_h 5            ;# metal3 strip joining each array's bottom plates along its lower side

# GENERATOR GEOMETRY (sky130A.tcl mos_draw, res_draw and cap_draw at these sizes)
set finger_pitch [expr {$l_switch + 0.29}]   ;# gate, two spaces and a shared contact
set row_extra 1.09                           ;# row pitch over W: contacts and poly space
set res_end 1.0                              ;# resistor body end to terminal centre
set unit_pitch_x [expr {$unit_cap + 3.06}]
set unit_pitch_y [expr {$unit_cap + 1.6}]

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a via with its two metals grown to the enclosure rules; a large area becomes an array of cuts
proc via {type x1 y1 x2 y2} {
    set lower [dict get {via1 metal1 via2 metal2 via3 metal3 via4 metal4} $type]
    set upper [dict get {via1 metal2 via2 metal3 via3 metal4 via4 metal5} $type]
    set grow_lower [dict get {via1 0.03 via2 0.05 via3 0.065 via4 0.19} $type]
    set grow_upper [dict get {via1 0.03 via2 0.05 via3 0.065 via4 0.31} $type]
    rect $lower [expr {$x1 - $grow_lower}] [expr {$y1 - $grow_lower}] [expr {$x2 + $grow_lower}] [expr {$y2 + $grow_lower}]
    rect $upper [expr {$x1 - $grow_upper}] [expr {$y1 - $grow_upper}] [expr {$x2 + $grow_upper}] [expr {$y2 + $grow_upper}]
    rect $type $x1 $y1 $x2 $y2
}

# RF sheet: metal4 with metal5 over it, joined by a via4 array unless with_via4 is 0
proc sheet {x1 y1 x2 y2 {with_via4 1}} {
    global inset5
    rect metal4 $x1 $y1 $x2 $y2
    set d $inset5
    rect metal5 [expr {$x1 + $d}] [expr {$y1 + $d}] [expr {$x2 - $d}] [expr {$y2 - $d}]
    if {$with_via4} {
        set d [expr {$inset5 + 0.35}]
        rect via4 [expr {$x1 + $d}] [expr {$y1 + $d}] [expr {$x2 - $d}] [expr {$y2 - $d}]
    }
}

# a resistor's lower terminal at (x, lo) down in metal2 to a via stack on the metal4 sheet at y
proc drop_to_sheet {x lo y} {
    via via1 [expr {$x - 0.13}] [expr {$lo - 0.5}] [expr {$x + 0.13}] [expr {$lo + 0.5}]
    rect metal2 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$lo + 0.5}]
    via via2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via via3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

proc port_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name center $layer
    port make
}

proc half_size {cell} {
    load $cell
    select top cell
    set b [box values]
    return [list [expr {[lindex $b 2] / 200.0}] [expr {[lindex $b 3] / 200.0}]]
}

# DEVICE CELLS
load rx_core
set series_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
    w $series_w l $l_switch nf $series_nf m $series_rows]
set shunt_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
    w $shunt_w l $l_switch nf $shunt_nf m $shunt_rows]
set float_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w $float_w l $float_l]
set shunt_float_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w $float_w l $shunt_float_l]
set drain_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w $drain_w l $drain_l]
set return_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 w $return_w l $return_l]
set comp1_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $comp1 l $comp1]
set block_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w $unit_cap l $unit_cap nx $block_nx ny $block_ny]
set return_cap_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w $unit_cap l $unit_cap nx $return_nx ny $return_ny]
set delay_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $delay_cap l $delay_cap]

foreach {cell w nf rows} [list $series_cell $series_w $series_nf $series_rows \
                              $shunt_cell $shunt_w $shunt_nf $shunt_rows] {
    lassign [half_size $cell] px py
    set fx [expr {$nf / 2.0 * $finger_pitch}]
    set fy [expr {($rows - 1) / 2.0 * ($w + $row_extra) + $w / 2.0 + 1.29}]
    if {abs($px - $fx - 0.995) > 0.01 || abs($py - $fy) > 0.01} {
        error "generator geometry changed: $cell half size $px $py"
    }
    # every n-diffusion within 15 um of its half's guard ring (LU.2.1)
    if {min($px, $py) - 1.29 > 15} {
        error "LU.2.1: $cell is too wide and too tall for its guard ring, use more fingers or rows"
    }
    set half($cell) [list $px $py]
}
foreach cell [list $float_cell $shunt_float_cell $drain_cell $return_cell $comp1_cell $block_cell $return_cap_cell $delay_cell] {
    set half($cell) [half_size $cell]
}
foreach {cell nx ny} [list $block_cell $block_nx $block_ny $return_cap_cell $return_nx $return_ny] {
    lassign $half($cell) hx hy
    if {abs(2 * $hx - $nx * $unit_pitch_x + 1.2) > 0.01 || abs(2 * $hy - $ny * $unit_pitch_y) > 0.01} {
        error "generator geometry changed: $cell half size $hx $hy"
    }
}
load rx_core
box values 0 0 0 0

# FLOOR PLAN: stack tubs from x = 0, the blocking capacitor, the shunt, its return capacitor;
# every centre line at y = 0, the float resistors and rails below, R_SD and mid above
lassign $half($series_cell) spx spy
set stack_tx [expr {2 * $spx + $tub_margin}]
set stack_ty [expr {$spy + $tub_margin}]
set tub_pitch [expr {2 * $stack_tx + $tub_gap}]
set stack_ring [expr {$stack_ty + $tub_gap / 2.0}]   ;# tap ring's centre line
set last $stack_devices
for {set k 0} {$k <= $last} {incr k} {
    set xt($k) [expr {-$stack_tx - $tub_gap / 2.0 + $k * $tub_pitch}]
}
lassign $half($shunt_cell) hpx hpy
set shunt_tx [expr {2 * $hpx + $tub_margin}]
set shunt_ty [expr {$hpy + $tub_margin}]
lassign $half($block_cell) bhx bhy
lassign $half($return_cap_cell) chx chy
set stack_to_shunt [expr {max($shunt_gap, 2 * $bhx + 2 * $array_space + $tub_gap)}]
set shunt_cx [expr {($last - 1) * $tub_pitch + $stack_tx + $stack_to_shunt + $shunt_tx}]
set xs_drain [expr {$shunt_cx - $shunt_tx - $tub_gap / 2.0}]
set xs_ret [expr {$shunt_cx + $shunt_tx + $tub_gap / 2.0}]
set block_x [expr {($xt($last) + $xs_drain) / 2.0}]
set block_left [expr {$block_x - $bhx}]
set block_right [expr {$block_x + $bhx}]
set ret_left [expr {$xs_ret + $array_space}]
set ret_x [expr {$ret_left + $chx}]
set ret_right [expr {$ret_x + $chx}]

# compensation capacitor over the stack, above the tap ring
set comp_hy [lindex $half($comp1_cell) 1]
set comp_y [expr {$stack_ring + 1.5 + $comp_hy}]
set sheet_top [expr {$comp_y + $comp_hy + 3}]
set block_bar [expr {$bhy + 0.5}]
set return_bar [expr {$chy + 0.5}]
set block_low [expr {-$bhy - 0.5 - $bar_h}]    ;# the lower bars' bottom edges
set return_low [expr {-$chy - 0.5 - $bar_h}]

# rails under the float resistors and the blocking capacitor's lower bar
set rfy [lindex $half($float_cell) 1]
set shunt_rfy [lindex $half($shunt_float_cell) 1]
set g_y [expr {min(-$stack_ty - $tub_gap / 2.0 - 1.5 - 2 * $rfy - 3,
                   -$shunt_ty - $tub_gap / 2.0 - 1.5 - 2 * $shunt_rfy - 3, $block_low - 3)}]
set vss_y [expr {$g_y - $rail_w - 3}]
set vddh_y [expr {$vss_y - $rail_w - 3}]

# SWITCH UNIT: the device as two halves side by side in one tub, so that every
# n-diffusion is within 15 um of a p-tap (LU.2.1); in each row a metal2 drain bus
# above a source bus across both halves, the drain buses via-arrayed up to metal4
# over the left half, the source buses over the right half; gate, body and tub down
# to Rg, Rb and Rw under the tub, and those to the rails
proc switch_unit {cell w nf rows cx tag float_cell float_l} {
    global finger_pitch row_extra tub_margin tub_gap bus_space half split4
    global res_pitch res_end g_y vss_y vddh_y tubs
    lassign $half($cell) px py
    set rfy [lindex $half($float_cell) 1]
    set fx [expr {$nf / 2.0 * $finger_pitch}]
    set tx [expr {2 * $px + $tub_margin}]
    set ty [expr {$py + $tub_margin}]
    set cxl [expr {$cx - $px}]
    set cxr [expr {$cx + $px}]
    place $cell M${tag}_left $cxl 0
    place $cell M${tag}_right $cxr 0

    # tub: deep n-well, n-well ring with n-taps; its contact on the ring's lower side
    box values [expr {$cx - $tx}]um [expr {-$ty}]um [expr {$cx + $tx}]um ${ty}um
    sky130::mvdeep_nwell_draw
    set yt [expr {-$ty - 0.03}]
    rect viali [expr {$cx - $tx + 1}] [expr {$yt - 0.085}] [expr {$cx + $tx - 1}] [expr {$yt + 0.085}]
    rect metal1 [expr {$cx - $tx + 0.94}] [expr {$yt - 0.145}] [expr {$cx + $tx - 0.94}] [expr {$yt + 0.145}]
    port_label tub$tag metal1 [expr {$cx + $res_pitch - 0.3}] [expr {$yt - 0.145}] [expr {$cx + $res_pitch + 0.3}] [expr {$yt + 0.145}]

    # body contact on the guard rings' lower sides
    set yb [expr {-$py + 0.325}]
    set bx [expr {$px - 1.2}]
    foreach xh [list $cxl $cxr] {
        rect viali [expr {$xh - $bx}] [expr {$yb - 0.085}] [expr {$xh + $bx}] [expr {$yb + 0.085}]
    }
    rect metal1 [expr {$cxl - $bx - 0.06}] [expr {$yb - 0.145}] [expr {$cxr + $bx + 0.06}] [expr {$yb + 0.145}]
    port_label body$tag metal1 [expr {$cx - 0.3}] [expr {$yb - 0.145}] [expr {$cx + 0.3}] [expr {$yb + 0.145}]

    # fingers: even strips drain, odd strips source
    set h [expr {$w / 2.0}]
    set x0 [expr {$cxl - $fx}]
    set x1 [expr {$cxr + $fx}]
    set xm [expr {$split4 / 2.0 + 0.3}]
    for {set r 0} {$r < $rows} {incr r} {
        set yc [expr {($r - ($rows - 1) / 2.0) * ($w + $row_extra)}]
        foreach xh [list $cxl $cxr] {
            for {set j 0} {$j <= $nf} {incr j} {
                set xs [expr {$xh + ($j - $nf / 2.0) * $finger_pitch}]
                if {$j % 2 == 0} {
                    via via1 [expr {$xs - 0.13}] [expr {$yc + $bus_space + 0.06}] [expr {$xs + 0.13}] [expr {$yc + $h - 0.1}]
                } else {
                    via via1 [expr {$xs - 0.13}] [expr {$yc - $h + 0.1}] [expr {$xs + 0.13}] [expr {$yc - $bus_space - 0.06}]
                }
            }
        }
        rect metal2 [expr {$x0 - 0.16}] [expr {$yc + $bus_space / 2}] [expr {$x1 + 0.16}] [expr {$yc + $h}]
        rect metal2 [expr {$x0 - 0.16}] [expr {$yc - $h}] [expr {$x1 + 0.16}] [expr {$yc - $bus_space / 2}]
        # drain bus up over the left half, source bus over the right, via2 and via3 along each
        foreach {xa xb ya yz} [list $x0 [expr {$cx - $xm}] [expr {$yc + $bus_space / 2 + 0.1}] [expr {$yc + $h - 0.1}] \
                                   [expr {$cx + $xm}] $x1 [expr {$yc - $h + 0.1}] [expr {$yc - $bus_space / 2 - 0.1}]] {
            via via2 $xa $ya $xb $yz
            via via3 $xa $ya $xb $yz
        }
        # gate pads of this row joined in metal1, above and below
        rect metal1 [expr {$x0 - 0.54}] [expr {$yc + $h + 0.16}] [expr {$x1 + 0.54}] [expr {$yc + $h + 0.39}]
        rect metal1 [expr {$x0 - 0.54}] [expr {$yc - $h - 0.39}] [expr {$x1 + 0.54}] [expr {$yc - $h - 0.16}]
    }
    # gate rows joined at both ends
    set gy0 [expr {-$py + 0.90}]
    rect metal1 [expr {$x0 - 0.54}] $gy0 [expr {$x0 - 0.31}] [expr {$py - 0.90}]
    rect metal1 [expr {$x1 + 0.31}] $gy0 [expr {$x1 + 0.54}] [expr {$py - 0.90}]

    # Rg, Rb, Rw under the tub
    set res_cy [expr {-$ty - $tub_gap / 2.0 - 1.5 - $rfy}]
    set res_t [expr {$res_cy + $float_l / 2.0 + $res_end}]
    set res_b [expr {$res_cy - $float_l / 2.0 - $res_end}]
    set xg [expr {$cx - $res_pitch}]
    set xw [expr {$cx + $res_pitch}]
    place $float_cell Rgate$tag $xg $res_cy
    place $float_cell Rbody$tag $cx $res_cy
    place $float_cell Rwell$tag $xw $res_cy
    # gate down in metal2 to Rg
    via via1 [expr {$xg - 0.13}] [expr {$gy0 - 0.23}] [expr {$xg + 0.13}] [expr {$gy0 + 0.03}]
    rect metal2 [expr {$xg - 0.2}] [expr {$res_t - 0.5}] [expr {$xg + 0.2}] $gy0
    via via1 [expr {$xg - 0.13}] [expr {$res_t - 0.5}] [expr {$xg + 0.13}] [expr {$res_t + 0.5}]
    # body down in metal2 to Rb
    via via1 [expr {$cx - 0.13}] [expr {$yb - 0.13}] [expr {$cx + 0.13}] [expr {$yb + 0.13}]
    rect metal2 [expr {$cx - 0.2}] [expr {$res_t - 0.5}] [expr {$cx + 0.2}] $yb
    via via1 [expr {$cx - 0.13}] [expr {$res_t - 0.5}] [expr {$cx + 0.13}] [expr {$res_t + 0.5}]
    # tub down in metal1 to Rw
    rect metal1 [expr {$xw - 0.2}] [expr {$res_t - 0.5}] [expr {$xw + 0.2}] $yt
    # Rg to its gate rail (metal2), Rb to vss (metal1), Rw to vddh (metal3)
    via via1 [expr {$xg - 0.13}] [expr {$res_b - 0.5}] [expr {$xg + 0.13}] [expr {$res_b + 0.5}]
    rect metal2 [expr {$xg - 0.2}] $g_y [expr {$xg + 0.2}] $res_b
    rect metal1 [expr {$cx - 0.2}] $vss_y [expr {$cx + 0.2}] $res_b
    via via1 [expr {$xw - 0.13}] [expr {$res_b - 0.3}] [expr {$xw + 0.13}] [expr {$res_b + 0.5}]
    rect metal2 [expr {$xw - 0.21}] [expr {$res_b - 1.6}] [expr {$xw + 0.21}] [expr {$res_b - 0.3}]
    via via2 [expr {$xw - 0.16}] [expr {$res_b - 1.55}] [expr {$xw + 0.16}] [expr {$res_b - 1.05}]
    rect metal3 [expr {$xw - 0.21}] $vddh_y [expr {$xw + 0.21}] [expr {$res_b - 1.3}]

    set tubs($tag) [list [expr {$cx - $tx}] [expr {-$ty}] [expr {$cx + $tx}] $ty]
}

# p-tap strip beside a tub, down to the vss rail
proc tap_strip {x ytap} {
    global vss_y
    box values [expr {$x - 0.085}]um [expr {-$ytap}]um [expr {$x + 0.085}]um ${ytap}um
    sky130::mvsubconn_draw
    rect viali [expr {$x - 0.085}] [expr {-$ytap}] [expr {$x + 0.085}] $ytap
    rect metal1 [expr {$x - 0.145}] $vss_y [expr {$x + 0.145}] [expr {$ytap + 0.06}]
}

# MIM array centred at (x, y): bottom plates joined in metal3 across every gap and by a
# strip along the lower side; each column's top plates (metal4 over via3) out to the bars
# along the top and lower sides, clear of the bottom plates' metal4 strips on the columns' right
proc mim_array {cell name nx ny x y} {
    global half unit_cap unit_pitch_x unit_pitch_y bar_h strip_h
    lassign $half($cell) hx hy
    place $cell $name $x $y
    for {set k 0} {$k < $nx - 1} {incr k} {
        set gx [expr {$x + ($k + 1 - $nx / 2.0) * $unit_pitch_x}]
        rect metal3 [expr {$gx - 0.6}] [expr {$y - $hy + 0.6}] [expr {$gx + 0.6}] [expr {$y + $hy - 0.6}]
    }
    for {set k 0} {$k < $ny - 1} {incr k} {
        set gy [expr {$y + ($k + 1 - $ny / 2.0) * $unit_pitch_y}]
        rect metal3 [expr {$x - $hx}] [expr {$gy - 0.6}] [expr {$x + $hx}] [expr {$gy + 0.6}]
    }
    rect metal3 [expr {$x - $hx}] [expr {$y - $hy + 0.6 - $strip_h}] [expr {$x + $hx}] [expr {$y - $hy + 0.7}]
    set top [expr {$y + $hy}]
    for {set k 0} {$k < $nx} {incr k} {
        set ux [expr {$x - $hx + $k * $unit_pitch_x}]
        rect metal4 [expr {$ux + 0.395}] [expr {$top - 0.3}] [expr {$ux + $unit_cap + 0.005}] [expr {$top + 0.5 + $bar_h}]
        rect metal4 [expr {$ux + 0.395}] [expr {$y - $hy - 0.5 - $bar_h}] [expr {$ux + $unit_cap + 0.005}] [expr {$y - $hy + 0.3}]
    }
}

# COMPENSATION CAPACITOR over a tub, mirrored so that its bottom plate's metal4 strip lies
# under the left (drain) sheet and its top plate under the right (source) sheet
proc mim_across {cell name cx y} {
    global half split4
    lassign $half($cell) hx hy
    set x [expr {$cx - $split4 / 2.0 - 0.5 + $hx}]
    place $cell $name $x $y
    sideways
}

# STACK: a | M1 | n1 | M2 | b, tubs identical, signal left to right
for {set i 1} {$i <= $last} {incr i} {
    set cx($i) [expr {($i - 1) * $tub_pitch}]
    switch_unit $series_cell $series_w $series_nf $series_rows $cx($i) $i $float_cell $float_l
}
mim_across $comp1_cell Ccomp1 $cx(1) $comp_y
set s [expr {$split4 / 2.0}]
set row_top [expr {$spy - 1.29}]
# a, then each inner node; b's sheet runs on to the blocking capacitor
set sheet_edges [list [expr {$xt(0) - 2}] [expr {$cx(1) - $s}]]
for {set i 1} {$i < $last} {incr i} {
    lappend sheet_edges [expr {$cx($i) + $s}] [expr {$cx([expr {$i + 1}]) - $s}]
}
foreach {x1 x2} $sheet_edges {
    sheet $x1 -$stack_ty $x2 $sheet_top 0
}
# via4 only over the tubs: none over the compensation capacitor's top-plate contact,
# which is not stackable
set d [expr {$inset5 + 0.35}]
foreach {x1 x2} $sheet_edges {
    rect via4 [expr {$x1 + $d}] [expr {-$stack_ty + $d}] [expr {$x2 - $d}] [expr {$stack_ty - $d}]
}
port_label a metal4 [expr {$xt(0) - 2}] -$row_top [expr {$xt(0) - 1}] $row_top

# SHUNT beside the blocking capacitor, drain on the left
switch_unit $shunt_cell $shunt_w $shunt_nf $shunt_rows $shunt_cx _shunt $shunt_float_cell $shunt_float_l

# BLOCKING CAPACITOR between the stack and the shunt: top plates on b, bottom plates on rx
mim_array $block_cell Cblock $block_nx $block_ny $block_x 0
set b_top [expr {$block_bar + $bar_h}]
sheet [expr {$cx($last) + $s}] -$stack_ty [expr {$block_left - 0.5}] $b_top
sheet [expr {$xt($last) - 2}] $block_low [expr {$block_left - 0.5}] [expr {-$stack_ty + 1}]
sheet [expr {$block_left - 1}] $block_bar [expr {$xs_drain - 1}] $b_top
sheet [expr {$block_left - 1}] $block_low [expr {$xs_drain - 1}] [expr {$block_low + $bar_h}]
sheet [expr {$xs_drain - 2}] $block_low [expr {$shunt_cx - $s}] $b_top
rect metal5 [expr {$cx($last) + $s + $inset5}] [expr {$block_low + $inset5}] [expr {$shunt_cx - $s - $inset5}] [expr {$b_top - $inset5}]
port_label b metal4 [expr {$xt($last) - 0.5}] -0.5 [expr {$xt($last) + 0.5}] 0.5
set y_strip [expr {-$bhy + 0.6 - $strip_h}]
port_label rx metal3 [expr {$block_x - 1}] $y_strip [expr {$block_x + 1}] [expr {$y_strip + $strip_h}]

# RETURN CAPACITOR right of the shunt, its bottom plates grounded on a vss strip of their own
# along the array's left side, under the ret sheet and next to the shunt
mim_array $return_cap_cell Creturn $return_nx $return_ny $ret_x 0
set ret_top [expr {$return_bar + $bar_h}]
sheet [expr {$shunt_cx + $s}] $return_low [expr {$ret_left - 0.5}] $ret_top
sheet [expr {$ret_left - 1}] $return_bar $ret_right $ret_top
sheet [expr {$ret_left - 1}] $return_low $ret_right [expr {$return_low + $bar_h}]
rect metal5 [expr {$shunt_cx + $s + $inset5}] [expr {$return_low + $inset5}] [expr {$ret_right - $inset5}] [expr {$ret_top - $inset5}]
set x_ground [expr {$xs_ret + 1.5}]
rect metal3 $x_ground [expr {-$chy + 0.6 - $strip_h}] [expr {$ret_left + 0.1}] [expr {$chy - 0.6}]
port_label vss metal3 $x_ground -1 [expr {$x_ground + 2}] 1

# TAP STRIPS beside every tub, and the tap rings closed above and below the tubs in li alone
for {set k 0} {$k <= $last} {incr k} {
    tap_strip $xt($k) $stack_ring
}
set shunt_ring [expr {$shunt_ty + $tub_gap / 2.0}]
tap_strip $xs_drain $shunt_ring
tap_strip $xs_ret $shunt_ring
foreach {x1 x2 yr} [list $xt(0) $xt($last) $stack_ring $xs_drain $xs_ret $shunt_ring] {
    foreach y [list [expr {-$yr}] $yr] {
        box values [expr {$x1 - 0.085}]um [expr {$y - 0.085}]um [expr {$x2 + 0.085}]um [expr {$y + 0.085}]um
        sky130::mvsubconn_draw
    }
}

# R_SD TO MID above everything: the inner stack nodes, b (the blocking capacitor's) and ret
set dhy [expr {max([lindex $half($drain_cell) 1], [lindex $half($return_cell) 1])}]
set r_bottom [expr {max($sheet_top, $b_top, $ret_top) + 3}]
set mid_y [expr {$r_bottom + 2 * $dhy + 2}]
set to_mid {}
for {set k 1} {$k < $last} {incr k} {
    lappend to_mid $xt($k) $drain_cell Rdrain$k $drain_l [expr {$sheet_top - 0.8}]
}
lappend to_mid $xt($last) $return_cell Rblock $return_l [expr {$b_top - 0.8}] \
               $xs_ret $return_cell Rreturn $return_l [expr {$ret_top - 0.8}]
foreach {x cell name l y} $to_mid {
    set hy [lindex $half($cell) 1]
    set yc [expr {$r_bottom + $hy}]
    place $cell $name $x $yc
    set lo [expr {$yc - $l / 2.0 - $res_end}]
    set hi [expr {$yc + $l / 2.0 + $res_end}]
    drop_to_sheet $x $lo $y
    rect metal1 [expr {$x - 0.2}] $hi [expr {$x + 0.2}] $mid_y
}

# LEVEL SHIFTER under the rails: pfets in a row with their tops level, nfets in a
# row with their bottoms level, a channel of metal3 tracks between; drains and
# non-supply sources reach the tracks in metal2, gates in metal1 jogged aside
# (generator offsets for one finger, gate contact on the channel side only:
# pfet strip centre +0.18, gate pad W/2 + 0.32 under it; nfet strip centre
# -0.155, gate pad W/2 + 0.275 over it; rings 0.475 and 0.325 in from the cell)
set track_pitch 1.0
set y_pt [expr {$vddh_y - $rail_w - 3}]
set pby_max 0
set nby_max 0
foreach {name w l d g src} $shifter_p {
    set shifter_cell($name) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 w $w l $l nf 1 topc 0 botc 1]
    set half($shifter_cell($name)) [half_size $shifter_cell($name)]
    set pby_max [expr {max($pby_max, [lindex $half($shifter_cell($name)) 1])}]
}
foreach {name w l d g src} $shifter_n {
    set shifter_cell($name) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 w $w l $l nf 1 topc 1 botc 0]
    set half($shifter_cell($name)) [half_size $shifter_cell($name)]
    set nby_max [expr {max($nby_max, [lindex $half($shifter_cell($name)) 1])}]
}
load rx_core
set y_jp [expr {$y_pt - 2 * $pby_max - 0.6}]
set y_ct [expr {$y_jp - 0.6}]
set k 0
foreach net $shifter_tracks {
    set track($net) [expr {$y_ct - 0.5 - $k * $track_pitch}]
    incr k
}
set y_cb [expr {$track([lindex $shifter_tracks end]) - 0.5}]
set y_jn [expr {$y_cb - 0.6}]
set y_nb [expr {$y_jn - 0.6 - 2 * $nby_max}]

# a metal1 end at (x, track) to the metal3 track, via1 and via2 side by side
proc m1_to_track {x y dir} {
    via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    set xb [expr {$x + $dir * 0.8}]
    rect metal2 [expr {min($x, $xb) - 0.16}] [expr {$y - 0.16}] [expr {max($x, $xb) + 0.21}] [expr {$y + 0.16}]
    via via2 [expr {$xb - 0.16}] [expr {$y - 0.16}] [expr {$xb + 0.16}] [expr {$y + 0.16}]
}
# a metal2 stub from (x, y) to the metal3 track
proc m2_to_track {x y ty} {
    via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {min($y, $ty)}] [expr {$x + 0.16}] [expr {max($y, $ty)}]
    via via2 [expr {$x - 0.16}] [expr {$ty - 0.16}] [expr {$x + 0.16}] [expr {$ty + 0.16}]
}

set cursor [expr {$xt($last) + 12}]
set x_start $cursor
set vddh_bar {}
set vss_bar {}
foreach {pname pw pl pd pg ps} $shifter_p {nname nw nl nd ng ns} $shifter_n {
    lassign $half($shifter_cell($pname)) pbx pby
    lassign $half($shifter_cell($nname)) nbx nby
    set pp [expr {($pl + 0.29) / 2.0}]
    set np [expr {($nl + 0.29) / 2.0}]
    set dxn [expr {$pp + $np + 1.0}]
    set gp [expr {-$pp - 0.8}]
    set gn [expr {$dxn + $np + 0.8}]
    set left [expr {min($gp - 1.0, -$pbx, $dxn - $nbx)}]
    set right [expr {max($pbx, $dxn + $nbx, $gn + 1.0)}]
    set xp [expr {$cursor - $left}]
    set xn [expr {$xp + $dxn}]
    set cursor [expr {$xp + $right + 3}]

    # pfet: drain down to its track, gate jogged left, source up to the vddh bar or down
    set yp [expr {$y_pt - $pby}]
    place $shifter_cell($pname) $pname $xp $yp
    set ys [expr {$yp + 0.18}]
    set ypad [expr {$ys - $pw / 2.0 - 0.32}]
    m2_to_track [expr {$xp - $pp}] $ys $track($pd)
    set xg [expr {$xp + $gp}]
    rect metal1 [expr {$xp - 0.07}] [expr {$y_jp - 0.115}] [expr {$xp + 0.07}] $ypad
    rect metal1 [expr {$xg - 0.115}] [expr {$y_jp - 0.115}] [expr {$xp + 0.07}] [expr {$y_jp + 0.115}]
    rect metal1 [expr {$xg - 0.115}] [expr {$track($pg) - 0.13}] [expr {$xg + 0.115}] [expr {$y_jp + 0.115}]
    m1_to_track $xg $track($pg) -1
    set yr [expr {$y_pt - 0.475}]
    rect viali [expr {$xp - $pbx + 0.87}] [expr {$yr - 0.085}] [expr {$xp + $pbx - 0.87}] [expr {$yr + 0.085}]
    rect metal1 [expr {$xp - $pbx + 0.81}] [expr {$yr - 0.145}] [expr {$xp + $pbx - 0.81}] [expr {$y_pt + 0.5}]
    if {$ps eq "vddh" || $ps eq "vddl"} {
        rect metal1 [expr {$xp + $pp - 0.115}] [expr {$ys + $pw / 2.0 - 0.05}] [expr {$xp + $pp + 0.115}] $yr
    }
    if {$ps ne "vddh"} {
        m2_to_track [expr {$xp + $pp}] $ys $track($ps)
    }
    if {$pname ne "Minput_p"} {
        lappend vddh_bar [expr {$xp - $pbx + 0.81}] [expr {$xp + $pbx - 0.81}]
    }

    # nfet: drain up to its track, gate jogged right, source down to the vss bar
    set yn [expr {$y_nb + $nby}]
    place $shifter_cell($nname) $nname $xn $yn
    set ys [expr {$yn - 0.155}]
    set ypad [expr {$ys + $nw / 2.0 + 0.275}]
    m2_to_track [expr {$xn - $np}] $ys $track($nd)
    set xg [expr {$xp + $gn}]
    rect metal1 [expr {$xn - 0.07}] $ypad [expr {$xn + 0.07}] [expr {$y_jn + 0.115}]
    rect metal1 [expr {$xn - 0.07}] [expr {$y_jn - 0.115}] [expr {$xg + 0.115}] [expr {$y_jn + 0.115}]
    rect metal1 [expr {$xg - 0.115}] [expr {$y_jn - 0.115}] [expr {$xg + 0.115}] [expr {$track($ng) + 0.13}]
    m1_to_track $xg $track($ng) 1
    set yr [expr {$y_nb + 0.325}]
    rect viali [expr {$xn - $nbx + 0.8}] [expr {$yr - 0.085}] [expr {$xn + $nbx - 0.8}] [expr {$yr + 0.085}]
    rect metal1 [expr {$xn + $np - 0.115}] $yr [expr {$xn + $np + 0.115}] [expr {$ys - $nw / 2.0 + 0.05}]
    lappend vss_bar [expr {$xn - $nbx + 0.74}] [expr {$xn + $nbx - 0.74}]
}
set x_end $cursor

# supplies: vddh bar up to the vddh rail, vss bar up to the vss rail on the right
set bar_l [lindex $vddh_bar 0]
set bar_r [lindex $vddh_bar end]
rect metal1 $bar_l [expr {$y_pt - 0.62}] $bar_r [expr {$y_pt + 0.5}]
set xh [expr {($bar_l + $bar_r) / 2.0}]
via via1 [expr {$xh - 0.6}] [expr {$y_pt - 0.4}] [expr {$xh + 0.6}] [expr {$y_pt + 0.3}]
rect metal2 [expr {$xh - 0.7}] [expr {$y_pt - 0.5}] [expr {$xh + 0.7}] [expr {$vddh_y - $rail_w + 1.4}]
via via2 [expr {$xh - 0.6}] [expr {$vddh_y - $rail_w + 0.5}] [expr {$xh + 0.6}] [expr {$vddh_y - $rail_w + 1.3}]
set x_vss [expr {$x_end + 1}]
rect metal1 [lindex $vss_bar 0] [expr {$y_nb - 0.5}] [expr {$x_vss + 0.5}] [expr {$y_nb + 0.47}]
rect metal1 [expr {$x_vss - 0.5}] [expr {$y_nb - 0.5}] [expr {$x_vss + 0.5}] $vss_y

# tracks; q and qb up to the gate rails in metal2, in and vddl labelled
set x_q [expr {$x_start - 2}]
set x_qb [expr {$x_end + 3}]
foreach net $shifter_tracks {
    rect metal3 [expr {$x_q - 0.5}] [expr {$track($net) - 0.25}] [expr {$x_qb + 0.5}] [expr {$track($net) + 0.25}]
}
foreach {x net rail} [list $x_q q $g_y $x_qb qb $g_y] {
    via via2 [expr {$x - 0.16}] [expr {$track($net) - 0.16}] [expr {$x + 0.16}] [expr {$track($net) + 0.16}]
    rect metal2 [expr {$x - 0.4}] [expr {$track($net) - 0.21}] [expr {$x + 0.4}] [expr {$rail - $rail_w / 2.0}]
}
# Cdelay right of the shifter, its centre on the latch_set track: the track on to a via3, metal4
# over to the top plate; the bottom plate down in metal3 to a via stack on a vss strip in metal1
lassign $half($delay_cell) dhx dhy
set x_d3 [expr {$x_qb + 1.5}]
set y_ls $track(latch_set)
set x_dc [expr {$x_d3 + 3 + $dhx}]
rect metal3 [expr {$x_qb + 0.4}] [expr {$y_ls - 0.25}] [expr {$x_d3 + 0.35}] [expr {$y_ls + 0.25}]
via via3 [expr {$x_d3 - 0.2}] [expr {$y_ls - 0.2}] [expr {$x_d3 + 0.2}] [expr {$y_ls + 0.2}]
place $delay_cell Cdelay $x_dc $y_ls
rect metal4 [expr {$x_d3 - 0.3}] [expr {$y_ls - 0.3}] $x_dc [expr {$y_ls + 0.3}]
set y_dv [expr {min($y_ls - $dhy, $y_nb) - 2}]
rect metal3 [expr {$x_dc - 0.7}] [expr {$y_dv - 0.5}] [expr {$x_dc + 0.7}] [expr {$y_ls - $dhy + 0.5}]
via via2 [expr {$x_dc - 0.6}] [expr {$y_dv - 0.4}] [expr {$x_dc + 0.6}] [expr {$y_dv + 0.4}]
via via1 [expr {$x_dc - 0.6}] [expr {$y_dv - 0.4}] [expr {$x_dc + 0.6}] [expr {$y_dv + 0.4}]
rect metal1 [expr {$x_vss - 0.5}] [expr {$y_dv - 0.5}] [expr {$x_dc + 0.7}] [expr {$y_dv + 0.5}]
rect metal1 [expr {$x_vss - 0.5}] [expr {$y_dv - 0.5}] [expr {$x_vss + 0.5}] $y_nb

port_label rx_on metal3 [expr {$x_q - 0.5}] [expr {$track(in) - 0.25}] [expr {$x_q + 0.5}] [expr {$track(in) + 0.25}]
port_label vddl metal3 [expr {$x_q - 0.5}] [expr {$track(vddl) - 0.25}] [expr {$x_q + 0.5}] [expr {$track(vddl) + 0.25}]

# RAILS
set x_left [expr {$xt(0) - 4}]
set x_right [expr {$xs_ret + 4}]
rect metal2 $x_left [expr {$g_y - $rail_w}] [expr {$x_q + 0.4}] $g_y
rect metal2 [expr {$x_qb - 0.4}] [expr {$g_y - $rail_w}] $x_right $g_y
rect metal1 $x_left [expr {$vss_y - $rail_w}] $x_right $vss_y
rect metal3 $x_left [expr {$vddh_y - $rail_w}] $x_right $vddh_y
rect metal1 [expr {$xt(1) - 0.5}] $mid_y [expr {$xs_ret + 0.5}] [expr {$mid_y + $rail_w}]
port_label g_series metal2 $x_left [expr {$g_y - $rail_w}] [expr {$x_left + 2}] $g_y
port_label g_shunt metal2 [expr {$x_right - 2}] [expr {$g_y - $rail_w}] $x_right $g_y
port_label vss metal1 $x_left [expr {$vss_y - $rail_w}] [expr {$x_left + 2}] $vss_y
port_label vddh metal3 $x_left [expr {$vddh_y - $rail_w}] [expr {$x_left + 2}] $vddh_y
port_label mid metal1 [expr {$xt(1) - 0.5}] $mid_y [expr {$xt(1) + 1.5}] [expr {$mid_y + $rail_w}]

puts [format "stack tubs %.2f um apart; stack to shunt %.2f um (deep n-well edges)" $tub_gap $stack_to_shunt]

# OUTPUT
catch {cellname delete (UNNAMED)}
load rx_core
select top cell
cd $out
writeall force
gds write rx_core.gds
quit -noprompt
