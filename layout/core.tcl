proc ota_um {value} {
    return [format %.3fum $value]
}

proc ota_box {x1 y1 x2 y2} {
    box [ota_um $x1] [ota_um $y1] [ota_um $x2] [ota_um $y2]
}

proc ota_paint {layer x1 y1 x2 y2} {
    ota_box $x1 $y1 $x2 $y2
    paint $layer
}

# contact centred on x y, metals grown around it
proc ota_contact {type x y {width 0.26} {height 0.26}} {
    set margins [dict get {mcon {m1 0.06} via1 {m1 0.05 m2 0.05} via2 {m2 0.05 m3 0.05}} $type]
    set dx [expr {$width / 2.0}]
    set dy [expr {$height / 2.0}]
    foreach {layer margin} $margins {
        ota_paint $layer [expr {$x - $dx - $margin}] [expr {$y - $dy - $margin}] \
            [expr {$x + $dx + $margin}] [expr {$y + $dy + $margin}]
    }
    ota_paint $type [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# generated device centred on x y
proc ota_device {model name x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$args
    select cell $name
    set left [expr {$x - [magic::i2u [box width]] / 2.0}]
    set bottom [expr {$y - [magic::i2u [box height]] / 2.0}]
    move to [ota_um $left] [ota_um $bottom]
    select clear
}

proc ota_ring {contact diffusion x1 y1 x2 y2} {
    ota_box $x1 $y1 $x2 $y2
    tech unlock *
    sky130::guard_ring_draw $contact $diffusion
    tech revert
}

proc ota_pin {name x1 y1 x2 y2} {
    ota_box $x1 $y1 $x2 $y2
    label $name c metal2
    port make
}

proc draw_ota {} {
    cellname create ota
    load ota

    # floorplan
    set width 84.23
    set height 39.0
    set order {dummy a b b a a b b a dummy}
    set length 2.6
    set source [expr {$length + 0.29}]
    set pitch 6.34
    set first 20.035
    set last [expr {$first + ([llength $order] - 1) * $pitch}]
    set nmos_y 10.0
    set nmos_top [expr {$nmos_y + 5.75}]
    set pmos_y 27.625
    set pmos_bottom [expr {$pmos_y - 8.625}]
    set pmos_ring [expr {$pmos_y + 9.475}]
    lassign {14.9 2.0 82.23 18.0} dnw_left dnw_bottom dnw_right dnw_top
    set vpw_ring [expr {$dnw_top - 1.4}]
    set vnw_ring [expr {$dnw_top + 0.03}]
    set body_x [expr {$dnw_right - 1.4}]
    set well_x [expr {$dnw_right + 0.03}]
    set switch_x 5.2
    set source_x [expr {$switch_x - 1.145}]
    set drain_x [expr {$switch_x + 1.145}]
    set island_x 1.97
    set strap_a [expr {$last - 1.445}]
    set strap_b [expr {$last + 1.445}]
    set track [dict create vss 5.0 vpw 7.0 nmos_b 9.0 nmos_a 12.4 gb 16.3 rst 17.3 vnw 17.3 \
        ga 18.3 pmos_a 23.0 pmos_b 27.0 vdd 35.2]
    set switch_y [dict create a [dict get $track pmos_a] b [dict get $track nmos_b]]

    # inverter rows
    for {set i 0} {$i < [llength $order]} {incr i} {
        set unit [lindex $order $i]
        set x [expr {$first + $i * $pitch}]
        # 92/2.6 per side: gate area of 240 um2 for flicker noise, W/L of 35 for about 0.5 uA
        ota_device nfet_01v8_lvt ota_mn$i $x $nmos_y w 11.5 l $length nf 2 guard 0
        # 138/2.6 per side: 1.5x the NMOS width centres the trip point at the tt well bias
        ota_device pfet_01v8_lvt ota_mp$i $x $pmos_y w 17.25 l $length nf 2 guard 0

        ota_paint m2 [expr {$x - 0.4}] 0.5 [expr {$x + 0.4}] [dict get $track vss]
        ota_paint m2 [expr {$x - 0.4}] [dict get $track vdd] [expr {$x + 0.4}] $height

        # Dummies are tied wholly to the tap ring of their own well. On vss or vdd a dummy took the
        # rail's whole diffusion in extraction, which doubled the forward-biased well junctions.
        if {$unit eq "dummy"} {
            ota_paint m1 [expr {$x - $source - 0.115}] [expr {$nmos_top - 0.15}] \
                [expr {$x + $source + 0.115}] [expr {$nmos_top + 0.39}]
            ota_paint m1 [expr {$x - $source - 0.115}] [expr {$pmos_bottom - 0.435}] \
                [expr {$x + $source + 0.115}] [expr {$pmos_bottom + 0.15}]
            ota_contact mcon $x $vpw_ring 2.0 0.17
            ota_paint m1 [expr {$x - 1.06}] $nmos_top [expr {$x + 1.06}] $vpw_ring
            ota_contact mcon $x $vnw_ring 2.0 0.17
            ota_paint m1 [expr {$x - 1.06}] $vnw_ring [expr {$x + 1.06}] $pmos_bottom
            continue
        }
        foreach offset [list -$source $source] {
            ota_contact via1 [expr {$x + $offset}] [dict get $track vss] 0.26 0.6
            ota_contact via1 [expr {$x + $offset}] [dict get $track vdd] 0.26 0.6
        }
        ota_contact via1 $x [dict get $track nmos_$unit] 0.26 0.6
        ota_contact via1 $x [dict get $track pmos_$unit] 0.26 0.6
        ota_paint m1 [expr {$x - $source + 0.165}] [expr {$nmos_top + 0.16}] \
            [expr {$x + $source - 0.165}] [expr {$nmos_top + 0.39}]
        ota_paint m1 [expr {$x - $source + 0.165}] [expr {$pmos_bottom - 0.435}] \
            [expr {$x + $source - 0.165}] [expr {$pmos_bottom - 0.205}]
        ota_paint m1 [expr {$x - 0.2}] [expr {$nmos_top + 0.16}] [expr {$x + 0.2}] [expr {$pmos_bottom - 0.205}]
        ota_contact via1 $x [dict get $track g$unit] 0.26 0.4
    }

    # wells and taps
    # The gate straps cross every ring on metal1, so the rings are contacted only on the right side
    # and under the dummies.
    ota_box $dnw_left $dnw_bottom $dnw_right $dnw_top
    sky130::deep_nwell_draw
    ota_box [expr {$dnw_left + 1.4}] [expr {$dnw_bottom + 1.4}] $body_x $vpw_ring
    sky130::subconn_guard_draw
    ota_contact mcon $body_x $nmos_y 0.17 10.0
    ota_contact via1 $body_x [dict get $track vpw]
    ota_paint nwell [expr {$dnw_left - 0.4}] [expr {$dnw_top - 0.3}] [expr {$dnw_right + 0.4}] [expr {$pmos_ring + 0.4}]
    ota_ring nsc nsd [expr {$dnw_left - 0.03}] $vnw_ring $well_x $pmos_ring
    ota_contact mcon $well_x 19.5 0.17 33.0
    ota_contact via1 $well_x [dict get $track vnw]

    # reset switches
    # Their deep n-wells sit on vdd, because the outputs swing up to vdd and would forward-bias them on vnw.
    foreach side {a b} {
        set y [dict get $switch_y $side]
        ota_box [expr {$island_x + 0.03}] [expr {$y - 2.5}] [expr {$island_x + 6.43}] [expr {$y + 2.5}]
        sky130::deep_nwell_draw
        ota_contact mcon $island_x $y 0.17 1.0
        ota_contact via1 $island_x [expr {$y - 0.25}]
        ota_contact via2 $island_x [expr {$y + 0.25}] 0.28 0.28
        ota_paint m2 [expr {$island_x - 0.19}] [expr {$y - 0.43}] [expr {$island_x + 0.19}] [expr {$y + 0.44}]
        # 0.42/2: narrow and long so its off channel stays far above the pseudo-resistor
        ota_device nfet_01v8_lvt ota_ms$side $switch_x $y w 0.42 l 2 nf 1 guard 1
        ota_paint li [expr {$drain_x + 0.055}] [expr {$y - 0.15}] [expr {$switch_x + 1.66}] [expr {$y + 0.15}]
        ota_contact via1 $source_x $y
        ota_contact via1 $drain_x $y
    }
    set upper [dict get $switch_y a]
    set lower [dict get $switch_y b]
    ota_paint m1 [expr {$switch_x - 0.2}] [expr {$lower + 0.37}] [expr {$switch_x + 0.2}] [expr {$upper - 0.37}]
    ota_contact via1 $switch_x [dict get $track rst] 0.26 0.4
    ota_paint m2 [expr {$source_x - 0.3}] [dict get $track ga] [expr {$source_x + 0.3}] [expr {$upper + 0.2}]
    ota_paint m2 [expr {$source_x - 0.3}] [expr {$lower - 0.2}] [expr {$source_x + 0.3}] [dict get $track gb]
    ota_paint m3 [expr {$island_x - 0.3}] [expr {$lower - 0.5}] [expr {$island_x + 0.3}] [expr {$height - 0.2}]
    ota_contact via2 $island_x [expr {$height - 0.5}] 0.28 0.28

    # substrate ring
    ota_box 0.5 0.5 [expr {$width - 0.5}] [expr {$height - 0.5}]
    sky130::subconn_guard_draw
    ota_contact mcon [expr {$width / 2.0}] 0.5 [expr {$width - 2.0}] 0.17
    ota_contact via1 [expr {$width / 2.0}] 0.5 [expr {$width - 2.0}] 0.26

    # output straps
    foreach {net strap} [list a $strap_a b $strap_b] {
        set low [dict get $track nmos_$net]
        set high [dict get $track pmos_$net]
        ota_paint m3 [expr {$strap - 0.3}] [expr {$low - 0.4}] [expr {$strap + 0.3}] [expr {$high + 0.4}]
        ota_contact via2 $strap $low 0.28 0.5
        ota_contact via2 $strap $high 0.28 0.5
    }

    # tracks
    set gate_end [expr {$last - $pitch + 0.3}]
    foreach {name half x1 x2} [list \
            vss 0.4 [expr {$first - 3.1}] [expr {$last + 3.1}] \
            vdd 0.4 [expr {$first - 3.1}] [expr {$last + 3.1}] \
            nmos_a 0.4 [expr {$first + $pitch - 0.3}] [expr {$strap_a + 0.35}] \
            nmos_b 0.4 [expr {$drain_x - 0.2}] [expr {$strap_b + 0.35}] \
            pmos_a 0.4 [expr {$drain_x - 0.2}] $width \
            pmos_b 0.4 [expr {$first + 2 * $pitch - 0.3}] $width \
            ga 0.3 0 $gate_end \
            gb 0.3 0 $gate_end \
            rst 0.3 0 [expr {$switch_x + 0.3}] \
            vpw 0.3 [expr {$body_x - 0.2}] $width \
            vnw 0.3 [expr {$well_x - 0.2}] $width] {
        set y [dict get $track $name]
        ota_paint m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }
    ota_paint m2 0 0 $width 1.0
    ota_paint m2 0 [expr {$height - 1.0}] $width $height

    # ports
    foreach {name key half edge} {ga ga 0.3 0 gb gb 0.3 0 outa pmos_a 0.4 1 outb pmos_b 0.4 1 \
            vpw vpw 0.3 1 vnw vnw 0.3 1 rst rst 0.3 0} {
        set y [dict get $track $key]
        set x [expr {$edge * ($width - 0.6)}]
        ota_pin $name $x [expr {$y - $half}] [expr {$x + 0.6}] [expr {$y + $half}]
    }
    ota_pin vdd 0 [expr {$height - 1.0}] $width $height
    ota_pin vss 0 0 $width 1.0
}


proc dda_rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# contact stacks, metal painted before the cut
proc dda_via1 {x y} {
    dda_rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    dda_rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    dda_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc dda_via2 {x y} {
    dda_rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    dda_rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    dda_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc dda_via3 {x y} {
    dda_rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    dda_rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    dda_rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc dda_stack {x y} {
    dda_via1 $x $y
    dda_via2 $x $y
}

# straight wires, 0.4 wide on metal3 and 0.32 below
proc dda_hwire {layer x1 x2 y} {
    set half [expr {$layer eq "metal3" ? 0.2 : 0.16}]
    dda_rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc dda_vwire {layer x y1 y2} {
    set half [expr {$layer eq "metal3" ? 0.2 : 0.16}]
    dda_rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# device with its fixed box (guard ring centre line) at x y, returns the diffusion centre in y
proc dda_mos {name type x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    set fixed [cellname list property [instance list celldef $name] FIXED_BBOX]
    set centre [expr {$y + ([lindex $fixed 3] - [lindex $fixed 1]) * 0.0025}]
    # a device with gate contacts on one side only sits off centre in its ring
    set shift [expr {[string match nfet* $type] ? 0.155 : 0.18}]
    if {[dict exists $args topc] && [dict get $args topc] == 0} {
        return [expr {$centre + $shift}]
    }
    if {[dict exists $args botc] && [dict get $args botc] == 0} {
        return [expr {$centre - $shift}]
    }
    return $centre
}

# diffusion stripe centres of a device of nf fingers centred on cx
proc dda_stripes {cx nf l} {
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend xs [expr {$cx + ($i - $nf / 2.0) * ($l + 0.29)}]
    }
    return $xs
}

# gate strap over the contacts above (side 1) or below (side -1) a diffusion of width w
proc dda_gate_strap {x1 x2 cy w side} {
    set near [expr {$cy + $side * ($w / 2.0 + 0.205)}]
    set far [expr {$cy + $side * ($w / 2.0 + 0.39)}]
    dda_rect metal1 $x1 [expr {min($near, $far)}] $x2 [expr {max($near, $far)}]
}

# source stripe carried into the guard ring metal on the side away from the gates
proc dda_to_ring {x cy w side} {
    set ring [expr {$cy + $side * ($w / 2.0 + 0.45)}]
    dda_rect metal1 [expr {$x - 0.115}] [expr {min($cy, $ring)}] [expr {$x + 0.115}] [expr {max($cy, $ring)}]
}

proc dda_ring_contacts {x1 y1 x2 y2} {
    dda_rect metal1 [expr {$x1 - 0.145}] [expr {$y1 - 0.115}] [expr {$x2 + 0.145}] [expr {$y2 + 0.115}]
    dda_rect mcon [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
}

proc dda_place_cell {name x y} {
    select cell $name
    move to ${x}um ${y}um
    select clear
}

proc dda_pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

proc draw_dda {} {
    load dda
    tech unlock *
    drc off
    box 0 0 0 0

    set width 259.5
    set height 142.0

    # substrate ring, vss rail below and vdd rail above
    box 0.8um 0.8um [expr {$width - 0.8}]um [expr {$height - 0.8}]um
    sky130::subconn_guard_draw
    dda_ring_contacts 1.2 0.8 [expr {$width - 1.2}] 0.8
    dda_rect metal1 0.3 0.3 [expr {$width - 0.3}] 1.3
    foreach {x1 x2} [list 0 69.8 73.2 $width] {
        dda_rect metal2 $x1 0 $x2 1.6
        for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 0.8} {set x [expr {$x + 4.0}]} {
            dda_via1 $x 0.8
        }
    }
    dda_rect metal2 0 [expr {$height - 2.5}] $width $height

    # sense quad in its own p-well over deep n-well
    set yc 63.0
    set dnw {3.0 46.0 64.0 80.0}
    box [lindex $dnw 0]um [lindex $dnw 1]um [lindex $dnw 2]um [lindex $dnw 3]um
    sky130::deep_nwell_draw
    box 5.2um 48.2um 61.8um 77.8um
    sky130::guard_ring_draw psc psd
    dda_ring_contacts 5.2 49.0 5.2 77.0
    dda_ring_contacts 61.8 49.0 61.8 77.0

    # columns 0 and 9 are dummies, the four units of each device share one centroid
    set top_row {d A a B b b B a A d}
    set bottom_row {d b B a A A a B b d}
    array set gate {A outa a vmid B outb b vmid}
    array set drain {A stage1 a mirror B stage1 b mirror}
    array set source {A taila a taila B tailb b tailb}
    set track(outb) [expr {$yc - 1.0}]
    set track(vmid) $yc
    set track(outa) [expr {$yc + 1.0}]
    foreach {row cy dir} [list bottom [expr {$yc - 6.5}] 1 top [expr {$yc + 6.5}] -1] {
        set order [expr {$row eq "top" ? {mirror stage1 tailb taila} : {taila tailb stage1 mirror}}]
        set offset -2.25
        foreach net $order {
            set rowtrack($row,$net) [expr {$cy + $offset}]
            set offset [expr {$offset + 1.5}]
        }
        set kinds [expr {$row eq "top" ? $top_row : $bottom_row}]
        for {set i 0} {$i < 10} {incr i} {
            set kind [lindex $kinds $i]
            set x [expr {7.0 + 5.3 * $i}]
            set cx [expr {$x + 2.435}]
            # w 9 nf 2 units, four per device give W 72 nf 8
            box ${x}um [expr {$cy - 4.94}]um ${x}um [expr {$cy - 4.94}]um
            magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt sense_${row}_$i w 9 l 2 nf 2 guard 0
            if {$kind eq "d"} {
                set x1 [expr {$i == 0 ? 5.0 : $x}]
                set x2 [expr {$i == 0 ? $x + 4.87 : 62.0}]
                dda_rect metal1 $x1 [expr {$cy - 4.94}] $x2 [expr {$cy + 4.94}]
                continue
            }
            dda_gate_strap [expr {$cx - 2.125}] [expr {$cx + 2.125}] $cy 9 $dir
            set stub [expr {$cx + $dir * 1.0}]
            set ty $track($gate($kind))
            dda_vwire metal1 $stub [expr {$cy + $dir * 4.705}] $ty
            dda_via1 $stub $ty
            dda_via1 $cx $rowtrack($row,$drain($kind))
            dda_via1 [expr {$cx - 2.29}] $rowtrack($row,$source($kind))
            dda_via1 [expr {$cx + 2.29}] $rowtrack($row,$source($kind))
        }
    }

    # risers east of the deep n-well
    array set riser {taila 66.5 tailb 67.5 stage1 68.5 mirror 69.5 vmid 70.5 pbias 71.5 vbn 72.5}
    foreach row {bottom top} {
        foreach net {taila tailb stage1 mirror} {
            dda_hwire metal2 11.5 $riser($net) $rowtrack($row,$net)
            dda_via2 $riser($net) $rowtrack($row,$net)
        }
    }
    dda_hwire metal2 0.16 54.0 $track(outa)
    dda_hwire metal2 0.16 54.0 $track(outb)
    dda_hwire metal2 11.5 $riser(vmid) $track(vmid)
    dda_via2 $riser(vmid) $track(vmid)

    # deep n-well tap to vdd, p-well tap up to the well pmos
    dda_ring_contacts 39.6 80.03 40.4 80.03
    dda_stack 40.0 80.03
    dda_vwire metal3 40.0 80.03 [expr {$height - 1.2}]
    dda_via2 40.0 [expr {$height - 1.2}]
    dda_ring_contacts 7.4 77.8 8.6 77.8
    dda_stack 8.0 77.8

    # well driver, four units of nf 4
    set drv_y {4.0 10.0 16.0 22.0}
    set xs [dda_stripes 45.65 4 20]
    foreach y $drv_y {
        # fingers of the mmiry width, current density near mmiry
        set cy [dda_mos drv_[lsearch $drv_y $y] nfet_01v8_lvt 4.5 $y w 2.5 l 20 nf 4 guard 1 topc 1 botc 0 viagb 100]
        foreach i {0 2 4} {
            dda_to_ring [lindex $xs $i] $cy 2.5 -1
        }
        foreach i {1 3} {
            dda_via1 [lindex $xs $i] $cy
        }
        dda_hwire metal2 [expr {$y == 4.0 ? 0.16 : 25.0}] 114.0 $cy
        dda_via2 114.0 $cy
        dda_rect metal1 2.0 [expr {$y - 0.115}] 5.0 [expr {$y + 0.115}]
        dda_gate_strap 3.14 [expr {[lindex $xs end] - 0.3}] $cy 2.5 1
        dda_stack 3.3 [expr {$cy + 1.55}]
        if {$y == 4.0} {
            set vnw_pin $cy
            set drv_gate [expr {$cy + 1.55}]
        }
    }
    dda_vwire metal3 3.3 $drv_gate 29.5
    dda_via2 3.3 29.5
    dda_hwire metal2 3.3 $riser(stage1) 29.5
    dda_via2 $riser(stage1) 29.5
    dda_rect metal1 2.0 0.3 2.4 38.1

    # tail and bias units, one vbn unit each, 12.5 nA
    set tail_y 32.0
    set cy [dda_mos tail_a nfet_01v8_lvt 47.5 $tail_y w 4 l 4 nf 1 guard 1 topc 1 botc 0 viagb 100]
    dda_mos bias nfet_01v8_lvt 53.93 $tail_y w 4 l 4 nf 1 guard 1 topc 1 botc 0 viagb 100
    dda_mos tail_b nfet_01v8_lvt 60.36 $tail_y w 4 l 4 nf 1 guard 1 topc 1 botc 0 viagb 100
    set low(taila) [expr {$cy + 1.3}]
    set low(tailb) [expr {$cy + 0.45}]
    set low(pbias) [expr {$cy - 0.45}]
    foreach {src drn net} {48.07 52.36 taila 54.5 58.79 pbias 65.22 60.93 tailb} {
        dda_to_ring $src $cy 4 -1
        dda_via1 $drn $low($net)
        dda_hwire metal2 $drn $riser($net) $low($net)
        dda_via2 $riser($net) $low($net)
    }
    set low(vbn) [expr {$cy + 2.2975}]
    dda_gate_strap 47.8 [expr {$riser(vbn) + 0.16}] $cy 4 1
    dda_stack $riser(vbn) $low(vbn)
    dda_rect metal1 2.0 [expr {$tail_y - 0.115}] 65.5 [expr {$tail_y + 0.115}]

    # mirror pair sharing the source, W/L 1/8
    set mir_y 38.0
    set cy [dda_mos mirror nfet_01v8_lvt 4.5 $mir_y w 2.5 l 20 nf 2 guard 1 topc 1 botc 0 viagb 100]
    set xs [dda_stripes 25.36 2 20]
    dda_to_ring [lindex $xs 1] $cy 2.5 -1
    dda_gate_strap 5.2 [expr {[lindex $xs 2] + 0.115}] $cy 2.5 1
    dda_rect metal1 [expr {[lindex $xs 2] - 0.115}] $cy [expr {[lindex $xs 2] + 0.115}] [expr {$cy + 1.5}]
    dda_rect metal1 [expr {[lindex $xs 2] - 0.3}] [expr {$cy + 1.33}] [expr {[lindex $xs 2] + 0.115}] [expr {$cy + 1.75}]
    set low(stage1) [expr {$cy + 0.5}]
    set low(mirror) [expr {$cy - 0.5}]
    dda_via1 [lindex $xs 0] $low(stage1)
    dda_via1 [lindex $xs 2] $low(mirror)
    dda_hwire metal2 [lindex $xs 0] $riser(stage1) $low(stage1)
    dda_hwire metal2 [lindex $xs 2] $riser(mirror) $low(mirror)
    dda_via2 $riser(stage1) $low(stage1)
    dda_via2 $riser(mirror) $low(mirror)
    dda_rect metal1 2.0 [expr {$mir_y - 0.115}] 5.0 [expr {$mir_y + 0.115}]

    # pmos row
    set p_y 121.0
    # pairwell sits one pmos vsg above vss
    set well_cy [dda_mos well pfet_01v8_lvt 4.0 $p_y w 16 l 4 nf 1 guard 1 topc 1 botc 0 viagb 100]
    # mpbias and mwellsrc, w/l 4 keeps pbias 4 UT above vss at ss_cold
    set cy [dda_mos pbias pfet_01v8_lvt 13.0 $p_y w 16 l 4 nf 2 guard 1 topc 0 botc 1 viagt 100]
    # mloadx and mloady interleaved x y y x, twice mpbias
    dda_mos load pfet_01v8_lvt 23.72 $p_y w 16 l 4 nf 4 guard 1 topc 0 botc 1 viagt 100
    # sixteen times mpbias, 200 nA
    dda_mos pull pfet_01v8_lvt 43.02 $p_y w 16 l 4 nf 16 guard 1 topc 0 botc 1 viagt 100
    dda_rect nwell 12.735 [expr {$p_y - 0.265}] 113.065 [expr {$p_y + 17.575}]

    set xs [dda_stripes 6.715 1 4]
    dda_to_ring [lindex $xs 0] $well_cy 16 -1
    dda_gate_strap 0.6 8.7 $well_cy 16 1
    dda_rect metal1 0.6 [expr {$well_cy - 0.3}] 1.1 [expr {$well_cy + 8.39}]
    dda_ring_contacts 0.8 [expr {$well_cy - 0.2}] 0.8 [expr {$well_cy + 0.2}]
    dda_via1 0.85 $well_cy
    dda_via1 [lindex $xs 1] $well_cy
    dda_hwire metal2 0.85 [lindex $xs 1] $well_cy
    dda_vwire metal3 8.0 77.8 [expr {$cy - 2.0}]
    dda_stack 8.0 $p_y
    dda_via2 8.0 [expr {$cy - 2.0}]

    set xs [dda_stripes 17.86 2 4]
    dda_to_ring [lindex $xs 1] $cy 16 1
    dda_via1 [lindex $xs 0] [expr {$cy - 2.0}]
    dda_hwire metal2 8.0 [lindex $xs 0] [expr {$cy - 2.0}]
    dda_via1 [lindex $xs 2] [expr {$cy - 4.0}]
    dda_hwire metal2 [lindex $xs 2] 42.52 [expr {$cy - 4.0}]

    set xs [dda_stripes 32.87 4 4]
    foreach i {1 3} {
        dda_to_ring [lindex $xs $i] $cy 16 1
    }
    foreach i {0 4} {
        dda_via1 [lindex $xs $i] [expr {$cy + 2.0}]
    }
    dda_via1 [lindex $xs 2] [expr {$cy + 4.0}]
    set high(stage1) [expr {$cy + 2.0}]
    set high(mirror) [expr {$cy + 4.0}]
    foreach net {stage1 mirror} {
        dda_hwire metal2 [lindex $xs 0] $riser($net) $high($net)
        dda_via2 $riser($net) $high($net)
    }

    set xs [dda_stripes 77.91 16 4]
    for {set i 0} {$i <= 16} {incr i} {
        if {$i % 2 == 0} {
            dda_to_ring [lindex $xs $i] $cy 16 1
        } else {
            dda_via1 [lindex $xs $i] $cy
        }
    }
    dda_hwire metal2 [lindex $xs 1] 114.0 $cy
    dda_via2 114.0 $cy

    set high(pbias) [expr {$cy - 8.2975}]
    dda_gate_strap 13.3 112.5 $cy 16 -1
    dda_vwire metal2 42.52 [expr {$cy - 4.0}] $high(pbias)
    dda_rect metal1 42.3 [expr {$high(pbias) - 0.16}] 42.74 [expr {$high(pbias) + 0.16}]
    dda_via1 42.52 $high(pbias)
    dda_hwire metal2 42.52 $riser(pbias) $high(pbias)
    dda_via2 $riser(pbias) $high(pbias)

    foreach x {17.86 32.87 60.0 95.0} {
        dda_rect metal1 [expr {$x - 0.3}] [expr {$cy + 8.45}] [expr {$x + 0.3}] [expr {$height - 1.4}]
        dda_via1 $x [expr {$height - 1.8}]
    }

    # risers
    set low(stage1) 29.5
    set high(taila) $rowtrack(top,taila)
    set high(tailb) $rowtrack(top,tailb)
    set high(vmid) $track(vmid)
    set high(vbn) $low(vbn)
    set low(vmid) 0.5
    set low(vbn) 0.5
    foreach net {taila tailb stage1 mirror pbias vmid vbn} {
        dda_vwire metal3 $riser($net) $low($net) $high($net)
    }
    dda_via2 $riser(vbn) 0.5
    dda_via2 $riser(vmid) 0.5
    dda_vwire metal3 114.0 3.0 $cy

    # stacked mim capacitors, cc2 turned over so both have metal4 on zero
    set cap_x 118.5
    set cap_y 9.0
    set pitch 35.5
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$cap_x + $pitch * $k}]
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_2 cc2_$k w 29.5 l 29.5 nx 1 ny 4
        select cell cc2_$k
        sideways
        select clear
        dda_place_cell cc2_$k [expr {$x - 3.22}] $cap_y
        for {set r 0} {$r < 4} {incr r} {
            box 0 0 0 0
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cc1_${k}_$r w 29.5 l 29.5 nx 1 ny 1
            dda_place_cell cc1_${k}_$r $x [expr {$cap_y + 0.8 + 31.5 * $r}]
        }
        dda_rect metal3 $x [expr {$cap_y + 0.8}] [expr {$x + 31.36}] [expr {$cap_y + 95.3 + 29.9}]
        dda_rect metal5 [expr {$x + 14.0}] [expr {$cap_y - 3.8}] [expr {$x + 15.6}] [expr {$cap_y + 2.0}]
        dda_rect metal4 [expr {$x + 5.0}] [expr {$cap_y - 5.4}] [expr {$x + 9.0}] [expr {$cap_y - 1.8}]
        dda_rect via4 [expr {$x + 6.41}] [expr {$cap_y - 3.59}] [expr {$x + 7.59}] [expr {$cap_y - 2.41}]
        dda_via3 [expr {$x + 7.0}] [expr {$cap_y - 5.0}]
        dda_rect metal4 [expr {$x - 3.11}] [expr {$cap_y + 125.3}] [expr {$x + 29.88}] [expr {$cap_y + 125.7}]
    }
    set cap_right [expr {$cap_x + 3 * $pitch + 31.36}]
    dda_rect metal3 113.5 [expr {$cap_y - 6.0}] $cap_right [expr {$cap_y + 1.3}]
    dda_rect metal5 $cap_x [expr {$cap_y - 3.8}] [expr {$cap_right - 1.0}] [expr {$cap_y - 2.2}]
    dda_rect metal4 [expr {$cap_x - 3.11}] [expr {$cap_y + 125.6}] [expr {$cap_right - 1.48}] [expr {$cap_y + 128.0}]

    # divider and zero resistors under the capacitors
    # r2 three times r1, vpw at three quarters of vnw
    dda_mos r2 res_xhigh_po_0p35 122.0 8.0 w 0.35 l 50 nx 30 snake 1 viagb 100
    dda_mos r1 res_xhigh_po_0p35 150.0 8.0 w 0.35 l 50 nx 10 snake 1 viagb 100
    # about 0.4 Mohm, keeps the miller zero in the left half plane
    dda_mos rz res_xhigh_po_0p35 162.0 8.0 w 0.35 l 54 nx 1 viagb 100
    # the straight resistor comes with metal on its ends, the serpentines do not
    foreach {x y cut} {122.74 8.565 1 146.81 8.565 1 150.74 8.565 1 158.21 8.565 1 162.74 8.565 0 162.74 63.085 0} {
        dda_rect metal1 [expr {$x - 0.175}] $y [expr {$x + 0.175}] [expr {$y + 2.16}]
        if {$cut} {
            dda_rect mcon [expr {$x - 0.085}] [expr {$y + 0.335}] [expr {$x + 0.085}] [expr {$y + 0.935}]
        }
        dda_via1 $x [expr {$y + 1.735}]
    }
    dda_rect metal1 122.565 7.9 122.915 8.8
    foreach x {122.74 154.0 163.15} {
        dda_via1 $x 8.0
        dda_vwire metal2 $x 0.8 8.0
    }
    dda_hwire metal2 146.81 150.74 10.3
    dda_vwire metal2 149.0 10.3 28.6
    dda_hwire metal2 0.16 149.0 28.6
    dda_vwire metal2 158.21 4.0 10.3
    dda_via2 158.21 4.0
    dda_vwire metal2 162.74 10.3 45.0
    dda_hwire metal2 $riser(stage1) 162.74 45.0
    dda_via2 $riser(stage1) 45.0
    set zero_y [expr {$cap_y + 126.9}]
    dda_vwire metal2 162.74 64.82 $zero_y
    dda_via2 162.74 $zero_y
    dda_vwire metal3 162.74 $zero_y [expr {$zero_y + 0.4}]
    dda_via3 162.74 [expr {$zero_y + 0.4}]

    # ports
    foreach net {vmid vbn} {
        dda_rect metal2 [expr {$riser($net) - 0.2}] 0 [expr {$riser($net) + 0.2}] 0.7
    }
    dda_pin outa metal2 0 [expr {$track(outa) - 0.16}] 1.0 [expr {$track(outa) + 0.16}]
    dda_pin outb metal2 0 [expr {$track(outb) - 0.16}] 1.0 [expr {$track(outb) + 0.16}]
    dda_pin vmid metal2 [expr {$riser(vmid) - 0.2}] 0 [expr {$riser(vmid) + 0.2}] 0.7
    dda_pin vbn metal2 [expr {$riser(vbn) - 0.2}] 0 [expr {$riser(vbn) + 0.2}] 0.7
    dda_pin vpw metal2 0 28.44 1.0 28.76
    dda_pin vnw metal2 0 [expr {$vnw_pin - 0.16}] 1.0 [expr {$vnw_pin + 0.16}]
    dda_pin vdd metal2 0 [expr {$height - 2.5}] $width $height
    dda_pin vss metal2 0 0 69.8 1.6

    drc on
}

# core: ota on the left, dda on the right, the wells joined across the gap
proc draw_core {} {
    set dda_x 96.5
    cellname create core
    load core
    box 0um 0um 0um 0um
    getcell ota
    box ${dda_x}um 0um ${dda_x}um 0um
    getcell dda
    select clear

    # wells, metal2 stubs and a metal3 riser each
    foreach {net ota_y riser dda_y} {vpw 7.0 88.0 28.6 vnw 17.3 90.0 5.725} {
        dda_hwire metal2 84.0 $riser $ota_y
        dda_via2 $riser $ota_y
        dda_vwire metal3 $riser $ota_y $dda_y
        dda_via2 $riser $dda_y
        dda_hwire metal2 $riser [expr {$dda_x + 0.5}] $dda_y
        box ${riser}um [expr {($ota_y + $dda_y)/2}]um ${riser}um [expr {($ota_y + $dda_y)/2}]um
        label $net c metal3
    }

    # ota outputs and dda sense inputs out to pins of their own
    foreach {net ota_y riser pin_y} {outa 23.0 85.0 75.0 outb 27.0 86.0 73.0} {
        dda_hwire metal2 84.0 $riser $ota_y
        dda_via2 $riser $ota_y
        dda_vwire metal3 $riser $ota_y $pin_y
        dda_via2 $riser $pin_y
        dda_hwire metal2 70.0 $riser $pin_y
        dda_pin $net metal2 70.0 [expr {$pin_y - 0.16}] 71.0 [expr {$pin_y + 0.16}]
    }
    foreach {net y} {sensea 64.0 senseb 62.0} {
        dda_hwire metal2 70.0 [expr {$dda_x + 0.5}] $y
        dda_pin $net metal2 70.0 [expr {$y - 0.16}] 71.0 [expr {$y + 0.16}]
    }

    # supplies
    dda_rect metal2 84.0 0 [expr {$dda_x + 0.5}] 1.0
    dda_rect metal2 84.0 38.0 93.4 39.0
    dda_vwire metal3 93.0 38.5 140.75
    dda_via2 93.0 38.5
    dda_via2 93.0 140.75
    dda_rect metal2 92.6 139.5 [expr {$dda_x + 0.5}] 142.0

    # ports on the cells' own pins
    dda_pin ga metal2 0 18.0 0.6 18.6
    dda_pin gb metal2 0 16.0 0.6 16.6
    dda_pin rst metal2 0 17.0 0.6 17.6
    dda_pin vmid metal2 [expr {$dda_x + 70.3}] 0 [expr {$dda_x + 70.7}] 0.7
    dda_pin vbn metal2 [expr {$dda_x + 72.3}] 0 [expr {$dda_x + 72.7}] 0.7
    dda_pin vdd metal2 0 38.0 84.23 39.0
    dda_pin vss metal2 0 0 84.23 1.0
}

set layout_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $layout_dir
drc off
draw_ota
draw_dda
draw_core
drc on
# one file a run, since a second gds write in the same run drops the resistors' urpm layer
set cell core
if {[info exists env(LAYOUT_CELL)]} {
    set cell $env(LAYOUT_CELL)
}
load $cell
gds write [file join $layout_dir $cell.gds]
quit -noprompt
