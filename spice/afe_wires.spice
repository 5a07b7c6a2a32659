* ------------------------------------------------------------------
* afe_wires.spice -- estimated wire loads between the channel blocks
* ------------------------------------------------------------------
* The estimates take metal 2 and 3 routes at 0.1 fF/um with fringe.
* The drawn core brings its own extracted capacitance.

* ------------------------------------------------------------------
* Nets between afe_core, afe_bias and afe_buf
* ------------------------------------------------------------------
.subckt afe_wires_channel vout out vss
cwvout     vout    vss     10f              $ second stage to the follower gate, 100 um
cwout      out     vss     20f              $ follower source to the core edge, 200 um
.ends afe_wires_channel
