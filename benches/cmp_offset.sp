cmp_offset bench: comparator offset at VMID and at the ramp's first step
* ============================================================
* cmp_offset.sp  Comparator offset at VMID and VRST
* ============================================================
* Stage 1 compares at VMID, stage 2 from VRST + 15.625 mV up. Each level gets a
* block of three compares at the same input, read at the last one, so that TAIL
* starts each read compare from where a compare at the same level left it, as in
* either stage.

.param vrst  = 0.6
.param vmid  = 1.6
.param lsb   = 15.625m
.param vlow  = {vrst + lsb}
.param tclk  = 12.107u
.param tedge = 100n
.param trst  = 2u
.param tcmp  = 5u
.param tstep = {tcmp - tclk/2 + 0.5u}
.param dmid  = 0
.param dlow  = 0

* supplies and references, each through its line
VDDA   vdda   0      {vdd}
VDDD   vddd   0      {vddd}
VRSTS  vrsts  0      {vrst}
RRST   vrsts  vrst   1k
CRST   vrst   0      2p

* VRST in reset, then VMID for three compares and the ramp's first step for three
VTHS   vths   0      PWL(0 {vrst}  3u {vrst}  {3u+tedge} {vmid}
+                        {tstep+3*tclk} {vmid}  {tstep+3*tclk+tedge} {vlow})
RTH    vths   vth    1k
CTH    vth    0      2p

* CTIA output stand-in, 1 MOhm and 100 fF, at each level plus the trial input
VOUTS  vsrc   0      PWL(0 {vrst}  3u {vrst}  {3u+tedge} {vmid+dmid}
+                        {tstep+3*tclk} {vmid+dmid}  {tstep+3*tclk+tedge} {vlow+dlow})
ROUT   vsrc   vout   1meg
COUT   vout   0      100f

* controls, 3.3 V with 5 ns edges through 1 kOhm
VRSTH  rsths  0      PWL(0 {vdd}  {trst} {vdd}  {trst+5n} 0)
RRSTH  rsths  rsth   1k
VCMPH  cmphs  0      PULSE(0 {vdd} {tcmp} 5n 5n {tclk/2-5n} {tclk})
RCMPH  cmphs  cmph   1k

* device under test and its load, two ls_dn inputs
XDUT   vdda 0 vout vth vrst cmph rsth q qb  cmp
XLDQ   vddd vdda 0 q  dq   ls_dn
XLDQB  vddd vdda 0 qb dqb  ls_dn

.save v(q) v(qb)

* The latch decides in about 2 ns. At the default reltol it is stepped through in 1 ns
* steps and at the first step of the ramp it decided 0 for an input 128 mV high.
.options reltol=1e-4

* Bisection over +-128 mV at both levels at once, one run a step.
* A run that stops short, or an offset at the end of the range, gives no figure.
.control
set num_threads=1
let tclk = 12.107u
let tmid = 5u + 2*tclk + tclk/2 - 100n
let tlow = tmid + 3*tclk
let tstop = tlow + 50n
let span = 0.128
let lomid = -span
let himid = span
let lolow = -span
let hilow = span
let ok = 1
let step = 0
while step < 10
  let dm = (lomid + himid)/2
  let dl = (lolow + hilow)/2
  alterparam dmid = $&dm
  alterparam dlow = $&dl
  reset
  tran 20n $&tstop
  if time[length(time)-1] < tstop - 1n
    let ok = 0
    break
  end
  meas tran qmid  find v(q)  at=$&tmid
  meas tran qbmid find v(qb) at=$&tmid
  meas tran qlow  find v(q)  at=$&tlow
  meas tran qblow find v(qb) at=$&tlow
  if qmid > qbmid
    let himid = dm
  else
    let lomid = dm
  end
  if qlow > qblow
    let hilow = dl
  else
    let lolow = dl
  end
  let step = step + 1
end

* results of one plot are not seen from the next, so they are kept in const
setplot const
let offset_vmid_mv = (lomid + himid)/2*1e3
let offset_vrst_mv = (lolow + hilow)/2*1e3
if abs(offset_vmid_mv) > span*1e3 - 0.25
  let ok = 0
end
if abs(offset_vrst_mv) > span*1e3 - 0.25
  let ok = 0
end
if ok = 1
  let shift_mv = offset_vrst_mv - offset_vmid_mv
  echo offset_vmid_mv = $&offset_vmid_mv
  echo offset_vrst_mv = $&offset_vrst_mv
  echo shift_mv = $&shift_mv
else
  echo cmp_offset: a run stopped short or the offset lies beyond 128 mV
end
.endc
.end
