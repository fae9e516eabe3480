# Charge pump layout: kit devices in rows, wired through channels between them

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(CP_OUT)]} {
    set outdir $env(CP_OUT)
} else {
    set outdir [file join $root build layout]
}
file mkdir $outdir
if {[info exists env(CP_NETLIST)]} {
    set netlist $env(CP_NETLIST)
} else {
    set netlist [file join $root spice chargepump.sp]
}
set top chargepump

# netlist
proc value {text} {
    if {[regexp {^([0-9.eE+-]+)u$} $text -> number]} {return $number}
    return $text
}

proc read_netlist {path} {
    set handle [open $path]
    set lines {}
    foreach line [split [read $handle] "\n"] {
        set line [string trim [lindex [split $line "\$"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    set subckts [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} {
            set name [lindex $words 1]
            dict set subckts $name ports [lrange $words 2 end]
            dict set subckts $name body {}
        } elseif {$key eq ".ends"} {
            set name ""
        } elseif {[string index $key 0] eq "x"} {
            dict with subckts $name {lappend body $words}
        } elseif {[string index $key 0] eq "."} {
            continue
        } else {
            error "unexpected line in $path: $line"
        }
    }
    return $subckts
}

# flatten into records {name model w l ng nets}
proc flatten {subckts name prefix map} {
    set devices {}
    foreach words [dict get $subckts $name body] {
        set params [dict create ng 1]
        set nets {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key text]} {
                dict set params $key [value $text]
            } else {
                lappend nets $word
            }
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        set mapped {}
        foreach net $nets {
            if {[dict exists $map $net]} {
                lappend mapped [dict get $map $net]
            } elseif {$prefix eq ""} {
                lappend mapped $net
            } else {
                lappend mapped ${prefix}_$net
            }
        }
        set device [string range [lindex $words 0] 1 end]
        if {[dict exists $subckts $model]} {
            set inner [dict create]
            foreach port [dict get $subckts $model ports] net $mapped {
                dict set inner $port $net
            }
            lappend devices {*}[flatten $subckts $model $device $inner]
        } else {
            if {$prefix ne ""} {set device ${device}_$prefix}
            lappend devices [dict create name $device model $model nets $mapped \
                w [dict get $params w] l [dict get $params l] \
                ng [dict get $params ng]]
        }
    }
    return $devices
}

set subckts [read_netlist $netlist]
set ports [dict get $subckts $top ports]
set devices [dict create]
foreach record [flatten $subckts $top "" [dict create]] {
    dict set devices [dict get $record name] $record
}

# grid and rules, um
set grid 0.005
set trackpitch 0.6
set gap 0.3

proc snap {x} {
    global grid
    return [expr {round($x / $grid) * $grid}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1,$x2)}]] [snap [expr {min($y1,$y2)}]] \
        [snap [expr {max($x1,$x2)}]] [snap [expr {max($y1,$y2)}]]
    paint $layer
}

proc via {layer x y {size 0.2}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# substrate or well tie in the current box
proc tapstrip {contact diffusion} {
    pushbox
    paint $contact
    box grow c 0.07
    paint $diffusion
    popbox
    pushbox
    box grow e 0.05
    box grow w 0.05
    paint metal1
    popbox
}

# fingers: {device index width length drain gate source body}
proc fingers {name} {
    global devices
    set record [dict get $devices $name]
    lassign [dict get $record nets] drain gate source body
    set count [dict get $record ng]
    set width [expr {double([dict get $record w]) / $count}]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [list $name $index $width [dict get $record l] $drain $gate $source $body]
    }
    return $result
}

# spread the fingers of several devices evenly along one sequence; a
# series chain (a list of names) stays together as one group
proc interleave {items} {
    set keyed {}
    set order 0
    foreach item $items {
        if {[llength $item] > 1} {
            set group {}
            foreach name $item {lappend group {*}[fingers $name]}
            lappend keyed [list 0.5 $order $group]
        } else {
            set list [fingers $item]
            set count [llength $list]
            set index 0
            foreach finger $list {
                lappend keyed [list [expr {($index + 0.5) / $count}] $order [list $finger]]
                incr index
            }
        }
        incr order
    }
    set result {}
    foreach entry [lsort -real -index 0 [lsort -integer -index 1 $keyed]] {
        lappend result [lindex $entry 2]
    }
    return $result
}

# flat list of groups, split into rows of about equal finger count
proc split_rows {groups count} {
    set total 0
    foreach group $groups {incr total [llength $group]}
    set rows {}
    set row {}
    set done 0
    set index 1
    foreach group $groups {
        lappend row {*}$group
        incr done [llength $group]
        if {$done >= $total * $index / $count && $index < $count} {
            lappend rows $row
            set row {}
            incr index
        }
    }
    lappend rows $row
    return $rows
}

proc flat {groups} {
    set result {}
    foreach group $groups {lappend result {*}$group}
    return $result
}

# kit device cells, one per size and named after it
proc kit_cell {name device args} {
    if {[lsearch [cellname list allcells] $name] >= 0} {return $name}
    set parameters [magic::gencell_defaults $device sg13g2 [dict create {*}$args]]
    suspendall
    cellname create $name
    pushstack $name
    sg13g2::${device}_draw $parameters
    property library sg13g2
    property gencell $device
    property parameters $parameters
    popstack
    resumeall
    return $name
}

proc size_name {value} {
    return [string map {. p} [format %g $value]]
}

# Narrow fingers get their gate contact further out, because at the kit's
# 0.22 um the gate's Metal1 and Via1 come too close to the drain's.
proc gate_offset {width} {
    if {$width < 1.0} {return 0.5}
    return 0.22
}

proc device_cell {model width length} {
    return [kit_cell ${model}_w[size_name $width]_l[size_name $length] $model \
        w $width l $length nf 1 botc 0 topc 1 gate_to_polycont [gate_offset $width]]
}

# rows: each finger becomes one placement and its pins; y comes later
proc plan_row {name kind fingers body} {
    global gap
    if {$kind eq "p"} {set model sg13_lv_pmos; set rail vdd} else {set model sg13_lv_nmos; set rail vss}
    if {$body eq ""} {set body $rail}
    set first [lindex $fingers 0]
    set last [lindex $fingers end]
    set fingers [concat \
        [list [list dummy 0 [lindex $first 2] [lindex $first 3] $body $body $body $body]] \
        $fingers \
        [list [list dummy 1 [lindex $last 2] [lindex $last 3] $body $body $body $body]]]
    set height 0
    foreach finger $fingers {set height [expr {max($height, [lindex $finger 2])}]}
    set items {}
    set pins {}
    set x 1.0
    set previous 0
    foreach finger $fingers {
        lassign $finger device index width length drain gate source
        if {$device eq "dummy"} {lassign [list $body $body $body] drain gate source}
        if {$device eq "Rz"} {
            set half 0.6
        } else {
            set half [expr {$length / 2.0 + 0.34}]
        }
        if {$items ne ""} {set x [expr {$x + $previous + $gap + $half}]} else {set x [expr {$x + $half}]}
        set x [snap $x]
        set previous $half
        if {$device eq "Rz"} {
            set end [expr {($width - 0.6) / 2.0 + 0.28}]
            lappend items [list rppd $x $device]
            lappend pins [list ${name}_g $drain $x $end]
            lappend pins [list ${name}_sd $source $x -$end]
            continue
        }
        lappend items [list [device_cell $model $width $length] $x $device $width $length]
        lappend pins [list ${name}_g $gate $x [expr {$width / 2.0 + [gate_offset $width]}]]
        set offset [expr {$length / 2.0 + 0.19}]
        lappend pins [list ${name}_sd $drain [expr {$x - $offset}] 0]
        lappend pins [list ${name}_sd $source [expr {$x + $offset}] 0]
    }
    set right [snap [expr {$x + $previous + 1.0}]]
    set tap [expr {$height / 2.0 + 0.5 + 0.21 + 0.6 + 0.15}]
    foreach tapx [list 0.6 [expr {$right - 0.6}]] {
        lappend pins [list ${name}_g $body $tapx $tap]
    }
    return [dict create name $name kind $kind items $items pins $pins right $right \
        height $height tap $tap above [expr {$tap + 0.75}] below [expr {$height / 2.0 + 0.5}]]
}

proc row {name kind fingers {body ""} {section ""}} {
    global rows
    set plan [plan_row $name $kind $fingers $body]
    dict set plan section $section
    lappend rows $plan
}

# two groups side by side in one row, a dummy at each side of the joint
proc beside {left right} {
    set last [lindex $left end]
    set first [lindex $right 0]
    return [concat $left \
        [list [list dummy 2 [lindex $last 2] [lindex $last 3]] [list dummy 3 [lindex $first 2] [lindex $first 3]]] \
        $right]
}

proc devices_of {names} {
    set result {}
    foreach name $names {lappend result {*}[fingers $name]}
    return $result
}

set rows {}

# logic by the switches it drives
set logic [dict create]
foreach name [dict keys $devices] {
    if {![regexp {_(ic|gp|gr|gn|gq|ib|gu|gd)(b?)([0-9])$} $name -> group inverter bit]} continue
    switch -- $group {
        ic - gp - gr {set place segment_p}
        gn - gq {set place segment_n}
        ib {if {$bit < 2} {set place up_logic} else {set place down_logic}}
        gu {set place up_logic}
        gd {set place down_logic}
    }
    dict lappend logic ${place}_[string index [dict get $devices $name model] 8] $name
}

# boost DAC: unit fingers, cascodes and switches of every leg
proc chain {prefix count} {
    set names {}
    for {set index 1} {$index <= $count} {incr index} {lappend names ${prefix}s$index}
    return [list $names]
}
set units_p [list Mbs Mbnp]
set units_n [list Mbns]
for {set bit 0} {$bit < 8} {incr bit} {
    lappend units_p Mus$bit
    lappend units_n Mds$bit
}
foreach bit {4 5 6 7} {
    lappend units_p Muv$bit
    lappend units_n Mdv$bit
}
foreach bit {0 1 2 3} count {16 8 4 2} {
    lappend units_p {*}[chain Muv$bit $count]
    lappend units_n {*}[chain Mdv$bit $count]
}
set cascodes_p [list Mbsc Mbnpc]
set cascodes_n [list Mbnsc]
set switches_p {}
set switches_n {}
# Each vcp leg's cascode stands in the switch row beside its switch and dump,
# which keeps the switch node near 5 fF. Wired from the cascode row it held
# 35 fF, and a pulse's first 3 ns ran its charge from the dump level into vcp.
for {set bit 0} {$bit < 8} {incr bit} {
    lappend cascodes_p Mus${bit}c
    lappend cascodes_n Mds${bit}c
    lappend switches_p Mus${bit}o Mus${bit}d [list Muv${bit}o Muv${bit}d Muv${bit}c]
    lappend switches_n Mds${bit}o Mds${bit}d [list Mdv${bit}o Mdv${bit}d Mdv${bit}c]
}

# bias, dump buffer and zero resistor
row bias_p p [devices_of {Mpb Mcnp Mcp Mt2}] "" bias
lassign [dict get $devices Rz nets] upper lower
row bias_n n [concat [devices_of {Mpbn Mcn Mcpn Mja Mjb}] \
    [list [list Rz 0 [expr {[dict get $devices Rz l] + 0.6}] 1 $upper {} $lower]]] "" bias
row buffer_input p [flat [interleave {Mj1 Mj2}]] tail2 bias

# replica amplifier
row amp_input p [flat [interleave {Mi1 Mi2}]] tail amp
row amp_p p [devices_of {Mt Mf Mg Mqd Mqc}] "" amp
row amp_n n [concat [flat [interleave {Mq1 Mq2}]] [devices_of {Mqt Ma Mb Mc Me}]] "" amp

# Output branch and DAC share one array, up rows above and down rows below
# the two switch rows in the middle. ser stays within those two, and vcp
# leaves them only for the amplifier and the dump buffer. The master and the
# replica sit among the units they copy.
set index 0
foreach fingers [split_rows [interleave $units_p] 6] {
    row dac_unit_p$index p $fingers "" core
    incr index
}
set index 0
foreach fingers [split_rows [interleave $cascodes_p] 1] {
    row dac_cascode_p$index p $fingers "" core
    incr index
}
row up_branch p [beside [flat [interleave {Md Mu0 Mu1 Mu2 Mrp0 Mrp1 Mrp2}]] \
    [flat [interleave {Mdc Mu0c Mu1c Mu2c Mrp0c Mrp1c Mrp2c}]]] "" core
row up_logic_p p [devices_of [concat [dict get $logic segment_p_p] [dict get $logic up_logic_p]]] "" core
row up_logic_n n [devices_of [concat [dict get $logic segment_p_n] [dict get $logic up_logic_n]]] "" core
row switch_p p [beside [flat [interleave $switches_p]] [flat [interleave {Msuo Msud Mrp3}]]] "" core
row switch_n n [beside [flat [interleave $switches_n]] [flat [interleave {Msdo Msdd Mrn3}]]] "" core
row down_logic_p p [devices_of [concat [dict get $logic down_logic_p] [dict get $logic segment_n_p]]] "" core
row down_logic_n n [devices_of [concat [dict get $logic down_logic_n] [dict get $logic segment_n_n]]] "" core
row down_branch n [beside [flat [interleave {Mrc Mi0c Mn0c Mn1c Mn2c Mrn0c Mrn1c Mrn2c Mbsn}]] \
    [flat [interleave {Mr Mi0 Mn0 Mn1 Mn2 Mrn0 Mrn1 Mrn2 Mbsn1}]]] "" core
set index 0
foreach fingers [split_rows [interleave $cascodes_n] 1] {
    row dac_cascode_n$index n $fingers "" core
    incr index
}
set index 0
foreach fingers [split_rows [interleave $units_n] 6] {
    row dac_unit_n$index n $fingers "" core
    incr index
}

# capacitors on top, plates brought down to a channel of their own
set capcells {}
set x 1.0
set cappins {}
foreach name {Crep Cdump} {
    set record [dict get $devices $name]
    set side [dict get $record w]
    set cell [kit_cell cap_cmim_w[size_name $side] cap_cmim w $side l [dict get $record l]]
    set centre [expr {$x + $side / 2.0 + 0.6}]
    lappend capcells [list $cell $centre $side $name]
    lassign [dict get $record nets] plate bottom
    lappend cappins [list caps_sd $plate [expr {$centre - $side / 4.0}] [expr {-$side / 4.0}] m6]
    lappend cappins [list caps_sd $bottom [expr {$centre + $side / 4.0}] [expr {-$side / 2.0 - 0.3}] m5]
    set x [expr {$centre + $side / 2.0 + 0.6 + 3.0}]
}
set capheight [expr {[dict get $devices Crep w] + 1.2}]
set rows [linsert $rows 0 [dict create name caps kind c items {} pins $cappins right $x \
    height $capheight tap 0 above [expr {$capheight / 2.0}] below [expr {$capheight / 2.0 + 2.0}] section ""]]

# each ring is tied from its top side into the gate channel of its first row
set section ""
set index 0
foreach plan $rows {
    set current [dict get $plan section]
    if {$current ne $section && $current ne ""} {
        dict lappend plan pins [list [dict get $plan name]_g vss -0.8 0 ring]
        lset rows $index $plan
    }
    set section $current
    incr index
}

# channels: pins by channel and net, channels numbered top down
set channelnets [dict create]
set netchannels [dict create]
set netpins [dict create]
set order [dict create]
set right 0
foreach plan $rows {
    set right [expr {max($right, [dict get $plan right])}]
    foreach channel [list [dict get $plan name]_g [dict get $plan name]_sd] {
        dict set order $channel [dict size $order]
    }
    foreach pin [dict get $plan pins] {
        lassign $pin channel net x
        dict lappend channelnets $channel $net $x
        dict lappend netpins $net $x
        if {![dict exists $netchannels $net] || [lsearch [dict get $netchannels $net] $channel] < 0} {
            dict lappend netchannels $net $channel
        }
    }
}

# Nets in more than one channel join on a Metal4 column over the array,
# placed as near the middle of the net's pins as the other columns allow.
set columnpitch 0.8
set columns [expr {int(($right - 1.0) / $columnpitch)}]
set occupied [dict create]
foreach pin $cappins {
    set column [expr {round(([lindex $pin 2] - 0.5) / $columnpitch)}]
    foreach near [list [expr {$column - 1}] $column [expr {$column + 1}]] {
        dict lappend occupied $near [list [dict get $order caps_sd] [dict get $order caps_sd]]
    }
}
set joins {}
dict for {net list} $netchannels {
    if {[llength $list] < 2} continue
    set indices [lsort -integer [lmap channel $list {dict get $order $channel}]]
    set xs [lsort -real [dict get $netpins $net]]
    set middle [lindex $xs [expr {[llength $xs] / 2}]]
    lappend joins [list $net [lindex $indices 0] [lindex $indices end] $middle]
}
set connectorx [dict create]
foreach join [lsort -decreasing -integer -command {apply {{a b} {
        expr {([lindex $a 2] - [lindex $a 1]) - ([lindex $b 2] - [lindex $b 1])}}}} $joins] {
    lassign $join net first last middle
    set want [expr {max(0, min($columns, round(($middle - 0.5) / $columnpitch)))}]
    set found ""
    for {set step 0} {$found eq "" && $step <= 2 * $columns} {incr step} {
        set column [expr {$step % 2 ? $want + ($step + 1) / 2 : $want - $step / 2}]
        if {$column < 0 || $column > $columns} continue
        set free 1
        if {[dict exists $occupied $column]} {
            foreach span [dict get $occupied $column] {
                if {$first <= [lindex $span 1] && [lindex $span 0] <= $last} {set free 0}
            }
        }
        if {$free} {set found $column}
    }
    if {$found eq ""} {error "no free Metal4 column for $net"}
    dict lappend occupied $found [list $first $last]
    dict set connectorx $net [snap [expr {0.5 + $found * $columnpitch}]]
}

# tracks: left-edge packing, one track a net in each channel
set slots [dict create]
set spans [dict create]
dict for {channel list} $channelnets {
    set extent [dict create]
    foreach {net x} $list {
        if {[dict exists $extent $net]} {
            lassign [dict get $extent $net] low high
            dict set extent $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set extent $net [list $x $x]
        }
    }
    set intervals {}
    dict for {net range} $extent {
        lassign $range low high
        if {[dict exists $connectorx $net]} {
            set low [expr {min($low, [dict get $connectorx $net])}]
            set high [expr {max($high, [dict get $connectorx $net])}]
        }
        lappend intervals [list $net [expr {$low - 0.25}] [expr {$high + 0.25}]]
    }
    set ends {}
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval net low high
        set slot 0
        while {$slot < [llength $ends] && [lindex $ends $slot] + 0.5 > $low} {incr slot}
        if {$slot == [llength $ends]} {lappend ends $high} else {lset ends $slot $high}
        dict set slots $channel $net $slot
        dict set spans $channel $net [list $low $high]
    }
    dict set slots $channel "" [llength $ends]
}

# heights, top down
proc channel_height {channel} {
    global slots trackpitch
    if {![dict exists $slots $channel]} {return 0}
    set count [dict get $slots $channel ""]
    if {$count == 0} {return 0}
    return [expr {0.9 + ($count - 1) * $trackpitch}]
}

set cursor 0.0
set section ""
set rings [dict create]
set trackys [dict create]
foreach plan $rows {
    set name [dict get $plan name]
    if {[dict get $plan section] ne $section} {
        if {$section ne ""} {dict lappend rings $section [expr {$cursor + 0.6}]}
        set cursor [expr {$cursor - 3.0}]
        set section [dict get $plan section]
        if {$section ne ""} {dict lappend rings $section [expr {$cursor + 1.2}]}
    }
    dict set trackys ${name}_g $cursor
    set cursor [expr {$cursor - [channel_height ${name}_g] - 0.3}]
    set y [snap [expr {$cursor - [dict get $plan above]}]]
    dict set rowy $name $y
    puts "row $name at $y, [llength [dict get $plan items]] placements"
    set cursor [expr {$y - [dict get $plan below] - 0.3}]
    dict set trackys ${name}_sd $cursor
    set cursor [expr {$cursor - [channel_height ${name}_sd] - 0.6}]
}
if {$section ne ""} {dict lappend rings $section [expr {$cursor + 0.6}]}
set cursor [expr {$cursor - 3.0}]

proc track_y {channel net} {
    global trackys slots trackpitch
    return [snap [expr {[dict get $trackys $channel] - 0.45 - [dict get $slots $channel $net] * $trackpitch}]]
}

# Magic writes rppd without EXTBlock (111/0), so the block is drawn as a
# small GDS cell of its own and read back read-only, which keeps the layer.
proc gds_record {type {format ""} args} {
    set data [binary format $format {*}$args]
    return [binary format SS [expr {4 + [string length $data]}] $type]$data
}

proc gds_string {text} {
    if {[string length $text] % 2} {append text "\0"}
    return $text
}

proc write_extblock {path cell x1 y1 x2 y2} {
    set dates [lrepeat 12 0]
    set data [gds_record 0x0002 S 600]
    append data [gds_record 0x0102 S12 $dates]
    append data [gds_record 0x0206 a* [gds_string $cell]]
    append data [gds_record 0x0305 H* 3e4189374bc6a7ef3944b82fa09b5a51]
    append data [gds_record 0x0502 S12 $dates]
    append data [gds_record 0x0606 a* [gds_string $cell]]
    append data [gds_record 0x0800]
    append data [gds_record 0x0D02 S 111]
    append data [gds_record 0x0E02 S 0]
    append data [gds_record 0x1003 I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]
    append data [gds_record 0x1100]
    append data [gds_record 0x0700]
    append data [gds_record 0x0400]
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
}

set rz [dict get $devices Rz]
set halfx [expr {round(([dict get $rz w] / 2.0 + 0.18) * 1000)}]
set halfy [expr {round(([dict get $rz l] / 2.0 + 0.43 + 0.18) * 1000)}]
set extblock ${top}_extblock
write_extblock [file join $outdir $extblock.gds] $extblock -$halfx -$halfy $halfx $halfy
gds readonly true
gds read [file join $outdir $extblock.gds]

# draw
cellname create $top
load $top
units microns
box values 0 0 0 0
set rppdcell [kit_cell rppd_w[size_name [dict get $devices Rz w]] rppd \
    w [dict get $devices Rz w] l [dict get $devices Rz l] bar 0 guard 0]

set connectorys [dict create]
foreach plan $rows {
    set name [dict get $plan name]
    set y [dict get $rowy $name]
    foreach item [dict get $plan items] {
        lassign $item cell x
        if {$cell eq "rppd"} {
            getcell $extblock child 0 0 parent $x $y
            set cell $rppdcell
        }
        getcell $cell child 0 0 parent $x $y

        # a narrow finger's contacts are under Metal1's minimum area
        lassign $item cell x device width length
        if {$width ne "" && $width < 0.5} {
            set offset [expr {$length / 2.0 + 0.19}]
            foreach side [list -$offset $offset] {
                rect metal1 [expr {$x + $side - 0.13}] [expr {$y - 0.45}] [expr {$x + $side + 0.13}] $y
            }
        }
    }
    if {[dict get $plan kind] eq "c"} {
        foreach capcell $capcells {
            lassign $capcell cell x
            getcell $cell child 0 0 parent $x $y
        }
    } else {
        set right [dict get $plan right]
        set tapy [expr {$y + [dict get $plan tap]}]
        box values [snap 0.3] [snap [expr {$tapy - 0.15}]] [snap [expr {$right - 0.3}]] [snap [expr {$tapy + 0.15}]]
        if {[dict get $plan kind] eq "p"} {
            tapstrip nsc nsd
            rect nwell -0.3 [expr {$y - [dict get $plan below]}] [expr {$right + 0.3}] [expr {$y + [dict get $plan above]}]
        } else {
            tapstrip psc psd
        }
        foreach tapx [list 0.6 [expr {$right - 0.6}]] {via via1 $tapx $tapy}
    }

    # verticals
    foreach pin [dict get $plan pins] {
        lassign $pin channel net x offset layer
        set from [expr {$y + $offset}]
        set to [track_y $channel $net]
        if {$layer eq "ring"} {
            set upper [lindex [dict get $rings [dict get $plan section]] 0]
            via via1 $x $upper
            set from [expr {$upper + 0.15}]
            set layer ""
        }
        if {$layer eq "m6"} {
            rect metal6 [expr {$x - 1.0}] $from [expr {$x + 1.0}] [expr {$to - 1.0}]
            via via5 $x $to 0.62
            rect metal5 [expr {$x - 0.6}] [expr {$to - 0.6}] [expr {$x + 0.6}] [expr {$to + 0.6}]
        } elseif {$layer eq "m5"} {
            rect metal5 [expr {$x - 0.5}] $from [expr {$x + 0.5}] [expr {$to - 0.5}]
        }
        if {$layer ne ""} {
            via via4 $x $to
            rect metal4 [expr {$x - 0.3}] [expr {$to - 0.3}] [expr {$x + 0.3}] [expr {$to + 0.3}]
            via via3 $x $to
            continue
        }
        if {$to > $from} {
            rect metal2 [expr {$x - 0.1}] [expr {$from - 0.15}] [expr {$x + 0.1}] [expr {$to + 0.15}]
        } else {
            rect metal2 [expr {$x - 0.1}] $from [expr {$x + 0.1}] [expr {$to - 0.15}]
        }
        via via2 $x $to
    }

    # tracks
    foreach channel [list ${name}_g ${name}_sd] {
        if {![dict exists $spans $channel]} continue
        dict for {net span} [dict get $spans $channel] {
            lassign $span low high
            set ty [track_y $channel $net]
            rect metal3 $low [expr {$ty - 0.15}] $high [expr {$ty + 0.15}]
            if {[dict exists $connectorx $net]} {
                via via3 [dict get $connectorx $net] $ty
                dict lappend connectorys $net $ty
            }
        }
    }
}

# guard rings
dict for {section edges} $rings {
    lassign $edges upper lower
    set sright 0
    foreach plan $rows {
        if {[dict get $plan section] eq $section} {set sright [expr {max($sright, [dict get $plan right])}]}
    }
    set left -1.8
    set ringright [expr {$sright + 1.5}]
    foreach side [list \
        [list $left [expr {$upper - 0.15}] $ringright [expr {$upper + 0.15}]] \
        [list $left [expr {$lower - 0.15}] $ringright [expr {$lower + 0.15}]] \
        [list [expr {$left - 0.15}] $lower [expr {$left + 0.15}] $upper] \
        [list [expr {$ringright - 0.15}] $lower [expr {$ringright + 0.15}] $upper]] {
        box values {*}[lmap value $side {snap $value}]
        tapstrip psc psd
    }
}

# Metal4 columns
dict for {net x} $connectorx {
    set ys [lsort -real [dict get $connectorys $net]]
    rect metal4 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.25}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.25}]
}

# port labels: on the net's column, else on its track; en drives nothing
foreach net $ports {
    if {[dict exists $connectorx $net]} {
        set x [dict get $connectorx $net]
        set high [expr {[lindex [lsort -real [dict get $connectorys $net]] end] + 0.25}]
        box values [snap [expr {$x - 0.15}]] [snap [expr {$high - 0.3}]] [snap [expr {$x + 0.15}]] [snap $high]
        set layer metal4
    } elseif {[dict exists $netchannels $net]} {
        set channel [lindex [dict get $netchannels $net] 0]
        set low [lindex [dict get $spans $channel $net] 0]
        set ty [track_y $channel $net]
        box values [snap $low] [snap [expr {$ty - 0.15}]] [snap [expr {$low + 0.3}]] [snap [expr {$ty + 0.15}]]
        set layer metal3
    } else {
        rect metal4 -1.35 -2.0 -1.05 -1.0
        box values -1.35 -1.3 -1.05 -1.0
        set layer metal4
    }
    label $net FreeSans 0.2 0 0 0 c $layer
    port make
}

# ports in the schematic's order
set index 1
foreach net $ports {
    port $net index $index
    incr index
}

select top cell
set bbox [box values]
set count 0
foreach plan $rows {incr count [llength [dict get $plan items]]}
puts "chargepump: [llength [dict keys $devices]] devices, $count placements"
puts "chargepump: area [expr {([lindex $bbox 2] - [lindex $bbox 0]) * ([lindex $bbox 3] - [lindex $bbox 1])}] um2, bbox $bbox"
cd $outdir
save $top
gds write $top.gds

# Flat extraction for simulation, capacitance only. Magic's flatten is
# called by its namespace because the netlist reader above defines its own.
magic::flatten ${top}_flat
load ${top}_flat
extract no resistance
extract do local
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o ${top}_flat.spice
quit -noprompt
