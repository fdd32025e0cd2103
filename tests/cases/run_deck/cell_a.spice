* the project's own copy of cell_a
.subckt cell_a in out VSS
r1 in out 2k
.ends
