# DAC UNIT ARRAY
# The 5 V unit drivers sit in a strip left of the array, one driver column per array column,
# so each GON and GOFF runs straight along its row on a metal2 track of its own.

set dac_array_reference {{1 1} {6 7} {1 7} {6 1} {3 2} {4 6} {4 2} {3 6}}
set dac_array_bias {3 4}
# Code units in switching order: THERM k drives the unit at position k of this list.
set dac_array_order {
    {4 4} {2 0} {5 8} {0 4} {7 4} {0 3} {7 5} {2 1} {5 7} {0 5} {7 3} {2 7} {5 1} {1 2} {6 6} {0 2}
    {7 6} {1 6} {6 2} {0 6} {7 2} {3 1} {4 7} {3 0} {4 8} {3 7} {4 1} {3 8} {4 0} {1 3} {6 5} {2 8}
    {5 0} {1 5} {6 3} {1 4} {6 4} {0 1} {7 7} {2 2} {5 6} {0 7} {7 1} {2 6} {5 2} {1 0} {6 8} {2 3}
    {5 5} {2 5} {5 3} {1 8} {6 0} {2 4} {5 4} {0 0} {7 8} {3 3} {4 5} {0 8} {7 0} {3 5} {4 3}
}

# Cuts are painted last, over finished metal, so no later paint can split them.
proc dac_array_cut {layer x1 y1 x2 y2} {
    global dac_array_cuts
    lappend dac_array_cuts [list $layer $x1 $y1 $x2 $y2]
}

proc dac_array_via1 {x y} {
    part_analog::rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    part_analog::rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    dac_array_cut via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc dac_array_via2 {x y} {
    part_analog::rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    part_analog::rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    dac_array_cut via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# via1 and via2 side by side: the cuts share the metal2 plane and must not sit on each other
proc dac_array_stack {x1 x2 y} {
    dac_array_via1 $x1 $y
    dac_array_via2 $x2 $y
    part_analog::rect metal2 [expr {min($x1, $x2)}] [expr {$y - 0.13}] [expr {max($x1, $x2)}] [expr {$y + 0.13}]
}

proc dac_array_via3 {x y} {
    part_analog::rect metal3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    part_analog::rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    dac_array_cut via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Device cells are generated once and then placed by origin.
proc dac_array_prototype {device args} {
    box -200um -200um -200um -200um
    magic::gencell sky130::$device dac_array_prototype {*}$args
    select cell dac_array_prototype
    set definition [instance list celldef]
    delete
    return $definition
}

proc dac_array_place {definition name x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $definition child 0 0
    identify $name
}

proc draw_dac_array {} {
    global dac_array_reference dac_array_bias dac_array_order dac_array_cuts

    # PITCHES
    set rows 10
    set cols 11
    set row_pitch 19.9
    set unit_pitch 5.9
    set driver_pitch 3.0
    set inverter_offset 1.4
    set slot_pitch 0.64
    set slot_base 5.5
    set y0 1.0
    set strip_x0 2.5
    # Slots 0 to 10 hold the GON tracks of a row and slots 11 to 21 its GOFF tracks, so no GOFF
    # runs beside a rising GON and is lifted above VDD. D and VBP reuse the dummy column's two
    # slots and IB the GON slot of the third column, each ending before the first unit that needs
    # it. VRET has a slot of its own. A code line enters its driver on the slot of that driver's
    # GOFF track, which starts to the right of it.
    set d_slot 0
    set vbp_slot 11
    set ib_slot 3
    set vret_slot 22

    set gap_x0 [expr {$strip_x0 + ($cols - 1) * $driver_pitch + $inverter_offset + 2.0}]
    set vss_trunk [list $gap_x0 [expr {$gap_x0 + 1.5}]]
    set vl_trunk [list [expr {$gap_x0 + 1.9}] [expr {$gap_x0 + 2.9}]]
    set vdd_trunk [list [expr {$gap_x0 + 3.3}] [expr {$gap_x0 + 4.8}]]
    set array_x0 [expr {$gap_x0 + 5.8}]
    set array_x1 [expr {$array_x0 + $cols * $unit_pitch}]
    # The MIM cell reaches 3.66 um right of its unit centre.
    set sheet_x1 [expr {$array_x0 + ($cols - 0.5) * $unit_pitch + 3.66}]
    set right_x0 [expr {$sheet_x1 + 0.7}]
    # IB floats near VSS in idle, so it runs beside D, which holds still at the enable edge,
    # and away from VBP, whose fall there pulled it below VSS.
    set bus_trunk [dict create \
        VBP [list $right_x0 [expr {$right_x0 + 1.0}]] \
        VRET [list [expr {$right_x0 + 1.4}] [expr {$right_x0 + 2.9}]] \
        D [list [expr {$right_x0 + 3.3}] [expr {$right_x0 + 4.8}]] \
        IB [list [expr {$right_x0 + 5.2}] [expr {$right_x0 + 6.2}]]]
    set width [expr {$right_x0 + 6.2}]
    set rows_top [expr {$y0 + $rows * $row_pitch}]
    set height [expr {$rows_top + 1.5}]
    set supply_top [expr {$y0 + ($rows - 1) * $row_pitch + 6.0}]

    # A dac_array.mag left in the working folder would be loaded here; start from an empty cell.
    load dac_array -silent
    select top cell
    select area
    delete
    select clear
    set old_snap [snap]
    snap internal
    set dac_array_cuts {}
    set ports [dict create]

    set ms [dac_array_prototype sky130_fd_pr__pfet_01v8 w 2 l 4 nf 1 guard 0 topc 1 botc 0]
    set switch [dac_array_prototype sky130_fd_pr__pfet_01v8_lvt w 1 l 0.5 nf 1 guard 0 topc 1 botc 0]
    set mim [dac_array_prototype sky130_fd_pr__cap_mim_m3_1 w 4 l 4]
    set driver_p [dac_array_prototype sky130_fd_pr__pfet_g5v0d10v5 w 0.42 l 0.5 nf 1 guard 0 topc 0 botc 1]
    set driver_n [dac_array_prototype sky130_fd_pr__nfet_g5v0d10v5 w 0.42 l 0.5 nf 1 guard 0 topc 1 botc 0]

    # unit kinds by (row, col) of the array, dummy ring included
    set kinds [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            dict set kinds $r,$c dummy
        }
    }
    set k 0
    foreach position $dac_array_order {
        lassign $position row col
        dict set kinds [expr {$row + 1}],[expr {$col + 1}] [list code $k]
        incr k
    }
    foreach position $dac_array_reference {
        lassign $position row col
        dict set kinds [expr {$row + 1}],[expr {$col + 1}] reference
    }
    lassign $dac_array_bias row col
    dict set kinds [expr {$row + 1}],[expr {$col + 1}] bias

    # DRIVER STRIP
    set strip_left [expr {$strip_x0 - 0.87}]
    set strip_right [expr {$strip_x0 + ($cols - 1) * $driver_pitch + $inverter_offset}]
    for {set r 0} {$r < $rows} {incr r} {
        set base [expr {$y0 + $r * $row_pitch}]

        # substrate tap and VSS rail
        part_analog::rect mvpsd [expr {$strip_left - 0.2}] [expr {$base + 0.2}] [expr {$strip_right + 0.7}] [expr {$base + 0.62}]
        part_analog::rect locali [expr {$strip_left - 0.1}] [expr {$base + 0.25}] [expr {$strip_right + 0.6}] [expr {$base + 0.57}]
        part_analog::rect metal1 1.2 [expr {$base + 0.2}] [expr {[lindex $vss_trunk 1] - 0.2}] [expr {$base + 0.62}]
        dac_array_cut mvpsc [expr {$strip_left}] [expr {$base + 0.325}] [expr {$strip_right + 0.5}] [expr {$base + 0.495}]
        dac_array_cut mcon [expr {$strip_left}] [expr {$base + 0.325}] [expr {$strip_right + 0.5}] [expr {$base + 0.495}]
        set x [expr {[lindex $vss_trunk 0] + 0.4}]
        dac_array_stack $x [expr {$x + 0.5}] [expr {$base + 0.41}]

        # VL rail
        part_analog::rect metal2 1.2 [expr {$base + 0.94}] [expr {[lindex $vl_trunk 1] - 0.2}] [expr {$base + 1.26}]
        dac_array_via2 [expr {[lindex $vl_trunk 0] + 0.5}] [expr {$base + 1.1}]

        # 5 V well, its tap and the VDD rail
        part_analog::rect nwell [expr {$strip_left - 0.33}] [expr {$base + 2.7}] [expr {$strip_right + 0.9}] [expr {$base + 5.1}]
        part_analog::rect mvnsd [expr {$strip_left}] [expr {$base + 4.3}] [expr {$strip_right + 0.57}] [expr {$base + 4.72}]
        part_analog::rect locali [expr {$strip_left + 0.05}] [expr {$base + 4.35}] [expr {$strip_right + 0.52}] [expr {$base + 4.67}]
        dac_array_cut mvnsc [expr {$strip_left + 0.15}] [expr {$base + 4.425}] [expr {$strip_right + 0.42}] [expr {$base + 4.595}]
        part_analog::rect metal2 1.2 [expr {$base + 4.89}] [expr {[lindex $vdd_trunk 1] - 0.2}] [expr {$base + 5.21}]
        dac_array_via2 [expr {[lindex $vdd_trunk 0] + 0.75}] [expr {$base + 5.05}]

        for {set j 0} {$j < $cols} {incr j} {
            set first_x [expr {$strip_x0 + $j * $driver_pitch}]
            set second_x [expr {$first_x + $inverter_offset}]
            set kind [lindex [dict get $kinds $r,$j] 0]
            set name r${r}c${j}
            foreach x [list $first_x $second_x] stage {1 2} {
                dac_array_place $driver_p MI${stage}P_$name $x [expr {$base + 3.4}]
                dac_array_place $driver_n MI${stage}N_$name $x [expr {$base + 1.965}]
                # sources to VDD and VL
                part_analog::rect metal1 [expr {$x - 0.51}] [expr {$base + 3.6}] [expr {$x - 0.28}] [expr {$base + 5.21}]
                dac_array_cut mcon [expr {$x - 0.48}] [expr {$base + 4.425}] [expr {$x - 0.31}] [expr {$base + 4.595}]
                dac_array_via1 [expr {$x - 0.395}] [expr {$base + 5.05}]
                part_analog::rect metal1 [expr {$x - 0.51}] [expr {$base + 0.94}] [expr {$x - 0.28}] [expr {$base + 1.8}]
                dac_array_via1 [expr {$x - 0.395}] [expr {$base + 1.1}]
                # drains joined on metal2, gates joined between the rows
                dac_array_via1 [expr {$x + 0.395}] [expr {$base + 1.81}]
                dac_array_via1 [expr {$x + 0.395}] [expr {$base + 3.58}]
                part_analog::rect metal2 [expr {$x + 0.235}] [expr {$base + 1.68}] [expr {$x + 0.555}] [expr {$base + 3.71}]
                part_analog::rect metal1 [expr {$x - 0.23}] [expr {$base + 2.18}] [expr {$x + 0.23}] [expr {$base + 3.165}]
                # output up to its track
                set slot [expr {($stage - 1) * $cols + $j}]
                set y [expr {$base + $slot_base + $slot * $slot_pitch}]
                part_analog::rect metal1 [expr {$x + 0.28}] [expr {$base + 3.58}] [expr {$x + 0.51}] $y
                dac_array_via1 [expr {$x + 0.395}] $y
            }
            # GON to the second inverter
            part_analog::rect metal2 [expr {$first_x + 0.235}] [expr {$base + 2.57}] [expr {$second_x - 0.64}] [expr {$base + 2.83}]
            part_analog::rect metal1 [expr {$second_x - 0.93}] [expr {$base + 2.6}] $second_x [expr {$base + 2.8}]
            dac_array_via1 [expr {$second_x - 0.8}] [expr {$base + 2.7}]

            # LINE input
            part_analog::rect metal1 [expr {$first_x - 0.87}] [expr {$base + 2.6}] $first_x [expr {$base + 2.8}]
            set x [expr {$first_x - 0.8}]
            switch $kind {
                dummy {
                    part_analog::rect metal1 [expr {$x - 0.07}] [expr {$base + 0.5}] [expr {$x + 0.07}] [expr {$base + 2.8}]
                }
                bias {
                    part_analog::rect metal1 [expr {$x - 0.07}] [expr {$base + 2.6}] [expr {$x + 0.07}] [expr {$base + 5.21}]
                    dac_array_via1 $x [expr {$base + 5.05}]
                }
                default {
                    set y [expr {$base + $slot_base + ($cols + $j) * $slot_pitch}]
                    part_analog::rect metal1 [expr {$x - 0.07}] [expr {$base + 2.6}] [expr {$x + 0.07}] $y
                    dac_array_stack $x [expr {$x - 0.5}] $y
                    if {$kind eq "reference"} {
                        part_analog::rect metal3 0.085 [expr {$y - 0.17}] [expr {$x - 0.335}] [expr {$y + 0.17}]
                        dac_array_via2 0.25 $y
                    } else {
                        set k [lindex [dict get $kinds $r,$j] 1]
                        part_analog::rect metal3 0 [expr {$y - 0.17}] [expr {$x - 0.335}] [expr {$y + 0.17}]
                        part_analog::pin ports THERM$k metal3 0 [expr {$y - 0.17}] 0.6 [expr {$y + 0.17}]
                    }
                }
            }
        }
    }

    # UNIT ARRAY
    # MS sits at the bottom of its unit, MON and MOFF above it, the MIM over the row's tracks.
    # Metal3 over the array is one VSS sheet that joins the bottom plates; SU climbs to its
    # top plate through a hole, 1.34 um clear of any capm (capm.11).
    part_analog::rect nwell $array_x0 [expr {$y0 - 0.3}] $array_x1 $rows_top
    part_analog::rect metal3 $array_x0 $y0 $sheet_x1 $height
    for {set r 0} {$r < $rows} {incr r} {
        set base [expr {$y0 + $r * $row_pitch}]
        set slot_y {}
        for {set s 0} {$s <= $vret_slot} {incr s} {
            lappend slot_y [expr {$base + $slot_base + $s * $slot_pitch}]
        }

        # VDD tap rail
        part_analog::rect nsd [expr {$array_x0 + 0.4}] [expr {$base + 0.1}] [expr {$array_x1 - 0.4}] [expr {$base + 0.52}]
        part_analog::rect locali [expr {$array_x0 + 0.45}] [expr {$base + 0.145}] [expr {$array_x1 - 0.45}] [expr {$base + 0.475}]
        dac_array_cut nsc [expr {$array_x0 + 0.55}] [expr {$base + 0.225}] [expr {$array_x1 - 0.55}] [expr {$base + 0.395}]
        dac_array_cut mcon [expr {$array_x0 + 0.55}] [expr {$base + 0.225}] [expr {$array_x1 - 0.55}] [expr {$base + 0.395}]
        part_analog::rect metal1 [lindex $vdd_trunk 0] [expr {$base + 0.1}] [expr {$array_x1 - 0.4}] [expr {$base + 0.52}]
        set x [expr {[lindex $vdd_trunk 0] + 0.4}]
        dac_array_stack $x [expr {$x + 0.5}] [expr {$base + 0.31}]

        set bus_start [dict create]
        for {set c 0} {$c < $cols} {incr c} {
            set kind [lindex [dict get $kinds $r,$c] 0]
            set name r${r}c${c}
            set middle [expr {$array_x0 + ($c + 0.5) * $unit_pitch}]
            dac_array_place $ms MS_$name $middle [expr {$base + 2.18}]
            dac_array_place $switch MON_$name [expr {$middle - 0.9}] [expr {$base + 4.58}]
            dac_array_place $switch MOFF_$name [expr {$middle + 0.9}] [expr {$base + 4.58}]
            dac_array_place $mim CSU_$name [expr {$middle + 0.73}] [expr {$base + 8.4}]

            # MS source to the tap rail
            part_analog::rect metal1 [expr {$middle - 2.26}] [expr {$base + 0.45}] [expr {$middle - 2.03}] [expr {$base + 1.5}]

            # SU: MS drain, both switch sources and the MIM top plate
            dac_array_via1 [expr {$middle + 2.155}] [expr {$base + 2.0}]
            dac_array_via1 [expr {$middle - 0.505}] [expr {$base + 4.4}]
            dac_array_via1 [expr {$middle + 0.505}] [expr {$base + 4.4}]
            part_analog::rect metal2 [expr {$middle + 1.995}] [expr {$base + 1.87}] [expr {$middle + 2.315}] [expr {$base + 4.53}]
            part_analog::rect metal2 [expr {$middle - 0.665}] [expr {$base + 4.27}] [expr {$middle + 2.315}] [expr {$base + 4.53}]
            box [format %.3fum [expr {$middle + 0.25}]] [format %.3fum [expr {$base + 3.65}]] \
                [format %.3fum [expr {$middle + 2.2}]] [format %.3fum [expr {$base + 5.15}]]
            erase metal3
            part_analog::rect metal3 [expr {$middle + 0.7}] [expr {$base + 4.1}] [expr {$middle + 1.75}] [expr {$base + 4.7}]
            dac_array_via2 [expr {$middle + 0.95}] [expr {$base + 4.4}]
            dac_array_via3 [expr {$middle + 1.45}] [expr {$base + 4.4}]
            part_analog::rect metal4 [expr {$middle + 1.25}] [expr {$base + 4.2}] [expr {$middle + 1.65}] [expr {$base + 6.8}]

            # OUT and RET stubs
            switch $kind {
                code {set out_slot $d_slot}
                reference {set out_slot $vbp_slot}
                bias {set out_slot $ib_slot}
                default {set out_slot $vret_slot}
            }
            set y [lindex $slot_y $out_slot]
            part_analog::rect metal1 [expr {$middle - 1.75}] [expr {$base + 4.4}] [expr {$middle - 1.18}] [expr {$base + 4.9}]
            part_analog::rect metal1 [expr {$middle - 1.75}] [expr {$base + 4.4}] [expr {$middle - 1.61}] $y
            dac_array_via1 [expr {$middle - 1.68}] $y
            if {![dict exists $bus_start $out_slot]} {
                dict set bus_start $out_slot [expr {$middle - 1.84}]
            }
            set y [lindex $slot_y $vret_slot]
            part_analog::rect metal1 [expr {$middle + 1.18}] [expr {$base + 4.4}] [expr {$middle + 1.75}] [expr {$base + 4.9}]
            part_analog::rect metal1 [expr {$middle + 1.61}] [expr {$base + 4.4}] [expr {$middle + 1.75}] $y
            dac_array_via1 [expr {$middle + 1.68}] $y
            if {![dict exists $bus_start $vret_slot]} {
                dict set bus_start $vret_slot [expr {$middle + 1.52}]
            }

            # MS gate: VBP, or tied to its source in a dummy
            if {$kind eq "dummy"} {
                part_analog::rect metal1 [expr {$middle - 2.26}] [expr {$base + 2.9}] [expr {$middle - 1.9}] [expr {$base + 3.435}]
            } else {
                set y [lindex $slot_y $vbp_slot]
                part_analog::rect metal1 [expr {$middle - 0.07}] [expr {$base + 3.3}] [expr {$middle + 0.07}] $y
                dac_array_via1 $middle $y
                if {![dict exists $bus_start $vbp_slot]} {
                    dict set bus_start $vbp_slot [expr {$middle - 0.16}]
                }
            }

            # GON and GOFF tracks from the driver
            set first_x [expr {$strip_x0 + $c * $driver_pitch}]
            set second_x [expr {$first_x + $inverter_offset}]
            foreach x [list [expr {$middle - 0.9}] [expr {$middle + 0.9}]] start [list $first_x $second_x] slot [list $c [expr {$cols + $c}]] {
                set y [lindex $slot_y $slot]
                part_analog::rect metal1 [expr {$x - 0.13}] [expr {$base + 5.2}] [expr {$x + 0.13}] $y
                dac_array_via1 $x $y
                part_analog::rect metal2 [expr {$start + 0.395}] [expr {$y - 0.07}] $x [expr {$y + 0.07}]
            }
        }

        # buses to the trunks on the right
        foreach net {VBP D VRET IB} slot [list $vbp_slot $d_slot $vret_slot $ib_slot] {
            if {![dict exists $bus_start $slot]} continue
            set y [lindex $slot_y $slot]
            set x [expr {[lindex [dict get $bus_trunk $net] 0] + 0.5}]
            part_analog::rect metal2 [dict get $bus_start $slot] [expr {$y - 0.07}] $x [expr {$y + 0.07}]
            dac_array_via1 $x $y
        }
    }

    # TRUNKS
    # The VSS trunk meets the sheet only along the top edge, above the VL and VDD trunks.
    part_analog::rect metal3 [lindex $vss_trunk 0] 0 [lindex $vss_trunk 1] $height
    part_analog::rect metal3 [lindex $vss_trunk 0] [expr {$rows_top + 0.2}] $sheet_x1 $height
    part_analog::rect metal3 [lindex $vl_trunk 0] 0 [lindex $vl_trunk 1] $supply_top
    part_analog::rect metal3 [lindex $vdd_trunk 0] 0 [lindex $vdd_trunk 1] $supply_top
    part_analog::rect metal2 0 0 0.5 $height
    set bus_top [expr {$y0 + ($rows - 1) * $row_pitch + $slot_base + $vret_slot * $slot_pitch + 0.3}]
    dict for {net span} $bus_trunk {
        lassign $span x1 x2
        part_analog::rect metal1 $x1 0 $x2 $bus_top
        part_analog::rect metal2 $x1 0 $x2 0.8
        dac_array_cut via1 [expr {$x1 + 0.06}] 0.06 [expr {$x2 - 0.06}] 0.74
    }

    # CUTS
    foreach cut $dac_array_cuts {
        lassign $cut layer x1 y1 x2 y2
        part_analog::rect $layer $x1 $y1 $x2 $y2
    }

    # PORTS
    part_analog::pin ports VSS metal3 [lindex $vss_trunk 0] 0 [lindex $vss_trunk 1] 1.0
    part_analog::pin ports VL metal3 [lindex $vl_trunk 0] 0 [lindex $vl_trunk 1] 1.0
    part_analog::pin ports VDD metal3 [lindex $vdd_trunk 0] 0 [lindex $vdd_trunk 1] 1.0
    dict for {net span} $bus_trunk {
        part_analog::pin ports $net metal2 [lindex $span 0] 0 [lindex $span 1] 0.8
    }
    part_analog::pin ports EN metal2 0 0 0.5 $height

    snap $old_snap
    dict set ports size [list [format %.3f $width] [format %.3f $height]]
    return $ports
}

# SHARED HELPERS

namespace eval part_analog {
    variable stubs {}
}

# Coordinates in um, snapped to the 5 nm grid.
proc part_analog::snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc part_analog::box_um {x1 y1 x2 y2} {
    set corners {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend corners [format %.3fum [snap $value]]
    }
    box {*}$corners
}

# Opens a cell empty, even if an older copy sits on disk.
proc part_analog::start {cell} {
    variable stubs {}
    load $cell -silent
    box -5000um -5000um 5000um 5000um
    select area
    delete
    select clear
}

proc part_analog::rect {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

# One kit device with its origin on (x, y). The generator puts the lower left corner of the
# device's fixed bounding box on the box corner, so the instance is moved back by that corner.
proc part_analog::device {name model x y args} {
    box_um $x $y $x $y
    magic::gencell sky130::$model $name {*}$args
    select cell $name
    lassign [cellname property [instance list celldef] FIXED_BBOX] x1 y1
    if {$x1 > 0} {move e [expr {$x1 / 200.0}]um} elseif {$x1 < 0} {move w [expr {-$x1 / 200.0}]um}
    if {$y1 > 0} {move n [expr {$y1 / 200.0}]um} elseif {$y1 < 0} {move s [expr {-$y1 / 200.0}]um}
    select clear
}

# Geometry of a kit MOSFET drawn with botc 0 (gate contacts on top only), centred on (x, y):
# source/drain metal1 columns, diffusion span, gate pad row and guard ring. Type n and p are
# the 5 V devices, lv the 1.8 V nfet; the 5 V pfet sits 25 nm lower in its ring than the nfets.
proc part_analog::fet_shape {x y w l nf {type n}} {
    switch $type {
        p {lassign {0.18 0.205 0.98 0.815 0.06} shift pad_gap ring_y ring_x inset}
        lv {lassign {0.155 0.16 0.715 0.655 0.0} shift pad_gap ring_y ring_x inset}
        default {lassign {0.155 0.16 0.955 0.815 0.06} shift pad_gap ring_y ring_x inset}
    }
    set pitch [expr {$l + 0.29}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    set bottom [expr {$y - $w / 2.0 - $shift}]
    set top [expr {$y + $w / 2.0 - $shift}]
    set half_x [expr {$nf * $pitch / 2.0 + $ring_x}]
    set half_y [expr {$w / 2.0 + $ring_y}]
    return [dict create columns $columns bottom $bottom top $top \
        gate_x1 [expr {[lindex $columns 0] + 0.165}] \
        gate_x2 [expr {[lindex $columns end] - 0.165}] \
        gate_y1 [expr {$top + $pad_gap}] gate_y2 [expr {$top + $pad_gap + 0.23}] \
        ring_x1 [expr {$x - $half_x}] ring_x2 [expr {$x + $half_x}] \
        ring_y1 [expr {$y - $half_y}] ring_y2 [expr {$y + $half_y}] ring_inset $inset]
}

# Vias with their metal surround; the box is the contact itself.
proc part_analog::via1 {x1 y1 x2 y2} {
    rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect metal2 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect m2contact $x1 $y1 $x2 $y2
}

proc part_analog::via2 {x1 y1 x2 y2} {
    rect metal2 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect metal3 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect m3contact $x1 $y1 $x2 $y2
}

proc part_analog::via13 {x1 y1 x2 y2} {
    via1 $x1 $y1 $x2 $y2
    via2 $x1 $y1 $x2 $y2
}

proc part_analog::via3 {x1 y1 x2 y2} {
    rect metal3 [expr {$x1 - 0.09}] [expr {$y1 - 0.09}] [expr {$x2 + 0.09}] [expr {$y2 + 0.09}]
    rect metal4 [expr {$x1 - 0.09}] [expr {$y1 - 0.09}] [expr {$x2 + 0.09}] [expr {$y2 + 0.09}]
    rect via3 $x1 $y1 $x2 $y2
}

# CHANNEL WIRING
# Each device terminal drops a metal1 stub to its net's metal2 track in a channel beside the
# row; nets that meet in more than one channel are joined by metal3 spines.

proc part_analog::stub {channel net x y {width 0.23}} {
    variable stubs
    lappend stubs [list $channel $net $x $y $width]
}

# Stubs of one MOSFET: gate pads grouped by net (one stub up per group), source/drain
# columns down, and a guard ring tie from the ring's lower left corner down to tie_net.
proc part_analog::fet_stubs {shape gate_channel sd_channel gate_nets column_nets tie_net} {
    set columns [dict get $shape columns]
    set gate_y1 [dict get $shape gate_y1]
    set gate_y2 [dict get $shape gate_y2]
    set first 0
    set count [llength $gate_nets]
    for {set f 1} {$f <= $count} {incr f} {
        if {$f < $count && [lindex $gate_nets $f] eq [lindex $gate_nets $first]} {
            continue
        }
        set x1 [expr {[lindex $columns $first] + 0.165}]
        set x2 [expr {[lindex $columns $f] - 0.165}]
        rect metal1 $x1 $gate_y1 $x2 $gate_y2
        stub $gate_channel [lindex $gate_nets $first] [expr {($x1 + $x2) / 2.0}] $gate_y1 0.3
        set first $f
    }
    foreach net $column_nets x $columns {
        if {$net ne ""} {
            stub $sd_channel $net $x [dict get $shape bottom]
        }
    }
    set corner_x [expr {[dict get $shape ring_x1] + [dict get $shape ring_inset]}]
    set corner_y [expr {[dict get $shape ring_y1] + [dict get $shape ring_inset]}]
    rect viali $corner_x $corner_y [expr {$corner_x + 0.17}] [expr {$corner_y + 0.17}]
    stub $sd_channel $tie_net [expr {$corner_x + 0.085}] [expr {$corner_y + 0.23}] 0.29
}

# Draws every stub, the tracks (channel -> net -> y) and the spines (net -> x).
# A spine runs over all its tracks, and up to the top edge for a net in tops.
proc part_analog::draw_channels {tracks spines tops top} {
    variable stubs
    set reach {}
    foreach item $stubs {
        lassign $item channel net x y width
        set track_y [dict get $tracks $channel $net]
        set half [expr {$width / 2.0}]
        rect metal1 [expr {$x - $half}] [expr {min($y, $track_y)}] [expr {$x + $half}] [expr {max($y, $track_y)}]
        via1 [expr {$x - 0.13}] [expr {$track_y - 0.13}] [expr {$x + 0.13}] [expr {$track_y + 0.13}]
        dict lappend reach "$channel $net" $x
    }
    dict for {channel nets} $tracks {
        dict for {net track_y} $nets {
            set xs [expr {[dict exists $reach "$channel $net"] ? [dict get $reach "$channel $net"] : {}}]
            if {[dict exists $spines $net]} {
                lappend xs [dict get $spines $net]
            }
            if {[llength $xs] == 0} {
                continue
            }
            set xs [lsort -real $xs]
            rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$track_y - 0.2}] \
                [expr {[lindex $xs end] + 0.2}] [expr {$track_y + 0.2}]
        }
    }
    dict for {net spine_x} $spines {
        set ys {}
        dict for {channel nets} $tracks {
            if {[dict exists $nets $net]} {
                set track_y [dict get $nets $net]
                lappend ys $track_y
                via2 [expr {$spine_x - 0.14}] [expr {$track_y - 0.14}] [expr {$spine_x + 0.14}] [expr {$track_y + 0.14}]
            }
        }
        set ys [lsort -real $ys]
        set y2 [expr {$net in $tops ? $top : [lindex $ys end] + 0.2}]
        rect metal3 [expr {$spine_x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$spine_x + 0.2}] $y2
    }
}

proc part_analog::pin {portsVar name layer x1 y1 x2 y2} {
    upvar $portsVar ports
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    dict set ports $name [list $layer [snap $x1] [snap $y1] [snap $x2] [snap $y2]]
}

# Fixed bounding box from (0, 0) for the top cell to place by. The property command takes
# lambda (10 nm) and stores internal units, so it reads back doubled.
proc part_analog::finish {width height} {
    property FIXED_BBOX [format "0 0 %d %d" [expr {round($width * 100)}] [expr {round($height * 100)}]]
}

# SINK

proc draw_sink {} {
    set unit_w 11
    set unit_l 2.3
    set unit_nf 4
    set unit_count 23
    set mirror_index 11
    set row_centre_x 121.0
    set row_y 8.0
    set cascode_l 1
    set device_gap 1.2
    set out_x 214.0
    set out_y 32.1
    set out_w 20
    set out_l 0.5
    set out_nf 20
    set switch_y 18.0
    set top 48.5
    set model sky130_fd_pr__nfet_g5v0d10v5

    part_analog::start sink
    set ports {}

    # MIRROR ROW
    # One diffusion of 23 units of four fingers: dummy, M2_1..M2_10, M1, M2_11..M2_20, dummy.
    # Units meet on a shared source column; even columns are sources, odd columns drains.
    set finger_count [expr {$unit_count * $unit_nf}]
    part_analog::device MIRROR $model $row_centre_x $row_y w $unit_w l $unit_l nf $finger_count botc 0
    set shape [part_analog::fet_shape $row_centre_x $row_y $unit_w $unit_l $finger_count]
    set columns [dict get $shape columns]
    set column_bottom [dict get $shape bottom]
    set column_top [dict get $shape top]
    set gate_y1 [dict get $shape gate_y1]
    set gate_y2 [dict get $shape gate_y2]
    set ring_y1 [dict get $shape ring_y1]
    set ring_y2 [dict get $shape ring_y2]
    set row_x1 [dict get $shape ring_x1]
    set row_x2 [dict get $shape ring_x2]
    set width [expr {$row_x2 + 1.1}]
    set last [expr {$unit_count - 1}]
    set centres {}
    for {set i 0} {$i < $unit_count} {incr i} {
        lappend centres [lindex $columns [expr {$i * $unit_nf + $unit_nf / 2}]]
    }
    set mirror_x [lindex $centres $mirror_index]

    # vss bus over the bottom ring side
    set vss_y1 [expr {$ring_y1 - 0.745}]
    set vss_y2 [expr {$ring_y1 + 0.455}]
    part_analog::rect metal1 $row_x1 $vss_y1 $row_x2 $vss_y2
    part_analog::rect viali [expr {$row_x1 + 0.23}] [expr {$ring_y1 + 0.06}] \
        [expr {$row_x2 - 0.23}] [expr {$ring_y1 + 0.23}]
    part_analog::via1 [expr {$row_x1 + 0.3}] [expr {$vss_y1 + 0.2}] \
        [expr {$row_x2 - 0.3}] [expr {$vss_y2 - 0.2}]
    part_analog::pin ports VSS metal2 $row_x1 $vss_y1 $row_x2 $vss_y2

    # gate, drain and source wiring, the same for every unit
    set drain_y1 [expr {$row_y - 0.5}]
    set drain_y2 [expr {$row_y + 0.5}]
    set gate_bus_y1 [expr {$ring_y2 + 0.245}]
    set gate_bus_y2 [expr {$ring_y2 + 0.845}]
    for {set k 0} {$k <= $finger_count} {incr k 2} {
        set cx [lindex $columns $k]
        part_analog::rect metal1 [expr {$cx - 0.115}] $vss_y2 [expr {$cx + 0.115}] $column_bottom
    }
    for {set i 0} {$i < $unit_count} {incr i} {
        set x [lindex $centres $i]
        set first [lindex $columns [expr {$i * $unit_nf}]]
        set next [lindex $columns [expr {($i + 1) * $unit_nf}]]
        if {$i == 0 || $i == $last} {
            # dummy: drains down to the vss bus, gate onto its outer source column
            for {set k 1} {$k < $unit_nf} {incr k 2} {
                set cx [lindex $columns [expr {$i * $unit_nf + $k}]]
                part_analog::rect metal1 [expr {$cx - 0.115}] $vss_y2 [expr {$cx + 0.115}] $column_bottom
            }
            part_analog::rect metal1 [expr {$first + 0.165}] $gate_y1 [expr {$next - 0.165}] $gate_y2
            set outer [expr {$i == 0 ? $first : $next}]
            part_analog::rect metal1 [expr {$outer - 0.115}] $column_top [expr {$outer + 0.115}] $gate_y2
            part_analog::rect metal1 [expr {min($outer - 0.115, $first + 0.165)}] $gate_y1 \
                [expr {max($outer + 0.115, $next - 0.165)}] $gate_y2
            continue
        }
        for {set k 1} {$k < $unit_nf} {incr k 2} {
            set cx [lindex $columns [expr {$i * $unit_nf + $k}]]
            part_analog::via1 [expr {$cx - 0.13}] $drain_y1 [expr {$cx + 0.13}] $drain_y2
        }
        part_analog::rect metal1 [expr {$first + 0.165}] $gate_y1 [expr {$next - 0.165}] $gate_y2
        part_analog::rect metal1 [expr {$x - 0.5}] $gate_y1 [expr {$x + 0.5}] $gate_bus_y1
        if {$i != $mirror_index} {
            part_analog::via2 [expr {$x - 0.4}] [expr {$row_y - 0.4}] \
                [expr {$x + 0.4}] [expr {$row_y + 0.4}]
        }
    }

    # drain tracks: X2 on both sides of M1, X1 on M1 alone
    set half_unit [expr {($unit_l + 0.29) * ($unit_nf / 2 - 1) + 0.3}]
    set left_x1 [expr {[lindex $centres 1] - $half_unit}]
    set left_x2 [expr {[lindex $centres [expr {$mirror_index - 1}]] + $half_unit}]
    set right_x1 [expr {[lindex $centres [expr {$mirror_index + 1}]] - $half_unit}]
    set right_x2 [expr {[lindex $centres [expr {$last - 1}]] + $half_unit}]
    part_analog::rect metal2 $left_x1 $drain_y1 $left_x2 $drain_y2
    part_analog::rect metal2 $right_x1 $drain_y1 $right_x2 $drain_y2
    part_analog::rect metal2 [expr {$mirror_x - $half_unit}] $drain_y1 [expr {$mirror_x + $half_unit}] $drain_y2
    part_analog::rect metal3 [expr {$left_x1 - 0.2}] [expr {$row_y - 1}] $width [expr {$row_y + 1}]
    part_analog::pin ports X2 metal3 [expr {$width - 1}] [expr {$row_y - 1}] $width [expr {$row_y + 1}]

    # CASCODE M1C
    set cascode_shape [part_analog::fet_shape 0 0 $unit_w $cascode_l $unit_nf]
    set cascode_y [expr {$ring_y2 + $device_gap - [dict get $cascode_shape ring_y1]}]
    part_analog::device M1C $model $mirror_x $cascode_y w $unit_w l $cascode_l nf $unit_nf botc 0
    set shape [part_analog::fet_shape $mirror_x $cascode_y $unit_w $cascode_l $unit_nf]
    set columns [dict get $shape columns]
    # drains down onto the d bus, sources up to X1
    foreach k {1 3} {
        set cx [lindex $columns $k]
        part_analog::rect metal1 [expr {$cx - 0.115}] $gate_bus_y1 [expr {$cx + 0.115}] [dict get $shape bottom]
    }
    foreach k {0 2 4} {
        set cx [lindex $columns $k]
        part_analog::via1 [expr {$cx - 0.13}] [expr {$cascode_y - 0.5}] \
            [expr {$cx + 0.13}] [expr {$cascode_y + 0.5}]
    }
    part_analog::rect metal2 [expr {$mirror_x - 2.8}] [expr {$cascode_y - 0.5}] \
        [expr {$mirror_x + 2.8}] [expr {$cascode_y + 0.5}]
    part_analog::rect metal2 [expr {$mirror_x - 0.4}] $drain_y1 [expr {$mirror_x + 0.4}] [expr {$cascode_y + 0.5}]
    part_analog::via2 [expr {$mirror_x - 0.4}] [expr {$cascode_y - 0.4}] \
        [expr {$mirror_x + 0.4}] [expr {$cascode_y + 0.4}]
    part_analog::rect metal3 [expr {$mirror_x - 0.5}] [expr {$cascode_y - 0.5}] [expr {$mirror_x + 0.5}] $top
    part_analog::pin ports X1 metal3 [expr {$mirror_x - 0.5}] [expr {$top - 1}] [expr {$mirror_x + 0.5}] $top

    # vc1 from the cascode gate
    set vc1_x [expr {$mirror_x + 2.2}]
    set vc1_y [expr {[dict get $shape gate_y2] + 1.0}]
    part_analog::rect metal1 [dict get $shape gate_x1] [dict get $shape gate_y1] \
        [dict get $shape gate_x2] [dict get $shape gate_y2]
    part_analog::rect metal1 [expr {$vc1_x - 0.3}] [dict get $shape gate_y1] [expr {$vc1_x + 0.3}] [expr {$vc1_y + 0.3}]
    part_analog::via13 [expr {$vc1_x - 0.3}] [expr {$vc1_y - 0.3}] [expr {$vc1_x + 0.3}] [expr {$vc1_y + 0.3}]
    part_analog::rect metal3 [expr {$vc1_x - 0.5}] [expr {$vc1_y - 0.3}] [expr {$vc1_x + 0.5}] $top
    part_analog::pin ports VC1 metal3 [expr {$vc1_x - 0.5}] [expr {$top - 1}] [expr {$vc1_x + 0.5}] $top

    # DISABLE SWITCHES
    set switch_shape [part_analog::fet_shape 0 0 1 0.5 1]
    set switch_pitch [expr {[dict get $switch_shape ring_x2] * 2 + $device_gap}]
    set disable_d_x [lindex $centres end]
    set disable_3_x [expr {$disable_d_x - $switch_pitch}]
    part_analog::device MDIS3 $model $disable_3_x $switch_y w 1 l 0.5 nf 1 botc 0
    part_analog::device MDISD $model $disable_d_x $switch_y w 1 l 0.5 nf 1 botc 0
    set shape_3 [part_analog::fet_shape $disable_3_x $switch_y 1 0.5 1]
    set shape_d [part_analog::fet_shape $disable_d_x $switch_y 1 0.5 1]
    set via_y1 [expr {$switch_y - 0.4}]
    set via_y2 [expr {$switch_y + 0.1}]

    # d bus joins every gate, the cascode drain and MDISD
    set d_bus_x2 [expr {[lindex [dict get $shape_d columns] 0] + 0.3}]
    part_analog::rect metal1 [expr {[lindex $centres 1] - 5.0}] $gate_bus_y1 $d_bus_x2 $gate_bus_y2
    set cx [lindex [dict get $shape_d columns] 0]
    part_analog::rect metal1 [expr {$cx - 0.115}] $gate_bus_y1 [expr {$cx + 0.115}] [dict get $shape_d bottom]
    set d_x [expr {[lindex $centres 1] - 4.5}]
    part_analog::via13 [expr {$d_x - 0.3}] $gate_bus_y1 [expr {$d_x + 0.3}] $gate_bus_y2
    part_analog::rect metal3 [expr {$d_x - 0.5}] $gate_bus_y1 [expr {$d_x + 0.5}] $top
    part_analog::pin ports D metal3 [expr {$d_x - 0.5}] [expr {$top - 1}] [expr {$d_x + 0.5}] $top

    # vi from the MDISD source
    set cx [lindex [dict get $shape_d columns] 1]
    part_analog::via1 [expr {$cx - 0.13}] $via_y1 [expr {$cx + 0.13}] $via_y2
    part_analog::rect metal2 [expr {$cx - 0.25}] $via_y1 [expr {$cx + 0.25}] $top
    part_analog::pin ports VI metal2 [expr {$cx - 0.25}] [expr {$top - 1}] [expr {$cx + 0.25}] $top

    # MDIS3 source down to the vss bus over the right dummy
    set cx [lindex [dict get $shape_3 columns] 1]
    part_analog::via1 [expr {$cx - 0.13}] $via_y1 [expr {$cx + 0.13}] $via_y2
    part_analog::rect metal2 [expr {$cx - 0.25}] $vss_y1 [expr {$cx + 0.25}] $via_y2

    # enb on the MDIS3 gate, between the switches
    set enb_x [expr {($disable_3_x + $disable_d_x) / 2.0}]
    set enb_y [expr {[dict get $shape_3 gate_y2] + 1.0}]
    part_analog::rect metal1 [dict get $shape_3 gate_x1] [dict get $shape_3 gate_y1] \
        [expr {$enb_x + 0.3}] [dict get $shape_3 gate_y2]
    part_analog::rect metal1 [expr {$enb_x - 0.3}] [dict get $shape_3 gate_y1] [expr {$enb_x + 0.3}] [expr {$enb_y + 0.3}]
    part_analog::via1 [expr {$enb_x - 0.3}] [expr {$enb_y - 0.3}] [expr {$enb_x + 0.3}] [expr {$enb_y + 0.3}]
    part_analog::rect metal2 [expr {$enb_x - 0.3}] [expr {$enb_y - 0.3}] [expr {$enb_x + 0.3}] $top
    part_analog::pin ports ENB metal2 [expr {$enb_x - 0.3}] [expr {$top - 1}] [expr {$enb_x + 0.3}] $top

    # enbd on the MDISD gate, right of its VI riser
    set enbd_x [expr {$disable_d_x + 1.4}]
    part_analog::rect metal1 [dict get $shape_d gate_x1] [dict get $shape_d gate_y1] \
        [expr {$enbd_x + 0.3}] [dict get $shape_d gate_y2]
    part_analog::rect metal1 [expr {$enbd_x - 0.3}] [dict get $shape_d gate_y1] [expr {$enbd_x + 0.3}] [expr {$enb_y + 0.3}]
    part_analog::via1 [expr {$enbd_x - 0.3}] [expr {$enb_y - 0.3}] [expr {$enbd_x + 0.3}] [expr {$enb_y + 0.3}]
    part_analog::rect metal2 [expr {$enbd_x - 0.3}] [expr {$enb_y - 0.3}] [expr {$enbd_x + 0.3}] $top
    part_analog::pin ports ENBD metal2 [expr {$enbd_x - 0.3}] [expr {$top - 1}] [expr {$enbd_x + 0.3}] $top

    # OUTPUT DEVICE M3 IN ITS ISOLATED P-WELL
    # Deep n-well under a p-well tied to X2 through M3's own guard ring; the n-well ring
    # around it is left for the top cell to tie to VLS through the NWRING rect.
    part_analog::device M3 $model $out_x $out_y w $out_w l $out_l nf $out_nf botc 0
    set shape [part_analog::fet_shape $out_x $out_y $out_w $out_l $out_nf]
    set columns [dict get $shape columns]
    set inner_x [expr {[dict get $shape ring_x2] - $out_x + 1.5}]
    set inner_y [expr {[dict get $shape ring_y2] - $out_y + 1.5}]
    # The n-well ring reaches 1.0 um outside the deep n-well and 1.6 um inside it (kit: 0.4 and 1.03).
    set ring_width 2.6
    set outer_x [expr {$inner_x + $ring_width}]
    set outer_y [expr {$inner_y + $ring_width}]
    part_analog::rect dnwell [expr {$out_x - $outer_x + 1}] [expr {$out_y - $outer_y + 1}] \
        [expr {$out_x + $outer_x - 1}] [expr {$out_y + $outer_y - 1}]
    part_analog::rect pwell [expr {$out_x - $inner_x}] [expr {$out_y - $inner_y}] \
        [expr {$out_x + $inner_x}] [expr {$out_y + $inner_y}]
    # the outer local interconnect band keeps the corner contacts enclosed (li.5)
    foreach {layer offset_1 offset_2} [list nwell 0 $ring_width mvnsubdiff 1.0 1.6 \
            mvnsubdiffcont 1.175 1.425 locali 1.425 1.525] {
        set a_x [expr {$inner_x + $offset_1}]
        set a_y [expr {$inner_y + $offset_1}]
        set b_x [expr {$inner_x + $offset_2}]
        set b_y [expr {$inner_y + $offset_2}]
        part_analog::rect $layer [expr {$out_x - $b_x}] [expr {$out_y - $b_y}] [expr {$out_x + $b_x}] [expr {$out_y - $a_y}]
        part_analog::rect $layer [expr {$out_x - $b_x}] [expr {$out_y + $a_y}] [expr {$out_x + $b_x}] [expr {$out_y + $b_y}]
        part_analog::rect $layer [expr {$out_x - $b_x}] [expr {$out_y - $b_y}] [expr {$out_x - $a_x}] [expr {$out_y + $b_y}]
        part_analog::rect $layer [expr {$out_x + $a_x}] [expr {$out_y - $b_y}] [expr {$out_x + $b_x}] [expr {$out_y + $b_y}]
    }
    # n-well ring tap up to the NWRING label at the top edge
    set tap_x [expr {$out_x - $inner_x - 1.425}]
    part_analog::rect locali [expr {$tap_x - 0.8}] [expr {$out_y - 0.4}] $tap_x [expr {$out_y + 0.4}]
    part_analog::rect viali [expr {$tap_x - 0.7}] [expr {$out_y - 0.3}] [expr {$tap_x - 0.1}] [expr {$out_y + 0.3}]
    part_analog::rect metal1 [expr {$tap_x - 0.8}] [expr {$out_y - 0.4}] $tap_x [expr {$out_y + 0.4}]
    part_analog::via1 [expr {$tap_x - 0.7}] [expr {$out_y - 0.3}] [expr {$tap_x - 0.1}] [expr {$out_y + 0.3}]
    part_analog::rect metal2 [expr {$tap_x - 0.7}] [expr {$out_y - 0.3}] [expr {$tap_x - 0.1}] $top
    part_analog::box_um [expr {$tap_x - 0.7}] [expr {$top - 1}] [expr {$tap_x - 0.1}] $top
    label NWRING c metal2
    dict set ports NWRING [list metal2 [part_analog::snap [expr {$tap_x - 0.7}]] [expr {$top - 1}] \
        [part_analog::snap [expr {$tap_x - 0.1}]] $top]

    # source columns and guard ring on the X2 bus below M3
    set bus_y1 [expr {[dict get $shape ring_y1] - 0.445}]
    set bus_y2 [expr {[dict get $shape bottom] - 0.345}]
    set bus_x1 [expr {[dict get $shape ring_x1] + 0.2}]
    set bus_x2 [expr {[dict get $shape ring_x2] - 0.2}]
    part_analog::rect metal1 $bus_x1 $bus_y1 $bus_x2 $bus_y2
    part_analog::rect viali [expr {[dict get $shape ring_x1] + 0.23}] [expr {[dict get $shape ring_y1] + 0.06}] \
        [expr {[dict get $shape ring_x2] - 0.23}] [expr {[dict get $shape ring_y1] + 0.23}]
    for {set k 0} {$k <= $out_nf} {incr k 2} {
        set cx [lindex $columns $k]
        part_analog::rect metal1 [expr {$cx - 0.115}] $bus_y2 [expr {$cx + 0.115}] [dict get $shape bottom]
    }
    part_analog::via13 [expr {$out_x - 4}] [expr {$bus_y1 + 0.1}] [expr {$out_x + 4}] [expr {$bus_y2 - 0.1}]
    part_analog::rect metal3 [expr {$out_x - 4}] [expr {$row_y - 1}] [expr {$out_x + 4}] $bus_y2

    # sn from the drain columns
    for {set k 1} {$k < $out_nf} {incr k 2} {
        set cx [lindex $columns $k]
        part_analog::via1 [expr {$cx - 0.13}] [expr {$out_y - 1}] [expr {$cx + 0.13}] [expr {$out_y + 1}]
    }
    part_analog::rect metal2 [expr {[lindex $columns 1] - 0.2}] [expr {$out_y - 1}] \
        [expr {[lindex $columns end-1] + 0.2}] [expr {$out_y + 1}]
    part_analog::via2 [expr {$out_x - 0.4}] [expr {$out_y - 0.8}] [expr {$out_x + 0.4}] [expr {$out_y + 0.8}]
    part_analog::rect metal3 [expr {$out_x - 1.5}] [expr {$out_y - 1}] [expr {$out_x + 1.5}] $top
    part_analog::pin ports SN metal3 [expr {$out_x - 1.5}] [expr {$top - 1}] [expr {$out_x + 1.5}] $top

    # g3 from the M3 gate to the MDIS3 drain
    set g3_y1 [expr {$top - 0.9}]
    set g3_y2 [expr {$top - 0.3}]
    set g3_x [expr {$out_x + 6.3}]
    part_analog::rect metal1 [dict get $shape gate_x1] [dict get $shape gate_y1] \
        [dict get $shape gate_x2] [dict get $shape gate_y2]
    part_analog::rect metal1 [expr {$g3_x - 0.3}] [dict get $shape gate_y1] [expr {$g3_x + 0.3}] $g3_y2
    part_analog::via1 [expr {$g3_x - 0.3}] $g3_y1 [expr {$g3_x + 0.3}] $g3_y2
    set cx [lindex [dict get $shape_3 columns] 0]
    part_analog::via1 [expr {$cx - 0.13}] $via_y1 [expr {$cx + 0.13}] $via_y2
    part_analog::rect metal2 [expr {$cx - 0.25}] $via_y1 [expr {$cx + 0.25}] $g3_y2
    part_analog::rect metal2 [expr {$g3_x - 0.3}] $g3_y1 [expr {$cx + 0.25}] $g3_y2
    part_analog::pin ports G3 metal2 [expr {$cx - 1.5}] $g3_y1 [expr {$cx + 0.25}] $g3_y2

    part_analog::finish $width $top
    dict set ports size [list [part_analog::snap $width] $top]
    return $ports
}

# TWO-ROW BLOCKS
# A pmos row over an nmos row, each device in its own guard ring, with four channels:
# nmos source/drain, nmos gates, pmos source/drain, pmos gates (bottom to top). Rows list
# name, type (n, p or lv), w, l, fingers, the gate net of each finger and the net of each
# source/drain column. Returns the spine positions, the right end of the rows and the top.
proc part_analog::two_rows {portsVar pmos_row nmos_row channel_nets spine_nets port_nets pmos_tie nmos_tie} {
    upvar $portsVar ports
    set pmos_gap 0.65
    set nmos_gap 1.1
    set mixed_gap 2.0
    set track_pitch 0.8
    set channel_margin 1.1
    set spine_pitch 0.9
    set row_x 1.0
    set models {
        p sky130_fd_pr__pfet_g5v0d10v5
        n sky130_fd_pr__nfet_g5v0d10v5
        lv sky130_fd_pr__nfet_01v8
    }

    # tracks, from the bottom, and the row heights between them
    set y $track_pitch
    set tracks {}
    foreach net [dict get $channel_nets nmos_sd] {
        dict set tracks nmos_sd $net $y
        set y [expr {$y + $track_pitch}]
    }
    set nmos_bottom [expr {$y - $track_pitch + $channel_margin}]
    set nmos_top $nmos_bottom
    foreach {name type w l nf gate_nets column_nets} $nmos_row {
        set shape [fet_shape 0 0 $w $l $nf $type]
        set nmos_top [expr {max($nmos_top, $nmos_bottom + [dict get $shape ring_y2] * 2)}]
    }
    set y [expr {$nmos_top + $channel_margin}]
    foreach channel {nmos_gate pmos_sd} {
        foreach net [dict get $channel_nets $channel] {
            dict set tracks $channel $net $y
            set y [expr {$y + $track_pitch}]
        }
    }
    set pmos_bottom [expr {$y - $track_pitch + $channel_margin}]
    set pmos_top $pmos_bottom
    foreach {name type w l nf gate_nets column_nets} $pmos_row {
        set shape [fet_shape 0 0 $w $l $nf $type]
        set pmos_top [expr {max($pmos_top, $pmos_bottom + [dict get $shape ring_y2] * 2)}]
    }
    # n-well reaches 0.33 um past the pmos rings
    set y [expr {$pmos_top + 0.33 + $channel_margin}]
    foreach net [dict get $channel_nets pmos_gate] {
        dict set tracks pmos_gate $net $y
        set y [expr {$y + $track_pitch}]
    }
    set top [expr {$y - $track_pitch + 1.0}]

    # rows, guard rings tied to their supplies
    set rows_x2 0
    foreach {row bottom gap channel tie} [list $pmos_row $pmos_bottom $pmos_gap pmos $pmos_tie \
            $nmos_row $nmos_bottom $nmos_gap nmos $nmos_tie] {
        set x $row_x
        set previous ""
        foreach {name type w l nf gate_nets column_nets} $row {
            if {$previous ne "" && $previous ne $type} {
                set x [expr {$x - $gap + $mixed_gap}]
            }
            set shape [fet_shape 0 0 $w $l $nf $type]
            set centre_x [expr {$x - [dict get $shape ring_x1]}]
            set centre_y [expr {$bottom - [dict get $shape ring_y1]}]
            device $name [dict get $models $type] $centre_x $centre_y w $w l $l nf $nf botc 0
            set shape [fet_shape $centre_x $centre_y $w $l $nf $type]
            fet_stubs $shape ${channel}_gate ${channel}_sd $gate_nets $column_nets $tie
            set x [expr {[dict get $shape ring_x2] + $gap}]
            set previous $type
        }
        set rows_x2 [expr {max($rows_x2, $x)}]
    }

    # spines to the right of the rows, ports where they reach the top
    set spines {}
    set x [expr {$rows_x2 + 0.8}]
    foreach net $spine_nets {
        dict set spines $net $x
        set x [expr {$x + $spine_pitch}]
    }
    draw_channels $tracks $spines $port_nets $top
    foreach net $port_nets {
        set spine_x [dict get $spines $net]
        pin ports $net metal3 [expr {$spine_x - 0.2}] [expr {$top - 1}] [expr {$spine_x + 0.2}] $top
    }
    return [list $spines $rows_x2 $top]
}

# A square MIM to the right of x, bottom edge at y. Both plates are reached on metal4: the top
# plate from its left edge, the bottom plate from the kit's contact strip on its right side, over
# the cap. A metal3 strap onto the bottom plate itself would sit within the capm spacing (capm.11).
# Returns the right edge and the top edge of the cap.
proc part_analog::cap_to_spines {name size x y top_spine_x bottom_spine_x} {
    set half [expr {$size / 2.0}]
    set cap_x [expr {$x + $half + 0.93}]
    set cap_y [expr {$y + $half + 0.2}]
    device $name sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y w $size l $size
    set top_y [expr {$cap_y + $half / 3.0}]
    via3 [expr {$top_spine_x - 0.2}] [expr {$top_y - 0.2}] [expr {$top_spine_x + 0.2}] [expr {$top_y + 0.2}]
    rect metal4 [expr {$top_spine_x - 0.29}] [expr {$top_y - 1}] [expr {$cap_x - $half + 0.465}] [expr {$top_y + 1}]
    set strip_x1 [expr {$cap_x + $half + 0.43}]
    set strip_x2 [expr {$cap_x + $half + 0.91}]
    set bottom_y [expr {$cap_y + $half + 1.5}]
    via3 [expr {$bottom_spine_x - 0.2}] [expr {$bottom_y - 0.2}] [expr {$bottom_spine_x + 0.2}] [expr {$bottom_y + 0.2}]
    rect metal4 $strip_x1 [expr {$cap_y + $half + 0.14}] $strip_x2 [expr {$bottom_y + 0.5}]
    rect metal4 [expr {$bottom_spine_x - 0.29}] [expr {$bottom_y - 0.5}] $strip_x2 [expr {$bottom_y + 0.5}]
    return [list [expr {$cap_x + $half + 0.93}] [expr {$bottom_y + 0.5}]]
}

# A two-row block with its MIM from one net to VSS beside the VSS spine
proc part_analog::rows_and_cap {cell pmos_row nmos_row channel_nets spine_nets port_nets supply cap cap_size cap_net} {
    start $cell
    set ports {}
    lassign [two_rows ports $pmos_row $nmos_row $channel_nets $spine_nets $port_nets $supply VSS] \
        spines rows_x2 top

    set vss_x [dict get $spines VSS]
    lassign [cap_to_spines $cap $cap_size [expr {$vss_x + 1.5}] 0.6 [dict get $spines $cap_net] $vss_x] \
        cap_x2 cap_y2

    set width [expr {$cap_x2 + 1.0}]
    set top [expr {max($top, $cap_y2 + 1.0)}]
    finish $width $top
    dict set ports size [list [snap $width] [snap $top]]
    return $ports
}

# BOOSTER

proc draw_booster {} {
    set cap_size 30

    # The input pair is one device of four half-width fingers, MI1 MI2 MI2 MI1, about a shared tail.
    set pmos_row {
        MPV  p 2   2 1 {PB}          {VLS VC1}
        MPC  p 1   2 1 {PB}          {VLS VCN}
        MPB  p 2   2 1 {PB}          {VLS PB}
        MT   p 6.4 2 1 {PB}          {VLS TAIL}
        MI   p 5   1 4 {X1 X2 X2 X1} {F1 TAIL F2 TAIL F1}
        MPL1 p 2   4 1 {ML}          {VLS ML}
        MPL2 p 2   4 1 {ML}          {VLS OUT}
    }
    set nmos_row {
        MNV  n 0.5  2 1 {VC1} {VSS VC1}
        MNC  n 0.5  4 1 {VCN} {VSS VCN}
        MNB  n 2    2 1 {IB}  {VSS IB}
        MNP  n 4    2 1 {IB}  {VSS PB}
        MN1  n 9.6  2 1 {IB}  {VSS F1}
        MN2  n 9.6  2 1 {IB}  {VSS F2}
        MNC1 n 4    1 1 {VCN} {F1 ML}
        MNC2 n 4    1 1 {VCN} {F2 OUT}
        MCL1 n 0.42 1 1 {OUT} {CL1 OUT}
        MCL2 n 0.42 1 1 {CL1} {CL2 CL1}
        MCL3 n 0.42 1 1 {CL2} {VSS CL2}
        MIBD   n 10 0.5 2 {IBD IBD} {VSS IBD VSS}
        MIBOFF n 2  1   1 {CVM} {IBD IB}
        MVCOFF n 1  0.5 1 {CVM} {VSS VC1}
    }
    set channel_nets {
        nmos_sd   {VSS IB PB F1 F2 ML OUT VCN VC1 CL1 CL2 IBD}
        nmos_gate {IB VCN VC1 OUT CL1 CL2 CVM IBD}
        pmos_sd   {VLS PB TAIL F1 F2 ML OUT VCN VC1}
        pmos_gate {PB X1 X2 ML}
    }
    # VSS last, next to the compensation cap
    set spine_nets {PB ML F1 F2 VCN VC1 CL1 CL2 IB X1 X2 OUT CVM IBD VLS VSS}
    set port_nets {VLS VSS IB X1 X2 OUT VC1 CVM}

    return [part_analog::rows_and_cap booster $pmos_row $nmos_row $channel_nets $spine_nets $port_nets \
        VLS CC $cap_size OUT]
}

# DAC BIAS

proc draw_dac_bias {} {
    set cap_size 20

    # MENP and MCVP in series on one diffusion, MENN and MCVN in parallel: the NOR of EN and CVM.
    set pmos_row {
        MENP  p 0.42 0.5 2 {EN CVM} {VDD {} ENB}
        MENCP p 0.42 0.5 1 {ENB} {VDD ENC}
        MOPEN p 1    0.5 1 {ENC} {VDD VBP}
        MCVBP p 0.42 0.5 1 {CVM} {VDD CVMB}
        MKP   p 0.42 10  1 {VI} {VDD VI}
    }
    # MRET as four fingers of 5 um; MKN is the 1.8 V device, kept apart by the row's mixed gap.
    set nmos_row {
        MENN  n  0.42 0.5 2 {EN CVM}            {VSS ENB VSS}
        MENCN n  0.42 0.5 1 {ENB}               {VSS ENC}
        MPASS n  4    0.5 1 {ENC}               {IREF VBP}
        MCVBN n  0.42 0.5 1 {CVM}               {VSS CVMB}
        MHOLD n  1    0.5 1 {ENB}               {VSS IREF}
        MCLR  n  1    0.5 1 {ENB}               {VI VRET}
        MRET  n  5    1   4 {VRET VRET VRET VRET} {VSS VRET VSS VRET VSS}
        MKM   n  0.42 2   1 {VI}                {VL VI}
        MKN   lv 4    1   1 {VL}                {VSS VL}
    }
    set channel_nets {
        nmos_sd   {VSS ENB ENC CVMB VBP IREF VI VRET VL}
        nmos_gate {EN CVM ENB ENC VRET VI VL}
        pmos_sd   {VDD ENB ENC CVMB VBP VI}
        pmos_gate {EN CVM ENB ENC VI}
    }
    set spine_nets {EN CVM ENB ENC CVMB VBP IREF VI VRET VL VDD VSS}
    set port_nets {VDD VSS EN CVM IREF VBP VL VI VRET ENB ENC CVMB}

    return [part_analog::rows_and_cap dac_bias $pmos_row $nmos_row $channel_nets $spine_nets $port_nets \
        VDD CVL $cap_size VL]
}

# VOLTAGE REFERENCE
# MSW (5 V PMOS, its well and guard ring on D) from D to VREF and R_REF from VREF to VSS. The
# tracks of MSW's source and drain, R_REF's lower end and both guard rings run below, CVMB above
# MSW, and VREF once more above R_REF, whose upper end is the reference; metal3 spines on the
# right reach the top edge as ports.

proc draw_dac_vref {} {
    set model sky130_fd_pr__pfet_g5v0d10v5
    set sw_w 10
    set sw_l 0.5
    set sw_nf 8
    set res_l 25.93
    set track_pitch 0.8
    set channel_margin 1.1
    set device_gap 1.5
    set spine_pitch 0.9

    part_analog::start dac_vref
    set ports {}
    set tracks [dict create sd [dict create VSS $track_pitch D [expr {2 * $track_pitch}] VREF [expr {3 * $track_pitch}]]]
    set row_bottom [expr {3 * $track_pitch + $channel_margin}]

    # MSW
    set shape [part_analog::fet_shape 0 0 $sw_w $sw_l $sw_nf p]
    set sw_x [expr {1.0 - [dict get $shape ring_x1]}]
    set sw_y [expr {$row_bottom - [dict get $shape ring_y1]}]
    part_analog::device MSW $model $sw_x $sw_y w $sw_w l $sw_l nf $sw_nf botc 0
    set shape [part_analog::fet_shape $sw_x $sw_y $sw_w $sw_l $sw_nf p]
    part_analog::fet_stubs $shape gate sd [lrepeat $sw_nf CVMB] {D VREF D VREF D VREF D VREF D} D
    dict set tracks gate [dict create CVMB [expr {[dict get $shape gate_y2] + $channel_margin}]]

    # R_REF: the kit cell is 2.71 um by 31.39 um over its guard ring, terminals 12.91 to 15.015 um off centre
    set ring_x 1.355
    set ring_y 15.695
    set res_x [expr {[dict get $shape ring_x2] + $device_gap + $ring_x}]
    set res_y [expr {$row_bottom + $ring_y}]
    part_analog::device RREF sky130_fd_pr__res_high_po_1p41 $res_x $res_y w 1.41 l $res_l
    part_analog::stub sd VSS $res_x [expr {$res_y - 15.015}]
    set corner_x [expr {$res_x - $ring_x}]
    set corner_y [expr {$res_y - $ring_y}]
    part_analog::rect viali $corner_x $corner_y [expr {$corner_x + 0.17}] [expr {$corner_y + 0.17}]
    part_analog::stub sd VSS [expr {$corner_x + 0.085}] [expr {$corner_y + 0.23}] 0.29
    dict set tracks top [dict create VREF [expr {$res_y + $ring_y + $channel_margin}]]
    part_analog::stub top VREF $res_x [expr {$res_y + 12.91}]

    set spines {}
    set x [expr {$res_x + $ring_x + 1.0}]
    foreach net {VSS D VREF CVMB} {
        dict set spines $net $x
        set x [expr {$x + $spine_pitch}]
    }
    set top [expr {[dict get $tracks top VREF] + 1.0}]
    set port_nets {VSS D CVMB VREF}
    part_analog::draw_channels $tracks $spines $port_nets $top
    foreach net $port_nets {
        set spine_x [dict get $spines $net]
        part_analog::pin ports $net metal3 [expr {$spine_x - 0.2}] [expr {$top - 1}] [expr {$spine_x + 0.2}] $top
    }
    set width [expr {$x + 0.5}]
    part_analog::finish $width $top
    dict set ports size [list [part_analog::snap $width] [part_analog::snap $top]]
    return $ports
}

# TOP CELL
# The mirror row lies at the bottom with its ports on its upper edge. The unit array, the
# booster, the bias and the voltage reference sit above a routing channel, the last three upside
# down so that their ports face the channel. Every net between blocks drops a metal3 stub to a metal2 track of
# its own in the channel; stubs from above and below never share an x range.

namespace eval dac_sink {}

# Metal2 to metal3 over a whole crossing, cuts inset by the surround
proc dac_sink::crossing {x1 y1 x2 y2} {
    part_analog::via2 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

# A flipped block hangs from its upper edge, so its origin goes to (x, y + height).
proc dac_sink::place {cell name x y {height ""}} {
    if {$height eq ""} {
        box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        getcell $cell child 0 0
    } else {
        set top [expr {$y + $height}]
        box [format %.3fum $x] [format %.3fum $top] [format %.3fum $x] [format %.3fum $top]
        getcell $cell v child 0 0
    }
    identify $name
    select clear
}

# Port rect of a placed block, in top-cell coordinates
proc dac_sink::at {blockPorts x y height flipped name} {
    lassign [dict get $blockPorts $name] layer x1 y1 x2 y2
    if {$flipped} {
        return [list $layer [expr {$x + $x1}] [expr {$y + $height - $y2}] [expr {$x + $x2}] [expr {$y + $height - $y1}]]
    }
    return [list $layer [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

proc draw_dac_sink {} {
    # BLOCKS
    set array [draw_dac_array]
    set sink [draw_sink]
    set booster [draw_booster]
    set bias [draw_dac_bias]
    set vref [draw_dac_vref]

    # FLOORPLAN
    set edge -6.0
    set channel_y0 [lindex [dict get $sink size] 1]
    set track_pitch 1.3
    set upper_y [expr {$channel_y0 + 42.0}]
    set array_x 0.0
    set booster_x [expr {[lindex [dict get $array size] 0] + 6.0}]
    set bias_x [expr {$booster_x + [lindex [dict get $booster size] 0] + 6.0}]
    set booster_h [lindex [dict get $booster size] 1]
    set bias_h [lindex [dict get $bias size] 1]
    set vref_x [expr {$bias_x + [lindex [dict get $bias size] 0] + 6.0}]
    set vref_h [lindex [dict get $vref size] 1]

    part_analog::start dac_sink
    set ports {}
    dac_sink::place sink xsink 0 0
    dac_sink::place dac_array xarray $array_x $upper_y
    dac_sink::place booster xboost $booster_x $upper_y $booster_h
    dac_sink::place dac_bias xbias $bias_x $upper_y $bias_h
    dac_sink::place dac_vref xvref $vref_x $upper_y $vref_h

    # NETS
    # Each net: track width, top-level port or not, and its ends as block and port.
    set nets {
        VSS   2.0 1 {array VSS booster VSS bias VSS vref VSS}
        SN    3.0 1 {sink SN}
        VDD   1.5 1 {array VDD bias VDD}
        VLS   1.0 1 {booster VLS sink NWRING}
        D     1.0 0 {array D sink D vref D}
        IB    0.6 0 {array IB booster IB}
        X1    0.6 0 {sink X1 booster X1}
        X2    0.6 0 {sink X2 booster X2}
        VC1   0.6 0 {sink VC1 booster VC1}
        VBP   0.6 0 {array VBP bias VBP}
        VL    0.6 0 {array VL bias VL}
        VRET  0.6 0 {array VRET bias VRET}
        VI    0.6 0 {bias VI sink VI}
        EN    0.6 1 {bias EN}
        IREF  0.6 1 {bias IREF}
        ENHB  0.6 1 {sink ENB}
        G3    0.6 1 {sink G3}
        BOUT  0.6 1 {booster OUT}
        ENC   0.6 0 {array EN bias ENC}
        ENB   0.6 0 {bias ENB sink ENBD}
        CVM   0.6 1 {bias CVM booster CVM}
        VREF  0.6 1 {vref VREF}
        CVMB  0.6 0 {bias CVMB vref CVMB}
    }
    set places [dict create \
        array   [list $array $array_x $upper_y 0 0] \
        sink    [list $sink 0 0 0 0] \
        booster [list $booster $booster_x $upper_y $booster_h 1] \
        bias    [list $bias $bias_x $upper_y $bias_h 1] \
        vref    [list $vref $vref_x $upper_y $vref_h 1]]

    # CHANNEL
    set track_y [expr {$channel_y0 + 2.0}]
    foreach {net width top ends} $nets {
        set y1 $track_y
        set y2 [expr {$track_y + $width}]
        set track_y [expr {$y2 + $track_pitch - 0.6}]
        set xs {}
        foreach {block port} $ends {
            lassign [dict get $places $block] blockPorts x y height flipped
            lassign [dac_sink::at $blockPorts $x $y $height $flipped $port] layer px1 py1 px2 py2
            # Ends off the channel edges get a lead of their own first.
            if {$block eq "sink" && $port eq "X2"} {
                part_analog::rect metal3 $px1 $py1 [expr {$px2 + 2.0}] $py2
                set px1 [expr {$px2 + 1.0}]
                set px2 [expr {$px2 + 2.0}]
                set py2 $py1
            }
            if {$block eq "array" && $port eq "EN"} {
                dac_sink::crossing $px1 $y $px2 [expr {$y + 0.5}]
                set py1 $y
                set py2 $y
            } elseif {$layer eq "metal2"} {
                dac_sink::crossing $px1 $py1 $px2 $py2
            }
            if {$py1 >= $y2} {
                part_analog::rect metal3 $px1 $y1 $px2 $py2
            } else {
                part_analog::rect metal3 $px1 $py1 $px2 $y2
            }
            dac_sink::crossing $px1 $y1 $px2 $y2
            lappend xs $px1 $px2
        }
        set left [tcl::mathfunc::min {*}$xs]
        set right [tcl::mathfunc::max {*}$xs]
        if {$top} {
            set left $edge
        }
        part_analog::rect metal2 $left $y1 $right $y2
        if {$top} {
            part_analog::pin ports $net metal2 $edge $y1 [expr {$edge + 1.0}] $y2
        }
        if {$net eq "VSS"} {
            # The mirror's VSS strap runs along its lower edge; a lead up the left side joins it.
            lassign [dac_sink::at $sink 0 0 0 0 VSS] layer sx1 sy1 sx2 sy2
            part_analog::rect metal2 $edge $sy1 [expr {$sx1 + 2.0}] $sy2
            dac_sink::crossing $edge $sy1 [expr {$edge + 2.0}] $sy2
            part_analog::rect metal3 $edge $sy1 [expr {$edge + 2.0}] $y2
            dac_sink::crossing $edge $y1 [expr {$edge + 2.0}] $y2
        }
    }
    if {$track_y > $upper_y - 1.0} {
        error "dac_sink: channel tracks reach [format %.2f $track_y], above the blocks at $upper_y"
    }

    # CODE LINES
    foreach name [dict keys $array] {
        if {![string match THERM* $name]} continue
        lassign [dac_sink::at $array $array_x $upper_y 0 0 $name] layer x1 y1 x2 y2
        part_analog::pin ports $name $layer $edge $y1 $x2 $y2
    }

    select top cell
    return $ports
}

# MAIN
draw_dac_sink
select clear
writeall force
gds write dac_sink
quit -noprompt
