cmp_alone bench: quarter-step decisions about the comparator's own threshold
* ============================================================
* cmp_alone.sp  Decisions at +-3.9 mV about its own threshold
* ============================================================
* Levels: the ramp's first step (VRST + 15.625 mV), VMID (stage 1 and the ramp's
* last step) and 1.9 V, the top of the comparator's input range. Each level gets a
* block of six compares. The first two of a block are not scored: the threshold
* depends on where the previous compare left TAIL, so a compare that follows one at
* another level sits a few mV off the threshold of a run of compares at one level,
* which is how the pixel compares in each stage.

.param vrst  = 0.6
.param vmid  = 1.6
.param lsb   = 15.625m
.param lev1  = {vrst + lsb}
.param lev2  = {vmid}
.param lev3  = 1.9
.param tclk  = 12.107u
.param tedge = 100n
.param trst  = 2u
.param tcmp  = 5u
.param tstep = {tcmp - tclk/2 + 0.5u}
.param o1 = 0
.param o2 = 0
.param o3 = 0
.param d1 = 0
.param d2 = 0
.param d3 = 0
.param s  = 1

* supplies and references, each through its line
VDDA   vdda   0      {vdd}
VDDD   vddd   0      {vddd}
VRSTS  vrsts  0      {vrst}
RRST   vrsts  vrst   1k
CRST   vrst   0      2p

* VRST in reset, then one level a block
VTHS   vths   0      PWL(0 {vrst}  3u {vrst}  {3u+tedge} {lev1}
+   {tstep+6*tclk} {lev1}  {tstep+6*tclk+tedge} {lev2}
+   {tstep+12*tclk} {lev2}  {tstep+12*tclk+tedge} {lev3})
RTH    vths   vth    1k
CTH    vth    0      2p

* CTIA output stand-in, 1 MOhm and 100 fF: the level, plus its threshold o, plus d
* on even compares and s*d on odd ones (s = 1 in the search, -1 in the test)
VOUTS  vsrc   0      PWL(0 {vrst}  3u {vrst}  {3u+tedge} {lev1+o1+d1}
+   {tstep+1*tclk} {lev1+o1+d1}  {tstep+1*tclk+tedge} {lev1+o1+s*d1}
+   {tstep+2*tclk} {lev1+o1+s*d1}  {tstep+2*tclk+tedge} {lev1+o1+d1}
+   {tstep+3*tclk} {lev1+o1+d1}  {tstep+3*tclk+tedge} {lev1+o1+s*d1}
+   {tstep+4*tclk} {lev1+o1+s*d1}  {tstep+4*tclk+tedge} {lev1+o1+d1}
+   {tstep+5*tclk} {lev1+o1+d1}  {tstep+5*tclk+tedge} {lev1+o1+s*d1}
+   {tstep+6*tclk} {lev1+o1+s*d1}  {tstep+6*tclk+tedge} {lev2+o2+d2}
+   {tstep+7*tclk} {lev2+o2+d2}  {tstep+7*tclk+tedge} {lev2+o2+s*d2}
+   {tstep+8*tclk} {lev2+o2+s*d2}  {tstep+8*tclk+tedge} {lev2+o2+d2}
+   {tstep+9*tclk} {lev2+o2+d2}  {tstep+9*tclk+tedge} {lev2+o2+s*d2}
+   {tstep+10*tclk} {lev2+o2+s*d2}  {tstep+10*tclk+tedge} {lev2+o2+d2}
+   {tstep+11*tclk} {lev2+o2+d2}  {tstep+11*tclk+tedge} {lev2+o2+s*d2}
+   {tstep+12*tclk} {lev2+o2+s*d2}  {tstep+12*tclk+tedge} {lev3+o3+d3}
+   {tstep+13*tclk} {lev3+o3+d3}  {tstep+13*tclk+tedge} {lev3+o3+s*d3}
+   {tstep+14*tclk} {lev3+o3+s*d3}  {tstep+14*tclk+tedge} {lev3+o3+d3}
+   {tstep+15*tclk} {lev3+o3+d3}  {tstep+15*tclk+tedge} {lev3+o3+s*d3}
+   {tstep+16*tclk} {lev3+o3+s*d3}  {tstep+16*tclk+tedge} {lev3+o3+d3}
+   {tstep+17*tclk} {lev3+o3+d3}  {tstep+17*tclk+tedge} {lev3+o3+s*d3})
ROUT   vsrc   vout   1meg
COUT   vout   0      100f

* controls, 3.3 V with 5 ns edges through 1 kOhm
VRSTH  rsths  0      PWL(0 {vdd}  {trst} {vdd}  {trst+5n} 0)
RRSTH  rsths  rsth   1k
VCMPH  cmphs  0      PULSE(0 {vdd} {tcmp} 5n 5n {tclk/2-5n} {tclk})
RCMPH  cmphs  cmph   1k

* device under test, loaded by the input inverters of two ls_dn
XDUT   vdda 0 vout vth vrst cmph rsth q qb  cmp
XLQP   dq   q    vddd vddd  sg13_hv_pmos  w=0.30u  l=3.00u
XLQN   dq   q    0    0     sg13_hv_nmos  w=0.30u  l=0.45u
XLBP   dqb  qb   vddd vddd  sg13_hv_pmos  w=0.30u  l=3.00u
XLBN   dqb  qb   0    0     sg13_hv_nmos  w=0.30u  l=0.45u

.save v(q) v(qb) v(vdda)

* The latch decides in about 2 ns. At the default reltol it is stepped through in 1 ns
* steps and at the first step of the ramp it decided 0 for an input 128 mV high.
.options reltol=1e-4

* First the threshold at each level: bisection over +-128 mV, the whole block at the
* trial input, read at its last compare. Then the test: +-3.9 mV about those
* thresholds, alternating, four scored compares a level.
* A run that stops short, or a threshold at the end of the range, gives no figure.
.control
set num_threads=1
let tclk = 12.107u
let tread = 5u + tclk/2 - 100n
let tstop = tread + 17*tclk + 50n
let span = 0.128
let lo = vector(3)*0 - span
let hi = vector(3)*0 + span
let ok = 1
let trial = 0
while trial < 10
  let mid = (lo + hi)/2
  let m1 = mid[0]
  let m2 = mid[1]
  let m3 = mid[2]
  alterparam d1 = $&m1
  alterparam d2 = $&m2
  alterparam d3 = $&m3
  reset
  tran 20n $&tstop
  if time[length(time)-1] < tstop - 1n
    let ok = 0
    break
  end
  let k = 0
  while k < 3
    let tk = tread + (6*k + 5)*tclk
    meas tran qk  find v(q)  at=$&tk
    meas tran qbk find v(qb) at=$&tk
    if qk > qbk
      let hi[k] = mid[k]
    else
      let lo[k] = mid[k]
    end
    let k = k + 1
  end
  let trial = trial + 1
end

* results of one plot are not seen from the next, so they are kept in const
setplot const
let found = (lo + hi)/2
if vecmax(abs(found)) > span - 0.25m
  let ok = 0
end

if ok = 1
  let f1 = found[0]
  let f2 = found[1]
  let f3 = found[2]
  alterparam o1 = $&f1
  alterparam o2 = $&f2
  alterparam o3 = $&f3
  alterparam d1 = 3.9m
  alterparam d2 = 3.9m
  alterparam d3 = 3.9m
  alterparam s = -1
  reset
  tran 20n $&tstop
  if time[length(time)-1] < tstop - 1n
    let ok = 0
  end
end

if ok = 1
  let vdd = v(vdda)[0]
  let failures = 0
  let k = 0
  while k < 18
    let slot = k - 6*floor(k/6)
    if slot > 1.5
      let tk = tread + k*tclk
      meas tran qk  find v(q)  at=$&tk
      meas tran qbk find v(qb) at=$&tk
      if slot - 2*floor(slot/2) < 0.5
        if qk < 0.9*vdd
          let failures = failures + 1
        else
          if qbk > 0.1*vdd
            let failures = failures + 1
          end
        end
      else
        if qk > 0.1*vdd
          let failures = failures + 1
        else
          if qbk < 0.9*vdd
            let failures = failures + 1
          end
        end
      end
    end
    let k = k + 1
  end
  let offset_vrst_mv = f1*1e3
  let offset_mv = f2*1e3
  let offset_top_mv = f3*1e3
  echo offset_vrst_mv = $&offset_vrst_mv
  echo offset_mv = $&offset_mv
  echo offset_top_mv = $&offset_top_mv
  echo failures = $&failures
else
  echo cmp_alone: a run stopped short or a threshold lies beyond 128 mV
end
.endc
.end
