* ------------------------------------------------------------------
* afe_channel.spice -- rouse-afe biopotential channel, top level
* ------------------------------------------------------------------

.include afe_core.spice
.include afe_wires.spice

.subckt afe_channel vdd vss inp inn vcm iref settle out
xcore    vdd vss inp inn vcm settle vout out ib_ota ib_pr   afe_core
xbias    vdd vss iref ib_ota ib_pr bias_buf                 afe_bias
xbuf     vdd vss vout out bias_buf                          afe_buf
xwires   vout out vss                                       afe_wires_channel
.ends afe_channel
