package ifneeded ormflux::measure 1.0 [list source [file join $dir ormflux_measure.tcl]]
package ifneeded ormflux::model 1.0 [list source [file join $dir ormflux_model.tcl]]
