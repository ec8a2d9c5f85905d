package ifneeded talload::core 0.1 [list source [file join $dir core.tcl]]
package ifneeded talload::device 0.1 [list source [file join $dir device.tcl]]
package ifneeded talload::netlist 0.1 [list source [file join $dir netlist.tcl]]
package ifneeded talload::finger 0.1 [list source [file join $dir finger.tcl]]
