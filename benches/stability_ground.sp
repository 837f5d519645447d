Bacwin stability, ground case: 0.1 nH in the macro's VSS return, ports on the bench ground
.include cells/bacwin.spice
.include benches/fixture.spice
.include benches/controls_on.spice

* The ground inductance adds to Ls in the input loop and is shared with the
* output. The mixer load and the decoupling return to the macro's VSS, the
* source, pad and both ports to the bench ground.
.param r_source=1e12 l_ground=0.1n

X1 rfin rfout ibias bias_on fast_charge clamp_n vdd vss bacwin

VP1 rfin 0 dc 0 ac 1 portnum 1 z0 50

RP2 rfout p2c 1m
CP2 p2c p2 1u
VP2 p2 0 dc 0 ac 1 portnum 2 z0 50

.include benches/stability_measure.spice
.end
