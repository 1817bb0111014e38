Nyalux capacitor array ratio, one seeded mismatch sample
* ============================================================
* caps_ratio.sp  C_DAC to C_INT ratio error with mismatch
* ============================================================

* Charges from small-signal currents at 1 kHz, where the array is purely
* capacitive: the packet plates swing 2 V with the output still, then the
* output swings 1 V with the plates still. Trim at mid code (PKT = 8).
.param hi   = {hirange > 0.5 ? 1 : 0}
.param lo   = {1 - hi}
.param pdac = 1
.param pint = 0

* reference line, 1 kOhm and 2 pF
VRS0 VRST0 0    0.6
RRS  VRST0 VRST 1k
CRS  VRST  0    2p

* S and TP held on VRST, each with its ammeter
VAS  SH    VRST 0
RSH  SH    S    10k
VAT  TH    VRST 0
RTH  TH    TP   10k

* packet plates
VBP  BP0   VRST 0 ac {2*pdac}
RBP  BP0   BP   1k
VBH  BH0   VRST 0 ac {2*pdac*hi}
RBH  BH0   BH   1k
VBL  BL0   VRST 0 ac {2*pdac*lo}
RBL  BL0   BL   1k
RH3  BH    H3   10k
RL3  BL    L3   10k

* integrator output and the high-range section
VOU  OUT0  VRST 0 ac {pint}
ROU  OUT0  VOUT 1k
VCX  CX0   VRST 0 ac {pint*hi}
RCX  CX0   CX   1k

* legs off at mid code, TI parked, bridge midpoints floating
RH0  H0    VRST 10k
RH1  H1    VRST 10k
RH2  H2    VRST 10k
RL0  L0    VRST 10k
RL1  L1    VRST 10k
RL2  L2    VRST 10k
RTI  TI    VRST 10k
RM0  LM0   VRST 1G
RM1  LM1   VRST 1G

XCAPS S VOUT CX TP BP BH BL TI H0 H1 H2 H3 L0 L1 L2 L3 LM0 LM1 VRST 0 caps

.control
set num_threads=1
ac lin 1 1k 1k
let q_dac_fc = 1e15*imag(i(vat))/(2*pi*1e3)
set q_dac = $&q_dac_fc

alterparam pdac = 0
alterparam pint = 1
reset
ac lin 1 1k 1k
let q_int_fc = 1e15*imag(i(vas))/(2*pi*1e3)
let ratio_error_pct = ($q_dac/q_int_fc - 1)*100
echo q_dac_fc = $q_dac
echo q_int_fc = $&q_int_fc
echo ratio_error_pct = $&ratio_error_pct
.endc
.end
