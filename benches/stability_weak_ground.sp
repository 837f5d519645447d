Bacwin stability on a weak ground: 0.3 nH in the macro's VSS return, port 2 on the macro's VSS
.include cells/bacwin.spice
.include benches/fixture.spice
.include benches/controls_on.spice

* Port 2 is referred to the macro's VSS, as the on-die mixer sees RFOUT, so the
* output current does not return through the ground bond. Port 1, the pad and
* the source stay on the bench ground.
.param r_source=1e12 l_ground=0.3n

X1 rfin rfout ibias bias_on fast_charge clamp_n step_on vdd vss bacwin

VP1 rfin 0 dc 0 ac 1 portnum 1 z0 50

RP2 rfout p2c 1m
CP2 p2c p2 1u
VP2 p2 vss dc 0 ac 1 portnum 2 z0 50

.include benches/stability_measure.spice
.end
