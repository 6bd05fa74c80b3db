Exact ties read one code low in the behavioural array
=====================================================

The testbench's strictly-greater comparator read exact transitions one code low (511 for zero input, 519 in TEST).

The behavioural comparator has an offset of 1/1024 LSB, so a tie reads as the rounded-down ideal code does.
