Nyalux detector node shift over the integrator swing
* ============================================================
* detnode.sp  Detector node shift across the 2 V ramp
* ============================================================

.param scale = {hirange > 0.5 ? 1 : 0.25}
.param isig  = {20n*scale}
.param trst  = 10u
.param tedge = 10n

* supplies and static range pin
VDD  VDDA 0 {vdd}
VHR  HIR0 0 {hirange > 0.5 ? vdd : 0}
RHR  HIR0 HIR 10k

* reference lines, 1 kOhm and 2 pF each
VRS0 VRST0 0   0.6
RRS  VRST0 VRST 1k
CRS  VRST  0   2p
VSA0 VSAT0 0   2.6
RSA  VSAT0 VSAT 1k
CSA  VSAT  0   2p
VDC0 DETC0 0   0.2
RDC  DETC0 DETCOM 1k
CDC  DETCOM 0  2p

* bias block from the bench reference, skimming supply on VDDA
.include $ROOT/benches/ibias.inc
XBIAS VDDA VDDA 0 ibias VBP VCP VCN VBN VSKP VSKC bias

* detector, skimming and a constant signal
RDET DET DETCOM 10meg
CDET DET DETCOM 50f
ISKM VDDA DET 40n
ISIG DET 0 {isig}

* reset, then integrate; column drivers are 3.3 V inverters
VRIN RSTIN 0 PWL(0 0 {trst} 0 {trst+tedge} {vdd})
VIIN INTIN 0 PWL(0 {vdd} {trst} {vdd} {trst+tedge} 0)
XRP  RSTh RSTIN VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XRN  RSTh RSTIN 0    0    sg13_hv_nmos w=1u l=0.45u
XIP  INTh INTIN VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XIN  INTh INTIN 0    0    sg13_hv_nmos w=1u l=0.45u

* no packet; trim at mid code
RPK  PKh   0    10k
RK3  PKT3h VDDA 10k
RK2  PKT2h 0    10k
RK1  PKT1h 0    10k
RK0  PKT0h 0    10k

XCTIA VDDA 0 S DET VOUT VRST CX VBP VCP VCN VBN RSTh INTh HIR BOOSTh ctia
XCAPS S VOUT CX TP BP BH BL TI H0 H1 H2 H3 L0 L1 L2 L3 LM0 LM1 VRST 0 caps
XDAC  VDDA 0 S TP BP BH BL TI H0 H1 H2 H3 L0 L1 L2 L3 LM0 LM1
+     VRST VSAT VBP VBN PKh INTh HIR PKT0h PKT1h PKT2h PKT3h BOOSTh dac

* comparator as the output load, idle, CDS sampled in reset
VTHS VTH0 0  PWL(0 0.6 {trst+6u} 0.6 {trst+6u+tedge} 1.6)
RTH  VTH0 VTH 1k
CTH  VTH  0   2p
RCMP CMPh 0   10k
XCMP VDDA 0 VOUT VTH VRST CMPh RSTh Q QB cmp

.options method=gear reltol=1e-4
.save v(vout) v(det)

.control
set num_threads=1
tran 20n 130u
meas tran det_low  find v(det) when v(vout)=0.61 rise=1
meas tran det_high find v(det) when v(vout)=2.59 rise=1
let shift_mv = abs(det_high - det_low)*1e3
echo shift_mv = $&shift_mv
.endc
.end
