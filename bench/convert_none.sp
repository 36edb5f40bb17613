RUMLE convert with no repeats, 16-cycle conversions at 400 kS/s: power-down release, then six DC inputs
.param repeats=0

* Each input is changed in cycle 2 of its own conversion, 3.2 cycles before the switch opens, so
* that no conversion sees its input move. The conversions start 5.2 cycles after release at tt.
.param offset=8

.include bench/convert.inc
.end
