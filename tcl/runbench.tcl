# Run one bench deck by hand at one corner:
#   tclsh tcl/runbench.tcl benches/rx.sp ?-corner tt? ?-temp T? ?-vdd V? ?-kr K? ?-kc K? ?-wire 0.3f?
#       ?-param name=value ...? ?-include file ...? ?-dir folder?
# -wire runs the bench on copies of the cells and of every include with that wire load per net.
source [file join [file dirname [info script]] sim.tcl]

set body [lindex $argv 0]
set corner tt
set temp ""
set vdd ""
set kr ""
set kc ""
set wire ""
set params {}
set includes {}
set dir ""
foreach {key value} [lrange $argv 1 end] {
    switch -- $key {
        -corner  { set corner $value }
        -temp    { set temp $value }
        -vdd     { set vdd $value }
        -kr      { set kr $value }
        -kc      { set kc $value }
        -wire    { set wire $value }
        -param   { lappend params {*}[split $value =] }
        -include { lappend includes $value }
        -dir     { set dir $value }
        default  { error "unknown option $key" }
    }
}
if {$dir eq ""} { set dir [file join build run [file rootname [file tail $body]]-$corner] }
file mkdir $dir
if {$vdd ne ""} { lappend params vdd $vdd }
set header [sim::write_header [file join $dir header.spice] $corner $temp $vdd $kr $kc]
set netlist [sim::write_netlist [file join $dir cells.spice] $wire]
if {$wire ne ""} {
    set includes [lmap name $includes {
        sim::write_netlist [file join $dir wire-[file tail $name]] $wire [list $name]
    }]
}
set values [sim::run $body $dir $header $netlist $params $includes]
dict for {name value} $values { puts "$name = $value" }
