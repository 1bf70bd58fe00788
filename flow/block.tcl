# Block flow of jw_demo

set root [file normalize [file join [file dirname [info script]] ..]]
set out $root/build/block
file mkdir $out
source $root/build/demo/jw_demo.tcl
file delete $out/$design.odb $out/$design.def $out/$design.spef $out/route_drc.rpt

proc step {text} {
    puts "block: $text"
}

# refuse missing extraction rules before placing: extract_parasitics can crash on them, and
# OpenROAD's crash handler then hangs in malloc
set rcx_path $::env(PDK_ROOT)/$rcx_rules
if {![file readable $rcx_path]} {
    error "no extraction rules at $rcx_path"
}

proc routing_layers {tech} {
    set found {}
    foreach layer [$tech getLayers] {
        if {[$layer getType] eq "ROUTING"} {
            lappend found $layer
        }
    }
    return $found
}

proc um {dbu} {
    return [expr {double($dbu) / [[ord::get_db_block] getDbUnitsPerMicron]}]
}

# read the technology, the cells, their Liberty and the netlist
step "read build/tech/jw_tech.lef and the cells' LEF"
read_lef $root/build/tech/jw_tech.lef
foreach lef [lsort [glob $root/build/lef/*.lef]] {
    read_lef $lef
}
define_corners {*}$corners
foreach corner $corners {
    step "read lib/jw_stage_$corner.lib"
    read_liberty -corner $corner $root/lib/jw_stage_$corner.lib
}
read_verilog $root/build/demo/$design.v
link_design $design
set_thread_count 4

# floorplan on jw_site rows
step "floorplan: die $die_area, core $core_area"
initialize_floorplan -site jw_site -die_area $die_area -core_area $core_area
set tech [[ord::get_db] getTech]
set horizontal_pitch 0
set horizontal_offset 0
set vertical_pitch 0
set vertical_offset 0
foreach layer [routing_layers $tech] {
    if {[$layer getDirection] eq "HORIZONTAL"} {
        set horizontal_pitch [$layer getPitch]
        set horizontal_offset [$layer getOffset]
    } else {
        set vertical_pitch [$layer getPitch]
        set vertical_offset [$layer getOffset]
    }
}
foreach row [[ord::get_db_block] getRows] {
    set site [$row getSite]
    lassign [$row getOrigin] x y
    set off_grid [expr {$x % [$site getWidth] != 0}]
    foreach layer [routing_layers $tech] {
        if {[$layer getDirection] eq "HORIZONTAL"} {
            set from_track [expr {$y - [$layer getOffset]}]
        } else {
            set from_track [expr {$x + [$site getWidth] / 2 - [$layer getOffset]}]
        }
        set off_grid [expr {$off_grid || $from_track % [$layer getPitch] != 0}]
    }
    if {$off_grid} {
        error "row [$row getName] starts at [um $x] [um $y], off the site or track grid"
    }
}
step "[llength [[ord::get_db_block] getRows]] rows of [[lindex [[ord::get_db_block] getRows] 0] getSiteCount] sites"

# make the tracks that the technology LEF states
foreach layer [routing_layers $tech] {
    if {[$layer getDirection] eq "HORIZONTAL"} {
        set y_pitch [$layer getPitch]
        set y_offset [$layer getOffset]
        set x_pitch $vertical_pitch
        set x_offset $vertical_offset
    } else {
        set x_pitch [$layer getPitch]
        set x_offset [$layer getOffset]
        set y_pitch $horizontal_pitch
        set y_offset $horizontal_offset
    }
    make_tracks [$layer getName] -x_pitch [um $x_pitch] -x_offset [um $x_offset] -y_pitch [um $y_pitch] -y_offset [um $y_offset]
    step "tracks [$layer getName]: x [um $x_offset] + [um $x_pitch] j, y [um $y_offset] + [um $y_pitch] k"
}

# place taps at both row ends and inside the rows
step "tapcell: $tap_master at the row ends and every [expr {2 * $tap_distance}] um inside"
tapcell -distance $tap_distance -tapcell_master $tap_master -endcap_master $tap_master
set taps {}
foreach instance [[ord::get_db_block] getInsts] {
    if {[[$instance getMaster] getName] eq $tap_master} {
        lassign [$instance getLocation] x y
        dict lappend taps $y $x
    }
}
set tap_width [[[ord::get_db] findMaster $tap_master] getWidth]
set widest 0
foreach row [[ord::get_db_block] getRows] {
    set box [$row getBBox]
    set places [lsort -integer [dict get $taps [$box yMin]]]
    if {[lindex $places 0] != [$box xMin] || [lindex $places end] + $tap_width != [$box xMax]} {
        error "row [$row getName] lacks a tap at an end"
    }
    foreach left [lrange $places 0 end-1] right [lrange $places 1 end] {
        set widest [expr {max($widest, $right - $left)}]
    }
}
if {[um $widest] > $tap_pitch} {
    error "taps [um $widest] um apart, more than $tap_pitch um"
}
step "taps: [llength [dict values $taps]] rows, [llength [concat {*}[dict values $taps]]] taps, at most [um $widest] um apart"

# draw the power grid: Metal1 rails, Metal2 straps over the end taps, Metal3 straps across
step "power grid"
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins Metal2
lassign $core_area core_x0 core_y0 core_x1 core_y1
add_pdn_stripe -grid core -layer Metal1 -width $rail_width -followpins
add_pdn_stripe -grid core -layer Metal2 -width $strap_width -spacing [expr {$site_width - $strap_width}] \
    -offset [expr {$site_width / 2}] -pitch [expr {$core_x1 - $core_x0 - [um $tap_width]}] -extend_to_boundary
add_pdn_stripe -grid core -layer Metal3 -width $strap3_width -spacing [expr {[um $horizontal_pitch] * 2 - $strap3_width}] \
    -offset [expr {[um $horizontal_pitch] * 4}] -pitch $strap3_pitch
add_pdn_connect -grid core -layers {Metal1 Metal2} -fixed_vias jw_via1
add_pdn_connect -grid core -layers {Metal2 Metal3}
pdngen

# place the cells, none to be resized or buffered
set_dont_touch [get_cells *]
step "global placement"
global_placement -skip_io -density 0.6
step "pin placement"
place_pins -hor_layers Metal3 -ver_layers Metal2 \
    -exclude left:* -exclude right:* \
    -exclude top:0-$pin_margin -exclude bottom:0-$pin_margin \
    -exclude top:[expr {[lindex $die_area 2] - $pin_margin}]-[lindex $die_area 2] \
    -exclude bottom:[expr {[lindex $die_area 2] - $pin_margin}]-[lindex $die_area 2]
global_placement -density 0.6
step "detailed placement"
detailed_placement
check_placement -verbose

# route
set_routing_layers -signal Metal2-Metal4
step "global routing"
global_route -verbose
step "detailed routing"
detailed_route -or_seed 1 -output_drc $out/route_drc.rpt -verbose 1
if {[file exists $out/route_drc.rpt] && [file size $out/route_drc.rpt] > 0} {
    error "detailed routing left violations: see build/block/route_drc.rpt"
}

# fill the rows
step "fill: $fill_masters"
filler_placement $fill_masters
check_placement -verbose

set counts {}
foreach instance [[ord::get_db_block] getInsts] {
    dict incr counts [[$instance getMaster] getName]
}
foreach master [lsort [dict keys $counts]] {
    step "$master: [dict get $counts $master]"
}
write_db $out/$design.odb
write_def $out/$design.def

# check every load against Liberty with the routed wires; extraction rewrites the wires and drops
# the router's patches, so it runs after the layout is written and a failure removes it
proc check_loads {} {
    global out design corners rcx_path
    step "extract the routed wires with the kit's rules"
    extract_parasitics -ext_model_file $rcx_path
    write_spef $out/$design.spef
    read_spef $out/$design.spef
    set fire_nets {}
    foreach instance [[ord::get_db_block] getInsts] {
        set pin [$instance findITerm fire]
        if {$pin ne "NULL" && [$pin isOutputSignal] && [$pin getNet] ne "NULL"} {
            lappend fire_nets [[$pin getNet] getName]
        }
    }
    foreach corner $corners {
        set scene [sta::find_scene $corner]
        set largest 0
        set largest_net none
        foreach name [lsort $fire_nets] {
            set net [get_nets $name]
            set load [expr {[sta::Net_pin_capacitance $net $scene max] + [sta::Net_wire_capacitance $net $scene max]}]
            if {$load > $largest} {
                set largest $load
                set largest_net $name
            }
        }
        step [format "fire loads at %s: %d nets, the largest %.3f fF on %s" $corner [llength $fire_nets] \
            [expr {$largest * 1e15}] $largest_net]
        report_check_types -max_capacitance -verbose -corner $corner -digits 5
    }
    set violators [sta::max_capacitance_violation_count]
    if {$violators > 0} {
        report_check_types -max_capacitance -violators
        error "$violators pins drive more than their max_capacitance with the routed wires"
    }
    step "max_capacitance: no violator at $corners"
}
if {[catch check_loads message]} {
    file delete $out/$design.odb $out/$design.def
    error $message
}
step "wrote build/block/$design.odb and build/block/$design.def"
