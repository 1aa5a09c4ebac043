tsense residual offset, test frames
.include ../spice/tsense.spice

* Test frames from the start
.param test_frames=1
.include whole_circuit.inc
.end
