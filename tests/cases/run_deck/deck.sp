two resistors in series
.include $ROOT/tests/cases/run_deck/cell_a.spice
.include $ROOT/tests/cases/run_deck/helper.spice
v1 a 0 {vdd}
x1 a b 0 cell_a
x2 b 0 helper
.end
