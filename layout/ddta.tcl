# ddta layout from the kit's device generators, wired by hand

snap internal
set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

# geometry helpers, in um
proc dbu {um} { return [expr {int(round($um / 0.005))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [dbu $x1] [dbu $y1] [dbu $x2] [dbu $y2]
    paint $layer
}

# squares are centred on the grid, so that a via keeps its exact size
proc pad {layer x y half} {
    set cx [dbu $x]
    set cy [dbu $y]
    set h [dbu $half]
    box values [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
    paint $layer
}

proc via1 {x y} { pad m1 $x $y 0.18; pad m2 $x $y 0.18; pad via1 $x $y 0.13 }
proc via2 {x y} { pad m2 $x $y 0.2; pad m3 $x $y 0.2; pad via2 $x $y 0.14 }
proc via3 {x y} { pad m3 $x $y 0.22; pad m4 $x $y 0.22; pad via3 $x $y 0.16 }

# generated device cells, one per distinct set of parameters
proc device_cell {device params} {
    set name [string map {. p} "[string map {sky130_fd_pr__ {}} $device]_[join $params _]"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name
        box values 0 0 0 0
        sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]
        select top cell
        set ::bbox($name) [box values]
        set ::ring($name) [property FIXED_BBOX]
        load ddta
    }
    return $name
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [dbu $x] [dbu $y]
}

proc half_height {cell} {
    lassign $::bbox($cell) x1 y1 x2 y2
    return [expr {($y2 - $y1) * 0.005 / 2}]
}

proc half_width {cell} {
    lassign $::bbox($cell) x1 y1 x2 y2
    return [expr {($x2 - $x1) * 0.005 / 2}]
}

# bands and rows
#
# Each band is a row of devices under a routing channel and a row over it. Every device
# pin is lifted to metal3 and taken straight across its own device to one metal2 track
# of its net in the channel, so no two nets cross on one layer. Pins of a device sit at
# distinct x, and the checks at the end refuse two stubs that would touch.
#
# A row is one side of a band's channel. Each row keeps its own cursor, so a section can
# go on from wherever the row last stopped; a device sits with its edge 1 um off the
# channel, plus any lift, at the cursor unless it is given x.

# Tracks are 0.2 wide at a pitch of 1.2, well over the metal2 rules, to keep the
# coupling between neighbouring nets down.
set track_pitch 1.2
set track_half 0.1

proc band {name y0 slots} {
    set ::band_y0($name) $y0
    set index 0
    foreach slot $slots {
        foreach net $slot { set ::track($name,$net) [expr {$y0 + $::track_pitch * ($index + 1)}] }
        incr index
    }
    set ::band_top($name) [expr {$y0 + $::track_pitch * ($index + 1)}]
}

proc row {band side {x {}}} {
    set ::row_band $band
    set ::row_side $side
    set ::row_key $band,$side
    if {$x ne ""} { set ::cursor($::row_key) $x }
}

proc advance {left_gap half_width} {
    set centre [expr {$::cursor($::row_key) + $left_gap + $half_width}]
    set ::cursor($::row_key) [expr {$centre + $half_width}]
    return $centre
}

# footprint of every placed device, with the net of its n-well if it has one
proc footprint {name x1 y1 x2 y2 {well {}}} {
    lappend ::footprints [list $name $x1 $y1 $x2 $y2 $well]
}

proc row_centre_y {cell lift} {
    set half [half_height $cell]
    if {$::row_side eq "below"} {
        return [expr {$::band_y0($::row_band) - 1.0 - $lift - $half}]
    }
    return [expr {$::band_top($::row_band) + 1.0 + $lift + $half}]
}

# towards the channel: +1 below it, -1 above it
proc facing {} { return [expr {$::row_side eq "below" ? 1 : -1}] }

proc stub {net x y} {
    lappend ::stubs [list $::row_band $net $x $y]
}

# generated MOS cell, with its ring contacted on the side that faces the channel
proc mos_cell {device w l nf} {
    set side [expr {$::row_side eq "below" ? {viagt 100} : {viagb 100}}]
    return [device_cell $device [dict merge [list w $w l $l nf $nf] $side]]
}

proc ring_half_width {cell} {
    return [expr {[lindex $::ring($cell) 2] * 0.005}]
}

# A MOS device from the kit generator. nets is {drain gate source bulk}, where drain is
# on the even diffusion columns. Straps on metal2 join the columns of a multi-finger
# device. Pins are spread evenly over the ring width, or put at the offsets given in
# pins {bulk drain gate source}; a bulk offset of "" leaves the ring to a shared well or
# to the substrate.
proc mos {name device w l nf nets args} {
    set options [dict merge [list gap [expr {[string match *pfet* $device] ? 0.5 : 1.2}] lift 0 x {} pins {}] $args]
    lassign $nets drain gate source bulk
    set cell [mos_cell $device $w $l $nf]
    lassign $::ring($cell) rx1 ry1 rx2 ry2
    set ring_x [expr {$rx2 * 0.005}]
    set ring_y [expr {$ry2 * 0.005}]

    if {[dict get $options x] eq ""} {
        set cx [advance [dict get $options gap] $ring_x]
    } else {
        set cx [dict get $options x]
    }
    set cy [row_centre_y $cell [dict get $options lift]]
    place $cell $cx $cy
    footprint $name [expr {$cx - $ring_x - 0.085}] [expr {$cy - $ring_y - 0.085}] \
        [expr {$cx + $ring_x + 0.085}] [expr {$cy + $ring_y + 0.085}] \
        [expr {[string match *pfet* $device] ? $bulk : ""}]
    set toward [facing]

    # The generator's finger pitch is l + 0.29, and its poly contact row sits 0.275 past
    # the diffusion on an nfet and 0.32 on a pfet; LVS fails if either moves.
    set pitch [expr {$l + 0.29}]
    set x0 [expr {$cx - $nf * $pitch / 2.0}]
    set gate_offset [expr {[string match *pfet* $device] ? 0.32 : 0.275}]
    set gate_y [expr {$cy + $toward * ($w / 2.0 + $gate_offset)}]
    set ring_edge [expr {$cy + $toward * $ring_y}]

    # pin x: bulk, drain, gate, source
    set offsets [dict get $options pins]
    if {$offsets eq ""} {
        foreach i {0 1 2 3} { lappend offsets [expr {$ring_x * (($i + 0.5) / 2.0 - 1)}] }
    }
    set pins {}
    foreach offset $offsets {
        lappend pins [expr {$offset eq "" ? "" : $cx + $offset}]
    }
    lassign $pins x_bulk x_drain x_gate x_source

    # diffusion columns
    if {$w >= 1.0} {
        set y_drain [expr {$cy + $w / 4.0}]
        set y_source [expr {$cy - $w / 4.0}]
        for {set k 0} {$k <= $nf} {incr k} {
            set xk [expr {$x0 + $k * $pitch}]
            via1 $xk [expr {$k % 2 ? $y_source : $y_drain}]
        }
        set left [expr {min($x0, $x_drain) - 0.18}]
        set right [expr {max($x0 + $nf * $pitch, $x_source) + 0.18}]
        rect m2 $left [expr {$y_drain - 0.18}] $right [expr {$y_drain + 0.18}]
        rect m2 $left [expr {$y_source - 0.18}] $right [expr {$y_source + 0.18}]
    } else {
        set x_drain $x0
        set x_source [expr {$x0 + $pitch}]
        set y_drain $cy
        set y_source $cy
        via1 $x_drain $cy
        via1 $x_source $cy
    }
    via2 $x_drain $y_drain
    via2 $x_source $y_source
    stub $drain $x_drain $y_drain
    stub $source $x_source $y_source

    # gate contacts: one bar over every finger, the pin pad grown away from the diffusion
    set left [expr {min($x0, $x_gate) - 0.18}]
    set right [expr {max($x0 + $nf * $pitch, $x_gate) + 0.18}]
    rect m1 $left [expr {$gate_y - 0.115}] $right [expr {$gate_y + 0.115}]
    set y_gate [expr {$gate_y + $toward * 0.065}]
    rect m1 [expr {$x_gate - 0.18}] [expr {min($gate_y - 0.115 * $toward, $gate_y + 0.245 * $toward)}] \
        [expr {$x_gate + 0.18}] [expr {max($gate_y - 0.115 * $toward, $gate_y + 0.245 * $toward)}]
    pad m2 $x_gate $y_gate 0.18
    pad via1 $x_gate $y_gate 0.13
    via2 $x_gate $y_gate
    stub $gate $x_gate $y_gate

    # well or substrate tap, on the ring side facing the channel
    if {$x_bulk ne ""} {
        via1 $x_bulk $ring_edge
        via2 $x_bulk $ring_edge
        stub $bulk $x_bulk $ring_edge
    }
    set ::devices($name) [list $cell $cx $cy]
}

# A MIM unit above a channel: the metal3 bottom plate runs straight down as its own stub,
# and the metal4 top plate drops to metal3 through via3 clear of the bottom plate.
proc mim {name w l top bottom args} {
    set options [dict merge {gap 2.0} $args]
    set cell [device_cell sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]]
    set hx [half_width $cell]
    set hy [half_height $cell]
    set cx [advance [dict get $options gap] $hx]
    set cy [row_centre_y $cell 0]
    place $cell $cx $cy
    footprint $name [expr {$cx - $hx}] [expr {$cy - $hy}] [expr {$cx + $hx}] [expr {$cy + $hy}]
    set plate_edge [expr {$cy - $hy}]

    stub $bottom [expr {$cx + 2.0}] $plate_edge

    set drop [expr {$plate_edge - 2.0}]
    rect m4 [expr {$cx - 2.2}] $drop [expr {$cx - 1.8}] [expr {$plate_edge + 1.0}]
    via3 [expr {$cx - 2.0}] $drop
    stub $top [expr {$cx - 2.0}] $drop
    set ::devices($name) [list $cell $cx $cy]
}

# An xhigh_po resistor above a channel, as segments in series joined at alternate ends;
# the segment count must be even so that both ends face the channel.
proc resistor {name l segments a b args} {
    set options [dict merge {gap 1.2 pitch 2.0} $args]
    set cell [device_cell sky130_fd_pr__res_xhigh_po_0p35 [list l $l]]
    set hx [half_width $cell]
    set cy [row_centre_y $cell 0]
    set end [expr {$l / 2.0 + 1.0}]
    set pitch [dict get $options pitch]
    set hy [half_height $cell]
    set x [advance [dict get $options gap] $hx]
    for {set i 0} {$i < $segments} {incr i} {
        place $cell $x $cy
        lappend xs $x
        set x [expr {$x + $pitch}]
    }
    set ::cursor($::row_key) [expr {[lindex $xs end] + $hx}]
    footprint $name [expr {[lindex $xs 0] - $hx}] [expr {$cy - $hy}] [expr {[lindex $xs end] + $hx}] [expr {$cy + $hy}]

    for {set i 0} {$i < $segments - 1} {incr i} {
        set y [expr {$i % 2 ? $cy - $end : $cy + $end}]
        rect m1 [lindex $xs $i] [expr {$y - 0.15}] [lindex $xs [expr {$i + 1}]] [expr {$y + 0.15}]
    }
    foreach {x net} [list [lindex $xs 0] $a [lindex $xs end] $b] {
        set y [expr {$cy - $end}]
        via1 $x $y
        via2 $x $y
        stub $net $x $y
    }
    set ::devices($name) [list $cell [lindex $xs 0] $cy]
}

load ddta
set stubs {}
set footprints {}

# The two bands, with tracks from the channel floor up; nets in one slot share a track.
# Nets of the lower row only come first and nets of the upper row only last, so that
# stubs from the two rows can meet only on the nets that both rows use.
band ta 0 {
    vss
    {ta_mid_dp1 ta_mid_dp2 ta_mid_dp3 ta_mid_dn1 ta_mid_dn2 ta_mid_dn3 ta_mid_pp ta_mid_pn
     ta_mid_s1 ta_mid_s2 ta_mid_s3 ta_mid_s4 ta_mid_fn1 ta_mid_fn2 ta_mid_fn3
     ta_mid_fp1 ta_mid_fp2 ta_mid_fp3 ta_mid_so1 ta_mid_so2 ta_mid_so3 ta_mid_so4}
    ota ta_flip ta_dr_p ta_dr_n vdd
    ta_gate_n ta_vgate vlift ib_ta ta_src_p ta_src_n ta_in vcm ta_ref
}
band dda 66 {
    vss vdd vlift ib_dda ps_ref src dm
    o1 w g_bp g_bm g_yp1 g_yp2 g_ym1 g_ym2 bp bm
    cz yp1 yp2 ym1 ym2
}

set nlvt sky130_fd_pr__nfet_01v8_lvt
set plvt sky130_fd_pr__pfet_01v8_lvt

# Sections whose sizes are settled are drawn first, from fixed starts; the others follow,
# so that a change of size moves only them. A section that grows into its neighbour, or
# moves a stub onto another net's, stops the script with the names involved, and is
# then moved by its start or its gap.

# DDA input capacitors, 1 pF units, bp units outside and bm units inside
row dda above 0
mim xcap_yp1 22.4 22.4 bp yp1
mim xcap_ym1 22.4 22.4 bm ym1
mim xcap_ym2 22.4 22.4 bm ym2
mim xcap_yp2 22.4 22.4 bp yp2

# DDA Miller compensation, 0.3 pF and 10 x 22 of xhigh_po
mim xcc 12 12 o1 cz gap 3.0
resistor xnull 22 10 cz w gap 3.0

# DDA bias diode and tail (9 fingers of 8/4)
row dda below 1
mos xbias_diode $plvt 8 4 1 {ib_dda ib_dda vdd vdd} gap 2.2
mos xtail $plvt 8 4 9 {src ib_dda vdd vdd}

# DDA pair, ABBA, each unit in its own well on its own bulk
mos xpair_p_a $plvt 8.5 7 1 {o1 vlift src bp} gap 2.2
mos xpair_m_a $plvt 8.5 7 1 {dm vlift src bm} gap 2.2
mos xpair_m_b $plvt 8.5 7 1 {dm vlift src bm} gap 2.2
mos xpair_p_b $plvt 8.5 7 1 {o1 vlift src bp} gap 2.2

# TA mirror units: the upper device by the channel and, over it, the lower device with
# the same gate. The lower device's gate and mid-point stubs run down onto the upper
# device's own, and its rail stub onto the upper device's tap, so a unit takes four stubs
# at the closest metal3 pitch; its ring shares the upper device's well or substrate.
set nfet_unit {{8 1} {2 2}}
set pfet_unit {{16 0.5} {8 4}}

proc mirror_unit {name device sizes rail drain gate mid args} {
    set options [dict merge {gap {}} $args]
    lassign $sizes upper_size lower_size
    lassign $upper_size upper_w upper_l
    lassign $lower_size lower_w lower_l
    set upper [mos_cell $device $upper_w $upper_l 1]
    set lower [mos_cell $device $lower_w $lower_l 1]
    set half [expr {max([ring_half_width $upper], [ring_half_width $lower])}]
    set gap [dict get $options gap]
    if {$gap eq ""} { set gap [expr {[string match *pfet* $device] ? 0.5 : 1.2}] }
    set cx [advance $gap $half]
    mos ${name}_top $device $upper_w $upper_l 1 [list $drain $gate $mid $rail] x $cx pins {1.11 -1.11 -0.37 0.37}
    set lift [expr {2 * [half_height $upper] - 0.03}]
    mos ${name}_bot $device $lower_w $lower_l 1 [list $mid $gate $rail $rail] x $cx lift $lift pins {{} 0.37 -0.37 1.11}
}

# TA nfet mirror, common-centroid with a dummy unit at each end
row ta below 0
mirror_unit xmirror_dummy_l $nlvt $nfet_unit vss vss vss vss gap 2.2
mirror_unit xppf_p $nlvt $nfet_unit vss ta_dr_p ta_dr_n ta_mid_pp
mirror_unit xsink_1 $nlvt $nfet_unit vss ota ta_dr_p ta_mid_s1
mirror_unit xdiode_p1 $nlvt $nfet_unit vss ta_dr_p ta_dr_p ta_mid_dp1
mirror_unit xflip_n1 $nlvt $nfet_unit vss ta_flip ta_dr_n ta_mid_fn1
mirror_unit xdiode_n1 $nlvt $nfet_unit vss ta_dr_n ta_dr_n ta_mid_dn1
mirror_unit xdiode_n2 $nlvt $nfet_unit vss ta_dr_n ta_dr_n ta_mid_dn2
mirror_unit xsink_2 $nlvt $nfet_unit vss ota ta_dr_p ta_mid_s2
mirror_unit xflip_n2 $nlvt $nfet_unit vss ta_flip ta_dr_n ta_mid_fn2
mirror_unit xsink_3 $nlvt $nfet_unit vss ota ta_dr_p ta_mid_s3
mirror_unit xdiode_p2 $nlvt $nfet_unit vss ta_dr_p ta_dr_p ta_mid_dp2
mirror_unit xdiode_p3 $nlvt $nfet_unit vss ta_dr_p ta_dr_p ta_mid_dp3
mirror_unit xflip_n3 $nlvt $nfet_unit vss ta_flip ta_dr_n ta_mid_fn3
mirror_unit xdiode_n3 $nlvt $nfet_unit vss ta_dr_n ta_dr_n ta_mid_dn3
mirror_unit xsink_4 $nlvt $nfet_unit vss ota ta_dr_p ta_mid_s4
mirror_unit xppf_n $nlvt $nfet_unit vss ta_dr_n ta_dr_p ta_mid_pn
mirror_unit xmirror_dummy_r $nlvt $nfet_unit vss vss vss vss

# TA pfet mirror, sources round the flip diode, a dummy unit at each end
mirror_unit xflip_dummy_l $plvt $pfet_unit vdd vdd vdd vdd gap 2.2
mirror_unit xsource_1 $plvt $pfet_unit vdd ota ta_flip ta_mid_so1
mirror_unit xflip_p1 $plvt $pfet_unit vdd ta_flip ta_flip ta_mid_fp1
mirror_unit xsource_2 $plvt $pfet_unit vdd ota ta_flip ta_mid_so2
mirror_unit xflip_p2 $plvt $pfet_unit vdd ta_flip ta_flip ta_mid_fp2
mirror_unit xsource_3 $plvt $pfet_unit vdd ota ta_flip ta_mid_so3
mirror_unit xflip_p3 $plvt $pfet_unit vdd ta_flip ta_flip ta_mid_fp3
mirror_unit xsource_4 $plvt $pfet_unit vdd ota ta_flip ta_mid_so4
mirror_unit xflip_dummy_r $plvt $pfet_unit vdd vdd vdd vdd

# TA input pair and degeneration over the nfet mirror, common-centroid: each input device
# and xdeg_n in two halves round xdeg_p, every device in a well on its own bulk. The
# halves keep widths of 7 um and more, in the schematic's model bin.
row ta above 14
mos xin_p_a $plvt 16 2 1 {ta_dr_p ta_vgate ta_src_p ta_in} gap 2.2
mos xdeg_n_a $plvt 10 2 1 {ta_src_p ta_vgate ta_src_n ta_ref} gap 2.2
mos xin_n_a $plvt 16 2 1 {ta_dr_n ta_vgate ta_src_n ta_ref}
mos xdeg_p $plvt 12 2 1 {ta_src_n ta_vgate ta_src_p ta_in} gap 2.2
mos xin_n_b $plvt 16 2 1 {ta_dr_n ta_vgate ta_src_n ta_ref} gap 2.2
mos xdeg_n_b $plvt 10 2 1 {ta_src_p ta_vgate ta_src_n ta_ref}
mos xin_p_b $plvt 16 2 1 {ta_dr_p ta_vgate ta_src_p ta_in} gap 2.2

# DDA mirror load, MPPM between dummies, each side 2 x 6 fingers of 10/0.5
row dda below
mos xload_dummy_l $nlvt 10 0.5 2 {vss vss vss vss} gap 2.2
mos xload_m_a $nlvt 10 0.5 6 {dm dm vss vss}
mos xload_p_a $nlvt 10 0.5 6 {o1 dm vss vss}
mos xload_p_b $nlvt 10 0.5 6 {o1 dm vss vss}
mos xload_m_b $nlvt 10 0.5 6 {dm dm vss vss}
mos xload_dummy_r $nlvt 10 0.5 2 {vss vss vss vss}

# DDA class-A stage, 60 fingers of 10/0.5 in two devices, one over the other
mos xgain_a $nlvt 10 0.5 30 {w o1 vss vss} gap 2.2 pins {-9 -3 3 9}
lassign $devices(xgain_a) cell x
mos xgain_b $nlvt 10 0.5 30 {w o1 vss vss} x $x lift [expr {2 * [half_height $cell] - 0.03}] pins {{} -3 3 9}

# DDA class-A source, 23 fingers of 8/4 in two devices, one over the other in one vdd
# well, with their pins at the same x
mos xsource_a $plvt 8 4 12 {w ib_dda vdd vdd} gap 2.2 pins {-18 -6 6 18}
lassign $devices(xsource_a) cell x
mos xsource_b $plvt 8 4 11 {w ib_dda vdd vdd} x $x lift [expr {2 * [half_height $cell] - 0.03}] pins {-18 -6 6 18}

# DDA pseudo-resistors and their gate shifts, one stack per input: the bulk-side device
# by the channel, the input-side one over it, then the input's replica and, on the first
# input of each side, the bulk's replica, every one in its own well
row dda above
foreach input {yp1 yp2 ym1 ym2} {
    set bulk [expr {[string index $input 1] eq "p" ? "bp" : "bm"}]
    mos xpseudo_${input}_a $plvt 0.42 20 1 [list $input g_$bulk $bulk $bulk] gap 3.0 pins {-8.6 0 2.2 0}
    lassign $devices(xpseudo_${input}_a) cell x
    mos xpseudo_${input}_b $plvt 0.42 20 1 [list $bulk g_$input $input $input] x [expr {$x + 3.0}] lift 4.0 pins {-8.6 0 2.2 0}
    mos xshift_$input $plvt 0.42 20 1 [list g_$input g_$input $input $input] x [expr {$x + 6.0}] lift 8.0 pins {-8.6 0 2.2 0}
    if {[string index $input 2] eq "1"} {
        mos xshift_$bulk $plvt 0.42 20 1 [list g_$bulk g_$bulk $bulk $bulk] x [expr {$x + 9.0}] lift 12.0 pins {-8.6 0 2.2 0}
    }
    set cursor($row_key) [expr {$x + 9.0 + [ring_half_width $cell]}]
}

# Replica current reference (4 fingers of 21/5, in the bin of 84/5) and the six sinks,
# stacked, each a step right of the one below so that their drain stubs clear each other
row dda below
mos xps_source $plvt 0.42 20 1 {ps_ref ib_dda vdd vdd} gap 2.2
mos xps_diode $nlvt 21 5 4 {ps_ref ps_ref vss vss} gap 2.2
set step 0
foreach terminal {bp bm yp1 yp2 ym1 ym2} {
    if {$step == 0} {
        mos xshift_sink_$terminal $nlvt 0.42 20 1 [list g_$terminal ps_ref vss vss] gap 2.2 pins {-3.5 0 2.6 0}
        lassign $devices(xshift_sink_$terminal) cell x
        set lift_step [expr {2 * [half_height $cell] - 0.03}]
    } else {
        mos xshift_sink_$terminal $nlvt 0.42 20 1 [list g_$terminal ps_ref vss vss] \
            x [expr {$x + $step}] lift [expr {$lift_step * $step}] pins {{} 0 2.6 0}
    }
    incr step
}
set cursor($row_key) [expr {$x + $step + [ring_half_width $cell]}]

# TA reference, tails and gate copy, after the input pair
row ta above
mos xref $plvt 16 8 2 {ib_ta ib_ta vdd vdd} gap 2.2
mos xtail_p $plvt 16 8 8 {ta_src_p ib_ta vdd vdd}
mos xtail_n $plvt 16 8 8 {ta_src_n ib_ta vdd vdd}
mos xgate_copy $plvt 16 8 1 {ta_gate_n ib_ta vdd vdd}
mos xgate_ref $plvt 4 8 1 {ta_vgate ta_vgate vdd vdd}
row ta below
mos xgate_diode $nlvt 2 4 1 {ta_gate_n ta_gate_n vss vss} gap 6.0
mos xgate_sink $nlvt 2 4 1 {ta_vgate ta_gate_n vss vss}

# DDA pair gate lift (6 fingers of 18/4), in the TA band beside vcm; vlift goes up by a link
mos xlift_diode $nlvt 18 4 6 {vlift vlift vss vss} gap 2.2
row ta above
mos xlift_source $plvt 0.42 20 1 {vlift vcm vdd vdd} gap 2.2

# links between the bands, left of every device
set link_x -4.0
foreach net {vss vdd vlift} {
    lappend stubs [list ta $net $link_x $track(dda,$net)]
    lappend stubs [list dda $net $link_x $track(dda,$net)]
    set link_x [expr {$link_x - 1.0}]
}

# Devices keep a tap space apart, and n-wells of two nets the well space; a well reaches
# 0.18 past its tap ring.
set count [llength $footprints]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $footprints $i] name_a ax1 ay1 ax2 ay2 well_a
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $footprints $j] name_b bx1 by1 bx2 by2 well_b
        set space [expr {$well_a ne "" && $well_b ne "" && $well_a ne $well_b ? 1.27 + 2 * 0.18 : 0.3}]
        if {$ax1 < $bx2 + $space && $bx1 < $ax2 + $space && $ay1 < $by2 + $space && $by1 < $ay2 + $space} {
            lappend crowded "$name_a and $name_b"
        }
    }
}
if {[info exists crowded]} { error "devices overlap: [join $crowded {; }]" }

# stubs onto the tracks
foreach entry $stubs {
    lassign $entry band net x y
    if {![info exists track($band,$net)]} { error "net $net has no track in band $band" }
    set yt $track($band,$net)
    lappend reach($band,$net) $x
    lappend wires [list $net $x [expr {min($y, $yt)}] [expr {max($y, $yt)}] $yt]
}

# Stubs of two nets must keep a metal3 space. Two of one net that come close are joined
# by a bridge, and where their track vias would crowd, the second via is dropped.
set count [llength $wires]
set dropped {}
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $wires $i] net_a xa lo_a hi_a yt_a
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $wires $j] net_b xb lo_b hi_b yt_b
        set apart [expr {abs($xa - $xb)}]
        if {$apart >= 0.72 || $lo_a - 0.2 >= $hi_b + 0.2 || $lo_b - 0.2 >= $hi_a + 0.2} continue
        if {$net_a ne $net_b} {
            lappend touching "$net_a and $net_b at x = $xa, $xb"
        } elseif {$apart > 0.01} {
            rect m3 [expr {min($xa, $xb) - 0.2}] [expr {max($lo_a, $lo_b) - 0.2}] \
                [expr {max($xa, $xb) + 0.2}] [expr {min($hi_a, $hi_b) + 0.2}]
            if {$yt_a == $yt_b} {
                rect m2 [expr {min($xa, $xb) - 0.2}] [expr {$yt_a - 0.2}] [expr {max($xa, $xb) + 0.2}] [expr {$yt_a + 0.2}]
                if {$apart < 0.4} { lappend dropped $j }
            }
        }
    }
}
if {[info exists touching]} { error "stubs touch: [join $touching {; }]" }

for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $wires $i] net x lo hi yt
    rect m3 [expr {$x - 0.15}] $lo [expr {$x + 0.15}] $hi
    if {$i ni $dropped} { via2 $x $yt }
}

# tracks, and nets that share one must not overlap
foreach key [lsort [array names reach]] {
    lassign [split $key ,] band net
    set xs [lsort -real $reach($key)]
    set left [expr {[lindex $xs 0] - 0.2}]
    set right [expr {[lindex $xs end] + 0.2}]
    set yt $track($key)
    rect m2 $left [expr {$yt - $track_half}] $right [expr {$yt + $track_half}]
    foreach other [array names extent] {
        lassign $extent($other) y_other left_other right_other
        if {$y_other == $yt && $left < $right_other + 0.5 && $left_other < $right + 0.5} {
            error "tracks of $key and $other overlap"
        }
    }
    set extent($key) [list $yt $left $right]
}

# ports, labelled on their tracks in the subcircuit's order
set index 1
foreach net {yp1 yp2 ym1 ym2 w ta_in ota ib_dda ib_ta vcm vdd vss bp bm ta_src_p ta_src_n ta_ref} {
    set key [expr {[info exists extent(dda,$net)] ? "dda,$net" : "ta,$net"}]
    lassign $extent($key) yt left right
    box values [dbu $left] [dbu [expr {$yt - $track_half}]] [dbu [expr {$left + 0.4}]] [dbu [expr {$yt + $track_half}]]
    label $net c m2
    port make $index
    incr index
}

# placements and size, for the log
foreach name [lsort [array names devices]] { puts "device $name $devices($name)" }
foreach entry $footprints { if {[lindex $entry 5] ne ""} { puts "well $entry" } }
select top cell
lassign [box values] x1 y1 x2 y2
puts "ddta: [expr {($x2 - $x1) * 0.005}] x [expr {($y2 - $y1) * 0.005}] um"

file mkdir $out_dir
cd $out_dir
writeall force
gds write ddta
quit -noprompt
