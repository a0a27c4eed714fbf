# ----------------------------------------------------------------------------
# units.tcl    Translinear unit count shared by netlists and layouts
# ----------------------------------------------------------------------------

# npn13G2 units (Nx = 1) in every translinear device
set units 4
