* a subcircuit that is not a cell
.subckt helper in out
r1 in out 5k
.ends
