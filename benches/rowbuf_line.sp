rowbuf bench: row driver into a column of 256 pixels' SHIFT inputs
* ============================================================
* rowbuf_line.sp  Row driver delay, edge and swing at its load
* ============================================================
* SHIFT is the heaviest 1.2 V control: each pixel's counter puts 7 um of NMOS
* and 14 um of PMOS gate on it.

.param tper = 2u
.param tlog = 2n

* supplies
VDDD   vddd   0      {vddd}

* sequencer output through 1 kOhm
VLOG   logs   0      PULSE(0 {vddd} 0.5u {tlog} {tlog} {tper/2} {tper})
RLOG   logs   alog   1k

* driver, 256 pixels' gate load and 1 pF of row wire
XBUF   vddd 0 alog  line  rowbuf
XPIXN  0      line   0      0     sg13_hv_nmos  w=7u   l=0.45u  m=256
XPIXP  vddd   line   vddd   vddd  sg13_hv_pmos  w=14u  l=0.45u  m=256
CWIRE  line   0      1p

.tran 1n 4u
.save v(alog) v(line) i(vddd)

.meas tran rise_s      trig v(alog) val={vddd/2} rise=1 targ v(line) val={vddd/2} rise=1
.meas tran fall_s      trig v(alog) val={vddd/2} fall=1 targ v(line) val={vddd/2} fall=1
.meas tran edge_r_s    trig v(line) val={0.1*vddd} rise=1 targ v(line) val={0.9*vddd} rise=1
.meas tran edge_f_s    trig v(line) val={0.9*vddd} fall=1 targ v(line) val={0.1*vddd} fall=1
.meas tran high        min v(line) from=1.3u to=1.45u
.meas tran low         max v(line) from=2.3u to=2.45u
.meas tran idle_a      avg i(vddd) from=2.3u to=2.45u
.meas tran delay_ns    param='max(rise_s,fall_s)*1e9'
.meas tran edge_ns     param='max(edge_r_s,edge_f_s)*1e9'
.meas tran swing_pct   param='(high-low)/vddd*100'
.meas tran idle_na     param='abs(idle_a)*1e9'

.end
