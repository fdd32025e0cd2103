* a cell and a subcircuit that is not one
.subckt CELL_A in out VSS
r1 in out 2k
.ends
.subckt helper2 in out
r1 in out 5k
.ends
