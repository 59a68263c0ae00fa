# jj_array layout

set pitch 19.0
set columns 20

# x in a column, from its left edge
set x_ptap 0.4
set x_nmos 3.6
set x_nmos_end 6.6
set x_pmos 7.8
set x_pmos_end 10.8
set x_share_nmos_end 5.1
set x_share_pmos 9.3
set x_ntap 14.4
set x_vrt 6.2
set x_previous 3.92
set x_previous_far 10.48
set x_top 7.0
set x_next 8.4
set x_hop 9.5
set x_vrb 7.75
set x_jumper 9.2
set lines_n {SN PH PL EQ}
set lines_p {EQB PLB PHB SNB}
set x_lines_n {1.05 1.6 2.15 2.7}
set x_lines_p {12.0 12.55 13.1 13.65}

# y in the P row, from the centre line (N mirrors it)
set y_pc 1.6
set y_share 4.51
set y_span 6.3
set y_band 6.0
set y_band_end 9.4
set y_tie 0.9
set y_well 6.35
set y_ahead 7.0
set y_shield 7.7
set y_back 8.4
set y_stack 10.0
set y_mim 11.4
set y_mim_top 26.6
set y_vrb 27.4
set y_vrt 30.0
set bus_width 2.0
set y_edge 32.4

proc fmt {v} { return [format %.3f $v] }

# Paint a rectangle in um
proc rect {layer x1 y1 x2 y2} {
    box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    paint $layer
}

# Paint in a row, side 1 P and -1 N
proc rrect {side layer x1 y1 x2 y2} {
    if {$side > 0} {
        rect $layer $x1 $y1 $x2 $y2
    } else {
        rect $layer $x1 [expr {-$y2}] $x2 [expr {-$y1}]
    }
}

# Stack vias from metal lo to hi
proc stack {side x y lo hi} {
    set vias {{} via1 via2 via3 via4}
    for {set m $lo} {$m <= $hi} {incr m} {
        if {$m == 1} {
            rrect $side metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        } else {
            rrect $side metal$m [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
        }
        if {$m < $hi} {
            rrect $side [lindex $vias $m] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
    }
}

proc label_on {layer x1 y1 x2 y2 name port} {
    box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    label $name c $layer
    if {$port} { port make }
}

# Draw one diffusion strip of a row
# Contacts (net names) and gates ({nmos-line pmos-line}, each an x to jog to on metal2 or "tie")
# alternate outwards from y0. Spans replace a contact's full stripe by {layer x1 x2} pieces.
proc strip {side x0 y0 items nmos_range pmos_range {spans {}}} {
    global x_ptap x_ntap
    lassign $nmos_range n1 n2
    lassign $pmos_range p1 p2
    set y $y0
    set centres {}
    set ytop [expr {$y0 + 0.07}]
    foreach item $items {
        if {[llength $item] == 1} {
            lappend centres [expr {$ytop + 0.08}]
            set ytop [expr {$ytop + 0.16 + 0.11}]
        } else {
            set ytop [expr {$ytop + 0.13 + 0.11}]
        }
    }
    set ytop [expr {$ytop - 0.11 + 0.07}]
    rrect $side ndiff $n1 $y0 $n2 $ytop
    rrect $side pdiff $p1 $y0 $p2 $ytop
    set y [expr {$y0 + 0.07}]
    set contact 0
    foreach item $items {
        if {[llength $item] == 1 && [llength [lindex $spans $contact]] > 0} {
            foreach piece [lindex $spans $contact] {
                lassign $piece layer xa xb
                rrect $side $layer $xa $y $xb [expr {$y + 0.16}]
            }
            incr contact
            set y [expr {$y + 0.16 + 0.11}]
        } elseif {[llength $item] == 1} {
            incr contact
            rrect $side ndc [expr {$n1 + 0.07}] $y [expr {$n2 - 0.07}] [expr {$y + 0.16}]
            rrect $side pdc [expr {$p1 + 0.07}] $y [expr {$p2 - 0.07}] [expr {$y + 0.16}]
            rrect $side metal1 [expr {$n1 + 0.02}] $y [expr {$p2 - 0.02}] [expr {$y + 0.16}]
            set y [expr {$y + 0.16 + 0.11}]
        } else {
            lassign $item line_n line_p
            set g1 $y
            set g2 [expr {$y + 0.13}]
            set gc [expr {$y + 0.065}]
            # Contact the NMOS gate at its left end
            rrect $side poly [expr {$n1 - 0.17}] $g1 [expr {$n2 + 0.18}] $g2
            rrect $side poly [expr {$n1 - 0.47}] [expr {$gc - 0.15}] [expr {$n1 - 0.17}] [expr {$gc + 0.15}]
            rrect $side pc [expr {$n1 - 0.40}] [expr {$gc - 0.08}] [expr {$n1 - 0.24}] [expr {$gc + 0.08}]
            if {$line_n eq "tie"} {
                rrect $side metal1 [expr {$x0 + $x_ptap}] [expr {$gc - 0.13}] [expr {$n1 - 0.19}] [expr {$gc + 0.13}]
            } else {
                rrect $side metal1 [expr {$n1 - 1.0}] [expr {$gc - 0.13}] [expr {$n1 - 0.19}] [expr {$gc + 0.13}]
                rrect $side via1 [expr {$n1 - 0.95}] [expr {$gc - 0.1}] [expr {$n1 - 0.75}] [expr {$gc + 0.1}]
                rrect $side metal2 [expr {min($line_n - 0.15, $n1 - 1.25)}] [expr {$gc - 0.14}] [expr {$n1 - 0.7}] [expr {$gc + 0.14}]
                rrect $side via2 [expr {$line_n - 0.1}] [expr {$gc - 0.1}] [expr {$line_n + 0.1}] [expr {$gc + 0.1}]
            }
            # Contact the PMOS gate at its right end
            rrect $side poly [expr {$p1 - 0.18}] $g1 [expr {$p2 + 0.17}] $g2
            rrect $side poly [expr {$p2 + 0.17}] [expr {$gc - 0.15}] [expr {$p2 + 0.47}] [expr {$gc + 0.15}]
            rrect $side pc [expr {$p2 + 0.24}] [expr {$gc - 0.08}] [expr {$p2 + 0.40}] [expr {$gc + 0.08}]
            if {$line_p eq "tie"} {
                rrect $side metal1 [expr {$p2 + 0.19}] [expr {$gc - 0.13}] [expr {$x0 + $x_ntap}] [expr {$gc + 0.13}]
            } else {
                rrect $side metal1 [expr {$p2 + 0.19}] [expr {$gc - 0.13}] [expr {$p2 + 1.0}] [expr {$gc + 0.13}]
                rrect $side via1 [expr {$p2 + 0.75}] [expr {$gc - 0.1}] [expr {$p2 + 0.95}] [expr {$gc + 0.1}]
                rrect $side metal2 [expr {$p2 + 0.7}] [expr {$gc - 0.14}] [expr {$line_p + 0.15}] [expr {$gc + 0.14}]
                rrect $side via2 [expr {$line_p - 0.1}] [expr {$gc - 0.1}] [expr {$line_p + 0.1}] [expr {$gc + 0.1}]
            }
            set y [expr {$y + 0.13 + 0.11}]
        }
    }
    return $centres
}

# Name the unit of a column
# Columns 0 and 19 are dummies, and column c holds stage (c-1)/2 - 1, path A for odd c and B for even c.
proc unit_of {c} {
    global columns
    if {$c < 1 || $c > $columns - 2} { return "" }
    set stage [expr {($c - 1) / 2 - 1}]
    set path [expr {$c % 2 ? "A" : "B"}]
    return [list [expr {$stage < 0 ? "M1" : $stage}] $path]
}

# Start the cell afresh, because Magic would draw over a saved jj_array.mag.
file delete -force jj_array.mag
load jj_array -silent
snap internal
puts "jj_array: drawing $columns columns at a pitch of $pitch um"

# Make one MIM unit and reuse it
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim mim_proto w 14 l 14
set mim_cell [lindex [cellname list children jj_array] 0]
select cell mim_proto
delete
select clear

set x_left -3.5
set x_right [expr {$columns * $pitch + 4.5}]

for {set c 0} {$c < $columns} {incr c} {
    set x [expr {$c * $pitch}]
    set unit [unit_of $c]
    set host [unit_of [expr {$c - 1}]]
    set stage_m1 [expr {$unit ne "" && [lindex $unit 0] eq "M1"}]

    # Run the drive lines up the column
    array unset port
    foreach name {PH PHB PL PLB} {
        set port($name) [expr {$unit ne "" ? "${name}_[join $unit _]" : ""}]
    }
    foreach name {EQ EQB} {
        set port($name) [expr {$unit ne "" && !$stage_m1 ? "${name}_[join $unit _]" : ""}]
    }
    foreach name {SN SNB} {
        set port($name) [expr {$host ne "" ? "${name}_[join $host _]" : ""}]
    }
    foreach names [list $lines_n $lines_p] xs [list $x_lines_n $x_lines_p] {
        foreach name $names xl $xs {
            set line($name) [expr {$x + $xl}]
            set x1 [expr {$x + $xl - 0.15}]
            set x2 [expr {$x + $xl + 0.15}]
            rect metal3 $x1 [expr {-$y_edge}] $x2 [expr {-$y_band_end + 0.15}]
            rect metal3 $x1 [expr {-$y_band - 0.15}] $x2 [expr {$y_band + 0.15}]
            rect metal3 $x1 [expr {$y_band_end - 0.15}] $x2 $y_mim_top
            foreach side {1 -1} {
                rrect $side metal2 $x1 [expr {$y_band - 0.15}] $x2 [expr {$y_band_end + 0.15}]
                foreach y [list $y_band $y_band_end] {
                    rrect $side via2 [expr {$x + $xl - 0.1}] [expr {$y - 0.1}] [expr {$x + $xl + 0.1}] [expr {$y + 0.1}]
                }
            }
            if {$port($name) ne ""} {
                label_on metal3 [expr {$x + $xl - 0.15}] [expr {-$y_edge}] [expr {$x + $xl + 0.15}] [expr {-$y_edge + 0.3}] $port($name) 1
            }
        }
    }

    # Drop the lines to Metal2 under the share tracks
    # The VSS cover on Metal3 also screens the share risers from the lines beside them.
    foreach side {1 -1} {
        foreach {xa xb xs} {3.1 3.4 0.7 11.2 11.5 14.1} {
            rrect $side metal3 [expr {$x + $xa}] 4.3 [expr {$x + $xb}] [expr {$y_band_end - 0.36}]
            rrect $side metal3 [expr {$x + min($xa, $xs)}] [expr {$y_band + 0.36}] [expr {$x + max($xb, $xs)}] [expr {$y_band_end - 0.36}]
        }
        foreach xv {2.0 12.8} {
            rrect $side via3 [expr {$x + $xv - 0.1}] [expr {$y_shield - 0.1}] [expr {$x + $xv + 0.1}] [expr {$y_shield + 0.1}]
        }
    }

    # Tie unused lines to the taps
    foreach name $lines_n {
        if {$port($name) eq ""} {
            rect metal2 [expr {$x + $x_ptap - 0.15}] [expr {$y_tie - 0.14}] [expr {$line($name) + 0.15}] [expr {$y_tie + 0.14}]
            rect via2 [expr {$line($name) - 0.1}] [expr {$y_tie - 0.1}] [expr {$line($name) + 0.1}] [expr {$y_tie + 0.1}]
        }
    }
    foreach name $lines_p {
        if {$port($name) eq ""} {
            rect metal2 [expr {$line($name) - 0.15}] [expr {$y_tie - 0.14}] [expr {$x + $x_ntap + 0.15}] [expr {$y_tie + 0.14}]
            rect via2 [expr {$line($name) - 0.1}] [expr {$y_tie - 0.1}] [expr {$line($name) + 0.1}] [expr {$y_tie + 0.1}]
        }
    }

    # Draw well taps and n-well
    rect psd [expr {$x + $x_ptap - 0.27}] [expr {-$y_well + 0.2}] [expr {$x + $x_ptap + 0.27}] [expr {$y_well - 0.2}]
    rect psc [expr {$x + $x_ptap - 0.2}] [expr {-$y_well + 0.27}] [expr {$x + $x_ptap + 0.2}] [expr {$y_well - 0.27}]
    rect nwell [expr {$x + $x_pmos - 0.6}] [expr {-$y_well}] [expr {$x + $x_ntap + 0.6}] $y_well
    rect nsd [expr {$x + $x_ntap - 0.27}] [expr {-$y_well + 0.35}] [expr {$x + $x_ntap + 0.27}] [expr {$y_well - 0.35}]
    rect nsc [expr {$x + $x_ntap - 0.2}] [expr {-$y_well + 0.42}] [expr {$x + $x_ntap + 0.2}] [expr {$y_well - 0.42}]
    rect metal1 [expr {$x + $x_ptap - 0.25}] [expr {-$y_well + 0.27}] [expr {$x + $x_ptap + 0.25}] [expr {$y_well - 0.27}]
    rect metal1 [expr {$x + $x_ntap - 0.25}] [expr {-$y_well + 0.42}] [expr {$x + $x_ntap + 0.25}] [expr {$y_well - 0.42}]
    foreach side {1 -1} {
        stack $side [expr {$x + $x_ptap}] $y_tie 1 5
        rrect $side metal5 [expr {$x + $x_ptap}] 1.0 [expr {$x + $x_ptap + 0.6}] [expr {$y_mim + 0.2}]
        stack $side [expr {$x + $x_ntap}] $y_tie 1 2
    }
    stack 1 [expr {$x + $x_ntap}] 0 1 4

    # Put the eq switch on the centre line
    set nmos [list [expr {$x + $x_nmos}] [expr {$x + $x_nmos_end}]]
    set pmos [list [expr {$x + $x_pmos}] [expr {$x + $x_pmos_end}]]
    set centres [strip 1 $x -0.405 [list T [list $line(EQ) $line(EQB)] T] $nmos $pmos]
    set y_eq [lindex $centres end]

    foreach side {1 -1} {
        set row [expr {$side > 0 ? "P" : "N"}]

        # Draw pcH and pcL, two each
        if {$unit eq "" || $stage_m1 || $side > 0} {
            set high [list $line(PH) $line(PHB)]
            set low [list $line(PL) $line(PLB)]
        } else {
            set high [list $line(PL) $line(PLB)]
            set low [list $line(PH) $line(PHB)]
        }
        set pc [strip $side $x $y_pc [list T $high VRT $high T $low VRB $low T] $nmos $pmos]
        lassign $pc y_top1 y_vrt_stripe y_top2 y_vrb_stripe y_top3

        # Draw the hosted share pair
        set pmos_share [list [expr {$x + $x_share_pmos}] [expr {$x + $x_pmos_end}]]
        set nmos_share [list [expr {$x + $x_nmos}] [expr {$x + $x_share_nmos_end}]]
        set first [list $line(SN) $line(SNB)]
        set second $first
        if {$c >= $columns - 2} { set second {tie tie} }

        # Contact each side of the pair on its own end of the finger, so that no stripe of the left
        # unit runs beside one of the right unit.
        lassign $nmos_share n1 n2
        lassign $pmos_share p1 p2
        set outer [list [list ndc [expr {$n1 + 0.07}] [expr {$n1 + 0.37}]] [list metal1 [expr {$n1 + 0.02}] [expr {$n1 + 0.42}]] \
                       [list pdc [expr {$p2 - 0.37}] [expr {$p2 - 0.07}]] [list metal1 [expr {$p2 - 0.42}] [expr {$p2 - 0.02}]]]
        set inner [list [list ndc [expr {$n2 - 0.37}] [expr {$n2 - 0.07}]] [list pdc [expr {$p1 + 0.07}] [expr {$p1 + 0.37}]] \
                       [list metal1 [expr {$n2 - 0.42}] [expr {$p1 + 0.42}]]]
        set share [strip $side $x $y_share [list L $first R $second L] $nmos_share $pmos_share [list $outer $inner $outer]]
        lassign $share y_left1 y_right y_left2

        # Place the MIM and its top wire
        set xt [expr {$x + $x_top}]
        if {$side > 0} {
            box values [fmt [expr {$x + 0.4}]]um [fmt $y_mim]um [fmt [expr {$x + 0.4}]]um [fmt $y_mim]um
        } else {
            box values [fmt [expr {$x + 0.4}]]um [fmt [expr {-$y_mim_top}]]um [fmt [expr {$x + 0.4}]]um [fmt [expr {-$y_mim_top}]]um
        }
        getcell $mim_cell

        # Shield this plate from the next column's with a TopMetal1 strip on the joined bottom plates (VSS)
        if {$c < $columns - 1} {
            set x_shield [expr {$x + (16.0 + $pitch) / 2.0}]
            rrect $side metal5 [expr {$x + 15.6}] $y_mim [expr {$x + $pitch + 0.4}] $y_mim_top
            rrect $side metal6 [expr {$x_shield - 0.82}] [expr {$y_mim + 0.4}] [expr {$x_shield + 0.82}] [expr {$y_mim_top - 0.4}]
            foreach y [list [expr {$y_mim + 2.0}] [expr {$y_mim + 7.6}] [expr {$y_mim_top - 2.0}]] {
                rrect $side via5 [expr {$x_shield - 0.31}] [expr {$y - 0.31}] [expr {$x_shield + 0.31}] [expr {$y + 0.31}]
            }
        }
        rrect $side metal6 [expr {$xt - 0.9}] [expr {$y_stack - 0.63}] [expr {$xt + 0.9}] [expr {$y_mim + 1.3}]
        rrect $side metal5 [expr {$xt - 0.31}] [expr {$y_stack - 0.31}] [expr {$xt + 0.31}] [expr {$y_stack + 0.31}]
        rrect $side via5 [expr {$xt - 0.31}] [expr {$y_stack - 0.31}] [expr {$xt + 0.31}] [expr {$y_stack + 0.31}]
        stack $side $xt $y_stack 3 5
        rrect $side metal3 [expr {$xt - 0.15}] [expr {$y_eq - 0.1}] [expr {$xt + 0.15}] $y_stack
        foreach y [list $y_eq $y_top1 $y_top2 $y_top3] {
            stack $side $xt $y 1 3
        }
        if {$unit ne ""} {
            rrect $side metal3 [expr {$xt - 0.15}] [expr {$y_stack - 1.0}] [expr {$xt + 0.15}] [expr {$y_stack - 0.6}]
            set name T_[join $unit _]_$row
            if {$side > 0} {
                label_on metal3 [expr {$xt - 0.15}] [expr {$y_stack - 1.0}] [expr {$xt + 0.15}] [expr {$y_stack - 0.6}] $name 0
            } else {
                label_on metal3 [expr {$xt - 0.15}] [expr {-$y_stack + 0.6}] [expr {$xt + 0.15}] [expr {-$y_stack + 1.0}] $name 0
            }
        } else {
            # Tie the dummy top to VRB
            stack $side [expr {$x + $x_jumper}] $y_top2 1 2
            stack $side [expr {$x + $x_jumper}] $y_vrb_stripe 1 2
            rrect $side metal2 [expr {$x + $x_jumper - 0.15}] $y_top2 [expr {$x + $x_jumper + 0.15}] $y_vrb_stripe
        }

        # Tap the reference buses on the outer edge
        rrect $side metal3 [expr {$x + $x_vrt - 0.15}] [expr {$y_vrt_stripe - 0.1}] [expr {$x + $x_vrt + 0.15}] [expr {$y_vrt + $bus_width}]
        stack $side [expr {$x + $x_vrt}] $y_vrt_stripe 1 3
        rrect $side via3 [expr {$x + $x_vrt - 0.1}] [expr {$y_vrt + 0.9}] [expr {$x + $x_vrt + 0.1}] [expr {$y_vrt + 1.1}]
        rrect $side metal3 [expr {$x + $x_vrb - 0.15}] [expr {$y_vrb_stripe - 0.1}] [expr {$x + $x_vrb + 0.15}] [expr {$y_vrb + $bus_width}]
        stack $side [expr {$x + $x_vrb}] $y_vrb_stripe 1 3
        rrect $side via3 [expr {$x + $x_vrb - 0.1}] [expr {$y_vrb + 0.9}] [expr {$x + $x_vrb + 0.1}] [expr {$y_vrb + 1.1}]

        # Cap the left unit's risers with VSS on Metal3, and the far one on Metal4 too. Magic stops a
        # fringe only at a shape of the same layer, so a ground on one layer does not screen the next.
        rrect $side metal3 [expr {$x + 3.1}] [expr {$y_shield - 0.25}] [expr {$x + 4.6}] [expr {$y_shield + 0.2}]
        rrect $side metal3 [expr {$x + 9.6}] $y_span [expr {$x + 11.5}] [expr {$y_span + 0.3}]
        rrect $side metal4 [expr {$x + 9.95}] [expr {$y_span - 0.05}] [expr {$x + 11.15}] [expr {$y_span + 0.3}]
        rrect $side via3 [expr {$x + 10.9}] [expr {$y_span + 0.05}] [expr {$x + 11.1}] [expr {$y_span + 0.25}]

        # Cover the track band with VSS Metal5
        foreach {xa ya xb yb} {0.4 7.6 19.4 9.35  0.4 9.35 6.45 10.75  7.55 9.35 19.4 10.75  0.4 10.55 19.4 10.75} {
            rrect $side metal5 [expr {$x + $xa}] $ya [expr {$x + $xb}] $yb
        }

        # Shield the share tracks apart
        rrect $side via4 [expr {$x + $x_ptap + 0.2}] [expr {$y_shield - 0.1}] [expr {$x + $x_ptap + 0.4}] [expr {$y_shield + 0.1}]

        # Run each top back on the upper track and ahead on the lower one, so that every top has the
        # same wires.
        set x_back [expr {$c == 0 ? $x_left + 0.5 : $x - $pitch + $x_next - 0.15}]
        if {$c < $columns - 1} {
            rrect $side metal4 $x_back [expr {$y_back - 0.15}] [expr {$xt + 0.15}] [expr {$y_back + 0.15}]

            # Lift the ahead track over the right riser
            set xh [expr {$x + $x_hop}]
            rrect $side metal4 [expr {$xt - 0.25}] [expr {$y_ahead - 0.15}] [expr {$xt + 0.25}] [expr {$y_ahead + 0.15}]
            rrect $side metal5 [expr {$xt - 0.15}] [expr {$y_ahead - 0.15}] [expr {$xh + 0.15}] [expr {$y_ahead + 0.15}]
            foreach xv [list $xt $xh] {
                rrect $side via4 [expr {$xv - 0.1}] [expr {$y_ahead - 0.1}] [expr {$xv + 0.1}] [expr {$y_ahead + 0.1}]
            }
            rrect $side metal4 [expr {$xh - 0.25}] [expr {$y_ahead - 0.15}] [expr {$x + $pitch + $x_previous + 0.15}] [expr {$y_ahead + 0.15}]
            rrect $side metal4 [expr {$x + 7.7}] [expr {$y_ahead - 1.4}] [expr {$x + 9.0}] [expr {$y_back - 0.4}]
            rrect $side metal4 [expr {$x + 7.4}] $y_shield [expr {$x + 8.0}] [expr {$y_back + 0.15}]
            foreach y [list $y_back $y_ahead] {
                rrect $side via3 [expr {$xt - 0.1}] [expr {$y - 0.1}] [expr {$xt + 0.1}] [expr {$y + 0.1}]
            }
        }

        # End the incoming ahead track
        rrect $side metal4 [expr {$x + 4.4}] [expr {$y_ahead - 0.15}] [expr {$x + 6.4}] $y_shield

        # Join the hosted pair to the tracks
        foreach xs [list $x_previous $x_next] ys [list [list $y_left1 $y_left2] [list $y_right]] yh [list $y_ahead $y_back] {
            set xl [expr {$x + $xs}]
            foreach y $ys {
                stack $side $xl $y 1 3
            }
            rrect $side metal3 [expr {$xl - 0.15}] [expr {[lindex $ys 0] - 0.1}] [expr {$xl + 0.15}] [expr {$yh + 0.15}]
            rrect $side via3 [expr {$xl - 0.1}] [expr {$yh - 0.1}] [expr {$xl + 0.1}] [expr {$yh + 0.1}]
            rrect $side metal4 [expr {$xl - 0.15}] [expr {$yh - 0.15}] [expr {$xl + 0.15}] [expr {$yh + 0.15}]
        }
        # Join the left unit's ends on the span
        # The rows of each side meet on Metal3, so that no Metal1 of the left unit crosses the right
        # unit's row.
        set xf [expr {$x + $x_previous_far}]
        foreach xv [list [expr {$x + $x_previous}] $xf] {
            rrect $side metal1 [expr {$xv - 0.15}] [expr {$y_left2 - 0.08}] [expr {$xv + 0.15}] [expr {$y_span + 0.15}]
        }
        foreach y [list $y_left1 $y_left2] {
            stack $side $xf $y 1 3
        }
        rrect $side metal3 [expr {$xf - 0.15}] [expr {$y_left1 - 0.15}] [expr {$xf + 0.15}] [expr {$y_left2 + 0.15}]
        rrect $side metal1 [expr {$x + $x_previous - 0.15}] [expr {$y_span - 0.15}] [expr {$xf + 0.15}] [expr {$y_span + 0.15}]

        # Cover the crossings with VSS Metal2
        rrect $side metal2 [expr {$x + 3.1}] [expr {$y_span - 0.25}] [expr {$x + 10.8}] [expr {$y_span + 0.6}]
        rrect $side metal2 [expr {$x + 4.45}] [expr {$y_left2 - 0.08}] [expr {$x + 9.0}] $y_span
        rrect $side metal2 [expr {$x + 6.0}] [expr {$y_left1 - 0.15}] [expr {$x + 7.9}] $y_span
        rrect $side via2 [expr {$x + 3.15}] [expr {$y_span - 0.1}] [expr {$x + 3.35}] [expr {$y_span + 0.1}]

        # Screen the right unit's stripe
        foreach y [list $y_left1 $y_left2] {
            rrect $side metal1 [expr {$x + 4.42}] [expr {$y - 0.13}] [expr {$x + 9.98}] [expr {$y + 0.13}]
            rrect $side metal1 [expr {$x + 6.85}] [expr {$y - 0.15}] [expr {$x + 7.15}] [expr {$y + 0.15}]
            rrect $side via1 [expr {$x + 6.9}] [expr {$y - 0.1}] [expr {$x + 7.1}] [expr {$y + 0.1}]
        }
        rrect $side metal1 [expr {$x + $x_ptap}] [expr {$y_share - 0.37}] [expr {$x + 10.78}] [expr {$y_share - 0.19}]

        # Pad the right unit's row with VSS
        foreach xp [list $x_previous $x_previous_far] {
            set xv [expr {$x + $xp}]
            rrect $side metal1 [expr {$xv - 0.3}] [expr {$y_right - 0.08}] [expr {$xv + 0.3}] [expr {$y_right + 0.08}]
            stack $side $xv $y_right 1 2
        }
        rrect $side metal2 [expr {$x + $x_previous - 0.25}] [expr {$y_right - 0.15}] [expr {$x + 4.75}] [expr {$y_right + 0.15}]
        rrect $side metal2 [expr {$x + 4.45}] [expr {$y_right - 0.15}] [expr {$x + 4.75}] $y_left2
        rrect $side metal2 [expr {$x + 8.95}] [expr {$y_right - 0.15}] [expr {$xf + 0.25}] [expr {$y_right + 0.15}]
        rrect $side metal2 [expr {$x + 8.95}] [expr {$y_right - 0.15}] [expr {$x + 9.3}] $y_span
        rrect $side metal3 [expr {$x + 9.0}] [expr {$y_left1 - 0.15}] [expr {$x + 9.3}] [expr {$y_shield - 0.1}]
        rrect $side via2 [expr {$x + 9.05}] [expr {$y_right - 0.1}] [expr {$x + 9.25}] [expr {$y_right + 0.1}]

        # Screen this top's last stripe
        foreach {xa xb} {3.5 6.5 7.5 10.9} {
            set xv [expr {$x + ($xa + $xb) / 2.0}]
            rrect $side metal2 [expr {$x + $xa}] [expr {$y_share - 0.46}] [expr {$x + $xb}] [expr {$y_share - 0.21}]
            rrect $side metal2 [expr {$xv - 0.2}] [expr {$y_share - 0.46}] [expr {$xv + 0.2}] [expr {$y_share - 0.15}]
            rrect $side metal1 [expr {$xv - 0.2}] [expr {$y_share - 0.44}] [expr {$xv + 0.2}] [expr {$y_share - 0.17}]
            rrect $side via1 [expr {$xv - 0.1}] [expr {$y_share - 0.4}] [expr {$xv + 0.1}] [expr {$y_share - 0.2}]
        }

        if {$c == 0} {
            rrect $side metal4 [expr {$x_left + 0.5}] [expr {$y_ahead - 0.15}] [expr {$x + $x_previous + 0.15}] [expr {$y_ahead + 0.15}]
        }

        # End stage 7's output switches
        if {$c >= $columns - 2} {
            rrect $side metal4 [expr {$x + $x_next - 0.15}] [expr {$y_back - 0.15}] [expr {$columns * $pitch + 0.65}] [expr {$y_back + 0.15}]
        }
    }
    puts "jj_array: column $c done"
}

# Draw buses, rails and straps
foreach side {1 -1} {
    rrect $side metal4 $x_left $y_vrb [expr {$x_right}] [expr {$y_vrb + $bus_width}]
    rrect $side metal4 $x_left [expr {$y_shield - 0.15}] $x_right [expr {$y_shield + 0.15}]
    rrect $side metal4 $x_left $y_vrt [expr {$x_right}] [expr {$y_vrt + $bus_width}]
    foreach xs [list [expr {$x_left + 0.6}] [expr {$x_right - 1.6}]] {
        rrect $side via3 [expr {$xs - 0.1}] [expr {$y_vrt + 0.9}] [expr {$xs + 0.1}] [expr {$y_vrt + 1.1}]
    }
    foreach xs [list [expr {$x_left + 1.6}] [expr {$x_right - 2.6}]] {
        rrect $side via3 [expr {$xs - 0.1}] [expr {$y_vrb + 0.9}] [expr {$xs + 0.1}] [expr {$y_vrb + 1.1}]
    }
    foreach y [list $y_back $y_ahead] {
        rrect $side via3 [expr {$x_left + 1.5}] [expr {$y - 0.1}] [expr {$x_left + 1.7}] [expr {$y + 0.1}]
    }
    rrect $side via3 [expr {$columns * $pitch + 0.4}] [expr {$y_back - 0.1}] [expr {$columns * $pitch + 0.6}] [expr {$y_back + 0.1}]
    rrect $side metal3 [expr {$columns * $pitch + 0.35}] [expr {$y_ahead - 0.15}] [expr {$columns * $pitch + 0.65}] [expr {$y_back + 0.15}]
}
foreach xs [list [expr {$x_left + 0.6}] [expr {$x_right - 1.6}]] {
    rect metal3 [expr {$xs - 0.3}] [expr {-$y_vrt - $bus_width}] [expr {$xs + 0.3}] [expr {$y_vrt + $bus_width}]
}
foreach xs [list [expr {$x_left + 1.6}] [expr {$x_right - 2.6}]] {
    rect metal3 [expr {$xs - 0.3}] [expr {-$y_vrb - $bus_width}] [expr {$xs + 0.3}] [expr {$y_vrb + $bus_width}]
}
rect metal4 $x_left -0.3 $x_right 0.3
rect metal5 $x_left -1.3 $x_right 1.3

# Label the ports on metal
label_on metal4 $x_left [expr {$y_vrt}] [expr {$x_left + 2.0}] [expr {$y_vrt + $bus_width}] VRT 1
label_on metal4 $x_left [expr {$y_vrb}] [expr {$x_left + 2.0}] [expr {$y_vrb + $bus_width}] VRB 1
label_on metal3 [expr {$columns * $pitch + 0.35}] $y_ahead [expr {$columns * $pitch + 0.65}] $y_back OUTP 1
label_on metal3 [expr {$columns * $pitch + 0.35}] [expr {-$y_back}] [expr {$columns * $pitch + 0.65}] [expr {-$y_ahead}] OUTN 1
label_on metal4 $x_left -0.3 [expr {$x_left + 2.0}] 0.3 VDD 1
label_on metal5 $x_left 0.5 [expr {$x_left + 2.0}] 1.3 VSS 1

# Write the layout
select top cell
puts "jj_array: bounding box [box values] um"
drc catchup
puts "jj_array: Magic DRC count [drc list count total]"
gds write jj_array.gds
save jj_array
puts "jj_array: wrote jj_array.gds"
quit -noprompt
