# Brown-out flag layout

source tool/layout/common.tcl
set cell_prefix brownout_flag
set generator tool/layout/brownout_flag.tcl

# Read the sizes and the circuit
read_sizes $cell_prefix
source tool/logic.tcl
source tool/flag.tcl
set devices [flag::devices $sizes]
set port_order [flag::ports]
set ground vss
set supply vdd
set outputs {bor_n hyst}

# Draw logic rows in pairs inside a tight ring
# The detector's long devices share rows, which keeps the other rows low.
set floating {}
set row_pairs 1
set sort_by_length 1
set strap_sources 1
set minimum_row_width 4000
set ring_gap 60

source tool/layout/cell.tcl
