cmp bench: CDS comparator offset, decision delay and kickback
* ============================================================
* cmp.sp  CDS comparator offset, delay and kickback
* ============================================================

.param vrst = 0.6
.param vmid = 1.6
.param lsb  = 15.625m
.param vlow = {vrst + lsb}
.param tc   = 2u
.param span = 48m
.param tr1  = 5u
.param tr2  = 389.5u
.param tramp = 384u

* supplies and references, each through its line
VDDA   vdda   0      {vdd}
VRSTS  vrsts  0      {vrst}
RRST   vrsts  vrst   1k
CRST   vrst   0      2p

VTHS   vths   0      PWL(0 {vrst}  4u {vrst}  4.1u {vmid}  {tr2} {vmid}  {tr2+100n} {vlow}
+                        773.5u {vlow}  773.6u {vmid}  789.5u {vmid}  789.6u {vlow})
RTH    vths   vth    1k
CTH    vth    0      2p

* CTIA output stand-in, 1 MOhm and 100 fF
VOUTS  vsrc   0      PWL(0 {vrst}  {tr1} {vrst}  {tr1+100n} {vmid-span}  {tr1+tramp} {vmid+span}
+                        {tr2} {vmid+span}  {tr2+100n} {vlow-span}  {tr2+tramp} {vlow+span}
+                        773.5u {vlow+span}  773.6u {vmid+1m}  781.5u {vmid+1m}  781.6u {vmid-1m}
+                        789.5u {vmid-1m}  789.6u {vlow+1m}  797.5u {vlow+1m}  797.6u {vlow-1m})
ROUT   vsrc   vout   1meg
COUT   vout   0      100f

* controls, 3.3 V with 5 ns edges
VRSTH  rsths  0      PWL(0 {vdd}  3u {vdd}  3.005u 0)
RRSTH  rsths  rsth   1k
VCMPH  cmphs  0      PULSE(0 {vdd} 6u 5n 5n {tc/2-5n} {tc})
RCMPH  cmphs  cmph   1k

* device under test and its load, two ls_dn inputs
XDUT   vdda 0 vout vth vrst cmph rsth q qb  cmp
VDDD   vddd   0      {vddd}
XLDQ   vddd vdda 0 q  dq   ls_dn
XLDQB  vddd vdda 0 qb dqb  ls_dn

* off-switch leakage fixture, a copy of the CDS switch at the worst input level
VLKD   lkd    0      1.9
VLKS   lks    0      {vrst}
XLEAK  lkd    0      lks   0  sg13_hv_nmos  w=0.30u  l=0.45u

.options method=gear reltol=1e-4
.tran 20n 806u
.save v(vout) v(vsrc) v(q) v(qb) v(cmph) i(vlkd)

* trip points on the two ramps, 0.5 mV a compare
.meas tran vtr1  find v(vsrc) when v(q)={vdd/2} rise=1 td=6u
.meas tran vtr2  find v(vsrc) when v(q)={vdd/2} rise=1 td=399u
.meas tran offset_mv     param='(vtr1-vmid)*1e3'
.meas tran offset_low_mv param='(vtr2-vlow)*1e3'
.meas tran offset_shift_mv param='offset_low_mv-offset_mv'

* a ramp that starts above the trip point gives no trip point
.meas tran qfirst1 find v(q) at=6.5u
.meas tran qfirst2 find v(q) at=400.5u
.meas tran ramp_clipped param='(qfirst1>vdd/2)+(qfirst2>vdd/2)'

* decisions at 1 mV overdrive, delay to whichever output rises
.meas tran d1  trig v(cmph) val={vdd/2} rise=1 td=779u targ par('v(q)+v(qb)') val={vdd/2} rise=1 td=779u
.meas tran d2  trig v(cmph) val={vdd/2} rise=1 td=787u targ par('v(q)+v(qb)') val={vdd/2} rise=1 td=787u
.meas tran d3  trig v(cmph) val={vdd/2} rise=1 td=795u targ par('v(q)+v(qb)') val={vdd/2} rise=1 td=795u
.meas tran d4  trig v(cmph) val={vdd/2} rise=1 td=803u targ par('v(q)+v(qb)') val={vdd/2} rise=1 td=803u
.meas tran delay_ns param='max(max(d1,d2),max(d3,d4))*1e9'
.meas tran q1  find v(q) at=780.5u
.meas tran q2  find v(q) at=788.5u
.meas tran q3  find v(q) at=796.5u
.meas tran q4  find v(q) at=804.5u

* kickback on VOUT around one compare at each level
.meas tran k1 max par('abs(v(vout)-v(vsrc))') from=779.5u to=781.4u
.meas tran k3 max par('abs(v(vout)-v(vsrc))') from=795.5u to=797.4u
.meas tran kick_mv param='max(k1,k3)*1e3'

.meas tran ileak avg i(vlkd) from=1u to=2u
.meas tran leak_pa param='abs(ileak)*1e12'

.end
