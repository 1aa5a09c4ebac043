tsense whole circuit, one measured chop cycle
.include ../spice/tsense.spice

* Normal frames
.param test_frames=0
.include whole_circuit.inc
.end
