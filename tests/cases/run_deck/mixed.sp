a deck that includes a file mixing a cell with another subcircuit
.include $ROOT/tests/cases/run_deck/mixed.spice
.end
