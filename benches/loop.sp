* loop.sp -- channel loop gain by double injection at out
* ------------------------------------------------------------------

.include spice/afe_channel.spice

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------
vsup    vdd     0       {vdd}
vcm     vcm     0       0.5
iref    vdd     iref    100n
vset    settle  0       0

* ------------------------------------------------------------------
* Electrodes at rest, 10 kohm each
* ------------------------------------------------------------------
vep     ep      0       0
ven     en      0       0
rep     ep      inp     10k
ren     en      inn     10k

* ------------------------------------------------------------------
* Channel opened at out
* ------------------------------------------------------------------
* The blocks of afe_channel are placed one by one so that the loop can
* be broken between the follower's source (bo) and the feedback node
* (out), which also carries the 5 pF load.
xcore   vdd 0 inp inn vcm settle vout out ib_ota ib_pr   afe_core
xbias   vdd 0 iref ib_ota ib_pr bias_buf                 afe_bias
xbuf    vdd 0 vout bo bias_buf                           afe_buf
xwires  vout out 0                                       afe_wires_channel
vinj    out     bo      dc 0  ac 1
iinj    0       out     dc 0  ac 0
cload   out     0       5p

* ------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------
.control
save v(out) v(bo) i(vinj)
ac dec 20 1 100meg
let tv = -v(bo)/v(out)
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 1 100meg
let ti = i(vinj)/(1-i(vinj))
let tv = ac1.tv
write loop.raw tv ti
.endc
.end
