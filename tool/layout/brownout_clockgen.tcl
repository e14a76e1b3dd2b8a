# Brown-out clock generator layout

source tool/layout/common.tcl
set cell_prefix brownout_clockgen
set generator tool/layout/brownout_clockgen.tcl

# Read the sizes and the circuit
read_sizes $cell_prefix
source tool/logic.tcl
source tool/clockgen.tcl
set devices [clockgen::devices $sizes]
set port_order [clockgen::ports]
set ground vss
set supply vdd
set outputs {p1 p1b p1a p2 p2b pl}

# Draw logic rows in pairs inside a tight ring
# The phases also drive gates inside the cell, so they are named as outputs.
set floating {}
set row_pairs 1
set strap_sources 1
set minimum_row_width 3600
set ring_gap 60

source tool/layout/cell.tcl
