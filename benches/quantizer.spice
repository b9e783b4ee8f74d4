* Quantizer cells for the benches
.include ../cells/ladder_segment.spice
.include ../cells/range_mux.spice
.include ../cells/preamp.spice
.include ../cells/strongarm.spice
.include ../cells/clock_tree.spice
.include ../cells/slice.spice
.include ../cells/blotherm.spice
