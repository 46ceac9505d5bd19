* A garbled netlist: text that is no SPICE, written as a deliberate test case
this line is not spice
@@@ 1 2 3
.ends
