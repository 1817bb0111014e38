bias bench: column bias lines, branch currents and skimming settling from power-up
* ============================================================
* bias.sp  Column bias lines, currents and skim settling
* ============================================================
* One pixel's skimming source at code 16 into DET held at VRST, and the
* gates of the other 255 skimming sources of the column as lumped kit
* devices, so VSKP and VSKC carry their real gate load at its bias.
* The settling band is 0.05 nA, a quarter of the 0.2 nA trim step.

* Gear, because trapezoidal steps of tens of us leave a false current of
* 0.2 to 0.6 nA in the PSP charge terms at DET, which moves with reltol.
.options method=gear

* supply ramp from zero in 1 us, then held
vdda      vddasrc  0        dc {vdd}  pwl(0 0  1u {vdd})
rdda      vddasrc  vdda     10
vddsk     vddsksrc 0        dc {vdd}  pwl(0 0  1u {vdd})
rddsk     vddsksrc vddsk    10

* reference, the bench's Norton IBIAS
.include benches/ibias.inc

* block under test
xbias     vdda vddsk 0 ibias vbp vcp vcn vbn vskp vskc  bias

* CTIA bias loads of the column, estimated from gate area
cvbp      vbp      vdda     8p
cvcp      vcp      vdda     8p
cvbn      vbn      0        8p
cvcn      vcn      0        8p

* skimming gates of the other 255 pixels, lumped
xlbase    lbase    vskp     vddsk   vddsk  sg13_hv_pmos  w=6.429u  l=200u  m=255
xlbasec   lout     vskc     lbase   vddsk  sg13_hv_pmos  w=6.429u  l=10u   m=255
xltrim    ltrim    vskp     vddsk   vddsk  sg13_hv_pmos  w=1u      l=200u  m=255
xlsplit   lout     vskc     ltrim   vddsk  sg13_hv_pmos  w=1u      l=10u   m=7905
vlout     lout     0        0.6
cwskp     vskp     vddsk    20p                                             $ estimated wire load, 256-cell line
cwskc     vskc     vddsk    20p                                             $ estimated wire load, 256-cell line

* pixel-style PMOS source on VBP and VCP, into 1.0 V
xpsrc     psrc     vbp      vdda    vdda   sg13_hv_pmos  w=1u  l=8u
xpcas     pout     vcp      psrc    vdda   sg13_hv_pmos  w=1u  l=8u
vpout     pout     0        1.0

* pixel-style NMOS sink on VBN and VCN, from 2.0 V
xnsnk     nsnk     vbn      0       0      sg13_hv_nmos  w=1u  l=8u
xncas     nout     vcn      nsnk    0      sg13_hv_nmos  w=1u  l=8u
vnout     nout     0        2.0

* one skimming source at code 16 into DET held at VRST
xskim     vddsk 0 det vskp vskc trim4 0 0 0 0  skim
vtrim4    trim4in  0        dc {vdd}  pwl(0 0  1u {vdd})
rtrim4    trim4in  trim4    1k
vdet      det      0        0.6

.control
set num_threads=1
save vdda vddsk vbp vcp vcn vbn vskp vskc i(vpout) i(vnout) i(vdet) i(vdda)

* operating point at full supply, the final values
op
let op_p = i(vpout)
let op_n = -i(vnout)
let op_skim = i(vdet)
let bias_current = -i(vdda) - op_p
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

* power-up from a 1 us supply ramp, no start-up circuit
tran 10u 60m 0 20u
meas tran start_p find i(vpout) at=60m
meas tran start_n find i(vnout) at=60m
meas tran start_skim find i(vdet) at=60m
let error_p = abs(start_p - $op_p) / $op_p
let error_n = abs(-start_n - $op_n) / $op_n
let error_skim = abs(start_skim - $op_skim) / $op_skim
let value = 100 * max(max(error_p, error_n), error_skim)
echo "startup_error_pct = $&value"

* settling of the skimming current into the 0.05 nA band
let skim_error = abs(i(vdet) - $op_skim)
let value = skim_error[length(skim_error) - 1] * 1e9
echo "settle_end_error_na = $&value"
if value < 0.05
  meas tran settle_time when skim_error=0.05n cross=last
  let value = settle_time * 1e6
  echo "settle_us = $&value"
end
.endc
.end
