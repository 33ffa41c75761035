# ============================================================================
# block.tcl    place and route of the first fulcrum_rh block
# ============================================================================

# template values, passed in by make block
foreach name {M2_OFFSET M2_PITCH TRACK_PITCH RAIL_WIDTH} {
    if {![info exists ::env($name)]} {
        puts stderr "block.tcl: $name is not set; run it through make block"
        exit 2
    }
}

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

set kit          $::env(PDK_ROOT)/ihp-sg13g2
set tech_lef     $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
set rcx_rules    $kit/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules
set lef_folder   build/views/lef
set netlist      flow/block.v
set out          build/block

set rows         4
set row_sites    60
set margin_sites 11
set margin_rows  1
set ring_width   1.0
set ring_gap     0.6
set ring_offset  0.8
set seed         42

file mkdir $out

# ----------------------------------------------------------------------------
# Gap fill
# ----------------------------------------------------------------------------
# FILL is not drawn yet and TAP is two sites wide, so a gap of an even number
# of sites is filled with TAP from its left end, and one of an odd number
# keeps three empty sites at its right end.  One empty site is never left,
# because the library has no one-site cell and check_placement refuses such a
# gap; across three sites the NWell edges of the neighbours stay 0.96 um
# apart, and the Metal1 rails run over the hole.

proc fill_gaps {master_name} {
    set block  [ord::get_db_block]
    set master [[ord::get_db] findMaster $master_name]
    set width  [$master getWidth]
    set count  0
    foreach row [$block getRows] {
        set box    [$row getBBox]
        set step   [$row getSpacing]
        set placed {}
        foreach inst [$block getInsts] {
            lassign [$inst getLocation] x y
            if {$y == [$box yMin] && $x >= [$box xMin] && $x < [$box xMax]} {
                lappend placed [list $x [expr {$x + [[$inst getMaster] getWidth]}]]
            }
        }
        set edge [$box xMin]
        foreach span [concat [lsort -integer -index 0 $placed] [list [list [$box xMax] [$box xMax]]]] {
            lassign $span left right
            set free [expr {($left - $edge) / $step}]
            set taps [expr {$free % 2 ? ($free - 3) / 2 : $free / 2}]
            for {set k 0} {$k < $taps} {incr k} {
                set inst [odb::dbInst_create $block $master "GAP_TAP_$count"]
                $inst setOrient [$row getOrient]
                $inst setLocation $edge [$box yMin]
                $inst setPlacementStatus FIRM
                set edge [expr {$edge + $width}]
                incr count
            }
            set edge [expr {max($edge, $right)}]
        }
    }
    puts "fill_gaps: $count $master_name placed in gaps"
}

# ----------------------------------------------------------------------------
# Libraries and netlist
# ----------------------------------------------------------------------------

read_lef $tech_lef
read_lef $lef_folder/fulcrum_site.lef
foreach cell {TAP INV_X1 DIV3_WN DIV23 TFF_R} {
    read_lef $lef_folder/$cell.lef
}
read_verilog $netlist
link_design block

# ----------------------------------------------------------------------------
# Floorplan and tracks
# ----------------------------------------------------------------------------

set site ""
foreach lib [[ord::get_db] getLibs] {
    if {[set found [$lib findSite FulcrumSite]] ne "NULL"} {
        set site $found
    }
}
if {$site eq ""} {
    puts stderr "block.tcl: no site FulcrumSite in $lef_folder/fulcrum_site.lef"
    exit 1
}
set site_width  [ord::dbu_to_microns [$site getWidth]]
set row_height  [ord::dbu_to_microns [$site getHeight]]
set core_x      [expr {$margin_sites * $site_width}]
set core_y      [expr {$margin_rows * $row_height}]
set core_width  [expr {$row_sites * $site_width}]
set core_height [expr {$rows * $row_height}]

initialize_floorplan -site FulcrumSite \
    -die_area  [list 0 0 [expr {$core_width + 2 * $core_x}] [expr {$core_height + 2 * $core_y}]] \
    -core_area [list $core_x $core_y [expr {$core_x + $core_width}] [expr {$core_y + $core_height}]]

make_tracks Metal1 -x_offset $::env(M2_OFFSET) -x_pitch $::env(M2_PITCH) -y_offset 0 -y_pitch $::env(TRACK_PITCH)
make_tracks Metal2 -x_offset $::env(M2_OFFSET) -x_pitch $::env(M2_PITCH) -y_offset 0 -y_pitch $::env(TRACK_PITCH)
make_tracks Metal3 -x_offset $::env(M2_OFFSET) -x_pitch $::env(M2_PITCH) -y_offset 0 -y_pitch $::env(TRACK_PITCH)
make_tracks Metal4 -x_offset $::env(M2_OFFSET) -x_pitch $::env(M2_PITCH) -y_offset 0 -y_pitch $::env(TRACK_PITCH)

# ----------------------------------------------------------------------------
# Row ends
# ----------------------------------------------------------------------------

# Every cell ties its own wells, so TAP goes at the row ends only; the
# distance puts no tap inside a row.
tapcell -endcap_master TAP -endcap_prefix END_ -distance 1000

# ----------------------------------------------------------------------------
# Supply
# ----------------------------------------------------------------------------

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# The cells draw their own Metal2 across the rows, so the Metal2 and Metal3
# straps form a ring outside the core, where the Metal1 rails meet them.
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name rails -voltage_domains CORE -pins {Metal3}
add_pdn_ring -grid rails -layers {Metal3 Metal2} -widths $ring_width -spacings $ring_gap \
    -core_offsets $ring_offset
add_pdn_stripe -grid rails -layer Metal1 -width $::env(RAIL_WIDTH) -followpins -extend_to_core_ring
add_pdn_connect -grid rails -layers {Metal1 Metal2}
add_pdn_connect -grid rails -layers {Metal2 Metal3}
pdngen

# ----------------------------------------------------------------------------
# Pins and placement
# ----------------------------------------------------------------------------

set start [clock milliseconds]
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 0.6
detailed_placement
fill_gaps TAP
global_connect
check_placement -verbose
puts [format "block.tcl: placement %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

set start [clock milliseconds]
set_routing_layers -signal Metal2-Metal4
global_route -verbose
detailed_route -or_seed $seed -output_drc $out/route_drc.rpt -verbose 1
puts [format "block.tcl: routing %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]

set violations [drt::detailed_route_num_drvs]
if {$violations > 0} {
    puts stderr "block.tcl: $violations routing violations left, listed in $out/route_drc.rpt"
    exit 1
}

# ----------------------------------------------------------------------------
# Results and wire extraction
# ----------------------------------------------------------------------------
# Extraction rewrites the routed wires in the database and drops the
# router's minimum-area patches, so the database and DEF are written before
# it.  The DEF takes its name last, so that make sees no result of a failed
# run.

write_db  $out/block.odb
write_def $out/block.def.part

define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $rcx_rules
write_spef $out/block.spef

file rename -force $out/block.def.part $out/block.def
