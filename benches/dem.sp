tsense whole circuit, nine measured chop cycles with the unit on e1 rotating
.include ../spice/tsense.spice

* Circuit
Xdut vdd 0 en ph_pin chop_pin chop1_pin grp0_pin grp1_pin park_pin rst_pin
+ sel0_pin sel1_pin sel2_pin sel3_pin sel4_pin sel5_pin sel6_pin sel7_pin sel8_pin cmp tsense

* Normal frames with dynamic element matching
.param test_frames=0
.param dem_frames=1
.include whole_circuit.inc

* One cycle for each unit on e1
.param measured_frames=9
.end
