namespace eval eis {
    variable root [file dirname [file normalize [info script]]]
    variable leafdir [file join $root lib leaf]
    variable builddir [file join [pwd] build]
    variable grid 480     ;# placement grid of every leaf, nm

    # DEVICES
    variable devices {
        nfet_g5v0d10v5 {unit eis_nfet5_unit dummy eis_nfet5_dummy body VSS}
        pfet_g5v0d10v5 {unit eis_pfet5_unit dummy eis_pfet5_dummy body VDD}
    }

    # RING KINDS
    # A ptap ring abuts the cell's FIXED_BBOX so that its thick-oxide marker
    # merges with the cell's, which would otherwise stand closer than the
    # 0.7 um marker spacing. An ntap ring keeps its n-well 1.27 um clear of
    # the cell's wells, so it stands four grid steps off.
    variable rings {
        ptap {segment eis_ptap_ring_seg corner eis_ptap_ring_corner rail VSS gap 0}
        ntap {segment eis_ntap_ring_seg corner eis_ntap_ring_corner rail VDD gap 4}
    }

    # MIM UNITS
    variable capacitors {
        cap_mim_m3_1 eis_mim_unit
    }

    # ROUTING PITCHES, nm
    variable track_pitch 480
    variable track_width 300
    variable trunk_pitch 960
    variable trunk_width 400
    variable stub_width 260
}

# ARGUMENTS

proc eis::Options {command defaults arguments} {
    if {[llength $arguments] % 2} {
        error "$command: options come in pairs, got '$arguments'"
    }
    set options $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "$command: unknown option '$key' (known: [join [dict keys $defaults] {, }])"
        }
        dict set options $key $value
    }
    return $options
}

proc eis::Require {command options keys} {
    foreach key $keys {
        if {[dict get $options $key] eq ""} {
            error "$command: $key is required"
        }
    }
}

proc eis::CheckName {command name} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "$command: cell name '$name' must be a letter or underscore followed by letters, digits or underscores"
    }
}

proc eis::Device {command device} {
    variable devices
    if {![dict exists $devices $device]} {
        error "$command: unknown device '$device' (known: [join [dict keys $devices] {, }])"
    }
    return [dict get $devices $device]
}

proc eis::Count {command what value {least 1}} {
    if {![string is integer -strict $value] || $value < $least} {
        error "$command: $what '$value' must be an integer of at least $least"
    }
    return [expr {int($value)}]
}

proc eis::ParseGrid {command grid} {
    if {![regexp {^([0-9]+)x([0-9]+)$} $grid -> columns rows] || $columns < 1 || $rows < 1} {
        error "$command: malformed grid '$grid', expected COLUMNSxROWS such as 4x2"
    }
    return [list [scan $columns %d] [scan $rows %d]]
}

# CENTROID ASSIGNMENT
# Returns one list per row (row 0 at the bottom) of device indices. Units
# are placed in point-symmetric pairs, inner pairs first, so that each
# device with an even count has its centroid exactly at the grid centre.

proc eis::centroid {counts columns rows} {
    set slots [expr {$columns * $rows}]
    set total [tcl::mathop::+ {*}$counts]
    if {$total != $slots} {
        error "eis::centroid: [join $counts +] = $total units for $slots slots"
    }

    # pairs sorted by distance from the centre
    set pairs {}
    set centre {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set mate_r [expr {$rows - 1 - $r}]
            set mate_c [expr {$columns - 1 - $c}]
            set index [expr {$r * $columns + $c}]
            set mate [expr {$mate_r * $columns + $mate_c}]
            if {$index == $mate} {
                set centre $index
            } elseif {$index < $mate} {
                set x [expr {$c - ($columns - 1) / 2.0}]
                set y [expr {$r - ($rows - 1) / 2.0}]
                lappend pairs [list [expr {$x * $x + $y * $y}] $index $mate]
            }
        }
    }
    set pairs [lsort -real -index 0 [lsort -integer -index 1 $pairs]]

    # consumers: whole pairs per device, then odd devices sharing a pair
    set consumers {}
    set odd {}
    foreach count $counts device [lsearch -all $counts *] {
        if {$count / 2 > 0} {
            lappend consumers [list [expr {$count / 2}] $device $device]
        }
        if {$count % 2} {
            lappend odd $device
        }
    }
    set place [lrepeat $slots -1]
    if {$centre ne ""} {
        lset place $centre [lindex $odd 0]
        set odd [lrange $odd 1 end]
    }
    foreach {first second} $odd {
        lappend consumers [list 1 $first $second]
    }

    # Pairs shared by two odd devices take the innermost places, because
    # their units stand off the centre. Then the largest deficit first
    # spreads each device from inner to outer pairs.
    set npairs [llength $pairs]
    set given [lrepeat [llength $consumers] 0]
    for {set step 1} {$step <= $npairs} {incr step} {
        set best -1
        set best_deficit -1e9
        foreach consumer $consumers k [lsearch -all $consumers *] {
            set weight [lindex $consumer 0]
            if {[lindex $given $k] >= $weight} continue
            set deficit [expr {double($step) * $weight / $npairs - [lindex $given $k]}]
            if {[lindex $consumer 1] != [lindex $consumer 2]} {
                set deficit [expr {$deficit + $npairs}]
            }
            if {$deficit > $best_deficit + 1e-9} {
                set best $k
                set best_deficit $deficit
            }
        }
        lset given $best [expr {[lindex $given $best] + 1}]
        lassign [lindex $pairs [expr {$step - 1}]] distance index mate
        lassign [lindex $consumers $best] weight first second
        lset place $index $first
        lset place $mate $second
    }

    set result {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend result [lrange $place [expr {$r * $columns}] [expr {($r + 1) * $columns - 1}]]
    }
    return $result
}

# LEAF GEOMETRY
# Leaf pins are read from the label rectangles of the .mag file, so the
# leaf stays the only place where its geometry is written down.

proc eis::leaf {name} {
    variable leafdir
    variable leafcache
    if {![info exists leafcache($name)]} {
        set path [file join $leafdir $name.mag]
        if {![file readable $path]} {
            error "eis::leaf: no leaf cell $path"
        }
        set leafcache($name) [eis::MagInfo $path]
    }
    return $leafcache($name)
}

# FIXED_BBOX and label rectangles of a .mag file, in nm
proc eis::MagInfo {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle

    set scale 10.0
    if {[regexp -line {^magscale ([0-9]+) ([0-9]+)$} $text -> numerator denominator]} {
        set scale [expr {10.0 * $numerator / $denominator}]
    }
    set info [dict create labels {}]
    if {![regexp -line {^string FIXED_BBOX (-?[0-9]+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+)$} $text -> x1 y1 x2 y2]} {
        error "eis::leaf: $path has no FIXED_BBOX"
    }
    dict set info bbox [eis::Scale $scale $x1 $y1 $x2 $y2]
    foreach {line layer x1 y1 x2 y2 label} [regexp -all -inline -line \
            {^flabel (\S+) (?:s )?(-?[0-9]+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+) .* (\S+)$} $text] {
        dict set info labels $label [list $layer {*}[eis::Scale $scale $x1 $y1 $x2 $y2]]
    }
    return $info
}

proc eis::Scale {scale args} {
    set result {}
    foreach value $args {
        lappend result [expr {int(round($value * $scale / 5.0)) * 5}]
    }
    return $result
}

proc eis::Pin {leaf label} {
    set labels [dict get [eis::leaf $leaf] labels]
    if {![dict exists $labels $label]} {
        error "eis::leaf: $leaf has no label $label"
    }
    return [lrange [dict get $labels $label] 1 end]
}

# DRAWING
# Coordinates are integers in nm; Magic takes them in um.

proc eis::Um {value} {
    return [format %.3fum [expr {$value / 1000.0}]]
}

proc eis::Box {x1 y1 x2 y2} {
    box values [eis::Um $x1] [eis::Um $y1] [eis::Um $x2] [eis::Um $y2]
}

proc eis::Paint {layer x1 y1 x2 y2} {
    eis::Box $x1 $y1 $x2 $y2
    paint $layer
}

# The property command takes lambda (10 nm in sky130A), while box values
# reports internal units, so the box is given here in nm divided by 10.
proc eis::FixBox {x1 y1 x2 y2} {
    property FIXED_BBOX "[expr {$x1 / 10}] [expr {$y1 / 10}] [expr {$x2 / 10}] [expr {$y2 / 10}]"
}

proc eis::PlaceNamed {leaf orientation x y id} {
    eis::Box $x $y $x $y
    getcell $leaf $orientation
    identify $id
}

proc eis::Label {name layer x1 y1 x2 y2} {
    eis::Box $x1 $y1 $x2 $y2
    label $name FreeSans 0.3um 0 0 0 c $layer
}

# vias from a metal layer down to metal 1, centred on x, y
proc eis::ViaStack {layer x y} {
    variable stub_width
    set half 240
    switch -- $layer {
        metal3 {
            eis::Via via2 280 $x $y
            eis::Paint metal2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
            eis::Via via1 $stub_width $x $y
        }
        metal2 {
            eis::Via via1 $stub_width $x $y
        }
        metal1 {}
        default {
            error "eis::ViaStack: no via stack from $layer"
        }
    }
}

proc eis::Load {name} {
    variable leafdir
    variable builddir
    addpath $leafdir
    addpath [file join $builddir mag]
    load $name -silent
}

proc eis::Place {leaf x y} {
    eis::Box $x $y $x $y
    getcell $leaf
}

# a square contact of the given drawn size centred on x, y
proc eis::Via {layer size x y} {
    set half [expr {$size / 2}]
    eis::Paint $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc eis::Port {name number layer x1 y1 x2 y2} {
    eis::Box $x1 $y1 $x2 $y2
    label $name FreeSans 0.3um 0 0 0 c $layer
    select area label
    port make $number
    select clear
}

# A stale copy in build/mag is removed first, because load would read it
# from the search path and the new cell would be drawn over the old one.
proc eis::NewCell {name} {
    variable leafdir
    variable builddir
    file delete [file join $builddir mag $name.mag]
    addpath $leafdir
    addpath [file join $builddir mag]
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        cellname delete $name
    }
    load $name -silent
    box values 0 0 0 0
}

# Magic writes subcell paths relative to the working folder, so the cell
# is saved from inside build/mag to keep those paths true for later loads.
proc eis::Save {name} {
    variable builddir
    set folder [file join $builddir mag]
    file mkdir $folder
    set here [pwd]
    cd $folder
    try {
        save $name
    } finally {
        cd $here
    }
}

proc eis::gds {name} {
    variable builddir
    file mkdir [file join $builddir gds]
    addpath [file join $builddir mag]
    load $name -silent
    magic::gds datestamp 0
    magic::gds write [file join $builddir gds $name.gds]
}

# GROUPS AND BLOCKS
# A group is a set of devices of one type, each an integer number of unit
# fingers with its own drain, gate and source nets, placed on a grid by
# eis::centroid. A block collects groups and built cells (such as capacitor
# arrays), and eis::assemble stacks them in bands and routes every net.

proc eis::CheckNet {command net} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]} {
        error "$command: net name '$net' must be a letter or underscore followed by letters, digits or underscores"
    }
    return $net
}

proc eis::block {args} {
    variable blocks
    set command eis::block
    set options [eis::Options $command {-name "" -ports ""} $args]
    eis::Require $command $options {-name -ports}
    set name [dict get $options -name]
    eis::CheckName $command $name
    set ports [dict get $options -ports]
    foreach port $ports {
        eis::CheckNet $command $port
    }
    if {[llength [lsort -unique $ports]] != [llength $ports]} {
        error "$command: ports {$ports} repeat a name"
    }
    dict set blocks $name [dict create ports $ports groups {}]
    return $name
}

proc eis::AddGroup {command block name group} {
    variable blocks
    if {![info exists blocks] || ![dict exists $blocks $block]} {
        error "$command: no block '$block' (start it with eis::block)"
    }
    eis::CheckName $command $name
    if {[dict exists $blocks $block groups $name]} {
        error "$command: block '$block' already has a group '$name'"
    }
    dict set blocks $block groups $name $group
}

# net of each port of a built group, from the -nets option
proc eis::NetMap {command names nets} {
    if {[llength $nets] % 2} {
        error "$command: -nets comes in pairs of port and net, got '$nets'"
    }
    foreach {port net} $nets {
        if {[lsearch -exact $names $port] < 0} {
            error "$command: -nets names '$port', which is no port here (ports: [join $names {, }])"
        }
        eis::CheckNet $command $net
    }
    set result {}
    foreach port $names {
        if {![dict exists $nets $port]} {
            error "$command: -nets gives no net for port $port"
        }
        lappend result [dict get $nets $port]
    }
    return $result
}

proc eis::PrintRows {command name placement letters} {
    for {set r [expr {[llength $placement] - 1}]} {$r >= 0} {incr r -1} {
        set row [lmap slot [lindex $placement $r] {string index $letters $slot}]
        puts "$command: $name row $r [join $row {}]"
    }
}

# DEVICES
# -devices holds one {DRAIN GATE SOURCE UNITS} entry per device.

proc eis::devices {args} {
    set command eis::devices
    set options [eis::Options $command {-block "" -name "" -dev "" -grid "" -devices "" -dummies 1} $args]
    eis::Require $command $options {-block -name -dev -grid -devices}
    set name [dict get $options -name]
    eis::CheckName $command $name
    set dev [dict get $options -dev]
    eis::Device $command $dev
    lassign [eis::ParseGrid $command [dict get $options -grid]] columns rows
    set dummies [eis::Count $command "dummy count" [dict get $options -dummies] 0]

    set counts {}
    set nets {}
    foreach entry [dict get $options -devices] {
        if {[llength $entry] != 4} {
            error "$command: device '$entry' must be {DRAIN GATE SOURCE UNITS}"
        }
        lassign $entry drain gate source units
        foreach net [list $drain $gate $source] {
            eis::CheckNet $command $net
        }
        lappend counts [eis::Count $command "unit count" $units]
        lappend nets [list $drain $gate $source]
    }
    if {[llength $counts] > 26} {
        error "$command: [llength $counts] devices in one group, at most 26"
    }
    set total [tcl::mathop::+ {*}$counts]
    set slots [expr {$columns * $rows}]
    if {$total > $slots} {
        error "$command: [join $counts +] = $total units do not fit grid [dict get $options -grid] ($slots slots)"
    }

    # free slots take dummy fingers, spread like a device of their own
    set letters [string range ABCDEFGHIJKLMNOPQRSTUVWXYZ 0 [expr {[llength $counts] - 1}]]
    if {$total < $slots} {
        lappend counts [expr {$slots - $total}]
        lappend nets {}
        append letters -
    }
    set placement [eis::centroid $counts $columns $rows]
    set block [dict get $options -block]
    eis::AddGroup $command $block $name \
        [dict create kind device dev $dev placement $placement nets $nets dummies $dummies]
    eis::PrintRows $command $name $placement $letters
    return $block
}

# ROUTED ROWS
# Bands are stacked from the bottom. A band holds groups side by side, all of
# one device type and row count, or built cells side by side. Every row of
# leaves has dummy columns at the ends of each group and a channel of metal 2
# tracks above it, one per net, which the m1 stubs of the leaves reach
# through via1. The pins of a band of cells are metal 3 at its bottom edge
# and drop into the channel below it. A net that meets more than one track
# runs on a metal 3 trunk in the field at the right; trunks of nets that do
# not overlap share a column. Every port has a trunk of its own from the
# bottom edge to the top edge, labelled at the top in port order. The body
# rail of each row joins its trunk from the rail's right end.

proc eis::Render {command name bands ports margin {sensitive {}}} {
    variable grid
    variable devices
    variable builddir
    variable track_pitch
    variable track_width
    variable trunk_pitch
    variable trunk_width
    variable stub_width

    # ROWS
    set rows {}
    set dummies [dict create]
    foreach band $bands {
        set kinds [lsort -unique [lmap group $band {dict get $group kind}]]
        if {[llength $kinds] != 1} {
            error "$command: a band holds either groups of devices or built cells, not both"
        }
        if {$kinds eq "macro"} {
            set items {}
            set pins {}
            set x $margin
            set height 0
            foreach group $band {
                set cell [dict get $group cell]
                set info [eis::MagInfo [file join $builddir mag $cell.mag]]
                lassign [dict get $info bbox] bx1 by1 bx2 by2
                foreach {pin net} [dict get $group nets] {
                    if {![dict exists $info labels $pin]} {
                        error "$command: cell '$cell' has no pin $pin"
                    }
                    lassign [dict get $info labels $pin] layer px1 py1 px2 py2
                    if {$layer ne "metal3" || $py1 != $by1} {
                        error "$command: pin $pin of '$cell' is not metal 3 at its bottom edge"
                    }
                    lappend pins [list $net [expr {$x + $px1 - $bx1}] [expr {$x + $px2 - $bx1}]]
                }
                lappend items [list $cell [expr {$x - $bx1}] [expr {-$by1}]]
                set x [expr {$x + (($bx2 - $bx1 + $grid - 1) / $grid + 1) * $grid}]
                set height [expr {max($height, $by2 - $by1)}]
            }
            set height [expr {(($height + $grid - 1) / $grid) * $grid}]
            lappend rows [dict create kind macro items $items pins $pins height $height width [expr {$x - $margin}]]
            continue
        }
        set dev [dict get [lindex $band 0] dev]
        set count [llength [dict get [lindex $band 0] placement]]
        foreach group $band {
            if {[dict get $group dev] ne $dev || [llength [dict get $group placement]] != $count} {
                error "$command: the groups of a band must share device and row count"
            }
        }
        for {set r 0} {$r < $count} {incr r} {
            set slots {}
            foreach group $band {
                set pad [lrepeat [dict get $group dummies] {}]
                set used [lmap slot [lindex [dict get $group placement] $r] {lindex [dict get $group nets] $slot}]
                lappend slots {*}$pad {*}$used {*}$pad
            }
            lappend rows [dict create kind device dev $dev slots $slots]
            dict incr dummies $dev [llength [lsearch -all -exact $slots {}]]
        }
    }

    # CHANNELS
    # a row's channel takes the nets of its stubs, then those of the cells above
    set count [llength $rows]
    for {set k 0} {$k < $count} {incr k} {
        set row [lindex $rows $k]
        if {[dict get $row kind] eq "macro"} {
            if {$k == 0 || [dict get [lindex $rows [expr {$k - 1}]] kind] ne "device"} {
                error "$command: a band of cells must stand on a band of devices"
            }
            continue
        }
        set nets {}
        foreach slot [dict get $row slots] {
            foreach net $slot {
                if {$net ni $nets} {
                    lappend nets $net
                }
            }
        }
        if {$k + 1 < $count && [dict get [lindex $rows [expr {$k + 1}]] kind] eq "macro"} {
            foreach pin [dict get [lindex $rows [expr {$k + 1}]] pins] {
                if {[lindex $pin 0] ni $nets} {
                    lappend nets [lindex $pin 0]
                }
            }
        }

        # sensitive nets lie nearest the leaves, each with a free track above
        set order {}
        foreach net $sensitive {
            if {$net in $nets} {
                lappend order $net {}
            }
        }
        foreach net $nets {
            if {$net ni $sensitive} {
                lappend order $net
            }
        }
        lset rows $k [dict replace $row nets $order]
    }

    # HEIGHTS AND CONTACTS
    set y $margin
    set width 0
    set contacts [dict create]
    foreach row $rows k [lsearch -all $rows *] {
        dict set row y $y
        if {[dict get $row kind] eq "macro"} {
            incr y [dict get $row height]
            set width [expr {max($width, [dict get $row width])}]
            lset rows $k $row
            continue
        }
        set device [dict get $devices [dict get $row dev]]
        lassign [dict get [eis::leaf [dict get $device unit]] bbox] ux1 uy1 ux2 uy2
        set top [expr {$y + $uy2 - $uy1}]
        set tracks [dict create]
        foreach net [dict get $row nets] n [lsearch -all [dict get $row nets] *] {
            if {$net ne ""} {
                dict set tracks $net [expr {$top + $track_pitch * ($n + 1)}]
                dict lappend contacts $net [dict get $tracks $net]
            }
        }
        lassign [eis::Pin [dict get $device unit] [dict get $device body]] bx1 by1 bx2 by2
        dict set row rail [expr {$y + ($by1 + $by2) / 2 - $uy1}]
        dict lappend contacts [dict get $device body] [dict get $row rail]
        dict set row tracks $tracks
        dict set row top $top
        dict set row pitch [expr {$ux2 - $ux1}]
        set width [expr {max($width, [llength [dict get $row slots]] * ($ux2 - $ux1))}]
        set y [expr {$top + $track_pitch * ([llength [dict get $row nets]] + 1)}]
        lset rows $k $row
    }
    set cell_top [expr {(($y + $margin + $grid - 1) / $grid) * $grid}]
    foreach port $ports {
        if {![dict exists $contacts $port]} {
            error "$command: port $port meets no device or cell of '$name'"
        }
    }
    foreach net $sensitive {
        if {![dict exists $contacts $net]} {
            error "$command: sensitive net $net meets no device or cell of '$name'"
        }
    }

    # TRUNKS
    # ports first, in port order, then each sensitive net between two free
    # columns, then the other nets by their lowest contact
    set field [expr {$margin + $width + $grid + $trunk_pitch / 2}]
    set bodies [lsort -unique [lmap key [dict keys $devices] {dict get $devices $key body}]]
    set spans {}
    set trunks [dict create]
    set shared [llength $ports]
    foreach net $sensitive {
        if {$net in $ports || ![dict exists $contacts $net] || [llength [dict get $contacts $net]] < 2} {
            continue
        }
        set ys [dict get $contacts $net]
        incr shared 2
        dict set trunks $net [list [expr {$field + ($shared - 1) * $trunk_pitch}] \
            [expr {[tcl::mathfunc::min {*}$ys] - 240}] [expr {[tcl::mathfunc::max {*}$ys] + 240}]]
    }
    if {$shared > [llength $ports]} {
        incr shared
    }
    dict for {net ys} $contacts {
        if {$net in $ports || [dict exists $trunks $net]} {
            continue
        }
        if {[llength $ys] > 1 || $net in $bodies} {
            lappend spans [list $net [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
        }
    }
    foreach port $ports column [lsearch -all $ports *] {
        set low [expr {[tcl::mathfunc::min {*}[dict get $contacts $port]] - 240}]
        dict set trunks $port [list [expr {$field + $column * $trunk_pitch}] $low $cell_top]
    }
    set free {}
    foreach span [lsort -integer -index 1 [lsort -index 0 $spans]] {
        lassign $span net low high
        set low [expr {$low - 240}]
        set high [expr {$high + 240}]
        set column -1
        foreach end $free c [lsearch -all $free *] {
            if {$end + $trunk_pitch <= $low} {
                set column $c
                break
            }
        }
        if {$column < 0} {
            set column [llength $free]
            lappend free $high
        } else {
            lset free $column $high
        }
        dict set trunks $net [list [expr {$field + ($shared + $column) * $trunk_pitch}] $low $high]
    }
    set columns [expr {$shared + [llength $free]}]
    set right [expr {$field + $columns * $trunk_pitch - $trunk_pitch / 2 + $grid + $margin}]
    set right [expr {(($right + $grid - 1) / $grid) * $grid}]

    # DRAWING
    eis::NewCell $name
    set half_stub [expr {$stub_width / 2}]
    set half_track [expr {$track_width / 2}]
    set half_trunk [expr {$trunk_width / 2}]
    set labelled {}
    foreach row $rows {
        set y0 [dict get $row y]
        if {[dict get $row kind] eq "macro"} {
            foreach item [dict get $row items] {
                lassign $item cell x dy
                eis::Place $cell $x [expr {$y0 + $dy}]
            }
            continue
        }
        set device [dict get $devices [dict get $row dev]]
        set unit [dict get $device unit]
        lassign [dict get [eis::leaf $unit] bbox] ux1 uy1 ux2 uy2
        set pitch [dict get $row pitch]
        set top [dict get $row top]
        set tracks [dict get $row tracks]
        set reach [dict create]

        # leaves and stubs
        set x $margin
        foreach slot [dict get $row slots] {
            eis::Place [expr {$slot eq "" ? [dict get $device dummy] : $unit}] [expr {$x - $ux1}] [expr {$y0 - $uy1}]
            foreach pin {D G S} net $slot {
                if {$net eq ""} {
                    continue
                }
                lassign [eis::Pin $unit $pin] px1 py1 px2 py2
                set stub_x [expr {$x + ($px1 + $px2) / 2 - $ux1}]
                set ty [dict get $tracks $net]
                eis::Paint metal1 [expr {$stub_x - $half_stub}] $top [expr {$stub_x + $half_stub}] [expr {$ty + $half_stub + 100}]
                eis::Via via1 $stub_width $stub_x $ty
                dict lappend reach $net $stub_x
            }
            incr x $pitch
        }

        # pins of the cells above
        foreach other $rows {
            if {[dict get $other kind] ne "macro" || [dict get $other y] != $top + $track_pitch * ([llength [dict get $row nets]] + 1)} {
                continue
            }
            foreach pin [dict get $other pins] {
                lassign $pin net px1 px2
                set ty [dict get $tracks $net]
                set px [expr {($px1 + $px2) / 2}]
                eis::Paint metal3 $px1 [expr {$ty - 240}] $px2 [dict get $other y]
                eis::Via via2 280 $px $ty
                dict lappend reach $net $px
            }
        }

        # tracks, out to their trunks
        dict for {net ty} $tracks {
            set left [expr {[tcl::mathfunc::min {*}[dict get $reach $net]] - $half_stub - 100}]
            set end [expr {[tcl::mathfunc::max {*}[dict get $reach $net]] + $half_stub + 100}]
            if {[dict exists $trunks $net]} {
                set tx [lindex [dict get $trunks $net] 0]
                set end [expr {$tx + 240}]
                eis::Via via2 280 $tx $ty
            }
            eis::Paint metal2 $left [expr {$ty - $half_track}] $end [expr {$ty + $half_track}]
            if {![dict exists $trunks $net] && $net ni $labelled} {
                eis::Label $net metal2 $left [expr {$ty - $half_track}] [expr {$left + 200}] [expr {$ty + $half_track}]
                lappend labelled $net
            }
        }

        # body rail out to its trunk
        set body [dict get $device body]
        lassign [eis::Pin $unit $body] bx1 by1 bx2 by2
        set rail [dict get $row rail]
        set tx [lindex [dict get $trunks $body] 0]
        set row_end [expr {$margin + [llength [dict get $row slots]] * $pitch}]
        eis::Paint metal1 [expr {$row_end - 100}] [expr {$y0 + $by1 - $uy1}] [expr {$tx + 240}] [expr {$y0 + $by2 - $uy1}]
        eis::Via via1 $stub_width $tx $rail
        eis::Paint metal2 [expr {$tx - 240}] [expr {$rail - $half_track}] [expr {$tx + 240}] [expr {$rail + $half_track}]
        eis::Via via2 280 $tx $rail
    }

    # trunks and their labels
    dict for {net trunk} $trunks {
        lassign $trunk tx low high
        eis::Paint metal3 [expr {$tx - $half_trunk}] $low [expr {$tx + $half_trunk}] $high
        set number [lsearch -exact $ports $net]
        if {$number >= 0} {
            eis::Port $net [expr {$number + 1}] metal3 [expr {$tx - $half_trunk}] [expr {$high - 600}] [expr {$tx + $half_trunk}] $high
        } else {
            eis::Label $net metal3 [expr {$tx - $half_trunk}] $low [expr {$tx + $half_trunk}] [expr {$low + 200}]
        }
    }
    eis::FixBox 0 0 $right $cell_top
    eis::Save $name
    return [dict create width $right height $cell_top columns $columns dummies $dummies]
}

# a group goes into its block, or without one is drawn as a cell of its own
# with the given ports and the body rail
proc eis::Group {command name block dev placement nets dummies ports} {
    variable devices
    set group [dict create kind device dev $dev placement $placement nets $nets dummies $dummies]
    if {$block ne ""} {
        eis::AddGroup $command $block $name $group
    } else {
        eis::Render $command $name [list [list $group]] [concat $ports [dict get $devices $dev body]] 0
    }
}

# MIRROR

proc eis::mirror {args} {
    set command eis::mirror
    set options [eis::Options $command {-name "" -dev "" -ratio "" -grid "" -dummies 1 -block "" -nets ""} $args]
    eis::Require $command $options {-name -dev -ratio -grid}
    set name [dict get $options -name]
    eis::CheckName $command $name
    set dev [dict get $options -dev]
    eis::Device $command $dev
    set ratio [dict get $options -ratio]
    foreach entry $ratio {
        eis::Count $command "ratio entry" $entry
    }
    lassign [eis::ParseGrid $command [dict get $options -grid]] columns rows
    set dummies [eis::Count $command "dummy count" [dict get $options -dummies] 0]

    set units [tcl::mathop::+ {*}$ratio]
    set slots [expr {$columns * $rows}]
    if {$units > $slots || $slots % $units} {
        error "$command: ratio {$ratio} has $units units, which do not fill grid [dict get $options -grid] ($slots slots) a whole number of times"
    }
    set copies [expr {$slots / $units}]
    set counts [lmap entry $ratio {expr {$entry * $copies}}]
    set drains {}
    foreach entry $ratio {
        lappend drains D[expr {[llength $drains] + 1}]
    }
    set names [concat $drains G S]
    set block [dict get $options -block]
    if {$block ne ""} {
        set names [eis::NetMap $command $names [dict get $options -nets]]
    } elseif {[dict get $options -nets] ne ""} {
        error "$command: -nets needs -block"
    }
    set gate [lindex $names end-1]
    set source [lindex $names end]
    set nets [lmap drain [lrange $names 0 end-2] {list $drain $gate $source}]
    set placement [eis::centroid $counts $columns $rows]
    eis::Group $command $name $block $dev $placement $nets $dummies $names
    eis::PrintRows $command $name $placement ABCDEFGHIJKLMNOPQRSTUVWXYZ
    puts "$command: $name built, units [join $counts +] on grid ${columns}x$rows with $dummies dummy columns each side"
    return [expr {$block eq "" ? $name : $block}]
}

# PAIR
# Two devices, A and B, with a common source and their own gates and
# drains, placed as the pattern rows say.

proc eis::pair {args} {
    set command eis::pair
    set options [eis::Options $command {-name "" -dev "" -pattern "" -dummies 1 -block "" -nets ""} $args]
    eis::Require $command $options {-name -dev -pattern}
    set name [dict get $options -name]
    eis::CheckName $command $name
    set dev [dict get $options -dev]
    eis::Device $command $dev
    set pattern [dict get $options -pattern]
    set dummies [eis::Count $command "dummy count" [dict get $options -dummies] 0]

    set length [string length [lindex $pattern 0]]
    set placement {}
    foreach row $pattern {
        if {![regexp {^[AB]+$} $row]} {
            error "$command: pattern row '$row' may hold only the letters A and B"
        }
        if {[string length $row] != $length} {
            error "$command: pattern row '$row' has [string length $row] units, the first row has $length"
        }
        set count_a [llength [lsearch -all [split $row ""] A]]
        set count_b [expr {[string length $row] - $count_a}]
        if {$count_a != $count_b} {
            error "$command: pattern row '$row' has $count_a A and $count_b B"
        }
        lappend placement [lmap letter [split $row ""] {expr {$letter eq "A" ? 0 : 1}}]
    }

    # rows are given top first, as they are read
    set placement [lreverse $placement]
    set names {DA DB GA GB S}
    set block [dict get $options -block]
    if {$block ne ""} {
        set names [eis::NetMap $command $names [dict get $options -nets]]
    } elseif {[dict get $options -nets] ne ""} {
        error "$command: -nets needs -block"
    }
    lassign $names drain_a drain_b gate_a gate_b source
    set nets [list [list $drain_a $gate_a $source] [list $drain_b $gate_b $source]]
    eis::Group $command $name $block $dev $placement $nets $dummies $names
    eis::PrintRows $command $name $placement AB
    puts "$command: $name built, pattern {$pattern} with $dummies dummy columns each side"
    return [expr {$block eq "" ? $name : $block}]
}

# ASSEMBLY
# -bands lists the groups of each band, bottom band first; without it every
# group takes a band of its own, in the order the groups were added.

proc eis::assemble {args} {
    variable blocks
    variable grid
    set command eis::assemble
    set options [eis::Options $command {-block "" -bands "" -sensitive ""} $args]
    eis::Require $command $options {-block}
    set name [dict get $options -block]
    if {![info exists blocks] || ![dict exists $blocks $name]} {
        error "$command: no block '$name' (start it with eis::block)"
    }
    set groups [dict get $blocks $name groups]
    if {[dict size $groups] == 0} {
        error "$command: block '$name' has no groups"
    }
    set bands [dict get $options -bands]
    if {$bands eq ""} {
        set bands [lmap group [dict keys $groups] {list $group}]
    }
    set sensitive [dict get $options -sensitive]
    foreach net $sensitive {
        eis::CheckNet $command $net
    }
    set seen {}
    foreach band $bands {
        foreach group $band {
            if {![dict exists $groups $group]} {
                error "$command: band {$band} names '$group', which is no group of '$name'"
            }
            if {$group in $seen} {
                error "$command: group '$group' stands in more than one band"
            }
            lappend seen $group
        }
    }
    foreach group [dict keys $groups] {
        if {$group ni $seen} {
            error "$command: group '$group' stands in no band"
        }
    }

    set size [eis::Render $command $name [lmap band $bands {lmap group $band {dict get $groups $group}}] [dict get $blocks $name ports] [expr {4 * $grid}] $sensitive]

    # dummy fingers by device, for the schematic's dummy lines
    dict for {dev count} [dict get $size dummies] {
        puts "$command: $name has $count dummy fingers of $dev"
    }
    puts "$command: $name built, [llength $bands] bands, [dict get $size columns] trunk columns, [expr {[dict get $size width] / 1000.0}] x [expr {[dict get $size height] / 1000.0}] um"
    return $name
}

# RING
# A closed guard ring of abutted segments and corners around a built cell.
# The ring joins the cell's
# rail where the rail's port reaches the top or bottom edge of the cell, so
# cells built by eis::mirror and eis::pair tie to it without routing.

proc eis::ring {args} {
    variable grid
    variable builddir
    variable rings

    set command eis::ring
    set options [eis::Options $command {-cell "" -type ""} $args]
    eis::Require $command $options {-cell -type}
    set name [dict get $options -cell]
    set type [dict get $options -type]
    if {![dict exists $rings $type]} {
        error "$command: unknown ring type '$type' (known: [join [dict keys $rings] {, }])"
    }
    set path [file join $builddir mag $name.mag]
    if {![file readable $path]} {
        error "$command: cell '$name' has not been built (no $path)"
    }
    set ring [dict get $rings $type]
    set rail [dict get $ring rail]
    set segment [dict get $ring segment]
    set corner [dict get $ring corner]

    # the rail port must reach the top or bottom edge
    set info [eis::MagInfo $path]
    lassign [dict get $info bbox] x1 y1 x2 y2
    if {![dict exists $info labels $rail]} {
        error "$command: cell '$name' has no $rail port for a $type ring"
    }
    lassign [dict get $info labels $rail] layer lx1 ly1 lx2 ly2
    if {$ly2 == $y2} {
        set side top
    } elseif {$ly1 == $y1} {
        set side bottom
    } else {
        error "$command: the $rail port of '$name' does not reach its top or bottom edge"
    }

    # ring pieces
    lassign [dict get [eis::leaf $segment] bbox] sx1 sy1 sx2 sy2
    set pitch [expr {$sx2 - $sx1}]
    set band [expr {$sy2 - $sy1}]
    set gap [expr {[dict get $ring gap] * $grid}]
    set left [expr {$x1 - $gap}]
    set right [expr {$x2 + $gap}]
    set bottom [expr {$y1 - $gap}]
    set top [expr {$y2 + $gap}]
    if {($right - $left) % $pitch || ($top - $bottom) % $pitch} {
        error "$command: cell '$name' is not on the $pitch nm ring pitch"
    }

    eis::Load $name
    eis::PlaceNamed $corner 0 [expr {$left - $band}] [expr {$bottom - $band}] ring_corner_bl
    eis::PlaceNamed $corner h $right [expr {$bottom - $band}] ring_corner_br
    eis::PlaceNamed $corner v [expr {$left - $band}] $top ring_corner_tl
    eis::PlaceNamed $corner 180 $right $top ring_corner_tr
    set count [expr {($right - $left) / $pitch}]
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$left + $k * $pitch}]
        eis::PlaceNamed $segment 0 $x [expr {$bottom - $band}] ring_bottom_$k
        eis::PlaceNamed $segment 0 $x $top ring_top_$k
    }
    set count [expr {($top - $bottom) / $pitch}]
    for {set k 0} {$k < $count} {incr k} {
        set y [expr {$bottom + $k * $pitch}]
        eis::PlaceNamed $segment 90 [expr {$left - $band}] $y ring_left_$k
        eis::PlaceNamed $segment 90 $right $y ring_right_$k
    }

    # strap from the rail port to the ring's metal 1
    lassign [eis::Pin $segment $rail] rx1 ry1 rx2 ry2
    set strap_x [expr {($lx1 + $lx2) / 2}]
    if {$side eq "top"} {
        set ring_y [expr {$top + ($ry1 + $ry2) / 2 - $sy1}]
        eis::Paint $layer $lx1 $y2 $lx2 [expr {$ring_y + 200}]
    } else {
        set ring_y [expr {$bottom - $band + ($ry1 + $ry2) / 2 - $sy1}]
        eis::Paint $layer $lx1 [expr {$ring_y - 200}] $lx2 $y1
    }
    eis::ViaStack $layer $strap_x $ring_y
    eis::Label $rail metal1 [expr {$strap_x - 100}] [expr {$ring_y - 100}] [expr {$strap_x + 100}] [expr {$ring_y + 100}]

    eis::FixBox [expr {$left - $band}] [expr {$bottom - $band}] [expr {$right + $band}] [expr {$top + $band}]
    eis::Save $name
    puts "$command: $name ringed with $type, [expr {2 * ($right - $left + $top - $bottom) / $pitch}] segments"
    return $name
}

# CAPACITOR ARRAY
# MiM units in two rows, assigned to one or two capacitors by eis::centroid.
# The metal 3 bottom plates are joined into one net on the quiet rail. The
# first capacitor's top plates meet a metal 4 track below the array (row 0)
# or above it (row 1), joined at the left; the second capacitor's meet a
# track between the rows, which leaves at the right, so the two never cross.
# Every pin drops to metal 3 at the bottom edge, where a block's channel
# takes it.

proc eis::caparray {args} {
    variable capacitors

    set command eis::caparray
    set options [eis::Options $command {-name "" -unit "" -count "" -centroid "" -bottom VSS -block "" -nets ""} $args]
    eis::Require $command $options {-name -unit -count -centroid}
    set name [dict get $options -name]
    eis::CheckName $command $name
    set unit [dict get $options -unit]
    if {![dict exists $capacitors $unit]} {
        error "$command: unit '$unit' is not a MiM device of the kit with a leaf (known: [join [dict keys $capacitors] {, }])"
    }
    set count [eis::Count $command "unit count" [dict get $options -count]]
    set letters [dict get $options -centroid]
    if {[llength [lsort -unique $letters]] != [llength $letters]} {
        error "$command: centroid letters {$letters} repeat a letter"
    }
    foreach letter $letters {
        if {![regexp {^[A-Z]$} $letter]} {
            error "$command: centroid letter '$letter' must be one capital letter"
        }
    }
    set capacitors_built [llength $letters]
    if {$capacitors_built < 1 || $capacitors_built > 2} {
        error "$command: centroid {$letters} names $capacitors_built capacitors, and the array is built for one or two"
    }
    if {$count % (2 * $capacitors_built)} {
        error "$command: $count units do not split evenly over two rows and the capacitors {$letters}"
    }
    set bottom [eis::CheckNet $command [dict get $options -bottom]]
    set leaf [dict get $capacitors $unit]
    set names [lrange [list C1 C2] 0 [expr {$capacitors_built - 1}]]
    lappend names $bottom
    set block [dict get $options -block]
    set cell $name
    if {$block ne ""} {
        set nets [eis::NetMap $command $names [dict get $options -nets]]
        set cell ${block}_$name
    } elseif {[dict get $options -nets] ne ""} {
        error "$command: -nets needs -block"
    }

    set columns [expr {$count / 2}]
    set share [expr {$count / $capacitors_built}]
    set placement [eis::centroid [lrepeat $capacitors_built $share] $columns 2]

    # leaf geometry
    lassign [dict get [eis::leaf $leaf] bbox] ux1 uy1 ux2 uy2
    set pitch [expr {$ux2 - $ux1}]
    lassign [eis::Pin $leaf TOP] tx1 ty1 tx2 ty2
    set plate_inset [expr {$tx1 - $ux1}]
    set track 1000
    set stub 2000
    set strap 2000
    set pad 600
    set margin [expr {2 * $track}]

    eis::NewCell $cell
    set width [expr {$columns * $pitch}]
    set height [expr {2 * $pitch}]
    for {set r 0} {$r < 2} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            eis::Place $leaf [expr {$margin + $c * $pitch - $ux1}] [expr {$margin + $r * $pitch - $uy1}]
        }
    }

    # bottom plates joined across every gap, and down to the bottom edge
    set x0 $margin
    set y0 $margin
    set half [expr {$strap / 2}]
    for {set c 0} {$c < $columns} {incr c} {
        set cx [expr {$x0 + $c * $pitch + $pitch / 2}]
        eis::Paint metal3 [expr {$cx - $half}] [expr {$y0 + $pitch / 2}] [expr {$cx + $half}] [expr {$y0 + 3 * $pitch / 2}]
    }
    for {set r 0} {$r < 2} {incr r} {
        set cy [expr {$y0 + $r * $pitch + $pitch / 2}]
        eis::Paint metal3 $x0 [expr {$cy - $half}] [expr {$x0 + $width - $pitch / 2}] [expr {$cy + $half}]
    }
    set bottom_x [expr {$x0 + $pitch / 2}]
    eis::Paint metal3 [expr {$bottom_x - $half}] 0 [expr {$bottom_x + $half}] [expr {$y0 + $pitch / 2}]

    # top plate tracks
    set half_track [expr {$track / 2}]
    set half_stub [expr {$stub / 2}]
    set low_y [expr {$y0 - $track}]
    set mid_y [expr {$y0 + $pitch}]
    set high_y [expr {$y0 + $height + $track}]
    set reach_first {}
    set reach_second {}
    for {set r 0} {$r < 2} {incr r} {
        foreach slot [lindex $placement $r] c [lsearch -all [lindex $placement $r] *] {
            set cx [expr {$x0 + $c * $pitch + $pitch / 2}]
            set plate_low [expr {$y0 + $r * $pitch + $plate_inset}]
            set plate_high [expr {$y0 + ($r + 1) * $pitch - $plate_inset}]
            if {$slot == 0 && $r == 0} {
                eis::Paint metal4 [expr {$cx - $half_stub}] $low_y [expr {$cx + $half_stub}] [expr {$plate_low + 500}]
                lappend reach_first $cx
            } elseif {$slot == 0} {
                eis::Paint metal4 [expr {$cx - $half_stub}] [expr {$plate_high - 500}] [expr {$cx + $half_stub}] $high_y
                lappend reach_first $cx
            } elseif {$r == 0} {
                eis::Paint metal4 [expr {$cx - $half_stub}] [expr {$plate_high - 500}] [expr {$cx + $half_stub}] $mid_y
                lappend reach_second $cx
            } else {
                eis::Paint metal4 [expr {$cx - $half_stub}] $mid_y [expr {$cx + $half_stub}] [expr {$plate_low + 500}]
                lappend reach_second $cx
            }
        }
    }
    # both capacitors leave at the right, C2 outermost, so that a block's
    # trunks at the right see short tracks from the integrating nodes
    set right [expr {$x0 + $width + $margin + 2 * $track}]
    set join_x [expr {$margin / 2}]
    set first_x [expr {$right - 5 * $half_track}]
    eis::Paint metal4 [expr {$join_x - $half_track}] [expr {$high_y - $half_track}] [expr {[tcl::mathfunc::max {*}$reach_first] + $half_stub}] [expr {$high_y + $half_track}]
    eis::Paint metal4 [expr {$join_x - $half_track}] [expr {$low_y - $half_track}] [expr {$first_x + $half_track}] [expr {$low_y + $half_track}]
    eis::Paint metal4 [expr {$join_x - $half_track}] [expr {$low_y - $half_track}] [expr {$join_x + $half_track}] [expr {$high_y + $half_track}]
    eis::Paint metal4 [expr {$first_x - $half_track}] 0 [expr {$first_x + $half_track}] [expr {$low_y + $half_track}]
    set pins [list C1 $first_x]
    if {$capacitors_built == 2} {
        set exit_x [expr {$right - $half_track}]
        eis::Paint metal4 [expr {[tcl::mathfunc::min {*}$reach_second] - $half_stub}] [expr {$mid_y - $half_track}] $right [expr {$mid_y + $half_track}]
        eis::Paint metal4 [expr {$exit_x - $half_track}] 0 $right [expr {$mid_y + $half_track}]
        lappend pins C2 $exit_x
    }

    # pins, metal 3 at the bottom edge
    set number 0
    foreach {pin x} $pins {
        eis::Via via3 320 $x [expr {$pad / 2}]
        eis::Paint metal3 [expr {$x - $half_track}] 0 [expr {$x + $half_track}] $pad
        eis::Port $pin [incr number] metal3 [expr {$x - $half_track}] 0 [expr {$x + $half_track}] $pad
    }
    eis::Port $bottom [incr number] metal3 [expr {$bottom_x - $half}] 0 [expr {$bottom_x + $half}] $pad
    eis::FixBox 0 0 $right [expr {$high_y + $half_track + $track}]

    eis::Save $cell
    foreach r {1 0} {
        puts "$command: $cell row $r [join [lmap slot [lindex $placement $r] {lindex $letters $slot}] {}]"
    }
    if {$block ne ""} {
        set map {}
        foreach pin $names net $nets {
            lappend map $pin $net
        }
        eis::AddGroup $command $block $name [dict create kind macro cell $cell nets $map]
        puts "$command: $cell built, $share units of $unit for each of [join $nets {, }] (bottom plates on [lindex $nets end])"
        return $block
    }
    puts "$command: $cell built, $share units of $unit for each of [join [lrange $names 0 end-1] { and }] ([join $letters { and }])"
    return $cell
}

# VIEWS

proc eis::Built {command name} {
    variable builddir
    if {$name eq ""} {
        error "$command: a cell name is required"
    }
    if {![file readable [file join $builddir mag $name.mag]]} {
        error "$command: cell '$name' has not been built (no [file join $builddir mag $name.mag])"
    }
    eis::Load $name
}

# extracted netlist for LVS and simulation, with the ports in label order
proc eis::netlist {{name ""}} {
    variable builddir
    eis::Built eis::netlist $name
    set folder [file join $builddir ext netlist]
    set output [file join $builddir netlist]
    file mkdir $folder $output
    set output [file normalize $output]
    set here [pwd]
    cd $folder
    try {
        select top cell
        extract path .
        extract no all
        extract do local
        extract all
        ext2spice lvs
        ext2spice hierarchy off
        ext2spice subcircuit top on
        ext2spice -o [file join $output $name.spice]
    } finally {
        cd $here
    }
    return [file join $output $name.spice]
}

# LEF abstract: each pin on its own metal, every other shape hidden under
# one obstruction per layer
proc eis::lef {{name ""}} {
    variable builddir
    eis::Built eis::lef $name
    set output [file normalize [file join $builddir lef]]
    file mkdir $output
    set path [file join $output $name.lef]
    magic::lef write $path -hide

    # mark the file as generated; views/ keeps an exact copy
    set handle [open $path]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle "# Generated by eis::lef from build/mag/$name.mag; views/$name.lef is a copy made by make views.\n$text"
    close $handle
    return $path
}
