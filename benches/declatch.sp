declatch bench: decision latch function and the CMP fall hazard
* ============================================================
* declatch.sp  Decision latch function and CMP-fall hold margin
* ============================================================

.param vrst = 0.6
.param vmid = 1.6
.param tlog = 0.5n

* supplies and references
VDDA   vdda   0      {vdd}
VDDD   vddd   0      {vddd}
VRSTS  vrsts  0      {vrst}
RRST   vrsts  vrst   1k
CRST   vrst   0      2p

.include $ROOT/benches/declatch_vectors.inc

* latch under test, and a second latch as Q's load
XLAT   vddd 0 d en lrst q  declatch
XLDQ   vddd 0 q 0 vddd qload  declatch

* hazard: CMP closes the latch directly, CMPh resets the comparator through the column driver
VCMP   cmps   0      PWL(0 0  6u 0  6.0005u {vddd}  7u {vddd}  7.0005u 0  8u 0  8.0005u {vddd}  9u {vddd}  9.0005u 0)
RCMP   cmps   cmp    1k
VRSTL  rsts   0      PWL(0 {vddd}  3u {vddd}  3.0005u 0)
RRSTL  rsts   rst    1k
VCLR   clrs   0      PWL(0 {vddd}  3u {vddd}  3.0005u 0)
RCLR   clrs   clr    1k
XCDC   vddd vdda 0 cmp  cmph  coldrv
XCDR   vddd vdda 0 rst  rsth  coldrv

* each column line carries 256 comparator clock inputs and 1 pF of wire
XLCNN  0      cmph   0      0     sg13_hv_nmos  w=0.50u  l=0.45u  m=255
XLCNP  vdda   cmph   vdda   vdda  sg13_hv_pmos  w=1.00u  l=0.45u  m=255
CWCMP  cmph   0      1p
XLRNN  0      rsth   0      0     sg13_hv_nmos  w=0.50u  l=0.45u  m=255
XLRNP  vdda   rsth   vdda   vdda  sg13_hv_pmos  w=1.00u  l=0.45u  m=255
CWRST  rsth   0      1p

* comparator, VOUT 60 mV above VTH at the first compare, 60 mV below at the second:
* beyond the drawn comparator's offset (-19 to -32 mV extracted at three corners, cmp
* bench) and its mismatch, so that each compare has one clear answer for the latch
VTHS   vths   0      PWL(0 {vrst}  4u {vrst}  4.1u {vmid})
RTH    vths   vth    1k
CTH    vth    0      2p
VOUTS  vsrc   0      PWL(0 {vrst}  4u {vrst}  4.1u {vmid+60m}  7.5u {vmid+60m}  7.6u {vmid-60m})
ROUT   vsrc   vout   1meg
COUT   vout   0      100f
XCMP   vdda 0 vout vth vrst cmph rsth cq cqb  cmp
XDNQ   vddd vdda 0 cq  dq   ls_dn
XDNQB  vddd vdda 0 cqb dqb  ls_dn
XDEC   vddd 0 dq cmp clr hq  declatch

.meas tran h1  find v(hq) at=7.5u
.meas tran h2  find v(hq) at=9.5u
.meas tran failures param='function_failures+(h1<vddd/2)+(h2>vddd/2)'
.meas tran tclose when v(xdec.enb)={vddd/2} rise=1 td=6.5u
.meas tran tdfall when v(dq)={vddd/2} fall=1 td=6.5u
.meas tran margin_ns param='(tdfall-tclose)*1e9'

.options method=gear reltol=1e-4
.tran 1n 11u
.save v(q) v(hq) v(dq) v(cmp) v(cmph) v(xdec.enb) v(cq)

.end
