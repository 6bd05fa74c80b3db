* andante TEST conversion of N unit 0

* the reset map with N unit 0 under test, then one TEST conversion (benches/test_mode.spice)
.param vd = 0
.model scan_source d_source input_file="$ROOT/tests/cases/scan_test_n.txt"
.include $ROOT/benches/test_mode.spice
.end
