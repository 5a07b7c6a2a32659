* sampling.sp -- out into a switched, reset ADC sampling capacitor
* ------------------------------------------------------------------

.include spice/afe_channel.spice

* ------------------------------------------------------------------
* Sample timing, 4 kS/s
* ------------------------------------------------------------------
* The run starts at the settled operating point with the capacitor
* held at vss. Each period the reset opens, the track switch closes
* for ttrack, and the capacitor then holds for the conversion before
* the reset closes again.
.param period  = 250u
.param tfirst  = 20u                     $ first track edge
.param ttrack  = 100u                    $ track phase, twice the acquisition row
.param tgap    = 2u                      $ reset open before the track closes
.param tconv   = 100u                    $ hold for the conversion
.param tedge   = 2n                      $ driver input edges
.param samples = 3
.param tstop   = {tfirst+(samples-1)*period+ttrack+10u}
.param tmax    = 100n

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
* Channel
* ------------------------------------------------------------------
* out carries the sampling network alone, with no static 5 pF.
xdut    vdd 0 inp inn vcm iref settle out   afe_channel

* ------------------------------------------------------------------
* Switch drivers
* ------------------------------------------------------------------
* Logic-level phases from the ADC's clock, each through 1 kohm into
* two inverters of kit devices, which give both polarities.
vtrk    trk_clk 0       pulse(0 {vdd} {tfirst} {tedge} {tedge} {ttrack} {period})
vrst    rst_clk 0       pulse({vdd} 0 {tfirst-tgap} {tedge} {tedge} {tgap+ttrack+tconv} {period})
rtrk    trk_clk trk_in  1k
rrst    rst_clk rst_in  1k

xtn1    track_b trk_in  0       0       sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp1    track_b trk_in  vdd     vdd     sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn2    track   track_b 0       0       sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp2    track   track_b vdd     vdd     sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xrn1    reset_b rst_in  0       0       sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1    reset_b rst_in  vdd     vdd     sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn2    reset   reset_b 0       0       sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2    reset   reset_b vdd     vdd     sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------
* Track switch, reset switch and sampling capacitor
* ------------------------------------------------------------------
* Out rests near 0.5 V, where the nfet carries the charge. The pfet
* keeps the switch on near the top of the swing.
xsn     out     track   sample  0       sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp     out     track_b sample  vdd     sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsr     sample  reset   0       0       sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Five 1 pF units of the array's size, top plates on sample
xcs1    sample  0       sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcs2    sample  0       sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcs3    sample  0       sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcs4    sample  0       sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcs5    sample  0       sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1

* ------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------
.tran {tmax} {tstop} 0 {tmax}

.control
save v(out) v(sample) v(track) v(reset)
run
write sampling.raw v(out) v(sample) v(track) v(reset)
.endc
.end
