# Write every generated level of the core into one file
source [file join [file dirname [info script]] netgen.tcl]
netgen::write [lindex $argv 0]
puts "wrote [lindex $argv 0]"
