# vcsel_ctrl's antenna check and size on the final database (flow/run.py runs it once).
# Inputs (environment): VCSEL_ODB the final database, VCSEL_REPORT the antenna report (written).
# Prints check_antennas' own count lines and one line of size that run.py reads:
#   vcsel_size cells N instances N cell_area_um2 X core_area_um2 X
# cells: the logic's standard cells (no fill, tap or decap); instances: every placed instance.
foreach var {VCSEL_ODB VCSEL_REPORT} {
    if {![info exists ::env($var)] || $::env($var) eq ""} { error "antennas.tcl: $var is not set" }
}
if {![file readable $::env(VCSEL_ODB)]} { error "antennas.tcl: $::env(VCSEL_ODB) can't be read" }
read_db $::env(VCSEL_ODB)

check_antennas -verbose -report_file $::env(VCSEL_REPORT)

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cells 0
set instances 0
set area 0.0
foreach inst [$block getInsts] {
    incr instances
    set master [$inst getMaster]
    if {[$master getType] ne "CORE"} continue
    if {[regexp {__(fill|decap|tapvpwrvgnd|diode)_} [$master getName]]} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
puts [format "vcsel_size cells %d instances %d cell_area_um2 %.1f core_area_um2 %.1f" \
    $cells $instances $area $core_area]
