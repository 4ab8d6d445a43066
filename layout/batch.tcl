# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/batch.tcl < /dev/null
# magic reads on after a script error, so any error here ends the run with status 1

if {[catch {source [file join [file dirname [file normalize [info script]]] envdet.tcl]}]} {
    puts stderr "envdet.tcl: $::errorInfo"
    exit 1
}
exit 0
