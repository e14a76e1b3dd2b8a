** Test case: a netlist that holds another cell
.subckt brownout_other vdd vss a b
R1 a b 1k
.ends
