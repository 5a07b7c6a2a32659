* cmrr.sp -- common-mode rejection at 50 and 60 Hz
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
* Electrodes, 10 kohm each, on a common body potential
* ------------------------------------------------------------------
* Both electrodes keep exactly 10 kohm, so the common-mode gain is what
* mismatch inside the channel leaves, without an electrode imbalance.
vbody   body    0       dc 0  ac 0
vep     ep      body    dc 0  ac 0.5
ven     en      body    dc 0  ac 0.5 180
rep     ep      inp     10k
ren     en      inn     10k

* ------------------------------------------------------------------
* Channel and ADC sampling load
* ------------------------------------------------------------------
xdut    vdd 0 inp inn vcm iref settle out   afe_channel
cload   out     0       5p

* ------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------
.control
save v(out) v(ep) v(en) v(body)

* differential gain
* ngspice's ac lin with 2 points stops after the first, so the sweep
* takes 3 (50, 55 and 60 Hz)
ac lin 3 50 60
let gain_dm         = db(v(out)/(v(ep)-v(en)))
let gain_dm_50hz_db = gain_dm[0]
let gain_dm_60hz_db = gain_dm[2]
echo "gain_dm_50hz_db = $&gain_dm_50hz_db"
echo "gain_dm_60hz_db = $&gain_dm_60hz_db"
set dm_50 = "$&gain_dm_50hz_db"
set dm_60 = "$&gain_dm_60hz_db"

* common-mode gain
alter vep ac = 0
alter ven ac = 0
alter vbody ac = 1
ac lin 3 50 60
let gain_cm         = db(v(out)/v(body))
let gain_cm_50hz_db = gain_cm[0]
let gain_cm_60hz_db = gain_cm[2]
let cmrr_50hz_db    = $dm_50 - gain_cm_50hz_db
let cmrr_60hz_db    = $dm_60 - gain_cm_60hz_db
echo "gain_cm_50hz_db = $&gain_cm_50hz_db"
echo "gain_cm_60hz_db = $&gain_cm_60hz_db"
echo "cmrr_50hz_db    = $&cmrr_50hz_db"
echo "cmrr_60hz_db    = $&cmrr_60hz_db"
.endc
.end
