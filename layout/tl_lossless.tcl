# ----------------------------------------------------------------------------
# tl_lossless.tcl    Layout of the lossless translinear integrator
# ----------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here lib devices.tcl]
source [file join $here lib integrator.tcl]
source [file join build delay_line layout params.tcl]

# XQ2, XQ1, XQ3, XQ4, XQ5 and XQ7 in letter order
integrator::draw tl_lossless ABCDEF [dict create \
    A  {C i0          B in    E vss} \
    B  {C rail        B i0    E in} \
    C  {C rail        B i0    E cap} \
    D  {C collector4  B cap   E vss} \
    E  {C cap         B in    E vss} \
    F  {C in          B cap   E vss}] $units(tl_lossless)

quit -noprompt
