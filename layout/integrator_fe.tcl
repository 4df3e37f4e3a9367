# Magic exits with status 0 after a script error, so the script runs itself
# inside catch to fail make.
if {![info exists building]} {
    set building 1
    if {[catch {source [info script]} message]} {
        puts stderr "integrator_fe layout: $message"
        exit 1
    }
    exit 0
}

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir [file join $out gen]
addpath [file join $out gen]
crashbackups stop
drc off
snap internal

# GEOMETRY
proc U {x} { return [expr {int(round($x * 200.0))}] }
proc um {n} { return [expr {$n / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [U $x1] [U $y1] [U $x2] [U $y2]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# ROUTING RULES (um)
set track_width 0.4
set track_pitch 0.8
set stub_width 0.2
set fet_margin 0.6
set mim_margin 1.25         ;# capm.11 keeps other metal3 1.34 um from a MIM
set device_gap 0.6
set mim_pitch 5.7           ;# unit pitch, from capm.11 between neighbouring plates
set mim_gap 1.6
set row_gap 0.6

# Quiet nets run beside nothing but quiet nets of their own group, with an
# empty track or a wider gap towards anything else: the summing nodes and
# the top plates that join them in p2, and the OTA gates.
set quiet [dict create sump P cs_tp P topp P sumn N cs_tn N topn N gatep G gaten G]
proc group_of {net} {
    if {[dict exists $::quiet $net]} { return [dict get $::quiet $net] }
    return ""
}

# Each side's bottom plates keep to that side's bus too, so the layout stays
# mirror-symmetric, and vss runs in both buses as a screen.
set side_of [dict create cs_bp P outp P cs_bn N outn N]
foreach bit {5 4 3 2 1 0} {
    dict set side_of b${bit}p P
    dict set side_of b${bit}n N
}

# KIT DEVICES
# Each generator cell is saved once so that its shapes can be read back for
# the pin positions.
array set cell_of {}
array set shapes {}

proc read_mag {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set layers [dict create]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list [um $x1] [um $y1] [um $x2] [um $y2]]
        }
    }
    return $layers
}

proc layer_rects {layers names} {
    set result {}
    foreach name $names {
        if {[dict exists $layers $name]} { lappend result {*}[dict get $layers $name] }
    }
    return $result
}

proc device_cell {model args} {
    global cell_of shapes out
    set key "$model $args"
    if {[info exists cell_of($key)]} { return $cell_of($key) }
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$args]
    load $name
    save [file join $out gen $name]
    set shapes($name) [read_mag [file join $out gen $name.mag]]
    set cell_of($key) $name
    return $name
}

# Gate contacts only on top, so that drains and sources can leave downwards.
# Fingers shorter than 0.26 um force alternating contacts, so such devices
# are drawn with one finger.
proc fet_cell {model w l nf} {
    set finger [expr {$w / double($nf)}]
    return [device_cell $model w $finger l $l nf $nf guard 1 topc 1 botc 0 \
        full_metal 1 viagb 0 viagt 0 viagl 0 viagr 0]
}

proc mim_cell {side} {
    return [device_cell cap_mim_m3_1 w $side l $side]
}

proc fet_geometry {name} {
    global shapes
    set layers $shapes($name)
    set strips {}
    foreach r [lsort -real -index 0 [layer_rects $layers {ndiffc pdiffc}]] {
        lassign $r x1 y1 x2 y2
        lappend strips [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
    }
    set gates {}
    foreach r [lsort -real -index 0 [layer_rects $layers {polycont}]] {
        lassign $r x1 y1 x2 y2
        lappend gates [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    set ring [bounds [layer_rects $layers {locali psubdiffcont nsubdiffcont}]]
    set well {}
    if {[dict exists $layers nwell]} { set well [bounds [dict get $layers nwell]] }
    return [dict create strips $strips gates $gates ring $ring well $well]
}

proc mim_geometry {name} {
    global shapes
    set layers $shapes($name)
    set pad [lindex [dict get $layers mimcapcontact] 0]
    set contact [lindex [dict get $layers via3] 0]
    lassign $pad x1 y1 x2 y2
    set top [list [expr {($x1 + $x2) / 2.0}] [expr {$y1 + 0.2}]]
    lassign $contact x1 y1 x2 y2
    set bottom [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    set plate [bounds [dict get $layers metal3]]
    lassign [bounds [dict get $layers metal4]] x1 y1 x2 y2
    return [dict create top $top bottom $bottom plate $plate metal4 [list $x1 $x2] \
        pad_top [expr {$y2 - 0.2}] pad $pad contact $contact]
}

# ROWS
# Rows are stacked bottom up, each with a channel of metal3 tracks below it.
# In a FET row every device keeps its own tap ring; drains, sources and taps
# drop to the channel below on metal2 and gates rise to the channel above. In
# a MIM row both plates drop (or rise) to a channel on metal4. Tracks of one
# net in different channels are joined by vertical metal4 trunks.
set rows {}

proc fet_row {name body devices} {
    global rows
    set items {}
    foreach line [split $devices \n] {
        set line [string trim $line]
        if {$line eq ""} { continue }
        if {[llength $line] != 8} { error "row $name: bad device line '$line'" }
        lassign $line inst model w l nf d g s
        lappend items [dict create inst $inst model $model w $w l $l nf $nf d $d g $g s $s]
    }
    lappend rows [dict create name $name kind FET body $body items $items]
}

proc mim_row {name side units} {
    global rows
    lappend rows [dict create name $name kind MIM side $side items $units]
}

proc place_rows {} {
    global rows device_gap mim_pitch mim_gap
    set placed {}
    foreach row $rows {
        set x 0.0
        set height 0
        set items {}
        if {[dict get $row kind] eq "MIM"} {
            foreach unit [dict get $row items] {
                lassign $unit inst side top bottom
                set cell [mim_cell $side]
                set g [mim_geometry $cell]
                lassign [dict get $g plate] px1 py1 px2 py2
                set pitch [expr {$side < 3 ? $mim_pitch : $px2 - $px1 + $mim_gap}]
                lappend items [dict create inst $inst cell $cell x [expr {$x - $px1}] \
                    dy [expr {-$py1}] geometry $g top $top bottom $bottom]
                set height [expr {max($height, $py2 - $py1)}]
                set x [expr {$x + $pitch}]
            }
        } else {
            foreach device [dict get $row items] {
                set cell [fet_cell [dict get $device model] [dict get $device w] \
                    [dict get $device l] [dict get $device nf]]
                set g [fet_geometry $cell]
                lassign [dict get $g ring] rx1 ry1 rx2 ry2
                dict set device cell $cell
                dict set device geometry $g
                dict set device x [expr {$x - $rx1}]
                dict set device dy [expr {-$ry1}]
                lappend items $device
                set height [expr {max($height, $ry2 - $ry1)}]
                set x [expr {$x + ($rx2 - $rx1) + $device_gap}]
            }
        }
        dict set row items $items
        dict set row height $height
        dict set row width $x
        lappend placed $row
    }
    set rows $placed
}

# Pins as {net x y side kind}, y above the row baseline
proc row_pins {row} {
    set pins {}
    foreach item [dict get $row items] {
        set g [dict get $item geometry]
        set x [dict get $item x]
        set dy [dict get $item dy]
        if {[dict get $row kind] eq "MIM"} {
            set side [dict get $row side]
            lassign [dict get $g top] tx ty
            if {$side eq "up"} { set ty [dict get $g pad_top] }
            lassign [dict get $g bottom] bx by
            lappend pins [list [dict get $item top] [expr {$x + $tx}] [expr {$dy + $ty}] $side plate]
            lappend pins [list [dict get $item bottom] [expr {$x + $bx}] [expr {$dy + $by}] $side plate]
            continue
        }
        set index 0
        foreach strip [dict get $g strips] {
            lassign $strip sx sy1 sy2
            set net [expr {$index % 2 == 0 ? [dict get $item d] : [dict get $item s]}]
            lappend pins [list $net [expr {$x + $sx}] [expr {$dy + $sy1 + 0.13}] down strip]
            incr index
        }
        foreach gate [dict get $g gates] {
            lassign $gate gx gy
            lappend pins [list [dict get $item g] [expr {$x + $gx}] [expr {$dy + $gy}] up gate]
        }
        lassign [dict get $g ring] rx1 ry1 rx2 ry2
        lappend pins [list [dict get $row body] [expr {$x + $rx1 + 0.085}] \
            [expr {$dy + $ry1 + 0.085}] down tap]
    }
    return $pins
}

# TRACK ASSIGNMENT
# First fit by left end, quiet nets first. Intervals in a slot keep 0.5 um
# apart, and beside a quiet net the neighbouring slots hold only its own
# group over its length (with 1 um to spare). below is the top slot of
# whatever lies underneath, as {left right group} intervals.
proc pack {intervals {below {}}} {
    set slots {}
    set slot_of [dict create]
    set ordered {}
    foreach interval $intervals {
        set net [lindex $interval 0]
        set rank [expr {[group_of $net] ne "" ? 0 : 1}]
        lappend ordered [list $rank {*}$interval]
    }
    set ordered [lsort -integer -index 0 [lsort -real -index 2 $ordered]]
    foreach interval $ordered {
        lassign $interval rank net left right
        set group [group_of $net]
        for {set k 0} {1} {incr k} {
            while {[llength $slots] <= $k + 1} { lappend slots {} }
            set free 1
            foreach other [lindex $slots $k] {
                lassign $other a b
                if {$left < $b + 0.5 && $right > $a - 0.5} { set free 0; break }
            }
            foreach j [list [expr {$k - 1}] [expr {$k + 1}]] {
                if {!$free} { break }
                set neighbours [expr {$j < 0 ? $below : [lindex $slots $j]}]
                foreach other $neighbours {
                    lassign $other a b g
                    if {$g eq $group} { continue }
                    if {$left < $b + 1.0 && $right > $a - 1.0} { set free 0; break }
                }
            }
            if {$free} { break }
        }
        lset slots $k [concat [lindex $slots $k] [list [list $left $right $group]]]
        dict set slot_of $net $k
    }
    set used 0
    for {set k 0} {$k < [llength $slots]} {incr k} {
        if {[llength [lindex $slots $k]]} { set used [expr {$k + 1}] }
    }
    return [list $slot_of $used [expr {$used ? [lindex $slots [expr {$used - 1}]] : {}}]]
}

proc row_margin {row} {
    global fet_margin mim_margin
    if {[dict get $row kind] eq "MIM"} { return $mim_margin }
    return $fet_margin
}

# Channel c lies under row c. Its lower tracks take the gates rising from
# row c-1 and its upper tracks the pins dropping from row c, so stubs from
# above and below never meet.
proc route {ports} {
    global rows track_width track_pitch row_gap quiet side_of
    set count [llength $rows]

    # pins by channel and group
    set groups [dict create]
    set uses [dict create]
    for {set r 0} {$r < $count} {incr r} {
        foreach pin [row_pins [lindex $rows $r]] {
            lassign $pin net x y side kind
            if {$side eq "down"} { set key "$r high" } else { set key "[expr {$r + 1}] low" }
            dict lappend groups $key [list $net $x $y $r $kind]
            dict set uses $net $key 1
        }
    }

    # Nets seen in more than one place are joined by a vertical metal4 trunk.
    # Among FET rows it runs near the middle of the net's pins. Each side's
    # plates and summing node go to that side's bus at the edge, vss to both,
    # and other nets that must cross a MIM row to the right one.
    set trunk_nets [dict create]
    set placed_trunks {}
    set pin_x [dict create]
    dict for {key pins} $groups {
        foreach pin $pins { dict lappend pin_x [lindex $pin 0] [lindex $pin 1] }
    }
    set width 0
    foreach row $rows { set width [expr {max($width, [dict get $row width])}] }
    set plate_stubs [dict create]
    dict for {key pins} $groups {
        foreach pin $pins {
            if {[lindex $pin 4] eq "plate"} { dict lappend plate_stubs [lindex $key 0] [lindex $pin 1] }
        }
    }
    dict for {net keys} $uses {
        if {[dict size $keys] < 2 && [lsearch -exact $ports $net] < 0} { continue }
        set group [group_of $net]
        set side $group
        if {[dict exists $side_of $net]} { set side [dict get $side_of $net] }
        set bus [expr {$side eq "P" ? "left" : "right"}]
        if {$net eq "vss"} {
            dict set trunk_nets $net both
            continue
        }
        if {$side eq "P" || $side eq "N"} {
            dict set trunk_nets $net $bus
            continue
        }
        set channels [lsort -integer -unique [lmap key [dict keys $keys] {lindex $key 0}]]
        set first [lindex $channels 0]
        set last [lindex $channels end]
        set over_fets 1
        for {set r $first} {$r < $last} {incr r} {
            if {[dict get [lindex $rows $r] kind] ne "FET"} { set over_fets 0 }
        }
        if {!$over_fets} {
            dict set trunk_nets $net $bus
            continue
        }
        set xs [lsort -real [dict get $pin_x $net]]
        set home [lindex $xs [expr {[llength $xs] / 2}]]
        set chosen ""
        for {set step 0} {$step < 2 * $width / 0.05} {incr step} {
            set x [expr {$home + 0.05 * ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
            if {$x < 0.4 || $x > $width} { continue }
            set free 1
            dict for {c xs} $plate_stubs {
                if {$c < $first || $c > $last} { continue }
                foreach sx $xs {
                    if {abs($x - $sx) < 0.8} { set free 0; break }
                }
            }
            foreach other $placed_trunks {
                if {!$free} { break }
                lassign $other ox a b onet
                set gap [expr {$group ne [group_of $onet] ? 2.0 : 0.8}]
                if {abs($x - $ox) < $gap && $first <= $b && $last >= $a} { set free 0; break }
            }
            if {$free} { set chosen $x; break }
        }
        if {$chosen eq ""} {
            dict set trunk_nets $net $bus
        } else {
            lappend placed_trunks [list $chosen $first $last $net]
            dict set trunk_nets $net $chosen
        }
    }
    foreach net $ports {
        if {![dict exists $trunk_nets $net]} { dict set trunk_nets $net left }
    }

    # tracks
    set tracks {}
    set slots [dict create]
    for {set c 0} {$c <= $count} {incr c} {
        set base 0
        set below {}
        foreach group {low high} {
            set key "$c $group"
            set spans [dict create]
            if {[dict exists $groups $key]} {
                foreach pin [dict get $groups $key] {
                    lassign $pin net x
                    if {[dict exists $spans $net]} {
                        lassign [dict get $spans $net] left right
                        dict set spans $net [list [expr {min($left, $x)}] [expr {max($right, $x)}]]
                    } else {
                        dict set spans $net [list $x $x]
                    }
                }
            }
            set intervals {}
            dict for {net span} $spans {
                lassign $span left right
                if {[dict exists $trunk_nets $net]} {
                    set trunk [dict get $trunk_nets $net]
                    if {$trunk eq "left" || $trunk eq "both"} { set left -1e6 }
                    if {$trunk eq "right" || $trunk eq "both"} { set right 1e6 }
                    if {$trunk ni {left right both}} {
                        set left [expr {min($left, $trunk)}]
                        set right [expr {max($right, $trunk)}]
                    }
                } elseif {$left == $right} {
                    error "net $net has a single pin"
                }
                dict set spans $net [list $left $right]
                lappend intervals [list $net [expr {$left - 0.2}] [expr {$right + 0.2}]]
            }
            lassign [pack $intervals $below] slot_of used top_slot
            if {$used} { set below $top_slot }
            dict for {net slot} $slot_of {
                set trunk [expr {[dict exists $trunk_nets $net] ? [dict get $trunk_nets $net] : "none"}]
                dict set slots "$key $net" [expr {$base + $slot}]
                lappend tracks [list $c $net [expr {$base + $slot}] {*}[dict get $spans $net] $trunk]
            }
            incr base $used
        }
        dict set slots "count $c" $base
    }

    # heights, bottom up
    set y 0.0
    set channel_y {}
    set placed {}
    for {set c 0} {$c <= $count} {incr c} {
        set below [expr {$c > 0 ? [row_margin [lindex $rows [expr {$c - 1}]]] : $row_gap}]
        set above [expr {$c < $count ? [row_margin [lindex $rows $c]] : $row_gap}]
        set n [dict get $slots "count $c"]
        set first [expr {$y + $below + $track_width / 2.0}]
        lappend channel_y $first
        if {$n > 0} {
            set y [expr {$first + ($n - 1) * $track_pitch + $track_width / 2.0 + $above}]
        } else {
            set y [expr {$y + $below + $above}]
        }
        if {$c < $count} {
            set row [lindex $rows $c]
            dict set row y $y
            lappend placed $row
            set y [expr {$y + [dict get $row height]}]
        }
    }
    set rows $placed
    return [dict create groups $groups slots $slots tracks $tracks channel_y $channel_y \
        trunk_nets $trunk_nets height $y width $width]
}

# DRAWING
proc draw {plan ports} {
    global probes
    global rows track_pitch stub_width
    set channel_y [dict get $plan channel_y]
    set slots [dict get $plan slots]
    set trunk_nets [dict get $plan trunk_nets]
    set top [dict get $plan height]

    # bus trunk spans; a port with no pin gets a short spare trunk above the rows
    set spans [dict create]
    set local_trunks [dict create]
    foreach track [dict get $plan tracks] {
        lassign $track c net slot left right trunk
        set y [expr {[lindex $channel_y $c] + $slot * $track_pitch}]
        if {$trunk eq "none"} { continue }
        if {$trunk ni {left right both}} {
            dict lappend local_trunks $net [list $trunk $y]
            continue
        }
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] y1 y2
            dict set spans $net [list [expr {min($y1, $y)}] [expr {max($y2, $y)}]]
        } else {
            dict set spans $net [list $y $y]
        }
    }
    dict for {net side} $trunk_nets {
        if {$side ni {left right both}} { continue }
        if {![dict exists $spans $net]} {
            dict set spans $net [list [expr {$top + 1.0}] [expr {$top + 3.0}]]
        }
        lassign [dict get $spans $net] y1 y2
        if {$y2 - $y1 < 2.0} { dict set spans $net [list $y1 [expr {$y1 + 2.0}]] }
    }

    # Each bus holds, from the outer edge in: the quiet nets of its side, an
    # empty column, vss stretched over their height, an empty column and the
    # rest.
    set parts [dict create]
    foreach bus {left right} {
        foreach part {quiet rest} { dict set parts $bus $part {} }
    }
    dict for {net side} $trunk_nets {
        if {$side ni {left right}} { continue }
        set part [expr {[group_of $net] ne "" ? "quiet" : "rest"}]
        dict set parts $side $part [concat [dict get $parts $side $part] [list $net]]
    }
    set column_of [dict create]
    set columns [dict create]
    foreach bus {left right} {
        set quiet_span {1e9 -1e9}
        foreach net [dict get $parts $bus quiet] {
            lassign [dict get $spans $net] y1 y2
            lassign $quiet_span a b
            set quiet_span [list [expr {min($a, $y1)}] [expr {max($b, $y2)}]]
        }
        lassign [dict get $spans vss] y1 y2
        lassign $quiet_span a b
        dict set spans "vss $bus" [list [expr {min($a, $y1)}] [expr {max($b, $y2)}]]
        set next 0
        foreach part {quiet screen rest} {
            if {$part eq "screen"} {
                dict set column_of "vss $bus" [list $bus [expr {$next + 1}]]
                set next [expr {$next + 3}]
                continue
            }
            set intervals {}
            foreach net [dict get $parts $bus $part] {
                lassign [dict get $spans $net] y1 y2
                lappend intervals [list $net [expr {$y1 - 0.2}] [expr {$y2 + 0.2}]]
            }
            lassign [pack $intervals] slot_of used
            dict for {net slot} $slot_of { dict set column_of $net [list $bus [expr {$next + $slot}]] }
            incr next $used
        }
        dict set columns $bus $next
    }
    set xoff [expr {0.8 + [dict get $columns left] * $track_pitch + 1.0}]
    set right_x [expr {$xoff + [dict get $plan width] + 1.0}]
    set right_edge [expr {$right_x + 0.4 + ([dict get $columns right] - 1) * $track_pitch}]
    proc bus_x {place} {
        upvar xoff xoff right_edge right_edge
        lassign $place bus slot
        if {$bus eq "left"} { return [expr {0.8 + $slot * $::track_pitch}] }
        return [expr {$right_edge - $slot * $::track_pitch}]
    }

    # devices and n-wells
    foreach row $rows {
        set y [dict get $row y]
        set wells {}
        foreach item [dict get $row items] {
            set x [expr {[dict get $item x] + $xoff}]
            set dy [expr {$y + [dict get $item dy]}]
            box values 0 0 0 0
            getcell [dict get $item cell] child 0 0 parent [U $x] [U $dy]
            identify [dict get $item inst]
            if {[dict get $row kind] eq "FET"} {
                set well [dict get [dict get $item geometry] well]
                if {$well ne {}} {
                    lassign $well a b c d
                    lappend wells [list [expr {$x + $a}] [expr {$dy + $b}] [expr {$x + $c}] [expr {$dy + $d}]]
                }
            }
        }
        if {$wells ne {}} { rect nwell {*}[bounds $wells] }
    }

    # stubs
    dict for {key pins} [dict get $plan groups] {
        lassign $key c group
        foreach pin $pins {
            lassign $pin net x y r kind
            set x [expr {$x + $xoff}]
            set y [expr {$y + [dict get [lindex $rows $r] y]}]
            set ty [expr {[lindex $channel_y $c] + [dict get $slots "$key $net"] * $track_pitch}]
            if {$kind eq "plate"} {
                rect metal4 [expr {$x - 0.2}] [expr {min($y, $ty) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $ty) + 0.2}]
                square via3 $x $ty 0.32
                continue
            }
            switch $kind {
                tap {
                    square viali $x $y 0.17
                    square metal1 $x $y 0.32
                }
                gate {
                    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
                }
                strip {
                    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
                }
            }
            rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
            square via1 $x $y 0.26
            set h [expr {$stub_width / 2.0}]
            rect metal2 [expr {$x - $h}] [expr {min($y, $ty)}] [expr {$x + $h}] [expr {max($y, $ty)}]
            rect metal2 [expr {$x - 0.17}] [expr {$ty - 0.22}] [expr {$x + 0.17}] [expr {$ty + 0.22}]
            square via2 $x $ty 0.34
        }
    }

    # tracks
    foreach track [dict get $plan tracks] {
        lassign $track c net slot left right trunk
        set y [expr {[lindex $channel_y $c] + $slot * $track_pitch}]
        set x2 [expr {$right + $xoff + 0.2}]
        set x1 [expr {$left + $xoff - 0.2}]
        set place $net
        if {$trunk eq "both"} { set place "vss left" }
        if {$trunk eq "left" || $trunk eq "both"} {
            set tx [bus_x [dict get $column_of $place]]
            set x1 [expr {$tx - 0.2}]
            square via3 $tx $y 0.32
        }
        if {$trunk eq "both"} { set place "vss right" }
        if {$trunk eq "right" || $trunk eq "both"} {
            set tx [bus_x [dict get $column_of $place]]
            set x2 [expr {$tx + 0.2}]
            square via3 $tx $y 0.32
        }
        if {$trunk ni {left right both none}} {
            square via3 [expr {$trunk + $xoff}] $y 0.32
        }
        set x2 [expr {max($x2, $x1 + 0.8)}]
        rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    }

    # trunks among the rows
    dict for {net points} $local_trunks {
        set x [expr {[lindex $points 0 0] + $xoff}]
        set ys [lsort -real [lmap point $points {lindex $point 1}]]
        set y1 [expr {[lindex $ys 0] - 0.2}]
        set y2 [expr {max([lindex $ys end] + 0.2, $y1 + 0.8)}]
        rect metal4 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
        if {[lsearch -exact $ports $net] >= 0} {
            box values [U [expr {$x - 0.2}]] [U $y1] [U [expr {$x + 0.2}]] [U [expr {$y1 + 0.4}]]
            label $net c metal4
        } elseif {[dict exists $probes $net]} {
            box values [U [expr {$x - 0.2}]] [U $y1] [U [expr {$x + 0.2}]] [U [expr {$y1 + 0.4}]]
            label [dict get $probes $net] c metal4
        }
    }

    # bus trunks and port labels
    dict for {key place} $column_of {
        set net [lindex $key 0]
        lassign [dict get $spans $key] y1 y2
        set tx [bus_x $place]
        rect metal4 [expr {$tx - 0.2}] [expr {$y1 - 0.2}] [expr {$tx + 0.2}] [expr {$y2 + 0.2}]
        if {[lsearch -exact $ports $net] >= 0} {
            box values [U [expr {$tx - 0.2}]] [U [expr {$y2 - 0.6}]] [U [expr {$tx + 0.2}]] [U [expr {$y2 - 0.2}]]
            label $net c metal4
        } elseif {[dict exists $probes $net]} {
            box values [U [expr {$tx - 0.2}]] [U [expr {$y2 - 0.6}]] [U [expr {$tx + 0.2}]] [U [expr {$y2 - 0.2}]]
            label [dict get $probes $net] c metal4
        }
    }
    return $xoff
}

# PROBES
# Internal nets labelled with their flattened schematic names. signoff
# renames the extracted nets from the LVS match, but under a layout fault
# only labelled nets keep a name, and the model bench's DC servo reaches the
# first OTA's CMFB line as xota_cmfb. Every cascode sink hangs on that line,
# so an open servo leaves the OTA without a common mode.
set probes [dict create cmfb xota_cmfb]

# PORTS
set ports {up un x2p x2n sump sumn gatep gaten outp outn vcm g5 g4 g3 g2 g1 g0 test clear
    p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vbn vbnc vbp vbpc vdd vss}

# CMFB AND HOLD CAPACITORS
mim_row ota_caps up {
    {sense_p 5.14 outp cmfb}
    {fly_p   7.26 fly_p_o fly_p_c}
    {hold_p  20   hold_p vss}
    {hold_n  20   hold_n vss}
    {fly_n   7.26 fly_n_o fly_n_c}
    {sense_n 5.14 outn cmfb}
}

# OTA, CMFB AND INPUT SWITCHES
# The input pair is drawn as ABBA halves between the two halves of the tail.
# OTA fingers are long (about 40 um) because every finger is a device of its
# own in the extracted netlist, and the loop benches pay for each one. The
# Cs1 switches of the P side sit at the left end and those of the N side at
# the right end, next to their buses. The OTA's own clock complements are
# ota_p1b and ota_p2b, apart from the p1b and p2b pins.
fet_row ota_n vss {
    strp_n   nfet_01v8_lvt 4    0.15 1  cs_tp p1e vcm
    stsp_n   nfet_01v8_lvt 24   0.15 1  cs_tp p2 sump
    clrp_n   nfet_01v8_lvt 2    0.15 1  sump clear outp
    sbip_n   nfet_01v8_lvt 8    0.15 1  cs_bp smp up
    sbrp_n   nfet_01v8_lvt 24   0.15 1  cs_bp p2d vcm
    sbhp_n   nfet_01v8_lvt 2    0.15 1  cs_bp hld vcm
    hp_n     nfet_01v8_lvt 10   0.15 1  outp p1 hold_p
    fpo_n    nfet_01v8_lvt 0.5  0.15 1  outp p1 fly_p_o
    rpo_n    nfet_01v8_lvt 0.5  0.15 1  vcm p2 fly_p_o
    fpc      nfet_01v8_lvt 0.5  0.15 1  cmfb p1 fly_p_c
    rpc      nfet_01v8_lvt 0.5  0.15 1  vbn p2 fly_p_c
    i1n      nfet_01v8     1    0.15 1  ota_p1b p1 vss
    tail_a   nfet_01v8     388  1    8  tail vbn vss
    inp_a    nfet_01v8_lvt 100  0.3  2  fold_a gaten tail
    inn_a    nfet_01v8_lvt 100  0.3  2  fold_b gatep tail
    inn_b    nfet_01v8_lvt 100  0.3  2  fold_b gatep tail
    inp_b    nfet_01v8_lvt 100  0.3  2  fold_a gaten tail
    tail_b   nfet_01v8     388  1    8  tail vbn vss
    cm_a     nfet_01v8     66   0.5  2  sink_a cmfb vss
    nc_a     nfet_01v8     62   0.35 2  outn vbnc sink_a
    nc_b     nfet_01v8     62   0.35 2  outp vbnc sink_b
    cm_b     nfet_01v8     66   0.5  2  sink_b cmfb vss
    i2n      nfet_01v8     1    0.15 1  ota_p2b p2 vss
    rnc      nfet_01v8_lvt 0.5  0.15 1  vbn p2 fly_n_c
    fnc      nfet_01v8_lvt 0.5  0.15 1  cmfb p1 fly_n_c
    rno_n    nfet_01v8_lvt 0.5  0.15 1  vcm p2 fly_n_o
    fno_n    nfet_01v8_lvt 0.5  0.15 1  outn p1 fly_n_o
    hn_n     nfet_01v8_lvt 10   0.15 1  outn p1 hold_n
    sbhn_n   nfet_01v8_lvt 2    0.15 1  cs_bn hld vcm
    sbrn_n   nfet_01v8_lvt 24   0.15 1  cs_bn p2d vcm
    sbin_n   nfet_01v8_lvt 8    0.15 1  cs_bn smp un
    clrn_n   nfet_01v8_lvt 2    0.15 1  sumn clear outn
    stsn_n   nfet_01v8_lvt 24   0.15 1  cs_tn p2 sumn
    strn_n   nfet_01v8_lvt 4    0.15 1  cs_tn p1e vcm
}
fet_row ota_p vdd {
    strp_p   pfet_01v8_lvt 8    0.35 1  cs_tp p1eb vcm
    stsp_p   pfet_01v8_lvt 16   0.35 2  cs_tp p2b sump
    clrp_p   pfet_01v8_lvt 4    0.35 1  sump clearb outp
    sbip_p   pfet_01v8_lvt 16   0.35 2  cs_bp smpb up
    sbrp_p   pfet_01v8_lvt 16   0.35 2  cs_bp p2db vcm
    sbhp_p   pfet_01v8_lvt 4    0.35 1  cs_bp hldb vcm
    hp_p     pfet_01v8_lvt 20   0.35 2  outp ota_p1b hold_p
    fpo_p    pfet_01v8_lvt 1    0.35 1  outp ota_p1b fly_p_o
    rpo_p    pfet_01v8_lvt 1    0.35 1  vcm ota_p2b fly_p_o
    i1p      pfet_01v8     2    0.15 1  ota_p1b p1 vdd
    top_a1   pfet_01v8     484  1    10 fold_a vbp vdd
    top_b1   pfet_01v8     484  1    10 fold_b vbp vdd
    pc_a     pfet_01v8     99   0.5  2  outn vbpc fold_a
    pc_b     pfet_01v8     99   0.5  2  outp vbpc fold_b
    top_b2   pfet_01v8     484  1    10 fold_b vbp vdd
    top_a2   pfet_01v8     484  1    10 fold_a vbp vdd
    i2p      pfet_01v8     2    0.15 1  ota_p2b p2 vdd
    rno_p    pfet_01v8_lvt 1    0.35 1  vcm ota_p2b fly_n_o
    fno_p    pfet_01v8_lvt 1    0.35 1  outn ota_p1b fly_n_o
    hn_p     pfet_01v8_lvt 20   0.35 2  outn ota_p1b hold_n
    sbhn_p   pfet_01v8_lvt 4    0.35 1  cs_bn hldb vcm
    sbrn_p   pfet_01v8_lvt 16   0.35 2  cs_bn p2db vcm
    sbin_p   pfet_01v8_lvt 16   0.35 2  cs_bn smpb un
    clrn_p   pfet_01v8_lvt 4    0.35 1  sumn clearb outn
    stsn_p   pfet_01v8_lvt 16   0.35 2  cs_tn p2b sumn
    strn_p   pfet_01v8_lvt 8    0.35 1  cs_tn p1eb vcm
}

# DECODE AND SELECT INVERTERS
set decode_n {
    testi_n  nfet_01v8 0.42 0.15 1  testb test vss
    cleari_n nfet_01v8 0.42 0.15 1  clearb clear vss
    smp_na   nfet_01v8 1    0.15 1  smpb p1d smp_m
    smp_nb   nfet_01v8 1    0.15 1  smp_m testb vss
    smp_ni   nfet_01v8 2    0.15 1  smp smpb vss
    hld_na   nfet_01v8 1    0.15 1  hldb p1d hld_m
    hld_nb   nfet_01v8 1    0.15 1  hld_m test vss
    hld_ni   nfet_01v8 2    0.15 1  hld hldb vss
}
set decode_p {
    testi_p  pfet_01v8 0.84 0.15 1  testb test vdd
    cleari_p pfet_01v8 0.84 0.15 1  clearb clear vdd
    smp_pa   pfet_01v8 1    0.15 1  smpb p1d vdd
    smp_pb   pfet_01v8 1    0.15 1  smpb testb vdd
    smp_pi   pfet_01v8 4    0.15 1  smp smpb vdd
    hld_pa   pfet_01v8 1    0.15 1  hldb p1d vdd
    hld_pb   pfet_01v8 1    0.15 1  hldb test vdd
    hld_pi   pfet_01v8 4    0.15 1  hld hldb vdd
}

set logic_n $decode_n
set logic_p $decode_p
foreach bit {5 4 3 2 1 0} {
    append logic_n "
    gi${bit}_n nfet_01v8 0.42 0.15 1  g${bit}b g${bit} vss"
    append logic_p "
    gi${bit}_p pfet_01v8 0.84 0.15 1  g${bit}b g${bit} vdd"
}
fet_row logic_n vss $logic_n
fet_row logic_p vdd $logic_p

# BANK G SWITCHES
# Fingers stop at 16 um, since each one is a device of its own in the
# extracted netlist. The 48 um NMOS of the p2 paths are three single-finger
# devices: drawn as one device of two or more fingers, their gate stubs ran
# across the strips' metal2 (met2.2). Each side runs from its top-plate switches at the outer
# end, next to its bus, through the bottom bus switches to the bit switches.
proc bank_side {side bits} {
    set n "
    tr${side}_n nfet_01v8_lvt 8  0.15 1  top$side p1e vcm"
    foreach part {a b c} {
        append n "
    ts${side}_n$part nfet_01v8_lvt 16 0.15 1  top$side p2 sum$side"
    }
    append n "
    br${side}_n nfet_01v8_lvt 8  0.15 1  bus$side p1d vcm"
    foreach part {a b c} {
        append n "
    bd${side}_n$part nfet_01v8_lvt 16 0.15 1  bus$side p2d x2$side"
    }
    set p "
    tr${side}_p pfet_01v8_lvt 16 0.35 1  top$side p1eb vcm
    ts${side}_p pfet_01v8_lvt 32 0.35 2  top$side p2b sum$side
    br${side}_p pfet_01v8_lvt 16 0.35 1  bus$side p1db vcm
    bd${side}_p pfet_01v8_lvt 32 0.35 2  bus$side p2db x2$side"
    foreach bit $bits {
        set wn [dict get {5 16 4 8 3 4 2 2 1 1 0 0.84} $bit]    ;# select and hold NMOS
        set wp [expr {2 * $wn}]
        set nf [expr {$wp > 16 ? 2 : 1}]
        append n "
    s$bit${side}_n nfet_01v8_lvt $wn 0.15 1  b$bit$side g$bit bus$side
    h$bit${side}_n nfet_01v8_lvt $wn 0.15 1  b$bit$side g${bit}b vcm"
        append p "
    s$bit${side}_p pfet_01v8_lvt $wp 0.35 $nf  b$bit$side g${bit}b bus$side
    h$bit${side}_p pfet_01v8_lvt $wp 0.35 $nf  b$bit$side g$bit vcm"
    }
    return [list $n $p]
}
lassign [bank_side p {5 4 3 2 1 0}] bank_n bank_p
lassign [bank_side n {0 1 2 3 4 5}] right_n right_p
fet_row bank_n vss "$bank_n\n[join [lreverse [split $right_n \n]] \n]"
fet_row bank_p vdd "$bank_p\n[join [lreverse [split $right_p \n]] \n]"

# CAPACITOR ARRAY
# Cs1, Ci1 and the g bank share one 2.645 um unit. The core is 16 by 16 and
# point-symmetric about its centre (row r, column c against 15 - r, 15 - c),
# so each group's centroid is the array's, except bit 0, whose single P and N
# units sit next to the centre. Cs1 and Ci1 take whole rows of their own, so
# that the output (Ci1's bottom plates) never runs beside Cs1's bottom plates,
# which sit at vcm in p2: alternating them in a row coupled 95 fF between the
# two, a load on the output through all of p2, and rows of their own leave
# 35 fF. A ring of dummies surrounds it. Both plates
# of a dummy go to vss, because a floating plate leaves the operating point
# singular and ngspice then starts the transient without the benches' .ic
# values. Upper case is the P side, lower case the N side.
array set plates {
    S {cs_tp cs_bp}  s {cs_tn cs_bn}  I {sump outp}  i {sumn outn}
    A {topp b5p}     a {topn b5n}     B {topp b4p}   b {topn b4n}
    C {topp b3p}     c {topn b3n}     D {topp b2p}   d {topn b2n}
    E {topp b1p}     e {topn b1n}     F {topp b0p}   f {topn b0n}
    X {vss vss}
}
set unit_side 2.645
set core {
    SSSSSSSSSSSSSSSS
    ssssssssssssssss
    AAAAAAAAAAAAAAAA
    aaaaaaaaaaaaaaaa
    IIIIIIIIIIIIIIII
    iiiiiiiiiiiiiiii
    BBBBBBBBbbbbbbbb
    CcDdCcEFXeCcDdCc
    cCdDcCeXfEcCdDcC
    bbbbbbbbBBBBBBBB
    iiiiiiiiiiiiiiii
    IIIIIIIIIIIIIIII
    aaaaaaaaaaaaaaaa
    AAAAAAAAAAAAAAAA
    ssssssssssssssss
    SSSSSSSSSSSSSSSS
}
set core [lmap line $core {string trim $line}]
set ring [string repeat X 18]
set array_rows [list $ring {*}[lmap line $core {string cat X $line X}] $ring]
array set unit_count {}
set r 0
foreach line $array_rows {
    set units {}
    set c 0
    foreach letter [split $line ""] {
        lassign $plates($letter) top bottom
        lappend units [list unit_${r}_$c $unit_side $top $bottom]
        incr unit_count($letter)
        incr c
    }
    mim_row array_$r down $units
    incr r
}
foreach {letter expected} {S 32 s 32 I 32 i 32 A 32 a 32 B 16 b 16 C 8 c 8 D 4 d 4 E 2 e 2 F 1 f 1} {
    if {$unit_count($letter) != $expected} { error "array holds $unit_count($letter) units of $letter" }
}

# BUILD
place_rows
set plan [route $ports]
load integrator_fe
snap internal
set xoff [draw $plan $ports]

select top cell
set bbox [box values]
set width [expr {[um [lindex $bbox 2]] - [um [lindex $bbox 0]]}]
set height [expr {[um [lindex $bbox 3]] - [um [lindex $bbox 1]]}]
puts [format "integrator_fe: %.1f x %.1f um, %.0f um2" $width $height [expr {$width * $height}]]
foreach row $rows {
    puts [format "  %-10s y %7.2f  height %6.2f  width %7.2f" [dict get $row name] \
        [dict get $row y] [dict get $row height] [dict get $row width]]
}

# LAYOUT_DRC=1 in the environment adds Magic's full rules to the build
if {[info exists env(LAYOUT_DRC)] && $env(LAYOUT_DRC)} {
    drc style drc(full)
    drc on
    drc check
    drc catchup
    puts "Magic DRC errors: [drc list count total]"
    foreach {why boxes} [drc listall why] {
        puts "  $why: [llength $boxes] ([lrange $boxes 0 2])"
    }
}

gds write [file join $out integrator_fe.gds]
