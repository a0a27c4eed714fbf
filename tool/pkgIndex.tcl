# ----------------------------------------------------------------------------
# pkgIndex.tcl    Package index of the picotau sizing tool
# ----------------------------------------------------------------------------

package ifneeded picotau 0.1 [list apply {{folder} {
    foreach file {constants quantities sizing template emit} {
        source [file join $folder picotau $file.tcl]
    }
    package provide picotau 0.1
}} $dir]
