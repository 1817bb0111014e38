Nyalux packet transfer through the charge-removal DAC
* ============================================================
* packet.sp  Packet charge, detector loss and signal dependence
* ============================================================

.param tclk  = 12.107u
.param cint  = {hirange > 0.5 ? 1p : 0.25p}
.param cdac  = {hirange > 0.5 ? 502f : 125.5f}
.param scale = {hirange > 0.5 ? 1 : 0.25}
.param ibase = 10n
.param isig  = {ibase*scale}
.param isrc  = 0
.param cleg  = {hirange > 0.5 ? 5f : 2.2f}
.param ipre  = {max(0, (1.2*cint - isig*4.5*tclk)/(4*tclk))}
.param inth  = 1
.param intoff = 100
.param kp1   = 100
.param kp2   = 100
.param kp3   = 100
.param kp4   = 100
.param tedge = 10n
.param tdec  = 150n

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
IPRE S 0 PWL(0 0 {3.5*tck} 0 {3.5*tck+10n} {ipre} {7.5*tck} {ipre} {7.5*tck+10n} 0)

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
VTHS VTH0 0  PWL(0 0.6 {4*tck} 0.6 {4*tck+10n} 1.6)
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
VRST RSTIN 0 PWL(0 0 {3.5*tclk} 0 {3.5*tclk+tedge} {vdd})
VINT INTIN 0 PWL(0 {vdd} {3.5*tclk} {vdd} {3.5*tclk+tedge} {vdd*(1-inth)} {intoff*tclk} {vdd*(1-inth)} {intoff*tclk+tedge} {vdd})
VPK  PKIN  0 PWL(0 {vdd}
+ {kp1*tclk+tdec} {vdd} {kp1*tclk+tdec+tedge} 0 {(kp1+0.5)*tclk} 0 {(kp1+0.5)*tclk+tedge} {vdd}
+ {kp2*tclk+tdec} {vdd} {kp2*tclk+tdec+tedge} 0 {(kp2+0.5)*tclk} 0 {(kp2+0.5)*tclk+tedge} {vdd}
+ {kp3*tclk+tdec} {vdd} {kp3*tclk+tdec+tedge} 0 {(kp3+0.5)*tclk} 0 {(kp3+0.5)*tclk+tedge} {vdd}
+ {kp4*tclk+tdec} {vdd} {kp4*tclk+tdec+tedge} 0 {(kp4+0.5)*tclk} 0 {(kp4+0.5)*tclk+tedge} {vdd})
VNPK NOPK  0 {vdd}

* with and without packets
* The slice without packets takes no known current on S, since with nothing
* removing it its CTIA would rail and pull S below ground.
XA VDDA VPKA RSTIN INTIN HIR slice isig={isig} isrc={isrc} ipre={ipre} tck={tclk}
XB VDDA NOPK RSTIN INTIN HIR slice isig={isig} isrc=0 ipre={ipre} tck={tclk}
RPKA PKIN VPKA 100

.options method=gear reltol=1e-4
.save v(xa.vout) v(xb.vout) v(xa.boosth)
.save i(v.xa.vmct) i(v.xb.vmct) i(v.xa.vmda) i(v.xb.vmda) i(v.xa.vsa0) i(v.xb.vsa0)

* five runs, each with and without packets
.csparam cdac={cdac}
.csparam cint={cint}
.csparam cleg={cleg}
.csparam tclk={tclk}
.csparam scale={scale}
.control
set num_threads=1
let dv = 2.0*cdac/cint
let isv = cint*0.5/tclk
let tstop4 = 15*tclk
let tstop1 = 9*tclk
let tm4p2 = 4.2*tclk
let tm6p8 = 6.8*tclk
let tm6p9 = 6.9*tclk
let tm14p9 = 14.9*tclk
let tm7p9 = 7.9*tclk
let tm8p98 = 8.98*tclk
* signal, INT fall clock and result of each single-packet run
let ibases = vector(4)
let ibases[0] = 10e-9
let ibases[1] = 10e-9
let ibases[2] = 1e-9
let ibases[3] = 19e-9
let intoffs = vector(4)
let intoffs[0] = 100
let intoffs[1] = 7.5
let intoffs[2] = 100
let intoffs[3] = 100
let qs = vector(4)
let qcts = vector(4)
let qdas = vector(4)
let qsas = vector(4)
let tbs = vector(4)
let tm7p95 = 7.95*tclk
let run = 0

* four packets, detector off S, known current on S
alterparam inth=0
alterparam isrc=$&isv
alterparam ibase=0
alterparam ipre=0
alterparam kp1=7
alterparam kp2=9
alterparam kp3=11
alterparam kp4=13
reset
tran 10n $&tstop4
meas tran va1 find v(xa.vout) at=$&tm4p2
meas tran va2 find v(xa.vout) at=$&tm6p8
meas tran va3 find v(xa.vout) at=$&tm6p9
meas tran va4 find v(xa.vout) at=$&tm14p9
let slope = (va2 - va1)/(2.6*tclk)
let q4 = (slope*8*tclk - (va4 - va3))/4
set q4 = "$&q4"
setplot const

* one packet a run, at clock 8: ordinary, last, 1 nA, 19 nA
alterparam inth=1
alterparam isrc=0
alterparam kp1=8
alterparam kp2=100
alterparam kp3=100
alterparam kp4=100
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
  tran 10n $&tstop1
  meas tran a1 find v(xa.vout) at=$&tm7p9
  meas tran b1 find v(xb.vout) at=$&tm7p9
  meas tran a2 find v(xa.vout) at=$&tm8p98
  meas tran b2 find v(xb.vout) at=$&tm8p98
  let q = (a1 - b1) - (a2 - b2)
  let ict = i(v.xa.vmct) - i(v.xb.vmct)
  let ida = i(v.xa.vmda) - i(v.xb.vmda)
  let isa = i(v.xb.vsa0) - i(v.xa.vsa0)
  meas tran qct integ ict from=$&tm7p95 to=$&tm8p98
  meas tran qda integ ida from=$&tm7p95 to=$&tm8p98
  meas tran qsa integ isa from=$&tm7p95 to=$&tm8p98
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
