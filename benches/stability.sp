Bacwin stability: Rollett K and delta, 50 ohm ports at RFIN and RFOUT, 0.1 to 20 GHz
.include cells/bacwin.spice
.include benches/fixture.spice
.include benches/controls_on.spice

* port 1 replaces the source, so the fixture's EMF branch is left open
.param r_source=1e12

* Both ports are on the bench ground, as on a test board. The output current
* then returns through the fixture's ground bond, which the input loop shares,
* so this is the stricter case of the two port references.

X1 rfin rfout ibias bias_on fast_charge clamp_n step_on vdd vss bacwin

VP1 rfin 0 dc 0 ac 1 portnum 1 z0 50

* Port 2 goes through a DC block, so its 50 ohm does not load the follower's
* bias. The mixer load stays on RFOUT directly.
RP2 rfout p2c 1m
CP2 p2c p2 1u
VP2 p2 0 dc 0 ac 1 portnum 2 z0 50

.include benches/stability_measure.spice
.end
