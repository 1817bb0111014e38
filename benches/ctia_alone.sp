Nyalux CTIA alone: loop gain of the drawn CTIA with its loads as kit devices
* ============================================================
* ctia_alone.sp  CTIA phase margin by double injection at S
* ============================================================
* The method of ctia_loop (injection at S, worst over VOUT = VRST, VMID,
* VSAT with BOOST off and on), with ctia the only project cell. What the
* capacitor array, the DAC and the comparator put on the CTIA is drawn here
* from the kit's devices:
*  - C_INT: 4 cap_cmim units of 62.5 fF from S to VOUT and 12 from S to CX,
*    as in the capacitor array; the CTIA's range switch joins CX to VOUT in
*    the high range and parks it on VRST in the low range;
*  - compensation: 8 units from S to VRST (0.5 pF);
*  - C_DAC: the low-range 120.5 fF on BP, the high-range 482 fF on BH, the
*    trim legs at mid code (20 fF and 5 fF in, the rest parked on VRST) and the
*    integration-gated legs on TP, with the DAC's own switches as kit
*    transistors: between packets (BOOST off) TP and BP sit on VRST; in a
*    packet (BOOST on) TP is on S and BP on VSAT through the DAC's current-
*    limited pull-up (its 80 nA reference diode, w=1u l=1u, and 3u/1u output).
*    The range switches of BH and BL follow hirange. The bridged low-range
*    trim legs (below 2 fF each) are left out;
*  - comparator input: C_CDS (8.2 x 8.2 um), its reset switch off, and its
*    input PMOS with the tail off and the latch node cleared, as when idle.
* The detector (10 MOhm, 50 fF, 40 nA skimming) and the reference lines
* (1 kOhm, 2 pF) are the architecture's bench models.
* Bias: each bias line comes from a kit diode of the bias block's own size
* (VBP 1u/8u, VCP 1u/32u, VBN 1u/8u, VCN 1u/32u), fed by 39.7 nA, so the diode
* is the line's source impedance as in the bias block. 39.7 nA is the branch
* current of those diodes in an operating-point run of the bias block alone
* (schematic, from the bench's 1 uA reference, each corner): 39.6 to 39.9 nA,
* with VBP 2.52, 2.13, 2.92 V; VCP 2.35, 1.97, 2.73 V; VCN 0.74, 0.83, 0.66 V;
* VBN 0.63, 0.71, 0.54 V at typical, slow, fast. This bench prints its lines
* (vbp_v ...) to compare. No line capacitance is added: one diode's line is
* softer than a column's, the harder case with BOOST on.

.param vset  = 1.6
.param pkon  = 0

* CTIA slice broken at S, one copy for each injection
.subckt aloneslice VDDA va=0 ia=0 vs=1.6 pk=0

* range and packet state, each control through 10 kOhm. Each slice has its
* own: the voltage-injected slice swings far beyond its supplies in the
* linear analysis, and a control node shared by both slices would carry that
* through gate and wiring capacitance into the current-injected slice.
VHR  HIR0 0 {hirange > 0.5 ? vdd : 0}
RHR  HIR0 HIR 10k
VHRB HIRB0 0 {hirange > 0.5 ? 0 : vdd}
RHRB HIRB0 HIRb 10k
VPK  PK0  0 {pk*vdd}
RPK  PK0  PKh 10k
VPKB PKB0 0 {(1-pk)*vdd}
RPKB PKB0 PKb 10k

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

* bias lines, Norton sources into the bias block's diodes
IBP  VBP  0    39.7n
XDBP VBP  VBP  VDDA VDDA sg13_hv_pmos w=1u l=8u
ICP  VCP  0    39.7n
XDCP VCP  VCP  VDDA VDDA sg13_hv_pmos w=1u l=32u
IBN  VDDA VBN  39.7n
XDBN VBN  VBN  0    0    sg13_hv_nmos w=1u l=8u
ICN  VDDA VCN  39.7n
XDCN VCN  VCN  0    0    sg13_hv_nmos w=1u l=32u

* detector and skimming
RDET DET DETCOM 10meg
CDET DET DETCOM 50f
ISKM VDDA DET 40n

* integrating, reset released
RRST RSTh 0    10k
RINT INTh VDDA 10k

XCTIA VDDA 0 SA DET VOUT VRST CX VBP VCP VCN VBN RSTh INTh HIR PKh ctia

* C_INT and compensation on S
XCI1  SC VOUT cap_cmim w=6.4u l=6.4u
XCI2  SC VOUT cap_cmim w=6.4u l=6.4u
XCI3  SC VOUT cap_cmim w=6.4u l=6.4u
XCI4  SC VOUT cap_cmim w=6.4u l=6.4u
XCI5  SC CX   cap_cmim w=6.4u l=6.4u
XCI6  SC CX   cap_cmim w=6.4u l=6.4u
XCI7  SC CX   cap_cmim w=6.4u l=6.4u
XCI8  SC CX   cap_cmim w=6.4u l=6.4u
XCI9  SC CX   cap_cmim w=6.4u l=6.4u
XCI10 SC CX   cap_cmim w=6.4u l=6.4u
XCI11 SC CX   cap_cmim w=6.4u l=6.4u
XCI12 SC CX   cap_cmim w=6.4u l=6.4u
XCI13 SC CX   cap_cmim w=6.4u l=6.4u
XCI14 SC CX   cap_cmim w=6.4u l=6.4u
XCI15 SC CX   cap_cmim w=6.4u l=6.4u
XCI16 SC CX   cap_cmim w=6.4u l=6.4u
XCC1  SC VRST cap_cmim w=6.4u l=6.4u
XCC2  SC VRST cap_cmim w=6.4u l=6.4u
XCC3  SC VRST cap_cmim w=6.4u l=6.4u
XCC4  SC VRST cap_cmim w=6.4u l=6.4u
XCC5  SC VRST cap_cmim w=6.4u l=6.4u
XCC6  SC VRST cap_cmim w=6.4u l=6.4u
XCC7  SC VRST cap_cmim w=6.4u l=6.4u
XCC8  SC VRST cap_cmim w=6.4u l=6.4u

* C_DAC and its switches
XTS   TP  PKh  SC   0    sg13_hv_nmos w=0.5u l=0.45u
XTV   TP  PKb  VRST 0    sg13_hv_nmos w=0.5u l=0.45u
XCD1  TP  BP   cap_cmim w=6.4u   l=6.4u
XCDF1 TP  BP   cap_cmim w=6.165u l=6.165u
XCD2  TP  BH   cap_cmim w=6.4u   l=6.4u
XCD3  TP  BH   cap_cmim w=6.4u   l=6.4u
XCD4  TP  BH   cap_cmim w=6.4u   l=6.4u
XCD5  TP  BH   cap_cmim w=6.4u   l=6.4u
XCD6  TP  BH   cap_cmim w=6.4u   l=6.4u
XCDF2 TP  BH   cap_cmim w=5.662u l=5.662u
XCH3  TP  BH   cap_cmim w=3.599u l=3.599u
XCIH  TP  BH   cap_cmim w=1.773u l=1.773u
XCL3  TP  BL   cap_cmim w=1.773u l=1.773u
XCIL  TP  BL   cap_cmim w=1.159u l=1.159u
XCH0  TP  VRST cap_cmim w=1.239u l=1.239u
XCH1  TP  VRST cap_cmim w=1.773u l=1.773u
XCH2  TP  VRST cap_cmim w=2.529u l=2.529u
XCL2  TP  VRST cap_cmim w=1.239u l=1.239u
XRHN  BP  HIR  BH   0    sg13_hv_nmos w=0.5u l=0.45u
XRHP  BP  HIRb BH   VDDA sg13_hv_pmos w=1u   l=0.45u
XRHV  BH  HIRb VRST 0    sg13_hv_nmos w=0.5u l=0.45u
XRLN  BP  HIRb BL   0    sg13_hv_nmos w=0.5u l=0.45u
XRLP  BP  HIR  BL   VDDA sg13_hv_pmos w=1u   l=0.45u
XRLV  BL  HIR  VRST 0    sg13_hv_nmos w=0.5u l=0.45u
XBD   BP  PKb  VRST 0    sg13_hv_nmos w=1u   l=0.45u
ILS   LG  0    {pk*80n}
XLD   LG  LG   VSAT VDDA sg13_hv_pmos w=1u   l=1u
XLO   BP  LG   VSAT VDDA sg13_hv_pmos w=3u   l=1u

* comparator input, idle
XCCDS INP VOUT cap_cmim w=8.20u l=8.20u
XSWP  INP RSTh VRST 0    sg13_hv_nmos w=0.30u l=0.45u
XTAIL CT  VDDA VDDA VDDA sg13_hv_pmos w=2.00u l=0.45u
XINP1 CX1 INP  CT   VDDA sg13_hv_pmos w=0.50u l=0.50u
XRXP  CX1 VDDA 0    0    sg13_hv_nmos w=0.30u l=0.45u

* output level, DC path only
VSH  VOUT VL {vs-0.6}
LDC  VL   SC 1e12

* injection at the OTA input
VINJ SA SC DC 0 AC {va}
IINJ 0  SC DC 0 AC {ia}
.ends aloneslice

* supply
VDD  VDDA 0 {vdd}

* INP (the comparator's floating CDS node) and the pull-up's diode node with
* no reference current have no DC path, so a 1e12 Ohm shunt on every node
* gives the operating point a solution, as in ctia_loop.
.options rshunt=1e12

XV VDDA aloneslice va=1 ia=0 vs={vset} pk={pkon}
XI VDDA aloneslice va=0 ia=1 vs={vset} pk={pkon}

* six cases, worst phase margin
.control
set num_threads=1
let pmmin = 360
foreach pk 0 1
  foreach lv 0.6 1.6 2.6
    let level = $lv
    set name = vmid
    if level < 1
      set name = vrst
    end
    if level > 2
      set name = vsat
    end
    alterparam vset=$lv
    alterparam pkon=$pk
    reset
    ac dec 40 10 1e9
    let tv = -v(xv.sc)/v(xv.sa)
    let ti = (1 + i(v.xi.vinj))/(-i(v.xi.vinj))
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tm = mag(t)
    let tp = 180/pi*cph(t)
    let n = length(tm)
    let k = 0
    let found = 0
    let fu = 0
    while k < n - 1
      if found = 0
        if tm[k] >= 1
          if tm[k+1] < 1
            let x = (tm[k] - 1)/(tm[k] - tm[k+1])
            let pm = 180 + tp[k] + x*(tp[k+1] - tp[k])
            let fu = frequency[k]
            let found = 1
          end
        end
      end
      let k = k + 1
    end
    if found = 0
      let pm = -999
    end
    if pm < pmmin
      let pmmin = pm
    end
    let unity_khz = real(fu)/1e3
    echo pm_{$name}_boost{$pk} = $&pm
    echo unity_{$name}_boost{$pk}_khz = $&unity_khz
  end
end
op
let vbp_v = v(xv.vbp)
let vcp_v = v(xv.vcp)
let vcn_v = v(xv.vcn)
let vbn_v = v(xv.vbn)
echo vbp_v = $&vbp_v
echo vcp_v = $&vcp_v
echo vcn_v = $&vcn_v
echo vbn_v = $&vbn_v
echo pm_deg = $&pmmin
.endc
.end
