# Monitor top level

namespace eval brownout {}

# Ports of the monitor, in the subcircuit's order
proc brownout::ports {} {
    return {vdd vss bor_n vref clk trim[0] trim[1] trim[2] trim[3] trim[4]}
}

# Sub-cells: instance, cell and the nets on its ports
proc brownout::cells {} {
    return {
        X1 brownout_divider    {vdd vss vtap trim[0] trim[1] trim[2] trim[3] trim[4] hyst}
        X2 brownout_comparator {vdd vss outp outn vtap vref p1 p1b p1a p2 p2b pl}
        X3 brownout_clockgen   {vdd vss p1 p1b p1a p2 p2b pl clk}
        X4 brownout_flag       {vdd vss bor_n hyst vref outp outn}
    }
}
