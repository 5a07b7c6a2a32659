* ------------------------------------------------------------------
* afe_wires.spice -- estimated wire loads between the channel blocks
* ------------------------------------------------------------------
* The estimates take the core as about 450 um square, metal 2 and 3
* routes at 0.1 fF/um with fringe, and metal 3 bottom plates at
* 0.04 fF/um2 to substrate. The drawn core brings its own extracted
* capacitance in place of afe_wires_core.

* ------------------------------------------------------------------
* Nets inside afe_core
* ------------------------------------------------------------------
.subckt afe_wires_core inp inn vp vn out vss
* element  net     ref     value            basis
cwinp      inp     vss     2.0p             $ Cin_p bottom plates, 50000 um2, and 200 um of route
cwinn      inn     vss     2.0p             $ Cin_n bottom plates, likewise
cwvp       vp      vss     30f              $ array centre to the pair gate, 300 um
cwvn       vn      vss     30f              $ array centre to the pair gate, 300 um
cwoutc     out     vss     40f              $ Cf bottom plate, 500 um2, and 200 um to the out pocket
.ends afe_wires_core

* ------------------------------------------------------------------
* Nets between afe_core, afe_bias and afe_buf
* ------------------------------------------------------------------
.subckt afe_wires_channel vout out vss
cwvout     vout    vss     10f              $ second stage to the follower gate, 100 um
cwout      out     vss     20f              $ follower source to the core edge, 200 um
.ends afe_wires_channel
