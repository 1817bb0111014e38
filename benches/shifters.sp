shifters bench: level shifters and column driver at their loads
* ============================================================
* shifters.sp  Level shifters and column driver, delay and swing
* ============================================================

.param tper = 2u
.param tlog = 0.5n

* supplies, one pair for each part so each current is seen alone
VAUP   vaup   0      {vdd}
VDUP   vdup   0      {vddd}
VADN   vadn   0      {vdd}
VDDN   vddn   0      {vddd}
VACD   vacd   0      {vdd}
VDCD   vdcd   0      {vddd}
VDLD   vdld   0      {vddd}
VAUW   vauw   0      3.6
VDUW   vduw   0      1.08

* 1.2 V logic input through 1 kOhm
VLOG   logs   0      PULSE(0 {vddd} 0.5u {tlog} {tlog} {tper/2} {tper})
RLOG   logs   alog   1k
VLOGW  logws  0      PULSE(0 1.08 0.5u {tlog} {tlog} {tper/2} {tper})
RLOGW  logws  alogw  1k

* 3.3 V input from an inverter like the comparator's output stage
VHV    hvs    0      PULSE({vdd} 0 0.5u 2n 2n {tper/2} {tper})
RHV    hvs    hvin   1k
XDRP   ahv    hvin   vadr   vadr  sg13_hv_pmos  w=1.00u  l=0.45u
XDRN   ahv    hvin   0      0     sg13_hv_nmos  w=0.50u  l=0.45u
VADR   vadr   0      {vdd}

* ls_up into the packet and boost gates, estimated 20 fF
XUP    vdup vaup 0 alog  yup  ls_up
CLUP   yup    0      20f

* ls_up with the lowest logic and the highest analog supply, the hardest contention
XUPW   vduw vauw 0 alogw yupw  ls_up
CLUPW  yupw   0      20f

* ls_dn into a decision latch input
XDN    vddn vadn 0 ahv   ydn  ls_dn
XLOAD  vdld 0 ydn 0 vdld qload  declatch

* column driver into 256 comparator clock inputs and 1 pF of column wire
XCD    vdcd vacd 0 alog  col  coldrv
XCOLN  0      col    0      0     sg13_hv_nmos  w=0.50u  l=0.45u  m=256
XCOLP  vacd   col    vacd   vacd  sg13_hv_pmos  w=1.00u  l=0.45u  m=256
CWCOL  col    0      1p

.options method=gear reltol=1e-4
.tran 1n 4u
.save v(alog) v(alogw) v(yupw) v(ahv) v(yup) v(ydn) v(col) i(vaup) i(vdup) i(vadn) i(vddn) i(vacd) i(vdcd)

* ls_up
.meas tran up_rise_ns  trig v(alog) val={vddd/2} rise=1 targ v(yup) val={vdd/2} rise=1
.meas tran up_fall_ns  trig v(alog) val={vddd/2} fall=1 targ v(yup) val={vdd/2} fall=1
.meas tran up_high     min v(yup) from=1.2u to=1.45u
.meas tran up_low      max v(yup) from=2.2u to=2.45u
.meas tran up_swing_pct param='(up_high-up_low)/vdd*100'
.meas tran up_ia_high  avg i(vaup) from=1.2u to=1.45u
.meas tran up_ia_low   avg i(vaup) from=2.2u to=2.45u
.meas tran up_id_high  avg i(vdup) from=1.2u to=1.45u
.meas tran up_id_low   avg i(vdup) from=2.2u to=2.45u

* ls_up at 1.08 V logic and 3.6 V analog
.meas tran upw_rise_ns trig v(alogw) val=0.54 rise=1 targ v(yupw) val=1.8 rise=1
.meas tran upw_fall_ns trig v(alogw) val=0.54 fall=1 targ v(yupw) val=1.8 fall=1
.meas tran upw_high    min v(yupw) from=1.2u to=1.45u
.meas tran upw_low     max v(yupw) from=2.2u to=2.45u
.meas tran upw_swing_pct param='(upw_high-upw_low)/3.6*100'

* ls_dn
.meas tran dn_rise_ns  trig v(ahv) val={vdd/2} rise=1 targ v(ydn) val={vddd/2} rise=1
.meas tran dn_fall_ns  trig v(ahv) val={vdd/2} fall=1 targ v(ydn) val={vddd/2} fall=1
.meas tran dn_high     min v(ydn) from=1.2u to=1.45u
.meas tran dn_low      max v(ydn) from=2.2u to=2.45u
.meas tran dn_swing_pct param='(dn_high-dn_low)/vddd*100'
.meas tran dn_ia_high  avg i(vadn) from=1.2u to=1.45u
.meas tran dn_ia_low   avg i(vadn) from=2.2u to=2.45u
.meas tran dn_id_high  avg i(vddn) from=1.2u to=1.45u
.meas tran dn_id_low   avg i(vddn) from=2.2u to=2.45u

* column driver
.meas tran col_rise_ns  trig v(alog) val={vddd/2} rise=1 targ v(col) val={vdd/2} rise=1
.meas tran col_fall_ns  trig v(alog) val={vddd/2} fall=1 targ v(col) val={vdd/2} fall=1
.meas tran col_edge_ns  trig v(col) val={0.1*vdd} rise=1 targ v(col) val={0.9*vdd} rise=1
.meas tran col_high     min v(col) from=1.2u to=1.45u
.meas tran col_low      max v(col) from=2.2u to=2.45u
.meas tran col_swing_pct param='(col_high-col_low)/vdd*100'
.meas tran col_qa_rise  integ i(vacd) from=0.45u to=1.2u
.meas tran col_qa_fall  integ i(vacd) from=1.45u to=2.2u
.meas tran col_qd_rise  integ i(vdcd) from=0.45u to=1.2u
.meas tran col_qd_fall  integ i(vdcd) from=1.45u to=2.2u
.meas tran col_ia_high  avg i(vacd) from=1.2u to=1.45u
.meas tran col_ia_low   avg i(vacd) from=2.2u to=2.45u

* figures
.meas tran up_delay_ns  param='max(up_rise_ns,up_fall_ns)*1e9'
.meas tran upw_delay_ns param='max(upw_rise_ns,upw_fall_ns)*1e9'
.meas tran dn_delay_ns  param='max(dn_rise_ns,dn_fall_ns)*1e9'
.meas tran col_delay_ns param='max(col_rise_ns,col_fall_ns)*1e9'
.meas tran swing_pct    param='min(min(min(up_swing_pct,upw_swing_pct),dn_swing_pct),col_swing_pct)'
.meas tran static_na    param='1e9*max(max(max(abs(up_ia_high),abs(up_ia_low)),max(abs(up_id_high),abs(up_id_low))),max(max(abs(dn_ia_high),abs(dn_ia_low)),max(max(abs(dn_id_high),abs(dn_id_low)),max(abs(col_ia_high),abs(col_ia_low)))))'
.meas tran col_energy_pj param='1e12*max(abs(col_qa_rise),abs(col_qa_fall))*vdd+1e12*max(abs(col_qd_rise),abs(col_qd_fall))*vddd'

.end
