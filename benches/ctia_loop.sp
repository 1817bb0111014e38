Nyalux CTIA loop gain with detector, DAC and CDS load
* ============================================================
* ctia_loop.sp  CTIA phase margin by double injection at S
* ============================================================

.param vset  = 1.6
.param pkon  = 0

* CTIA slice broken at S, one copy for each injection
.subckt loopslice VDDA PKh HIR va=0 ia=0 vs=1.6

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

* bias block from the bench reference, one for each copy
.include $ROOT/benches/ibias.inc
XBIAS VDDA VDDA 0 ibias VBP VCP VCN VBN VSKP VSKC bias

* detector and skimming
RDET DET DETCOM 10meg
CDET DET DETCOM 50f
ISKM VDDA DET 40n

* integrating, reset released
RRST RSTh 0    10k
RINT INTh VDDA 10k

* trim at mid code
RK3  PKT3h VDDA 10k
RK2  PKT2h 0    10k
RK1  PKT1h 0    10k
RK0  PKT0h 0    10k

XCTIA VDDA 0 SA DET VOUT VRST CX VBP VCP VCN VBN RSTh INTh HIR BOOSTh ctia
XCAPS SC VOUT CX TP BP BH BL TI H0 H1 H2 H3 L0 L1 L2 L3 LM0 LM1 VRST 0 caps
XDAC  VDDA 0 SC TP BP BH BL TI H0 H1 H2 H3 L0 L1 L2 L3 LM0 LM1
+     VRST VSAT VBP VBN PKh INTh HIR PKT0h PKT1h PKT2h PKT3h BOOSTh dac

* comparator as the output load, idle, VTH at VMID
VTHS VTH0 0   1.6
RTH  VTH0 VTH 1k
CTH  VTH  0   2p
RCMP CMPh 0   10k
XCMP VDDA 0 VOUT VTH VRST CMPh RSTh Q QB cmp

* output level, DC path only
VSH  VOUT VL {vs-0.6}
LDC  VL   SC 1e12

* injection at the OTA input
VINJ SA SC DC 0 AC {va}
IINJ 0  SC DC 0 AC {ia}
.ends loopslice

* supplies, range and packet state
* Each slice has its own range and packet lines: a line shared by the two copies
* would carry the voltage-injected copy's swing into the current-injected one
* through gate and wiring capacitance, and read the margin low.
VDD  VDDA 0 {vdd}
VHR  HIR0 0 {hirange > 0.5 ? vdd : 0}
RHRV HIR0 HIRV 10k
RHRI HIR0 HIRI 10k
VPK  PK0  0 {pkon*vdd}
RPKV PK0  PKV 10k
RPKI PK0  PKI 10k

* The bridge midpoints of the trim legs float while a packet is held, so
* a 1e12 Ohm shunt on every node gives the operating point a solution.
.options rshunt=1e12

XV VDDA PKV HIRV loopslice va=1 ia=0 vs={vset}
XI VDDA PKI HIRI loopslice va=0 ia=1 vs={vset}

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
echo pm_deg = $&pmmin
.endc
.end
