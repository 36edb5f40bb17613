RUMLE convert: power-down release, then six DC inputs with the first right after release
.param repeats=16

* Each input is changed ten cycles before its conversion would start with the shortest reset
* delay, which leaves the longest one (ten cycles) room too. The steps fall in the repeats of the
* conversion before, where the post measures the input's feedthrough onto the held top plates.
.param offset=-10

.include bench/convert.inc
.end
