* cells as signoff writes them
.subckt cell_a in out VSS
r1 in out 1k
.ends
