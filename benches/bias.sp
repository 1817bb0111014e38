bias bench: column bias lines, branch currents and start-up from a supply ramp
* ============================================================
* bias.sp  Column bias lines, currents and start-up
* ============================================================
* Each line is read through a pixel-style copy: a cascoded W = 1 um, L = 8 um
* source on VBP and VCP, a sink on VBN and VCN, and one skimming source at
* code 16. The other 255 pixels load the lines as estimated capacitors.

.options method=gear reltol=1e-4

* supply ramp from zero, then held
vdda      vddasrc  0        dc {vdd}  pwl(0 0  20u {vdd})
rdda      vddasrc  vdda     10

* reference, 1 uA with 100 MOhm
ibias     0        ibias    1u
rbias     ibias    0        100meg

* block under test
xbias     vdda 0 ibias vbp vcp vcn vbn vskp vskc  bias

* line loads of the other 255 pixels, estimated from gate area
cvskp     vskp     vdda     580p
cvskc     vskc     vdda     290p
cvbp      vbp      vdda     8p
cvcp      vcp      vdda     8p
cvbn      vbn      0        8p
cvcn      vcn      0        8p

* pixel-style PMOS source on VBP and VCP, into 1.0 V
xpsrc     psrc     vbp      vdda    vdda   sg13_hv_pmos  w=1u  l=8u
xpcas     pout     vcp      psrc    vdda   sg13_hv_pmos  w=1u  l=8u
vpout     pout     0        1.0

* pixel-style NMOS sink on VBN and VCN, from 2.0 V
xnsnk     nsnk     vbn      0       0      sg13_hv_nmos  w=1u  l=8u
xncas     nout     vcn      nsnk    0      sg13_hv_nmos  w=1u  l=8u
vnout     nout     0        2.0

* one skimming source at code 16 into DET held at VRST
xskim     vdda 0 det vskp vskc trim4 0 0 0 0  skim
vtrim4    trim4    0        dc {vdd}  pwl(0 0  20u {vdd})
vdet      det      0        0.6

.control
set num_threads=1
save v(vdda) v(vbp) v(vcp) v(vcn) v(vbn) v(vskp) v(vskc) i(vpout) i(vnout) i(vdet) i(vdda)

* operating point at full supply
op
let op_p = i(vpout)
let op_n = -i(vnout)
let op_skim = i(vdet)
let bias_current = -i(vdda) - op_p - op_skim
set op_p = "$&op_p"
set op_n = "$&op_n"
set op_skim = "$&op_skim"
echo "vbp_v = $&v(vbp)"
echo "vcp_v = $&v(vcp)"
echo "vcn_v = $&v(vcn)"
echo "vbn_v = $&v(vbn)"
echo "vskp_v = $&v(vskp)"
echo "vskc_v = $&v(vskc)"
let value = op_p * 1e9
echo "ip_na = $&value"
let value = op_n * 1e9
echo "in_na = $&value"
let value = op_skim * 1e9
echo "iskim_na = $&value"
let value = bias_current * 1e9
echo "ibias_vdda_na = $&value"
let value = bias_current * v(vdda) * 1e6
echo "bias_uw = $&value"

* start-up from a zero supply ramp, no start-up circuit
tran 5u 30m 0 50u
meas tran start_p find i(vpout) at=30m
meas tran start_n find i(vnout) at=30m
meas tran start_skim find i(vdet) at=30m
let target = 0.99 * $op_skim
meas tran settle_skim when i(vdet)=target cross=last
let error_p = abs(start_p - $op_p) / $op_p
let error_n = abs(-start_n - $op_n) / $op_n
let error_skim = abs(start_skim - $op_skim) / $op_skim
let value = 100 * max(max(error_p, error_n), error_skim)
echo "startup_error_pct = $&value"
let value = settle_skim * 1e3
echo "startup_settle_ms = $&value"
.endc
.end
