Nyalux CTIA operating point, transconductance and gain
* ============================================================
* ctia_op.sp  CTIA bias currents, gm, power and DC gain
* ============================================================

* bias block on its own supply, from the bench reference
VDB  VDDB 0 {vdd}
.include $ROOT/benches/ibias.inc
XBIAS VDDB VDDB 0 ibias VBP VCP VCN VBN VSKP VSKC bias

* reference and controls: integrating, reset released
VRS  VRST 0 0.6
RRST RSTh 0    10k
RINT INTh 0    10k
VHR  HIRh 0 {vdd}
VBO  BOOST0 0 {boost*vdd}
RBO  BOOST0 BOOSTh 10k
.param boost = 0

* output held at VMID, for gm and currents
VDH  VDDH 0 {vdd}
VINH SH VRST 0
VOH  VOUTH 0 1.6
XH   VDDH 0 SH DETH VOUTH VRST CXH VBP VCP VCN VBN RSTh INTh HIRh BOOSTh ctia

* output free with the comparator as load, for DC gain
VDG  VDDG 0 {vdd}
VING SG VRST 0
XG   VDDG 0 SG DETG VOUTG VRST CXG VBP VCP VCN VBN RSTh INTh HIRh BOOSTh ctia
* The comparator is held in its sampling state, so its CDS input has a DC level.
VTHG VTHG0 0 1.6
RTHG VTHG0 VTHG 1k
RCMP CMPh 0 10k
RCRS CRSTh VDDG 10k
XCMP VDDG 0 VOUTG VTHG VRST CMPh CRSTh Q QB cmp

* A copy of one 40 nA tail unit, its drain held near TAIL (about 1.4 V): the
* output branch is read from the supply current less seven such units, halved
* between the two mirror branches, so it needs no device name inside the CTIA
* (the drawn CTIA's extracted netlist renumbers its devices).
VDU  VDDU 0 {vdd}
XTU  TU   VBP VDDU VDDU sg13_hv_pmos w=1u l=8u
VTU  TU   0   1.4

.csparam vdd_value={vdd}
.save i(voh) i(vdh) i(vtu) v(voutg)

.control
set num_threads=1

* quiescent, output held
dc vinh -10m 10m 10u
let gmv = -deriv(i(voh))
meas dc vbal when i(voh)=0
meas dc gm find gmv when i(voh)=0
meas dc iq find i(vdh) when i(voh)=0
meas dc iunit find i(vtu) when i(voh)=0
let gm_us = gm*1e6
let iq_na = -iq*1e9
let power_uw = -iq*vdd_value*1e6
let branch_na = (-iq - 7*iunit)/2*1e9
echo gm_us = $&gm_us
echo iq_na = $&iq_na
echo power_uw = $&power_uw
echo branch_na = $&branch_na
let offset_mv = vbal*1e3
echo offset_mv = $&offset_mv

* DC gain over the swing, output free
dc ving -3m 3m 2u
let gain = -deriv(v(voutg))
meas dc g1 find gain when v(voutg)=0.6
meas dc g2 find gain when v(voutg)=1.6
meas dc g3 find gain when v(voutg)=2.6
let gmin = g1
if g2 < gmin
  let gmin = g2
end
if g3 < gmin
  let gmin = g3
end
let gain_db = 20*log10(gmin)
echo gain_db = $&gain_db

* boosted, output held
alterparam boost=1
reset
dc vinh -10m 10m 10u
let gmv = -deriv(i(voh))
meas dc gmb find gmv when i(voh)=0
meas dc iqb find i(vdh) when i(voh)=0
let gm_boost_us = gmb*1e6
let iq_boost_na = -iqb*1e9
echo gm_boost_us = $&gm_boost_us
echo iq_boost_na = $&iq_boost_na
.endc
.end
