Nyalux capacitor array alone: packet against half the C_INT swing
* ============================================================
* caps_alone.sp  Packet charge against half the C_INT swing
* ============================================================

.param hi    = {hirange > 0.5 ? 1 : 0}
.param lo    = {1 - hi}
.param vrst  = 0.6
.param tedge = 1u
.param tdac  = 2u
.param tint  = 8u

* Drives are raised-cosine steps with no corner, so no breakpoint restarts the
* integration with a backward-Euler step; with PWL edges a unit read 0.35 % low.
.func step(t0) {0.5*(1 - cos(3.141592653589793*min(max((time - t0)/tedge, 0), 1)))}

* supply of the switch gates, static range pins
VDD  VDDA  0    {vdd}
VHR0 HIR0  0    {vdd*hi}
RHR  HIR0  HIRh 10k
VHB0 HIB0  0    {vdd*lo}
RHB  HIB0  HIRb 10k

* reference line, 1 kOhm and 2 pF
VRS0 VRST0 0    {vrst}
RRS  VRST0 VRST 1k
CRS  VRST  0    2p

* S held on VRST through 10 kOhm, TP parked by the DAC's switch, each with an ammeter
VAS  SH    VRST 0
RSH  SH    S    10k
VAT  TH    VRST 0
XTV  TP    VDDA TH   0    sg13_hv_nmos w=0.5u l=0.45u

* packet drive on BP: VRST to VSAT, 2 V
BBP0 BP0   0    V = vrst + 2*step(tdac)
RBP  BP0   BP   1k

* range sections, switched as in the DAC
XRHN BP    HIRh BH   0    sg13_hv_nmos w=0.5u l=0.45u
XRHP BP    HIRb BH   VDDA sg13_hv_pmos w=1u   l=0.45u
XRHV BH    HIRb VRST 0    sg13_hv_nmos w=0.5u l=0.45u
XRLN BP    HIRb BL   0    sg13_hv_nmos w=0.5u l=0.45u
XRLP BP    HIRh BL   VDDA sg13_hv_pmos w=1u   l=0.45u
XRLV BL    HIRh VRST 0    sg13_hv_nmos w=0.5u l=0.45u

* packet trim at mid code (PKT = 8): H3 and L3 joined, the rest parked
XH3N BH    VDDA H3   0    sg13_hv_nmos w=0.5u l=0.45u
XH3P BH    0    H3   VDDA sg13_hv_pmos w=1u   l=0.45u
XL3N BL    VDDA L3   0    sg13_hv_nmos w=0.5u l=0.45u
XL3P BL    0    L3   VDDA sg13_hv_pmos w=1u   l=0.45u
XH0V H0    VDDA VRST 0    sg13_hv_nmos w=0.5u l=0.45u
XH1V H1    VDDA VRST 0    sg13_hv_nmos w=0.5u l=0.45u
XH2V H2    VDDA VRST 0    sg13_hv_nmos w=0.5u l=0.45u
XL0V L0    VDDA VRST 0    sg13_hv_nmos w=0.5u l=0.45u
XL1V L1    VDDA VRST 0    sg13_hv_nmos w=0.5u l=0.45u
XL2V L2    VDDA VRST 0    sg13_hv_nmos w=0.5u l=0.45u

* INT-gated legs parked as after integration; bridge midpoints reset, as with TP parked
XTIV TI    VDDA VRST 0    sg13_hv_nmos w=0.5u l=0.45u
XM0  LM0   VDDA VRST 0    sg13_hv_nmos w=0.5u l=0.45u
XM1  LM1   VDDA VRST 0    sg13_hv_nmos w=0.5u l=0.45u

* integrator output, 1 V, and the high-range section joined to it as in the CTIA
BOU0 VOUT0 0    V = vrst + step(tint)
ROU  VOUT0 VOUT 1k
XHN  CX    HIRh VOUT 0    sg13_hv_nmos w=0.5u l=0.45u
XHP  CX    HIRb VOUT VDDA sg13_hv_pmos w=1u   l=0.45u
XHR  CX    HIRb VRST 0    sg13_hv_nmos w=0.5u l=0.45u

XCAPS S VOUT CX TP BP BH BL TI H0 H1 H2 H3 L0 L1 L2 L3 LM0 LM1 VRST 0 caps

.save i(vas) i(vat)

.control
set num_threads=1
tran 10n 14u
meas tran q_dac    integ i(vat) from=2u to=8u
meas tran q_direct integ i(vas) from=2u to=8u
meas tran q_int    integ i(vas) from=8u to=14u

* The plates' direct coupling into S comes back when BP returns with TP
* parked, so the packet is the charge through TP alone.
let q_dac_fc = q_dac*1e15
let q_direct_fc = q_direct*1e15
let q_int_fc = q_int*1e15
let ratio_error_pct = (q_dac_fc/q_int_fc - 1)*100
echo q_dac_fc = $&q_dac_fc
echo q_direct_fc = $&q_direct_fc
echo q_int_fc = $&q_int_fc
echo ratio_error_pct = $&ratio_error_pct
.endc
.end
