# Brown-out comparator layout

source tool/layout/common.tcl
set cell_prefix brownout_comparator
set generator tool/layout/brownout_comparator.tcl

# Read the sizes and the circuit
read_sizes $cell_prefix
source tool/preamp.tcl
source tool/comparator.tcl
set devices [comparator::devices $sizes]
set port_order [comparator::ports]
set ground [comparator::bulk nmos]
set supply [comparator::bulk pmos]

# Give the latch its own rows at the bottom
set last_prefix [string tolower [lindex [comparator::cells] end-2]]_

source tool/layout/cell.tcl
