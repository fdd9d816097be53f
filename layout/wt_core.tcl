# Wiltune resonator core layout

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out

# Read one size of one instance from a netlist, in um for lengths
proc netlist_size {path instance key} {
    set file [open [file join $::root $path]]
    set text [read $file]
    close $file
    foreach line [split $text "\n"] {
        if {[string equal -nocase [lindex $line 0] $instance]} {
            foreach word $line {
                if {[regexp -nocase "^${key}=(\[0-9.eE+-\]+)(u?)\$" $word -> value micro]} {
                    return [expr {$value + 0.0}]
                }
            }
        }
    }
    error "$path: no $key on $instance"
}

# Sizes from the schematic
set fixed(1) [netlist_size spice/wt_core.spice XF1P w]
set fixed(2) [netlist_size spice/wt_core.spice XF2P w]
set pair_w [netlist_size build/xschem/wt_ngm.spice XM1 w]
set pair_l [netlist_size build/xschem/wt_ngm.spice XM1 l]
set pair_ng [expr {int([netlist_size build/xschem/wt_ngm.spice XM1 ng])}]
set var_w [netlist_size build/xschem/wt_var.spice XM1 w]
set var_l [netlist_size build/xschem/wt_var.spice XM1 l]
set var_ng [expr {int([netlist_size build/xschem/wt_var.spice XM1 ng])}]
foreach bit {0 1 2} {
    set bank_cap($bit) [netlist_size build/xschem/wt_bank.spice XC${bit}P w]
    set switch_w($bit) [netlist_size build/xschem/wt_bank.spice XM$bit w]
    set switch_ng($bit) [expr {int([netlist_size build/xschem/wt_bank.spice XM$bit ng])}]
}
set switch_l [netlist_size build/xschem/wt_bank.spice XM0 l]
set bias_w [netlist_size build/xschem/wt_bank.spice XR0P w]
set bias_l [netlist_size build/xschem/wt_bank.spice XR0P l]
set inv_nw [netlist_size build/xschem/wt_bank.spice XMN0 w]
set inv_pw [netlist_size build/xschem/wt_bank.spice XMP0 w]
set inv_l [netlist_size build/xschem/wt_bank.spice XMN0 l]

# Coupling sections: arms per side and tank, midpoint resistors, switch and its driver
set sections {A B C0 C1}
set tags [dict create A A B B C0 0 C1 1]
set drivers [dict create B BW C0 CW0 C1 CW1]
foreach section $sections {
    set tag [dict get $tags $section]
    foreach side {P N} {
        foreach tank {1 2} {
            set arm($section$side$tank) [netlist_size spice/wt_core.spice X$section$side$tank w]
        }
        set res_len($section$side) [netlist_size spice/wt_core.spice XR$tag$side l]
        set res_width($section$side) [netlist_size spice/wt_core.spice XR$tag$side w]
    }
    if {[dict exists $drivers $section]} {
        set switch_width($section) [netlist_size spice/wt_core.spice XS$tag w]
        set switch_length($section) [netlist_size spice/wt_core.spice XS$tag l]
        set driver_nw($section) [netlist_size spice/wt_core.spice XMN$tag w]
        set driver_pw($section) [netlist_size spice/wt_core.spice XMP$tag w]
        set driver_l($section) [netlist_size spice/wt_core.spice XMN$tag l]
    }
}

# Floor plan, um from the centre (d outward along x, h outward along y)
set row 2.9              ;# middle-band device rows at y = +-row
set pair_pitch 4.0       ;# pair array, one half device per slot
set bar_h {8.0 30.0}     ;# TopMetal2 tank bar, 22 um wide for about 0.5 mohm per um
set mim_h0 11.5          ;# lower edge of every MIM in the band above the devices
set var_d 41.0           ;# varactor centre
set switch_d {63.0 77.0 96.0}
set res_d 108.0          ;# first bias resistor strip
set inv_d 124.0
set edge_h 52.5          ;# VSS bus along the top and bottom edges
set line_end [expr {$inv_d + 7.0}]
set stack_d 23.0         ;# pair bus stacks up to the bar

# Coupling network on the axis, sections stacked outward from the band, switched ones first
set section_order {B C1 C0 A}
set section_space 2.0
set res_top 50.3         ;# highest resistor head, under the VSS bus
set strip_pitch 1.0
set column_d0 2.8        ;# innermost resistor column
set gate_x [dict create B -1.3 C0 1.3 C1 1.9]
set cross_x [dict create B 0.0 C0 0.62 C1 -0.62]
set cross_w [dict create B 0.44 C0 0.3 C1 0.3]
set drain_x -2.0
set driver_h 7.0         ;# switch driver row between the band and the first section

# Place each section by its largest arm
set h $mim_h0
foreach section $section_order {
    set arm_max($section) [tcl::mathfunc::max {*}[lmap key [array names arm $section??] {set arm($key)}]]
    set section_h($section) [expr {$h + $arm_max($section) / 2.0}]
    set h [expr {$h + $arm_max($section) + $section_space}]
}
set network_top [expr {$h - $section_space}]

# Fold each resistor into an odd number of strips that end below the VSS bus
foreach section $section_order {
    set length [tcl::mathfunc::max $res_len(${section}P) $res_len(${section}N)]
    set room [expr {$res_top - $section_h($section) + 0.15 - 0.86}]
    set count [expr {int(ceil($length / $room - 1e-9))}]
    set strips($section) [expr {$count % 2 ? $count : $count + 1}]
}

# Give each resistor adjacent columns on the side with more room
set used(-1) 0
set used(1) 0
foreach section [lsort -command {apply {{a b} {expr {$::strips($b) - $::strips($a)}}}} $section_order] {
    set side [expr {$used(1) <= $used(-1) ? 1 : -1}]
    set columns($section) {}
    for {set k 0} {$k < $strips($section)} {incr k} {
        lappend columns($section) [expr {$side * ($column_d0 + ($used($side) + $k) * $strip_pitch)}]
    }
    incr used($side) $strips($section)
}
set gap_half [expr {$column_d0 + (max($used(-1), $used(1)) - 1) * $strip_pitch + 0.6}]

# Tank bars start beyond the widest arm, and the fixed MIMs start under their inner ends
set bar_d0 0.0
foreach section $section_order {
    set bar_d0 [expr {max($bar_d0, $gap_half + $arm_max($section) + 2.1)}]
}
set spine_d [expr {$bar_d0 + 10.0}]
set strip_h [expr {[lindex $bar_h 1] + 5.0}]
if {$bar_d0 > $stack_d - 1.2} {
    error "coupling network needs the bars to start at [format %.2f $bar_d0] um, past the pair stacks"
}
foreach tank {1 2} {
    set fixed_d($tank) [expr {$bar_d0 + 0.5 + $fixed($tank) / 2.0}]
    set tall_top($tank) [expr {max($mim_h0 + $fixed($tank) - 0.3, $network_top)}]
    set clearance [expr {[lindex $switch_d 0] - $bank_cap(0) / 2.0 - $fixed_d($tank) - $fixed($tank) / 2.0 - 1.2}]
    if {$clearance < 1.0} {
        error "fixed MIM of tank $tank reaches the first bank MIM"
    }
}

# Half devices for the common-centroid pair array, A drains P, B drains N
set pair_order {dummy A1 B2 B1 A2 A2 B1 B2 A1 dummy}

proc on_grid {value} {return [expr {round($value * 200.0) / 200.0}]}

# Paint a box in cell coordinates
proc gbox {layer x1 y1 x2 y2} {
    set xa [on_grid [expr {min($x1, $x2)}]]
    set xb [on_grid [expr {max($x1, $x2)}]]
    set ya [on_grid [expr {min($y1, $y2)}]]
    set yb [on_grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Paint a box in tank coordinates (mirrored by sx and sy)
proc tbox {layer d1 h1 d2 h2} {
    gbox $layer [expr {$::sx * $d1}] [expr {$::sy * $h1}] [expr {$::sx * $d2}] [expr {$::sy * $h2}]
}

# Paint a box centred on a point
proc cbox {layer x y w h} {
    gbox $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Label a port on metal
proc port_label {name layer x y w h} {
    cbox $layer $x $y $w $h
    cbox $layer $x $y $w $h
    label $name c $layer
    select area label
    port make
    select clear
}

# Place a kit device with its bounding box centred on a point
proc place {name device x y flipx flipy args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    if {$flipx} {sideways}
    if {$flipy} {upsidedown}
    select cell $name
    set bbox [box values]
    set llx [on_grid [expr {$x - ([lindex $bbox 2] - [lindex $bbox 0]) / 2.0}]]
    set lly [on_grid [expr {$y - ([lindex $bbox 3] - [lindex $bbox 1]) / 2.0}]]
    move to ${llx}um ${lly}um
    select clear
}

# Position of a device terminal label
proc pin_at {name terminal} {
    goto $name/$terminal
    set values [box values]
    return [list [lindex $values 0] [lindex $values 1]]
}

# Substrate or well tap with its Metal1
proc tap {kind xa ya xb yb} {
    set x1 [expr {min($xa, $xb)}]
    set x2 [expr {max($xa, $xb)}]
    set y1 [expr {min($ya, $yb)}]
    set y2 [expr {max($ya, $yb)}]
    set diff [expr {$kind eq "psc" ? "psd" : "nsd"}]
    gbox $diff [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    gbox m1 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    gbox $kind $x1 $y1 $x2 $y2
}

# Via stack from TopMetal2 down to Metal5, square
proc top_stack {x y size} {
    cbox m5 $x $y $size $size
    cbox m6 $x $y $size $size
    cbox m7 $x $y $size $size
    cbox via5 $x $y [expr {$size - 0.7}] [expr {$size - 0.7}]
    cbox via6 $x $y [expr {$size - 0.2}] [expr {$size - 0.2}]
}

# Via stack between two metals at a point, lowest first
proc low_stack {x y lower upper {size 0.4}} {
    set vias {via1 via2 via3 via4}
    for {set level $lower} {$level <= $upper} {incr level} {
        cbox m$level $x $y $size $size
    }
    for {set level $lower} {$level < $upper} {incr level} {
        cbox [lindex $vias [expr {$level - 1}]] $x $y 0.26 0.26
    }
}

# Strap a multi-finger MOS: Metal3 bars for drain, source and both gate
# rows, returns strip positions and bar heights
proc mos_bars {name nf w {same 0}} {
    lassign [pin_at $name D0] x0 yc
    lassign [pin_at $name S1] x1 -
    set pitch [expr {$x1 - $x0}]
    set gate [expr {$w / 2.0 + 0.22}]
    set xa [expr {min($x0, $x0 + $nf * $pitch) - 0.35}]
    set xb [expr {max($x0, $x0 + $nf * $pitch) + 0.35}]
    if {$same} {
        set drain $yc
        set source $yc
        for {set strip 0} {$strip <= $nf} {incr strip} {
            cbox m2 [expr {$x0 + $strip * $pitch}] $yc 0.24 0.72
        }
    } else {
        set drain [expr {$yc + 0.4}]
        set source [expr {$yc - 0.4}]
    }
    gbox m3 $xa [expr {$drain - 0.15}] $xb [expr {$drain + 0.15}]
    gbox m3 $xa [expr {$source - 0.15}] $xb [expr {$source + 0.15}]
    foreach side {1 -1} {
        set yg [expr {$yc + $side * $gate}]
        gbox m3 $xa [expr {$yg - 0.15}] $xb [expr {$yg + 0.15}]
        for {set strip 0} {$strip < $nf} {incr strip} {
            cbox via2 [expr {$x0 + ($strip + 0.5) * $pitch}] $yg 0.2 0.2
        }
    }
    for {set strip 0} {$strip <= $nf} {incr strip} {
        set x [expr {$x0 + $strip * $pitch}]
        if {$strip % 2 == 0} {
            cbox via2 $x $drain 0.2 0.26
        } else {
            cbox via2 $x $source 0.2 0.26
        }
    }
    return [list $xa $xb $yc $drain $source [expr {$yc + $gate}] [expr {$yc - $gate}]]
}

# Metal4 strap down a column, with via3 on chosen Metal3 bars
proc strap {x y1 y2 bars} {
    gbox m4 [expr {$x - 0.2}] [expr {$y1 - 0.25}] [expr {$x + 0.2}] [expr {$y2 + 0.25}]
    foreach y $bars {
        cbox via3 $x $y 0.26 0.26
    }
}

drc off
snap internal
cellname create wt_core
load wt_core
select top cell

# Common-centroid pair array on the axis, both tanks
set bus_y [dict create T1P 2.7 T2P 4.0 CS1 5.3 T1N -2.7 T2N -4.0 CS2 -5.3]
set pair_nf [expr {$pair_ng / 2}]
set pair_finger [expr {$pair_w / $pair_ng}]
set slots [llength $pair_order]
for {set slot 0} {$slot < $slots} {incr slot} {
    set role [lindex $pair_order $slot]
    set x [expr {($slot - ($slots - 1) / 2.0) * $pair_pitch}]
    place xp$slot sg13_lv_nmos $x 0 0 0 w $pair_finger l $pair_l nf $pair_nf guard 0 conn_gates 1
    lassign [mos_bars xp$slot $pair_nf $pair_finger] xa xb yc drain source gtop gbot

    # Tie the dummies to a substrate tap outside the array
    if {$role eq "dummy"} {
        set side [expr {$x < 0 ? -1 : 1}]
        set tap [expr {$x + $side * 2.6}]
        tap psc [expr {$tap - 0.25}] -1.6 [expr {$tap + 0.25}] 1.6
        foreach y [list $drain $source $gtop $gbot] {
            gbox m3 $x [expr {$y - 0.15}] $tap [expr {$y + 0.15}]
            low_stack $tap $y 1 3
        }
        continue
    }

    # Drain, gate and source of each half to its bus
    set tank [string index $role 1]
    if {[string index $role 0] eq "A"} {
        set drain_net T${tank}P
        set gate_net T${tank}N
    } else {
        set drain_net T${tank}N
        set gate_net T${tank}P
    }
    foreach {offset net bars} [list -0.68 $drain_net [list $drain] 0 $gate_net [list $gtop $gbot] \
            0.68 CS$tank [list $source]] {
        set y [dict get $bus_y $net]
        set ends [concat $bars $y]
        strap [expr {$x + $offset}] [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] $bars
        cbox via4 [expr {$x + $offset}] $y 0.26 0.26
    }
}

# Pair buses, each running toward its own tank
set array_half [expr {($slots - 1) / 2.0 * $pair_pitch - 0.5}]
dict for {net y} $bus_y {
    set tank [string index $net end-1]
    if {[string match CS* $net]} {
        gbox m5 -$array_half [expr {$y - 0.4}] $array_half [expr {$y + 0.4}]
        port_label $net m5 0 $y 1.0 0.8
        continue
    }
    set side [expr {$tank == 1 ? -1 : 1}]
    set end [expr {$side * $stack_d}]
    gbox m5 [expr {-$side * $array_half}] [expr {$y - 0.4}] $end [expr {$y + 0.4}]
    set up [expr {$y > 0 ? 1 : -1}]
    gbox m5 [expr {$end - 1.2}] $y [expr {$end + 1.2}] [expr {$up * 9.9}]
    top_stack $end [expr {$up * 8.7}] 2.4
}

# Control lines on TopMetal1 across the core
set lines [dict create B0 -4.92 B1 -1.64 B2 1.64 VDDA 4.92]
dict for {net y} $lines {
    gbox m6 -$line_end [expr {$y - 0.82}] $line_end [expr {$y + 0.82}]
    port_label $net m6 0 $y 1.64 1.64
}

# Tuning line along the axis
gbox m5 [expr {-$var_d - 16.0}] -0.4 [expr {$var_d + 16.0}] 0.4
port_label VTUNE m5 0 0 1.0 0.8


# One tank, drawn for tank 2 and mirrored for tank 1
proc tank {tank} {
    global sx sy
    foreach name {fixed bank_cap switch_w switch_ng row bar_h bar_d0 mim_h0 var_d var_w var_l var_ng
            switch_d switch_l fixed_d tall_top spine_d strip_h line_end res_d inv_d edge_h bias_w bias_l inv_nw inv_pw
            inv_l lines} {
        upvar #0 $name $name
    }
    set sx [expr {$tank == 1 ? -1 : 1}]
    set flipx [expr {$sx < 0}]
    set res_l [expr {$bias_l / 2.0}]
    set half [expr {$fixed($tank) / 2.0}]
    set fixed_edge [expr {$fixed_d($tank) + $half}]

    foreach side {P N} {
        set sy [expr {$side eq "P" ? 1 : -1}]
        set flipy [expr {$sy < 0}]
        set net T$tank$side

        # Tank bar on TopMetal2 out to the port on the macro edge, with a spine up the inner end
        # and a strip over the fixed MIM's upper part, slotted so that no piece is over 30 um wide
        tbox m7 $bar_d0 [lindex $bar_h 0] $line_end [lindex $bar_h 1]
        tbox m7 $bar_d0 [lindex $bar_h 0] $spine_d $tall_top($tank)
        tbox m7 $bar_d0 $strip_h $fixed_edge $tall_top($tank)
        port_label $net m7 [expr {$sx * ($line_end - 1.0)}] [expr {$sy * ([lindex $bar_h 0] + [lindex $bar_h 1]) / 2.0}] \
            2.0 [expr {[lindex $bar_h 1] - [lindex $bar_h 0]}]

        # Fixed MIM beside the coupling network, bottom plate up to the VSS edge bus
        place xf$tank$side cap_cmim [expr {$sx * $fixed_d($tank)}] [expr {$sy * ($mim_h0 + $half)}] \
            $flipx $flipy w $fixed($tank) l $fixed($tank) wmax 80 lmax 80
        foreach {x2 y1 y2} [list $fixed_edge $mim_h0 [lindex $bar_h 1] $spine_d [lindex $bar_h 1] $strip_h \
                $fixed_edge $strip_h [expr {$mim_h0 + 2 * $half}]] {
            tbox via6 [expr {$fixed_d($tank) - $half + 0.4}] [expr {$y1 + 0.5}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}]
        }
        tbox m5 [expr {$fixed_d($tank) - $half - 0.6}] [expr {$mim_h0 + 2 * $half}] \
            [expr {$fixed_edge + 0.6}] [expr {$edge_h - 1.6}]
        tbox m5 0 [expr {$edge_h - 1.6}] [expr {$fixed_edge + 0.6}] $edge_h
        foreach d {9.0 26.0 44.0} {
            set y [expr {$sy * ($edge_h - 0.8)}]
            tap psc [expr {$sx * $d - 0.3}] [expr {$y - 0.3}] [expr {$sx * $d + 0.3}] [expr {$y + 0.3}]
            low_stack [expr {$sx * $d}] $y 1 5
        }

        # Bank MIMs above their switches, switch halves on both rows
        foreach bit {0 1 2} {
            set d [lindex $switch_d $bit]
            set c $bank_cap($bit)
            place xc$tank$side$bit cap_cmim [expr {$sx * $d}] [expr {$sy * ($mim_h0 + $c / 2.0)}] \
                $flipx $flipy w $c l $c
            tbox via6 [expr {$d - $c / 2.0 + 0.4}] [expr {$mim_h0 + 0.4}] \
                [expr {$d + $c / 2.0 - 0.4}] [expr {min($mim_h0 + $c - 0.4, [lindex $bar_h 1] - 0.5)}]
            set nf [expr {$switch_ng($bit) / 2}]
            place xs$tank$side$bit sg13_lv_nmos [expr {$sx * $d}] [expr {$sy * $row}] $flipx $flipy \
                w [expr {$switch_w($bit) / $switch_ng($bit)}] l $switch_l nf $nf guard 0 conn_gates 1
            set switch($side$bit) [mos_bars xs$tank$side$bit $nf [expr {$switch_w($bit) / $switch_ng($bit)}]]
        }

        # Varactor half: gate straps up to the tank, channel straps down to VTUNE
        place xv$tank$side sg13_lv_nmos [expr {$sx * $var_d}] [expr {$sy * $row}] $flipx $flipy \
            w [expr {$var_w / $var_ng}] l $var_l nf $var_ng guard 0 conn_gates 1 viasrc 50 viadrn 50
        lassign [mos_bars xv$tank$side $var_ng [expr {$var_w / $var_ng}] 1] xa xb yc channel - gtop gbot
        lassign [pin_at xv$tank$side D0] x0
        lassign [pin_at xv$tank$side S1] x1
        for {set strip 0} {$strip <= $var_ng} {incr strip} {
            set x [expr {$x0 + $strip * ($x1 - $x0)}]
            if {$strip % 2 == 0} {
                strap $x [expr {min(0, $channel)}] [expr {max(0, $channel)}] [list $channel]
                cbox via4 $x 0 0.26 0.26
            } else {
                set top [expr {$sy * 6.5}]
                strap $x [expr {min($gbot, $top)}] [expr {max($gtop, $top)}] [list $gtop $gbot]
                cbox via4 $x $top 0.26 0.26
            }
        }
        set span [expr {abs($xb - $xa) / 2.0}]
        tbox m5 [expr {$var_d - $span}] 6.0 [expr {$var_d + $span}] 9.9
        foreach offset {-12.0 -4.0 4.0 12.0} {
            top_stack [expr {$sx * ($var_d + $offset)}] [expr {$sy * 8.7}] 2.4
        }

        # Bias resistors, each two strips joined at the outer end
        foreach bit {0 1 2} {
            foreach part {a b} offset {0.0 2.0} {
                set d [expr {$res_d + 4.0 * $bit + $offset}]
                place xr$tank$side$bit$part rppd [expr {$sx * $d}] [expr {$sy * (1.6 + ($res_l + 0.86) / 2.0)}] \
                    $flipx $flipy w $bias_w l $res_l guard 0 bar 0
                set ends [list [pin_at xr$tank$side$bit$part R1] [pin_at xr$tank$side$bit$part R2]]
                set ends [lsort -real -index 1 -command {apply {{a b} {expr {abs($a) < abs($b) ? -1 : 1}}}} $ends]
                set inner($bit$part) [lindex $ends 0]
                set outer($bit$part) [lindex $ends 1]
            }
            lassign $outer(${bit}a) xa ya
            lassign $outer(${bit}b) xb
            gbox m2 [expr {$xa - 0.18}] [expr {$ya - 0.145}] [expr {$xb + 0.18}] [expr {$ya + 0.145}]

            # Switch node line to the outermost strap of its switch
            lassign $inner(${bit}a) xa ya
            set y [expr {$sy * (4.75 + 0.6 * $bit)}]
            gbox m2 [expr {$xa - 0.15}] $ya [expr {$xa + 0.15}] [expr {$y + $sy * 0.2}]
            cbox via2 $xa $y 0.26 0.26
            set line_to($side$bit) [list $xa $y]
            set gate_inner($side$bit) $inner(${bit}b)
        }
    }

    # Switch straps joining both halves, drain to the P bank plate, source to the N one
    foreach bit {0 1 2} {
        lassign $switch(P$bit) xa xb ycp drainp sourcep gtopp gbotp
        lassign $switch(N$bit) - - ycn drainn sourcen gtopn gbotn
        set d [lindex $switch_d $bit]
        set x1 [expr {min($xa, $xb)}]
        set x2 [expr {max($xa, $xb)}]
        set line [dict get $lines B$bit]
        foreach sy {1 -1} {
            gbox m5 $x1 [expr {$sy * 6.0}] $x2 [expr {$sy * ($mim_h0 + 0.5)}]
        }
        set outermost {}
        for {set xg [expr {$x1 + 0.35}]} {$xg + 1.56 <= $x2} {set xg [expr {$xg + 2.04}]} {
            strap $xg $drainn 6.5 [list $drainn $drainp]
            cbox via4 $xg 6.5 0.26 0.26
            set gates [list $gtopp $gbotp $gtopn $gbotn]
            set ends [concat $gates $line]
            strap [expr {$xg + 0.68}] [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] $gates
            cbox via4 [expr {$xg + 0.68}] $line 0.26 0.26
            cbox m5 [expr {$xg + 0.68}] $line 1.4 1.4
            cbox via5 [expr {$xg + 0.68}] $line 0.7 0.7
            strap [expr {$xg + 1.36}] -6.5 $sourcep [list $sourcep $sourcen]
            cbox via4 [expr {$xg + 1.36}] -6.5 0.26 0.26
            lappend outermost $xg
        }
        set edge [expr {$sx > 0 ? [tcl::mathfunc::max {*}$outermost] : [tcl::mathfunc::min {*}$outermost]}]
        foreach side {P N} offset {0.0 1.36} {
            lassign $line_to($side$bit) xr y
            set xs [expr {$edge + $offset}]
            gbox m3 [expr {$xs - $sx * 0.25}] [expr {$y - 0.15}] [expr {$xr + $sx * 0.25}] [expr {$y + 0.15}]
            cbox via3 $xs $y 0.26 0.26
        }
    }

    # Substrate taps along the axis between the rows
    tap psc [expr {$sx * 24.0}] -0.25 [expr {$sx * ($res_d - 2.0)}] 0.25

    # Bit inverters driving the resistor strips, one row each
    set tap_d [expr {$inv_d - 1.8}]
    set well_d [expr {$inv_d + 5.3}]
    tap psc [expr {$sx * $tap_d - 0.25}] -4.5 [expr {$sx * $tap_d + 0.25}] 4.5

    # The inverter sources need a metal path to VSS, not only the substrate
    low_stack [expr {$sx * $tap_d}] 4.3 1 4
    gbox m4 [expr {$sx * $tap_d - 0.2}] 4.05 [expr {$sx * $tap_d + 0.2}] [expr {$edge_h - 0.55}]
    cbox via4 [expr {$sx * $tap_d}] [expr {$edge_h - 0.8}] 0.26 0.26
    gbox m5 0 [expr {$edge_h - 1.6}] [expr {$sx * ($tap_d + 0.5)}] $edge_h
    gbox nwell [expr {$sx * ($inv_d + 1.6)}] -5.0 [expr {$sx * ($inv_d + 6.4)}] 5.7
    tap nsc [expr {$sx * $well_d - 0.25}] -4.5 [expr {$sx * $well_d + 0.25}] 5.2
    low_stack [expr {$sx * $well_d}] [dict get $lines VDDA] 1 4
    cbox via4 [expr {$sx * $well_d}] [dict get $lines VDDA] 0.26 0.26
    cbox m5 [expr {$sx * $well_d}] [dict get $lines VDDA] 1.4 1.4
    cbox via5 [expr {$sx * $well_d}] [dict get $lines VDDA] 0.7 0.7
    foreach bit {0 1 2} {
        set y [expr {3.2 * ($bit - 1)}]
        place xin$tank$bit sg13_lv_nmos [expr {$sx * $inv_d}] $y [expr {$sx > 0}] 0 \
            w $inv_nw l $inv_l nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 botc 0
        place xip$tank$bit sg13_lv_pmos [expr {$sx * ($inv_d + 3.0)}] [expr {$y - 0.25}] [expr {$sx < 0}] 0 \
            w $inv_pw l $inv_l nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 botc 0 diffcov 80
        lassign [pin_at xin$tank$bit D] ndx ndy
        lassign [pin_at xin$tank$bit S] nsx nsy
        lassign [pin_at xin$tank$bit G] ngx ngy
        lassign [pin_at xip$tank$bit D] pdx pdy
        lassign [pin_at xip$tank$bit S] psx psy
        lassign [pin_at xip$tank$bit G] pgx pgy
        gbox m1 $ndx [expr {$y - 0.4}] $pdx [expr {$y + 0.05}]
        set xg [expr {$sx * ($inv_d + 2.0)}]
        gbox m1 $ngx [expr {$ngy - 0.1}] $xg [expr {$ngy + 0.1}]
        gbox m1 $xg [expr {$pgy - 0.1}] $pgx [expr {$pgy + 0.1}]
        gbox m1 [expr {$xg - 0.1}] [expr {min($ngy, $pgy) - 0.1}] [expr {$xg + 0.1}] [expr {max($ngy, $pgy) + 0.1}]
        gbox m1 [expr {$sx * $tap_d}] [expr {$nsy - 0.15}] $nsx [expr {$nsy + 0.15}]
        gbox m1 $psx [expr {$psy - 0.15}] [expr {$sx * $well_d}] [expr {$psy + 0.15}]

        # Input from its control line
        set line [dict get $lines B$bit]
        low_stack $xg $pgy 1 4
        gbox m4 [expr {$xg - 0.2}] [expr {min($pgy, $line) - 0.25}] [expr {$xg + 0.2}] [expr {max($pgy, $line) + 0.25}]
        cbox via4 $xg $line 0.26 0.26
        cbox m5 $xg $line 1.4 1.4
        cbox via5 $xg $line 0.7 0.7

        # Output to both resistor strips
        set xo [expr {$sx * ($inv_d + 1.0)}]
        set yo [expr {$y - 0.12}]
        low_stack $xo $yo 1 3
        lassign $gate_inner(P$bit) xb ypb
        lassign $gate_inner(N$bit) - ynb
        gbox m2 [expr {$xb - 0.15}] [expr {min($ynb, $yo - 0.2)}] [expr {$xb + 0.15}] [expr {max($ypb, $yo + 0.2)}]
        cbox via2 $xb $yo 0.26 0.26
        gbox m3 [expr {$xb - $sx * 0.25}] [expr {$yo - 0.15}] $xo [expr {$yo + 0.15}]
    }
}

tank 1
tank 2

# Cuts in a drawn via box, as the GDS writer places them (border, size, space)
proc cuts {kind width height} {
    lassign [dict get {via5 {0.1 0.42 0.42} via6 {0.5 0.9 1.06}} $kind] border size space
    set across [expr {int(floor(($width - 2 * $border + $space) / ($size + $space) + 1e-9))}]
    set down [expr {int(floor(($height - 2 * $border + $space) / ($size + $space) + 1e-9))}]
    return [expr {max($across, 0) * max($down, 0)}]
}

# An arm whose top plate holds no TopVia2 gets a TopMetal1 tab
proc arm_tab {w} {
    return [expr {[cuts via6 [expr {$w - 0.92}] [expr {$w - 0.92}]] == 0}]
}

# Coupling network, one side at a time
proc network {side} {
    global sx sy
    foreach name {section_order section_h arm res_len res_width switch_width switch_length arm_max
            columns gap_half bar_d0 gate_x cross_x drain_x edge_h section_space} {
        upvar #0 $name $name
    }
    set sy [expr {$side eq "P" ? 1 : -1}]
    set flipy [expr {$sy < 0}]
    foreach section $section_order {
        set h $section_h($section)
        set y [expr {$sy * $h}]

        # Arms, top plates strapped to their tank bars on TopMetal2
        foreach tank {1 2} {
            set sx [expr {$tank == 1 ? -1 : 1}]
            set w $arm($section$side$tank)
            set d [expr {$gap_half + $w / 2.0}]
            set inner [expr {$w / 2.0 - 0.36}]
            place xa$section$side$tank cap_cmim [expr {$sx * $d}] $y [expr {$sx < 0}] $flipy w $w l $w
            if {[arm_tab $w]} {
                # Too small for a TopVia2 on the plate, so take TopMetal1 out to one beside it
                set tab_end [expr {$d + $w / 2.0 + 3.0}]
                tbox m6 [expr {$d - $inner}] [expr {$h - 1.0}] $tab_end [expr {$h + 1.0}]
                tbox m7 [expr {$d - $inner}] [expr {$h - 1.0}] [expr {$bar_d0 + 0.5}] [expr {$h + 1.0}]
                tbox via6 [expr {$tab_end - 2.0}] [expr {$h - 1.0}] $tab_end [expr {$h + 1.0}]
            } else {
                tbox m7 [expr {$d - $inner}] [expr {$h - $inner}] [expr {$bar_d0 + 0.5}] [expr {$h + $inner}]
                tbox via6 [expr {$d - $inner + 0.1}] [expr {$h - $inner + 0.1}] \
                    [expr {$d + $inner - 0.1}] [expr {$h + $inner - 0.1}]
            }
        }

        # Midpoint bridge between the two bottom plates
        set half [expr {min($arm($section${side}1), $arm($section${side}2)) / 2.0 + 0.6}]
        gbox m5 -$gap_half [expr {$y - $half}] $gap_half [expr {$y + $half}]

        # Switch under the P bridge, its source line crossing the band to the N bridge
        if {[info exists switch_width($section)]} {
            set x [dict get $cross_x $section]
            if {$side eq "P"} {
                set width $switch_width($section)
                set count [expr {int(ceil($width / max($arm_max($section) - 1.0, 2.0) - 1e-9))}]
                while {abs($width / $count * 100.0 - round($width / $count * 100.0)) > 1e-6} {incr count}
                if {$width / $count < 2.0} {
                    set count [expr {max(1, int(floor($width / 2.0 + 1e-9)))}]
                }
                set finger [expr {$width / $count}]
                place xs$section sg13_lv_nmos 0 $y 0 0 w $finger l $switch_length($section) \
                    nf $count guard 0 conn_gates 1
                lassign [mos_bars xs$section $count $finger] - - - drain source gtop gbot
                foreach bar [list $drain $source $gtop $gbot] {
                    gbox m3 [expr {$drain_x - 0.2}] [expr {$bar - 0.15}] 2.15 [expr {$bar + 0.15}]
                }
                cbox via3 $drain_x $drain 0.26 0.26
                cbox m4 $drain_x $drain 0.4 0.4
                cbox via4 $drain_x $drain 0.26 0.26
                cbox via3 $x $source 0.26 0.26
                foreach bar [list $gtop $gbot] {
                    cbox via3 [dict get $gate_x $section] $bar 0.26 0.26
                }
                set ::switch_source($section) $source

                # Substrate tie in the gap on the band side of the section, for latch-up
                set tie [expr {$h - $arm_max($section) / 2.0 - $section_space / 2.0}]
                tap psc -1.2 [expr {$tie - 0.15}] 1.2 [expr {$tie + 0.15}]
                set ::switch_gate($section) $gtop
            } else {
                cbox m4 $x $y 0.4 0.4
                cbox via4 $x $y 0.26 0.26
            }
        }

        # Midpoint resistor, strips in series outward, its last head up to the VSS edge bus
        set xs $columns($section)
        set count [llength $xs]
        set length [expr {round($res_len($section$side) / $count * 100.0) / 100.0}]
        for {set k 0} {$k < $count} {incr k} {
            set name xr$section$side$k
            set center [expr {$h - 0.15 + ($length + 0.86) / 2.0}]
            place $name rppd [lindex $xs $k] [expr {$sy * $center}] 0 $flipy \
                w $res_width($section$side) l $length guard 0 bar 0
            set ends [lsort -real -index 1 -command {apply {{a b} {expr {abs($a) < abs($b) ? -1 : 1}}}} \
                [list [pin_at $name R1] [pin_at $name R2]]]
            set near($k) [lindex $ends 0]
            set far($k) [lindex $ends 1]
        }
        low_stack {*}$near(0) 2 5
        for {set k 0} {$k < $count - 1} {incr k} {
            if {$k % 2 == 0} {
                lassign $far($k) xa ya
                lassign $far([expr {$k + 1}]) xb
            } else {
                lassign $near($k) xa ya
                lassign $near([expr {$k + 1}]) xb
            }
            gbox m2 [expr {$xa - 0.18}] [expr {$ya - 0.145}] [expr {$xb + 0.18}] [expr {$ya + 0.145}]
        }
        lassign $far([expr {$count - 1}]) x y
        low_stack $x $y 2 4
        gbox m4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$sy * ($edge_h - 0.5)}]
        cbox via4 $x [expr {$sy * ($edge_h - 0.8)}] 0.26 0.26
    }
}

network P
network N

# The N side's resistors end on the bottom VSS bus, so tie it to the top one with metal,
# on Metal4 through a free gap of the pair array
set tie_x [expr {($slots / 2 - 1) * $pair_pitch}]
gbox m4 [expr {$tie_x - 0.15}] [expr {0.5 - $edge_h}] [expr {$tie_x + 0.15}] [expr {$edge_h - 0.5}]
foreach sy {1 -1} {
    cbox via4 $tie_x [expr {$sy * ($edge_h - 0.8)}] 0.26 0.26
}

# Switch source lines on Metal4 across the pair array, in its middle gap
foreach {section x} $cross_x {
    set half [expr {[dict get $cross_w $section] / 2.0}]
    gbox m4 [expr {$x - $half}] -[expr {$section_h($section) + 0.2}] [expr {$x + $half}] [expr {$switch_source($section) + 0.2}]
}

# Switch drivers in one row above the band on the P side, bank inverter cells
set driver_x [dict create B -17.0 C0 -7.5 C1 3.0]
set run_h [dict create B 6.1 C0 6.88 C1 8.1]
set vss_h 5.7
set vdda_h 8.6
foreach section {B C0 C1} {
    set tag [dict get $tags $section]
    set x0 [dict get $driver_x $section]
    set y $driver_h
    set tap_x [expr {$x0 - 1.8}]
    set well_x [expr {$x0 + 5.3}]
    tap psc [expr {$tap_x - 0.25}] [expr {$y - 0.8}] [expr {$tap_x + 0.25}] [expr {$y + 0.8}]
    gbox nwell [expr {$x0 + 1.6}] [expr {$y - 1.7}] [expr {$x0 + 6.4}] [expr {$y + 1.5}]
    tap nsc [expr {$well_x - 0.25}] [expr {$y - 1.0}] [expr {$well_x + 0.25}] [expr {$y + 1.0}]
    place xdn$tag sg13_lv_nmos $x0 $y 1 0 w $driver_nw($section) l $driver_l($section) nf 1 guard 0 \
        viasrc 0 viadrn 0 viagate 0 botc 0
    place xdp$tag sg13_lv_pmos [expr {$x0 + 3.0}] [expr {$y - 0.25}] 0 0 w $driver_pw($section) \
        l $driver_l($section) nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 botc 0 diffcov 80
    lassign [pin_at xdn$tag D] ndx ndy
    lassign [pin_at xdn$tag S] nsx nsy
    lassign [pin_at xdn$tag G] ngx ngy
    lassign [pin_at xdp$tag D] pdx pdy
    lassign [pin_at xdp$tag S] psx psy
    lassign [pin_at xdp$tag G] pgx pgy
    gbox m1 $ndx [expr {$y - 0.4}] $pdx [expr {$y + 0.05}]
    set xg [expr {$x0 + 2.0}]
    gbox m1 $ngx [expr {$ngy - 0.1}] $xg [expr {$ngy + 0.1}]
    gbox m1 $xg [expr {$pgy - 0.1}] $pgx [expr {$pgy + 0.1}]
    gbox m1 [expr {$xg - 0.1}] [expr {min($ngy, $pgy) - 0.1}] [expr {$xg + 0.1}] [expr {max($ngy, $pgy) + 0.1}]
    gbox m1 $tap_x [expr {$nsy - 0.15}] $nsx [expr {$nsy + 0.15}]
    gbox m1 $psx [expr {$psy - 0.15}] $well_x [expr {$psy + 0.15}]

    # Input pin on Metal5 over the gate
    low_stack $xg $pgy 1 5
    port_label [dict get $drivers $section] m5 $xg $pgy 0.6 0.6

    # Output up its gate line
    set xo [expr {$x0 + 1.0}]
    set yo [expr {$y - 0.12}]
    set run [dict get $run_h $section]
    set x [dict get $gate_x $section]
    low_stack $xo $yo 1 3
    gbox m3 [expr {$xo - 0.15}] [expr {min($yo, $run) - 0.15}] [expr {$xo + 0.15}] [expr {max($yo, $run) + 0.15}]
    gbox m3 [expr {min($x, $xo) - 0.15}] [expr {$run - 0.15}] [expr {max($x, $xo) + 0.15}] [expr {$run + 0.15}]
    cbox via3 $x $run 0.26 0.26
    gbox m4 [expr {$x - 0.15}] [expr {$run - 0.25}] [expr {$x + 0.15}] [expr {$switch_gate($section) + 0.25}]

    # Sources: the substrate tap down to the VSS bar, the well tap up to VDDA on TopMetal1
    gbox m1 [expr {$tap_x - 0.25}] [expr {$vss_h - 0.2}] [expr {$tap_x + 0.25}] $y
    low_stack $tap_x $vss_h 1 2
    gbox m1 [expr {$well_x - 0.25}] $y [expr {$well_x + 0.25}] [expr {$vdda_h + 0.2}]
    low_stack $well_x $vdda_h 1 5
    cbox m5 $well_x $vdda_h 1.4 1.4
    cbox via5 $well_x $vdda_h 0.7 0.7
    gbox m6 [expr {$well_x - 0.82}] [dict get $lines VDDA] [expr {$well_x + 0.82}] [expr {$vdda_h + 0.82}]
}

# Driver VSS bar on Metal2, up to the bottom plate of tank 1's fixed P MIM
set vss_x [expr {min([dict get $driver_x B] - 1.8, -$bar_d0 - 1.0)}]
gbox m2 [expr {$vss_x - 0.2}] [expr {$vss_h - 0.15}] [expr {[dict get $driver_x C1] - 1.6}] [expr {$vss_h + 0.15}]
low_stack $vss_x $vss_h 2 4
gbox m4 [expr {$vss_x - 0.2}] $vss_h [expr {$vss_x + 0.2}] [expr {$mim_h0 + 0.5}]
cbox via4 $vss_x [expr {$mim_h0 + 0.3}] 0.26 0.26

port_label VSS m5 0 [expr {$edge_h - 0.8}] 1.0 1.0

# Series wiring resistance of each tank side
# Sheet and via resistances are the typical ones of the kit's Magic extraction
# (libs.tech/magic/ihp-sg13g2-extract.tech, resist and contact lines), MIM
# capacitance is cap_carea of cap_typ (libs.tech/ngspice/models/cornerCAP.lib),
# and MOS gate capacitance uses toxo of sg13_lv_nmos (sg13g2_moslv_mod.lib).
set sheet [dict create m3 0.088 m4 0.088 m5 0.088 m6 0.018 m7 0.011]
set cut [dict create via3 9.0 via4 9.0 via5 2.2 via6 1.1]
set mim_density 1.5e-3   ;# pF per um2
set oxide 15.41e-3       ;# pF per um2, 3.9 eps0 / 2.24 nm

proc via_r {kind width height} {
    set count [cuts $kind $width $height]
    if {$count == 0} {
        error "no $kind cut fits in [format %.2f $width] x [format %.2f $height] um"
    }
    return [expr {[dict get $::cut $kind] / $count}]
}

# TopMetal2 bar between two distances from the axis, the spine and strip left out
proc bar_r {d1 d2} {
    upvar #0 bar_h bar_h sheet sheet
    return [expr {[dict get $sheet m7] * ($d2 - $d1) / ([lindex $bar_h 1] - [lindex $bar_h 0])}]
}

# Each drop is lumped at its centre and weighted by its share of the side's
# capacitance squared, because the loss is sum(I^2 R) with I = j omega C V.
proc side_resistance {tank} {
    foreach name {fixed bank_cap switch_d fixed_d bar_h mim_h0 var_d var_w var_l var_ng pair_w pair_l
            section_order arm gap_half bar_d0 spine_d strip_h stack_d line_end sheet cut mim_density oxide} {
        upvar #0 $name $name
    }
    set stack [expr {[via_r via6 2.2 2.2] + [via_r via5 1.7 1.7]}]
    set drops {}

    # Fixed MIM through its three TopVia2 arrays, bank MIMs through theirs
    set across [expr {$fixed($tank) - 0.9}]
    set top [expr {$mim_h0 + $fixed($tank)}]
    set count [expr {[cuts via6 $across [expr {[lindex $bar_h 1] - $mim_h0 - 1.0}]] \
        + [cuts via6 [expr {$spine_d - $fixed_d($tank) + $fixed($tank) / 2.0 - 0.9}] [expr {$strip_h - [lindex $bar_h 1] - 1.0}]] \
        + [cuts via6 $across [expr {$top - $strip_h - 1.0}]]}]
    lappend drops [list $fixed_d($tank) [expr {$mim_density * $fixed($tank) ** 2}] [expr {[dict get $cut via6] / $count}]]
    foreach bit {0 1 2} {
        set c $bank_cap($bit)
        lappend drops [list [lindex $switch_d $bit] [expr {$mim_density * $c ** 2}] \
            [via_r via6 [expr {$c - 0.8}] [expr {min($c - 0.8, [lindex $bar_h 1] - 0.9 - $mim_h0)}]]]
    }

    # Varactor: four stacks, then one Metal4 strap per gate pair with its via4 and two via3
    set straps [expr {$var_ng / 2}]
    set strap_r [expr {[dict get $cut via4] + [dict get $cut via3] / 2.0 + [dict get $sheet m4] * 4.0 / 0.4}]
    lappend drops [list $var_d [expr {$oxide * $var_w * $var_l}] [expr {$stack / 4.0 + $strap_r / $straps}]]

    # Pair: one stack, its Metal5 bus, four straps
    set bus_r [expr {[dict get $sheet m5] * $stack_d / 0.8}]
    lappend drops [list $stack_d [expr {$oxide * $pair_w * $pair_l}] [expr {$stack + $bus_r + $strap_r / 4.0}]]

    # Coupling arms: with the midpoint at 0 V in the antiphase mode each arm carries its
    # own current, through its TopVia2 array and its strap in from the bar
    foreach section $section_order {
        set w $arm(${section}P$tank)
        if {[arm_tab $w]} {
            set path [expr {[via_r via6 2.0 2.0] + [dict get $sheet m6] * ($w / 2.0 + 2.0) / 2.0 \
                + [dict get $sheet m7] * ($bar_d0 - $gap_half - $w - 2.0) / 2.0}]
        } else {
            set path [expr {[via_r via6 [expr {$w - 0.92}] [expr {$w - 0.92}]] \
                + [dict get $sheet m7] * ($bar_d0 - $gap_half - $w / 2.0) / ($w - 0.72)}]
        }
        lappend drops [list $bar_d0 [expr {$mim_density * $w ** 2}] $path]
    }

    set total 0.0
    foreach drop $drops {set total [expr {$total + [lindex $drop 1]}]}
    set r 0.0
    foreach drop $drops {
        lassign $drop d c drop_r
        set r [expr {$r + $drop_r * ($c / $total) ** 2}]
    }

    # Bar from the port on the edge inward, each stretch carrying all that lies beyond it
    set position $line_end
    set feeding $total
    foreach drop [lsort -real -decreasing -index 0 $drops] {
        lassign $drop d c
        set r [expr {$r + [bar_r $d $position] * ($feeding / $total) ** 2}]
        set feeding [expr {$feeding - $c}]
        set position $d
    }
    return [list $r $total]
}

set params {}
foreach tank {1 2} {
    lassign [side_resistance $tank] r total
    foreach side {p n} {
        set rw(t$tank$side) $r
        lappend params "rw_t$tank$side=[format %.4f $r]"
    }
    puts [format "wire tank %d: %.4f ohm per side to %.3f pF, %.3f mS at 2.44 GHz" $tank $r $total \
        [expr {1e3 * (2 * 3.14159265 * 2.44e9 * $total * 1e-12) ** 2 * $r}]]
}
set difference [expr {abs($rw(t1p) - $rw(t2p))}]
puts [format "wire difference between tanks: %.4f ohm (budget 0.25 per side, 0.05 between)" $difference]
set file [open [file join $out wt_core_wires.spice] w]
puts $file "* wt_core tank wiring resistance, port to capacitors, ohm"
puts $file ".param [join $params { }]"
close $file
puts [format "rw_t1p=%.4f rw_t1n=%.4f rw_t2p=%.4f rw_t2n=%.4f" $rw(t1p) $rw(t1n) $rw(t2p) $rw(t2n)]
if {$rw(t1p) > 0.25 || $rw(t2p) > 0.25 || $difference > 0.05} {
    puts "wire resistance over budget"
    exit 1
}

# Write the cell
select top cell
property FIXED_BBOX [box values]
cd $out
save wt_core.mag
gds write wt_core.gds
puts "wt_core: [box values] um, written to $out"
quit -noprompt
