# Drawn core cells

# Devices come from the cell's netlist in build/xschem, so a change of unit count needs no edit here.
# They sit in one row, gates routed to a channel above and sources and drains to a channel below,
# one metal3 track a net, metal2 stubs, and metal4 links between the channels.

set root [pwd]
set out [file join $root build layout]
file mkdir $out
cd $out

# Start from empty views
# Magic reads a cell that is still on disk and keeps its old instances under the new ones,
# so the views of an earlier run are removed first.
foreach view [glob -nocomplain -directory $out *.mag *.gds *.ext] {
    file delete $view
}

set pitch 0.8
set stub 0.3

# Read the subcircuit of one cell: ports, then devices as {name model nets w l}
proc read_cell {path} {
    set handle [open $path]
    set ports {}
    set devices {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^\.subckt\s+\S+\s+(.*)$} $line -> rest]} {
            set ports $rest
        } elseif {[regexp {^X(\S+)\s+(.*)$} $line -> name rest]} {
            set words [split [regsub -all {\s+} [string trim $rest] " "] " "]
            set model ""
            set nets {}
            set w 0
            set l 0
            set copies 1
            foreach word $words {
                if {[regexp {^w=([0-9.]+)u$} $word -> w]} continue
                if {[regexp {^l=([0-9.]+)u$} $word -> l]} continue
                if {[regexp {^(?:ng|m)=(\S+)$} $word -> count]} {
                    set copies [expr {$copies * $count}]
                    continue
                }
                if {[string match *=* $word]} continue
                if {[string match sg13_* $word] || $word in {cap_cmim cparasitic}} {
                    set model $word
                } else {
                    lappend nets $word
                }
            }
            if {$model eq "cparasitic"} continue

            # Stop on what the row cannot draw rather than leave it to LVS
            if {$copies != 1 || $w == 0 || $l == 0} {
                error "$path: X$name must be one unit with w and l in um (ng=1 m=1)"
            }
            lappend devices [list $name $model $nets $w $l]
        }
    }
    close $handle
    return [list $ports $devices]
}

# Paint one layer over a box given in microns
proc area {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}

# Contact between two metals, centred on x y, with both metals around it
proc via {contact lower upper x y {half 0.2} {pad 0.32}} {
    area $lower [expr {$x-$pad}] [expr {$y-$pad}] [expr {$x+$pad}] [expr {$y+$pad}]
    area $upper [expr {$x-$pad}] [expr {$y-$pad}] [expr {$x+$pad}] [expr {$y+$pad}]
    area $contact [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
}

# Bare contact where a stub crosses its track, which both metals already cover
proc cut {contact x y} {
    area $contact [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}

# Labels and bounding box of a generated cell, in microns about its own origin
proc cell_shape {cell} {
    set handle [open $cell.mag]
    set scale 1.0
    set box {1e9 1e9 -1e9 -1e9}
    set labels {}
    set section ""
    foreach line [split [read $handle] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} { set scale [expr {double($num)/$den}] }
        if {[regexp {^<< (\S+) >>} $line -> section]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2] && $section ni {checkpaint labels properties}} {
            lassign $box a b c d
            set box [list [expr {min($a,$x1)}] [expr {min($b,$y1)}] [expr {max($c,$x2)}] [expr {max($d,$y2)}]]
        }
        if {[regexp {^rlabel \S+ (\S+) (\S+) \S+ \S+ \S+ (\S+)} $line -> x y name]} {
            dict set labels $name [list [expr {$x*$scale*0.01}] [expr {$y*$scale*0.01}]]
        }
    }
    close $handle
    set box [lmap v $box {expr {$v*$scale*0.01}}]
    return [list $box $labels]
}

# Common-centroid order of matched units: half the row round-robin over drain nets, then its mirror
proc centroid {devices} {
    set groups [dict create]
    foreach device $devices {
        dict lappend groups [lindex $device 2 0] $device
    }
    set middle {}
    set nets [dict keys $groups]
    set queues [dict create]
    foreach net $nets {
        set members [dict get $groups $net]
        dict set queues $net [lrange $members 0 [expr {[llength $members]/2 - 1}]]
        dict set queues ${net}:rest [lrange $members [expr {[llength $members]/2}] end]
    }
    set left {}
    set right {}
    set more 1
    while {$more} {
        set more 0
        foreach net $nets {
            set queue [dict get $queues $net]
            set rest [dict get $queues ${net}:rest]
            if {[llength $queue] > 0 && [llength $rest] > 0} {
                lappend left [lindex $queue 0]
                set right [linsert $right 0 [lindex $rest 0]]
                dict set queues $net [lrange $queue 1 end]
                dict set queues ${net}:rest [lrange $rest 1 end]
                set more 1
            }
        }
    }
    foreach net $nets {
        foreach device [dict get $queues ${net}:rest] { lappend middle $device }
    }
    return [concat $left $middle $right]
}

proc draw_cell {cell} {
    global root out pitch stub
    lassign [read_cell [file join $root build xschem $cell.spice]] ports devices
    puts "layout: $cell, [llength $devices] devices"
    load $cell

    # Matched units: devices of one model and size, drawn together, with dummies at both ends of three or more
    set transistors [lsearch -all -inline -not -index 1 $devices cap_cmim]
    set caps [lsearch -all -inline -index 1 $devices cap_cmim]
    set groups [dict create]
    foreach device $transistors {
        lassign $device name model nets w l
        dict lappend groups "$model $w $l" $device
    }
    set row {}
    set dummies 0
    dict for {key members} $groups {
        lassign $key model w l
        set rail [expr {[string match *pmos $model] ? "vdda" : "vssa"}]
        if {[llength $members] >= 3} {
            set dummy [list DUMMY[incr dummies] $model [list $rail $rail $rail $rail] $w $l]
            lappend row $dummy
            foreach device [centroid $members] { lappend row $device }
            lappend row [list DUMMY[incr dummies] $model [list $rail $rail $rail $rail] $w $l]
        } else {
            foreach device $members { lappend row $device }
        }
    }

    # Each distinct device is generated at its first use, and its shape read back from disk
    set shapes [dict create]
    proc generate {cell device x y} {
        upvar shapes shapes
        lassign $device name model nets w l
        set key "$model $w $l"
        box ${x}um ${y}um ${x}um ${y}um
        if {[dict exists $shapes $key]} {
            getcell [lindex [dict get $shapes $key] 0]
            return [dict get $shapes $key]
        }
        if {$model eq "cap_cmim"} {
            set generated [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
        } else {
            set generated [magic::gencell_makecell sg13g2::$model w $w l $l nf 1 topc 1 botc 0 guard 0]
        }
        load $generated
        save
        load $cell
        box ${x}um ${y}um ${x}um ${y}um
        getcell $generated
        dict set shapes $key [list $generated {*}[cell_shape $generated]]
        return [dict get $shapes $key]
    }

    # Nets of each channel
    set bottom_nets {}
    set top_nets {}
    foreach device $row {
        lassign [lindex $device 2] drain gate source
        foreach net [list $drain $source] { if {$net ni $bottom_nets} { lappend bottom_nets $net } }
        if {$gate ni $top_nets} { lappend top_nets $gate }
    }
    foreach device $caps {
        foreach net [lindex $device 2] { if {$net ni $top_nets} { lappend top_nets $net } }
    }
    set nwell_tie [expr {[llength [lsearch -all -index 1 $row *pmos]] > 0}]
    if {"vssa" ni $bottom_nets} { lappend bottom_nets vssa }
    if {$nwell_tie && "vdda" ni $bottom_nets} { lappend bottom_nets vdda }

    # Rows from the bottom: ring, source and drain channel, tie strip, devices, gate channel, capacitors
    set links [lmap net $top_nets { if {$net in $bottom_nets} { set net } else continue }]
    set x0 [expr {3.0 + $pitch * [llength $links]}]
    set bottom_y0 3.0
    set bottom_y [dict create]
    set i 0
    foreach net $bottom_nets { dict set bottom_y $net [expr {$bottom_y0 + $pitch * $i}]; incr i }
    set tie_y [expr {$bottom_y0 + $pitch * [llength $bottom_nets] + 1.0}]
    set device_y [expr {$tie_y + 2.0}]

    # Place the transistors left to right, a wider gap between kinds
    # The 3 um gap keeps the pMOS well and thin-oxide diffusion clear of the thick-oxide marker,
    # which the GDS writer grows 0.27 um around hv diffusion and bridges over gaps under 0.86 um.
    set x $x0
    set placed {}
    set tallest 0
    set previous ""
    foreach device $row {
        lassign $device name model nets w l
        if {$previous ne "" && $previous ne $model} { set x [expr {$x + 3.0}] }
        set previous $model
        lassign [generate $cell $device $x $device_y] generated box labels
        lassign $box bx1 by1 bx2 by2
        set ox [expr {$x - $bx1}]
        set oy [expr {$device_y - $by1}]
        lappend placed [list $device $ox $oy $labels]
        set tallest [expr {max($tallest, $by2 - $by1)}]
        set x [expr {$x + ($bx2 - $bx1) + 1.4}]
    }
    set row_end $x

    set top_y0 [expr {$device_y + $tallest + 2.0}]
    set top_y [dict create]
    set i 0
    foreach net $top_nets { dict set top_y $net [expr {$top_y0 + $pitch * $i}]; incr i }
    set cap_y [expr {$top_y0 + $pitch * [llength $top_nets] + 3.0}]

    # Place the capacitors above the gate channel, each plate brought down to metal4, clear of the gate stubs
    set x $x0
    set cap_pins {}
    set cap_top $cap_y
    foreach device $caps {
        lassign $device name model nets w l
        lassign [generate $cell $device $x $cap_y] generated box labels
        lassign $box bx1 by1 bx2 by2
        set cx [expr {$x - $bx1}]
        set cy [expr {$cap_y - $by1}]
        lassign $nets top bottom
        # Bottom plate: stack from metal5 at its lower left corner
        set px [expr {$x + 0.6}]
        set py [expr {$cap_y + 0.6}]
        via via4 metal4 metal5 $px $py
        lappend cap_pins [list $bottom $px $py]
        # Top plate: TopMetal1 strap to the right of the bottom plate, then down to metal2
        set tx [expr {$x + ($bx2 - $bx1) + 2.2}]
        set ty [expr {$cap_y + 1.5}]
        area metal6 [expr {$cx - 1.0}] [expr {$ty - 1.0}] [expr {$tx + 1.0}] [expr {$ty + 1.0}]
        area metal5 [expr {$tx - 0.8}] [expr {$ty - 0.8}] [expr {$tx + 0.8}] [expr {$ty + 0.8}]
        area via5 [expr {$tx - 0.5}] [expr {$ty - 0.5}] [expr {$tx + 0.5}] [expr {$ty + 0.5}]
        via via4 metal4 metal5 $tx $ty
        lappend cap_pins [list $top $tx $ty]
        set cap_top [expr {max($cap_top, $cap_y + $by2 - $by1, $ty + 1.0)}]
        set x [expr {$tx + 4.0}]
    }
    set cap_end $x
    set right [expr {max($row_end, $cap_end) + 2.0}]

    # Stubs: drains and sources down to their track, gates up to theirs, plates down to theirs
    set reach [dict create]
    foreach item $placed {
        lassign $item device ox oy labels
        lassign [lindex $device 2] drain gate source
        foreach {terminal net} [list D $drain S $source] {
            lassign [dict get $labels $terminal] lx ly
            set sx [expr {$ox + $lx}]
            set ty [dict get $bottom_y $net]
            area metal2 [expr {$sx - $stub/2}] [expr {$ty - 0.32}] [expr {$sx + $stub/2}] [expr {$oy + $ly}]
            cut via2 $sx $ty
            dict lappend reach bottom:$net $sx
        }
        # Narrow fingers get too little metal1 on their contacts, so it is widened outwards
        if {[lindex $device 3] < 0.5} {
            foreach terminal {D S} {
                lassign [dict get $labels $terminal] lx ly
                set sx [expr {$ox + $lx}]
                set outward [expr {$lx < 0 ? -0.4 : 0.4}]
                area metal1 [expr {$sx - 0.1}] [expr {$oy + $ly - 0.11}] [expr {$sx + $outward}] [expr {$oy + $ly + 0.11}]
            }
        }
        lassign [dict get $labels G] lx ly
        set gx [expr {$ox + $lx}]
        set ty [dict get $top_y $gate]
        area metal2 [expr {$gx - $stub/2}] [expr {$oy + $ly}] [expr {$gx + $stub/2}] [expr {$ty + 0.32}]
        cut via2 $gx $ty
        dict lappend reach top:$gate $gx
    }
    foreach pin $cap_pins {
        lassign $pin net px py
        set ty [dict get $top_y $net]
        area metal4 [expr {$px - $stub/2}] [expr {$ty - 0.32}] [expr {$px + $stub/2}] $py
        cut via3 $px $ty
        dict lappend reach top:$net $px
    }

    # Tie strip under the devices: substrate ties under the nMOS, well ties in the pMOS well
    foreach item $placed {
        lassign $item device ox oy labels
        lassign $device name model nets w l
        lassign [dict get $shapes "$model $w $l"] generated box
        lassign $box bx1 by1 bx2 by2
        set t1 [expr {$ox + $bx1 - 0.5}]
        set t2 [expr {$ox + $bx2 + 0.9}]
        if {[string match *pmos $model]} {
            set rail vdda
            set diff ntapdiff
            set contact ntapc
            area nwell [expr {$t1 - 0.6}] [expr {$tie_y - 1.0}] [expr {$t2 + 0.6}] [expr {$oy + $by2 + 0.5}]
        } else {
            set rail vssa
            set diff ptapdiff
            set contact ptapc
        }
        area $diff $t1 [expr {$tie_y - 0.4}] $t2 [expr {$tie_y + 0.4}]
        area $contact [expr {$t1 + 0.2}] [expr {$tie_y - 0.15}] [expr {$t2 - 0.2}] [expr {$tie_y + 0.15}]
        area metal1 $t1 [expr {$tie_y - 0.25}] $t2 [expr {$tie_y + 0.25}]
        set wx [expr {$t2 - 0.3}]
        # The tie joins its rail in the gap right of the device, clear of the source and drain stubs
        via via1 metal1 metal2 $wx $tie_y 0.1 0.2
        set ty [dict get $bottom_y $rail]
        area metal2 [expr {$wx - $stub/2}] [expr {$ty - 0.32}] [expr {$wx + $stub/2}] [expr {$tie_y + 0.2}]
        cut via2 $wx $ty
        dict lappend reach bottom:$rail $wx
    }

    # Substrate ring joins the vssa track left of the links
    set vy [dict get $bottom_y vssa]
    set vx 2.2
    via via1 metal1 metal2 $vx -0.5 0.1 0.2
    area metal2 [expr {$vx - $stub/2}] -0.7 [expr {$vx + $stub/2}] [expr {$vy + 0.32}]
    cut via2 $vx $vy
    dict lappend reach bottom:vssa $vx

    # Links between the channels on metal4, left of the row
    set lx 3.0
    foreach net $links {
        set yb [dict get $bottom_y $net]
        set yt [dict get $top_y $net]
        area metal4 [expr {$lx - $stub/2}] [expr {$yb - 0.2}] [expr {$lx + $stub/2}] [expr {$yt + 0.2}]
        cut via3 $lx $yb
        cut via3 $lx $yt
        dict lappend reach bottom:$net $lx
        dict lappend reach top:$net $lx
        set lx [expr {$lx + $pitch}]
    }

    # Tracks, each labelled with its net on metal3
    foreach {channel ys} [list bottom $bottom_y top $top_y] {
        dict for {net y} $ys {
            if {![dict exists $reach $channel:$net]} continue
            set xs [dict get $reach $channel:$net]
            set x1 [expr {min([tcl::mathfunc::min {*}$xs], $x0 - 0.5)}]
            set x2 [tcl::mathfunc::max {*}$xs]
            area metal3 [expr {$x1 - 0.32}] [expr {$y - 0.15}] [expr {$x2 + 0.32}] [expr {$y + 0.15}]
            if {![regexp {^net\d+$} $net]} {
                box [expr {$x1 - 0.3}]um [expr {$y - 0.15}]um [expr {$x1 + 0.3}]um [expr {$y + 0.15}]um
                label $net c metal3
            }
        }
    }

    # Substrate tie ring
    set top [expr {$cap_top + ([llength $caps] > 0 ? 3.0 : 0.0) + 1.0}]
    set x1 -1.0
    set x2 [expr {$right + 1.0}]
    set y1 -1.0
    set y2 [expr {$top + 1.0}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1+1.0}] $x1 [expr {$y2-1.0}] $x2 $y2 \
                           $x1 $y1 [expr {$x1+1.0}] $y2 [expr {$x2-1.0}] $y1 $x2 $y2] {
        area ptapdiff $a $b $c $d
        area ptapc [expr {$a+0.3}] [expr {$b+0.3}] [expr {$c-0.3}] [expr {$d-0.3}]
        area metal1 [expr {$a+0.1}] [expr {$b+0.1}] [expr {$c-0.1}] [expr {$d-0.1}]
    }

    # Ports in the order of the subcircuit
    set index 0
    foreach port $ports {
        incr index
        foreach channel {bottom top} {
            set ys [expr {$channel eq "bottom" ? $bottom_y : $top_y}]
            if {[dict exists $ys $port] && [dict exists $reach $channel:$port]} {
                set y [dict get $ys $port]
                set xs [dict get $reach $channel:$port]
                set xp [expr {min([tcl::mathfunc::min {*}$xs], $x0 - 0.5)}]
                box [expr {$xp - 0.3}]um [expr {$y - 0.15}]um [expr {$xp + 0.3}]um [expr {$y + 0.15}]um
                port $port make $index
                break
            }
        }
    }

    select top cell
    save $cell
    gds write $cell.gds
    puts "layout: $cell written, [expr {$right + 2}] um by [expr {$top + 2}] um"
}

# Draw both cells, and fail the build on any error
# Magic ends with status 0 after an error in its script, so the error is caught and the exit forced.
if {[catch {
    foreach cell {squarer rect_mirror} {
        draw_cell $cell
    }
} message]} {
    puts stderr "layout: failed: $message"
    exit 1
}
quit -noprompt
