# ----------------------------------------------------------------------------
# params.tcl    Layout parameters from the sizing tool
# ----------------------------------------------------------------------------

# npn13G2 units a device
set units(tl_splitter)   {{units_splitter}}
set units(tl_lossy)      {{units_leaf_lossy}}
set units(tl_lossless)   {{units_leaf_lossless}}
set units(left_loop)     {{units_left}}
set units(right_loop)    {{units_right}}
set units(ptat)          {{units_ptat}}

# unit rows of the splitter array set side by side
set folds(tl_splitter)   {{fold_splitter}}

# capacitor array
set cap_unit_side        {{cap_unit_side_um}}
set cap_columns          {{cap_columns}}
set cap_rows             {{cap_rows}}
set cap_units_left       {{cap_units_l}}
set cap_units_right      {{cap_units_r}}

# PTAT resistor
set resistor_segments    {{r_segments}}
