* ============================================================
* ctia.spice  Folded-cascode CTIA with reset, steering and boost
* ============================================================
* Drawn by layout/ctia.py; the wiring capacitance comes from its
* extraction, so no estimated wire load stands here.

.subckt ctia VDDA VSS S DET VOUT VRST CX VBP VCP VCN VBN RSTh INTh HIRh BOOSTh

* local complements
XIRP RSTb   RSTh   VDDA VDDA sg13_hv_pmos w=0.5u  l=0.45u  $ minimum inverter, no static current
XIRN RSTb   RSTh   VSS  VSS  sg13_hv_nmos w=0.5u  l=0.45u  $ minimum inverter, no static current
XIIP INTb   INTh   VDDA VDDA sg13_hv_pmos w=0.5u  l=0.45u  $ minimum inverter, no static current
XIIN INTb   INTh   VSS  VSS  sg13_hv_nmos w=0.5u  l=0.45u  $ minimum inverter, no static current
XIHP HIRb   HIRh   VDDA VDDA sg13_hv_pmos w=0.5u  l=0.45u  $ minimum inverter, no static current
XIHN HIRb   HIRh   VSS  VSS  sg13_hv_nmos w=0.5u  l=0.45u  $ minimum inverter, no static current
XIBP BOOSTb BOOSTh VDDA VDDA sg13_hv_pmos w=0.5u  l=0.45u  $ minimum inverter, no static current
XIBN BOOSTb BOOSTh VSS  VSS  sg13_hv_nmos w=0.5u  l=0.45u  $ minimum inverter, no static current

* tail, 7 x 40 nA
XT1  TAIL   VBP    VDDA VDDA sg13_hv_pmos w=1u    l=8u     $ unit of VBP, 40 nA
XT2  TAIL   VBP    VDDA VDDA sg13_hv_pmos w=1u    l=8u     $ unit of VBP, 40 nA
XT3  TAIL   VBP    VDDA VDDA sg13_hv_pmos w=1u    l=8u     $ unit of VBP, 40 nA
XT4  TAIL   VBP    VDDA VDDA sg13_hv_pmos w=1u    l=8u     $ unit of VBP, 40 nA
XT5  TAIL   VBP    VDDA VDDA sg13_hv_pmos w=1u    l=8u     $ unit of VBP, 40 nA
XT6  TAIL   VBP    VDDA VDDA sg13_hv_pmos w=1u    l=8u     $ unit of VBP, 40 nA
XT7  TAIL   VBP    VDDA VDDA sg13_hv_pmos w=1u    l=8u     $ unit of VBP, 40 nA

* input pair, own well on the tail
XM1  FO     S      TAIL TAIL sg13_hv_pmos w=20u   l=0.5u   $ weak inversion, gm 3 uS at 70 C, small drain
XM2  FM     VRST   TAIL TAIL sg13_hv_pmos w=20u   l=0.5u   $ weak inversion, gm 3 uS at 70 C, small drain

* folding sinks, 4.75 x 40 nA a side
XSO1 FO     VBN    VSS  VSS  sg13_hv_nmos w=1u    l=8u     $ unit of VBN, 40 nA
XSO2 FO     VBN    VSS  VSS  sg13_hv_nmos w=1u    l=8u     $ unit of VBN, 40 nA
XSO3 FO     VBN    VSS  VSS  sg13_hv_nmos w=1u    l=8u     $ unit of VBN, 40 nA
XSO4 FO     VBN    VSS  VSS  sg13_hv_nmos w=1u    l=8u     $ unit of VBN, 40 nA
XSO5 FO     VBN    VSS  VSS  sg13_hv_nmos w=0.75u l=8u     $ part unit, branch above 35 nA at low VDS
XSM1 FM     VBN    VSS  VSS  sg13_hv_nmos w=1u    l=8u     $ unit of VBN, 40 nA
XSM2 FM     VBN    VSS  VSS  sg13_hv_nmos w=1u    l=8u     $ unit of VBN, 40 nA
XSM3 FM     VBN    VSS  VSS  sg13_hv_nmos w=1u    l=8u     $ unit of VBN, 40 nA
XSM4 FM     VBN    VSS  VSS  sg13_hv_nmos w=1u    l=8u     $ unit of VBN, 40 nA
XSM5 FM     VBN    VSS  VSS  sg13_hv_nmos w=0.75u l=8u     $ part unit, branch above 35 nA at low VDS

* nmos cascodes
XCO  VOUT   VCN    FO   VSS  sg13_hv_nmos w=8u    l=2u     $ sink drain near 0.15 V, gain 80 dB at VOUT 0.6 V
XCM  X      VCN    FM   VSS  sg13_hv_nmos w=8u    l=2u     $ sink drain near 0.15 V, gain 80 dB at VOUT 0.6 V

* pmos mirror, low-voltage cascode
XPM  PM     X      VDDA VDDA sg13_hv_pmos w=2u    l=8u     $ 45 nA, up to 0.4 uA under boost
XPO  PO     X      VDDA VDDA sg13_hv_pmos w=2u    l=8u     $ 45 nA, up to 0.4 uA under boost
XQM  X      VCP    PM   VDDA sg13_hv_pmos w=4u    l=8u     $ keeps the mirror saturated under boost
XQO  VOUT   VCP    PO   VDDA sg13_hv_pmos w=4u    l=8u     $ keeps the mirror saturated under boost

* boost legs
XBT  TB     VBP    VDDA VDDA sg13_hv_pmos w=25u   l=8u     $ 1 uA of tail, matching not needed
XBTS TAIL   BOOSTb TB   VDDA sg13_hv_pmos w=1u    l=0.45u  $ switch
XBO  BO     VBN    VSS  VSS  sg13_hv_nmos w=15u   l=8u     $ 600 nA, sink exceeds half the boosted tail
XBOS FO     BOOSTh BO   VSS  sg13_hv_nmos w=4u    l=0.45u  $ switch, small drop at 0.6 uA
XBM  BM     VBN    VSS  VSS  sg13_hv_nmos w=15u   l=8u     $ 600 nA, sink exceeds half the boosted tail
XBMS FM     BOOSTh BM   VSS  sg13_hv_nmos w=4u    l=0.45u  $ switch, small drop at 0.6 uA

* reset T-switch
XR1  S      RSTh   RM   VSS  sg13_hv_nmos w=0.5u  l=0.45u  $ small charge injection
XR2  RM     RSTh   VOUT VSS  sg13_hv_nmos w=0.5u  l=0.45u  $ small charge injection
XR3  RM     RSTb   VRST VSS  sg13_hv_nmos w=0.5u  l=0.45u  $ holds the S-side switch at zero VDS

* detector steering
XI1  DET    INTh   S    VSS  sg13_hv_nmos w=0.5u  l=0.45u  $ 40 nA at a few mV of drop
XI2  DET    INTb   VRST VSS  sg13_hv_nmos w=0.5u  l=0.45u  $ 40 nA at a few mV of drop

* range switch for the upper C_INT section
XHN  CX     HIRh   VOUT VSS  sg13_hv_nmos w=0.5u  l=0.45u  $ transmission gate over 0.6 to 2.6 V
XHP  CX     HIRb   VOUT VDDA sg13_hv_pmos w=1u    l=0.45u  $ transmission gate over 0.6 to 2.6 V
XHR  CX     HIRb   VRST VSS  sg13_hv_nmos w=0.5u  l=0.45u  $ parks the section on VRST in the low range

.ends ctia
