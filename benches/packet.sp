Nyalux packet transfer through the charge-removal DAC
* ============================================================
* packet.sp  Packet charge, detector loss and signal dependence
* ============================================================

.param tclk    = 12.107u
.param cint    = {hirange > 0.5 ? 1p : 0.25p}
.param cdac    = {hirange > 0.5 ? 502f : 125.5f}
.param scale   = {hirange > 0.5 ? 1 : 0.25}
.param ibase   = 10n
.param isig    = {ibase*scale}
.param isrc    = 0
.param cleg    = {hirange > 0.5 ? 5f : 2.2f}
.param ipre    = {max(0, (1.2*cint - isig*4.5*tclk)/(4*tclk))}
.param inth    = 1
.param intoff  = 100
.param kp1     = 100
.param kp2     = 100
.param kp3     = 100
.param kp4     = 100
.param tedge   = 10n
.param tdec    = 150n
.param withref = 1

* pixel slice with its own references, bias and detector
.subckt slice VDDA PKIN RSTIN INTIN HIR isig=10n isrc=0 ipre=0 tck=12u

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

* supply ammeters of the CTIA and the DAC
VMCT VDDA VDDC 0
VMDA VDDA VDDK 0

* detector, skimming and signal
RDET DET DETCOM 10meg
CDET DET DETCOM 50f
ISKM VDDA DET 40n
ISIG DET 0 {isig}
ISRC S 0 {isrc}
IPRE S 0 PWL(0 0 {0.5*tck} 0 {0.5*tck+10n} {ipre} {4.5*tck} {ipre} {4.5*tck+10n} 0)

* column drivers, 3.3 V inverters
XRP  RSTh RSTIN VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XRN  RSTh RSTIN 0    0    sg13_hv_nmos w=1u l=0.45u
XIP  INTh INTIN VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XIN  INTh INTIN 0    0    sg13_hv_nmos w=1u l=0.45u
XPP  PKh  PKIN  VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XPN  PKh  PKIN  0    0    sg13_hv_nmos w=1u l=0.45u

* trim at mid code
RK3  PKT3h VDDA 10k
RK2  PKT2h 0    10k
RK1  PKT1h 0    10k
RK0  PKT0h 0    10k

XCTIA VDDC 0 S DET VOUT VRST CX VBP VCP VCN VBN RSTh INTh HIR BOOSTh ctia
XCAPS S VOUT CX TP BP BH BL TI H0 H1 H2 H3 L0 L1 L2 L3 LM0 LM1 VRST 0 caps
XDAC  VDDK 0 S TP BP BH BL TI H0 H1 H2 H3 L0 L1 L2 L3 LM0 LM1
+     VRST VSAT VBP VBN PKh INTh HIR PKT0h PKT1h PKT2h PKT3h BOOSTh dac

* comparator as the output load, idle, CDS sampled in reset
VTHS VTH0 0  PWL(0 0.6 {1*tck} 0.6 {1*tck+10n} 1.6)
RTH  VTH0 VTH 1k
CTH  VTH  0   2p
RCMP CMPh 0   10k
XCMP VDDA 0 VOUT VTH VRST CMPh RSTh Q QB cmp
.ends slice

* supplies and static range pin
VDD  VDDA 0 {vdd}
VHR  HIR0 0 {hirange > 0.5 ? vdd : 0}
RHR  HIR0 HIR 10k

* controls from bench sources, inverted before the column drivers
* Each run starts from the operating point in reset, so reset ends half a
* clock in and the quiet reset clocks are not simulated.
VRST RSTIN 0 PWL(0 0 {0.5*tclk} 0 {0.5*tclk+tedge} {vdd})
VINT INTIN 0 PWL(0 {vdd} {0.5*tclk} {vdd} {0.5*tclk+tedge} {vdd*(1-inth)} {intoff*tclk} {vdd*(1-inth)} {intoff*tclk+tedge} {vdd})
VPK  PKIN  0 PWL(0 {vdd}
+ {kp1*tclk+tdec} {vdd} {kp1*tclk+tdec+tedge} 0 {(kp1+0.5)*tclk} 0 {(kp1+0.5)*tclk+tedge} {vdd}
+ {kp2*tclk+tdec} {vdd} {kp2*tclk+tdec+tedge} 0 {(kp2+0.5)*tclk} 0 {(kp2+0.5)*tclk+tedge} {vdd}
+ {kp3*tclk+tdec} {vdd} {kp3*tclk+tdec+tedge} 0 {(kp3+0.5)*tclk} 0 {(kp3+0.5)*tclk+tedge} {vdd}
+ {kp4*tclk+tdec} {vdd} {kp4*tclk+tdec+tedge} 0 {(kp4+0.5)*tclk} 0 {(kp4+0.5)*tclk+tedge} {vdd})
VNPK NOPK  0 {vdd}

* with and without packets
* The slice without packets takes no known current on S, since with nothing
* removing it its CTIA would rail and pull S below ground. The four-packet
* run reads the slice with packets alone and leaves it out.
XA VDDA VPKA RSTIN INTIN HIR slice isig={isig} isrc={isrc} ipre={ipre} tck={tclk}
.if (withref > 0.5)
XB VDDA NOPK RSTIN INTIN HIR slice isig={isig} isrc=0 ipre={ipre} tck={tclk}
.endif
RPKA PKIN VPKA 100

* step pacer
* Three sinusoids on 1 pF, apart from the circuit: their truncation error
* holds the step near 15 ns from just before each packet's opening edge to
* 2 us after its closing edge, while S moves. Elsewhere the step follows the
* circuit, up to 200 ns. Three phases keep that error nearly constant, so
* the pacer itself rejects few steps.
.param tpace = 150n
.func ramp(x) {0.5 - 0.5*cos(pi*min(max(x, 0), 1))}
.func env(k) {ramp((time - k*tclk - tdec + 0.5u)/0.4u)*ramp(((k + 0.5)*tclk + 2u - time)/0.4u)}
.func pace(k, ph) {env(k)*sin(2*pi*time/tpace + ph)}
BPA PACEA 0 V = 1 + 0.1*(pace(kp1, 0) + pace(kp2, 0) + pace(kp3, 0) + pace(kp4, 0))
BPB PACEB 0 V = 1 + 0.1*(pace(kp1, 2.0944) + pace(kp2, 2.0944) + pace(kp3, 2.0944) + pace(kp4, 2.0944))
BPC PACEC 0 V = 1 + 0.1*(pace(kp1, 4.1888) + pace(kp2, 4.1888) + pace(kp3, 4.1888) + pace(kp4, 4.1888))
CPA PACEA 0 1p
CPB PACEB 0 1p
CPC PACEC 0 1p

.options method=gear reltol=1e-4

* five runs
.csparam cdac={cdac}
.csparam cint={cint}
.csparam cleg={cleg}
.csparam tclk={tclk}
.csparam scale={scale}
.control
set num_threads=1
let dv = 2.0*cdac/cint
let isv = cint*0.5/tclk
let tstop4 = 12*tclk
let tstop1 = 6*tclk
let tm1p2 = 1.2*tclk
let tm3p8 = 3.8*tclk
let tm3p9 = 3.9*tclk
let tm11p9 = 11.9*tclk
let tm4p9 = 4.9*tclk
let tm4p95 = 4.95*tclk
let tm5p98 = 5.98*tclk

* signal, INT fall clock and result of each single-packet run
let ibases = vector(4)
let ibases[0] = 10e-9
let ibases[1] = 10e-9
let ibases[2] = 1e-9
let ibases[3] = 19e-9
let intoffs = vector(4)
let intoffs[0] = 100
let intoffs[1] = 4.5
let intoffs[2] = 100
let intoffs[3] = 100
let qs = vector(4)
let qcts = vector(4)
let qdas = vector(4)
let qsas = vector(4)
let tbs = vector(4)
let run = 0

* four packets, detector off S, known current on S
alterparam inth=0
alterparam isrc=$&isv
alterparam ibase=0
alterparam ipre=0
alterparam kp1=4
alterparam kp2=6
alterparam kp3=8
alterparam kp4=10
alterparam withref=0
reset
save v(xa.vout)
tran 10n $&tstop4 0 200n
meas tran va1 find v(xa.vout) at=$&tm1p2
meas tran va2 find v(xa.vout) at=$&tm3p8
meas tran va3 find v(xa.vout) at=$&tm3p9
meas tran va4 find v(xa.vout) at=$&tm11p9
let slope = (va2 - va1)/(2.6*tclk)
let q4 = (slope*8*tclk - (va4 - va3))/4
set q4 = "$&q4"
setplot const

* one packet a run, at clock 5: ordinary, last, 1 nA, 19 nA
alterparam inth=1
alterparam isrc=0
alterparam kp1=5
alterparam kp2=100
alterparam kp3=100
alterparam kp4=100
alterparam withref=1
while run < 4
  let ib = ibases[run]
  let io = intoffs[run]
  let ip = (1.2*cint - ib*scale*4.5*tclk)/(4*tclk)
  if ip < 0
    let ip = 0
  end
  alterparam ibase=$&ib
  alterparam intoff=$&io
  alterparam ipre=$&ip
  reset
  save v(xa.vout) v(xb.vout) v(xa.boosth)
  save i(v.xa.vmct) i(v.xb.vmct) i(v.xa.vmda) i(v.xb.vmda) i(v.xa.vsa0) i(v.xb.vsa0)
  tran 10n $&tstop1 0 200n
  meas tran a1 find v(xa.vout) at=$&tm4p9
  meas tran b1 find v(xb.vout) at=$&tm4p9
  meas tran a2 find v(xa.vout) at=$&tm5p98
  meas tran b2 find v(xb.vout) at=$&tm5p98
  let q = (a1 - b1) - (a2 - b2)
  let ict = i(v.xa.vmct) - i(v.xb.vmct)
  let ida = i(v.xa.vmda) - i(v.xb.vmda)
  let isa = i(v.xb.vsa0) - i(v.xa.vsa0)
  meas tran qct integ ict from=$&tm4p95 to=$&tm5p98
  meas tran qda integ ida from=$&tm4p95 to=$&tm5p98
  meas tran qsa integ isa from=$&tm4p95 to=$&tm5p98
  meas tran tbon when v(xa.boosth)=1.65 rise=1
  meas tran tboff when v(xa.boosth)=1.65 fall=1
  let tb = tboff - tbon
  set qrun = "$&q"
  set qctrun = "$&qct"
  set qdarun = "$&qda"
  set qsarun = "$&qsa"
  set tbrun = "$&tb"
  setplot const
  let qs[run] = $qrun
  let qcts[run] = $qctrun
  let qdas[run] = $qdarun
  let qsas[run] = $qsarun
  let tbs[run] = $tbrun
  let run = run + 1
end

let qo = qs[0]
let ql = qs[1]
let qa = qs[2]
let qb = qs[3]
let q4v = $q4
let packets4_error_pct = 100*(q4v/dv - 1)
let last_diff_pct = 100*(qo - ql)/ql
let signal_diff_pct = 100*(qb - qa)/qa
let kp_pct = 100*(1 - qo/(ql*(1 + cleg/cdac)))
let last_ratio = ql/dv
echo packets4_error_pct = $&packets4_error_pct
echo last_diff_pct = $&last_diff_pct
echo signal_diff_pct = $&signal_diff_pct
echo kp_pct = $&kp_pct
echo last_ratio = $&last_ratio

* charge per packet from VDDA and VSAT, ordinary packet at 10 nA and at 19 nA
let boost_charge_pc = qcts[0]*1e12
let dac_charge_pc = qdas[0]*1e12
let vsat_charge_pc = qsas[0]*1e12
let boost_us = tbs[0]*1e6
let boost_charge_19na_pc = qcts[3]*1e12
let boost_19na_us = tbs[3]*1e6
echo boost_charge_pc = $&boost_charge_pc
echo dac_charge_pc = $&dac_charge_pc
echo vsat_charge_pc = $&vsat_charge_pc
echo boost_us = $&boost_us
echo boost_charge_19na_pc = $&boost_charge_19na_pc
echo boost_19na_us = $&boost_19na_us
.endc
.end
