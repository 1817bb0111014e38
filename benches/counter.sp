counter bench: stage 1 and stage 2 counts, saturation, stop and serial read
* ============================================================
* counter.sp  Counts, saturation, stop flag and MSB-first read
* ============================================================
* One clock is 200 ns here, not 12.107 us, because a static counter has no
* timing that depends on the clock period. Events follow the frame's order.
* Each input is driven through 10 kOhm into 20 fF of line: with 1 kOhm and
* bare gates the edge time constant was a picosecond and the transient
* stopped on a too-small timestep.

.param tclk = 200n

* supply
vddd      vddd     0        {vddd}

* clocks, high in the second half of each clock
vcnt      cntsrc   0        pulse(0 {vddd} 100n 2n 2n 98n 200n)
rcnt      cntsrc   cnt      10k
ccnt      cnt      0        20f
vsck      scksrc   0        pulse(0 {vddd} 100n 2n 2n 98n 200n)
rsck      scksrc   sck      10k
csck      sck      0        20f

* clears at k = 0, 75, 216, 253
vclr      clrsrc   0        pwl(0 {vddd}  400n {vddd}  402n 0
+                               15u 0  15.002u {vddd}  15.4u {vddd}  15.402u 0
+                               43.2u 0  43.202u {vddd}  43.6u {vddd}  43.602u 0
+                               50.6u 0  50.602u {vddd}  51u {vddd}  51.002u 0)
rclr      clrsrc   clr      10k
cclr      clr      0        20f

* stage 1 up to k = 216
vstg      stgsrc   0        pwl(0 {vddd}  43.2u {vddd}  43.202u 0)
rstg      stgsrc   stg      10k
cstg      stg      0        20f

* decisions: 64 and 130 counts in stage 1; 20, a stop, 6 ignored, then 70 in stage 2
vd        dsrc     0        pwl(0 0  400n 0  402n {vddd}  13.2u {vddd}  13.202u 0
+                               15.4u 0  15.402u {vddd}  41.4u {vddd}  41.402u 0
+                               43.6u 0  43.602u {vddd}  47.6u {vddd}  47.602u 0
+                               47.8u 0  47.802u {vddd}  49u {vddd}  49.002u 0
+                               51u 0  51.002u {vddd}  65u {vddd}  65.002u 0)
rd        dsrc     d        10k
cd        d        0        20f

* reads at k = 67, 208 (7 bits) and 246, 326 (6 bits)
vshift    shiftsrc 0        pwl(0 0  13.4u 0  13.402u {vddd}  14.8u {vddd}  14.802u 0
+                               41.6u 0  41.602u {vddd}  43u {vddd}  43.002u 0
+                               49.2u 0  49.202u {vddd}  50.4u {vddd}  50.402u 0
+                               65.2u 0  65.202u {vddd}  66.4u {vddd}  66.402u 0)
rshift    shiftsrc shift    10k
cshift    shift    0        20f

* counter and its column line load
xdut      vddd 0 cnt d clr stg shift sck dout  counter
xload     doutb dout vddd 0  sg13g2_inv_1
cline     dout     0        10f

.control
set num_threads=1
save v(dout) v(vddd)
tran 20n 66.6u 0 50n

* read every bit at (k + 0.25) clocks, MSB first
compose first    values 67 208 246 326
compose width    values 7  7   6   6
compose top      values 64 64  32  32
compose expected values 64 127 20  63
let half = 0.5 * v(vddd)[0]
let failures = 0
let checked = 0
let scenario = 0
while scenario < 4
  let remainder = expected[scenario]
  let weight = top[scenario]
  let read = 0
  let bit = 0
  while bit < width[scenario]
    let sample = (first[scenario] + bit + 0.25) * 200e-9
    let level = -10
    meas tran level find v(dout) at=$&sample
    let got = level gt half
    let want = remainder ge weight
    let remainder = remainder - want * weight
    let read = read + got * weight
    let failures = failures + (got ne want)
    let checked = checked + (level gt -5)
    let weight = weight / 2
    let bit = bit + 1
  end
  echo "read_$&scenario = $&read"
  let scenario = scenario + 1
end
* a bit that could not be read counts as a failure
let failures = failures + 26 - checked
echo "failures = $&failures"
.endc
.end
