* ============================================================
* counter_vectors.inc  Counter stimulus and read, two frames
* ============================================================
* The frame's order and clock are kept. Frame 1 counts 64 scattered decisions in
* stage 1 and 20 in stage 2 before a 0, then ones that must be ignored. Frame 2
* counts 130 (saturates at 127) and 64 (saturates at 63). The including bench
* drives the counter from the source nodes cnts, scks, shifts, stgs, clrs and ds
* and loads its DOUT.

.param tclk  = 12.107u
.param tedge = 5n
.param frame = {344*tclk}

* supply
VDDD      vddd     0        {vddd}

* count and shift clocks, the sequencer's CLK-low strobes
* Each window is one pulse train of its own, and the trains add in series, so
* CNT and SCK come from sources with no gate of the bench in their path.
VCNT1     cnts     cnt2s    pulse(0 {vddd} {5.5*tclk}         {tedge} {tedge} {tclk/2-tedge} {tclk} 256)
VCNT2     cnt2s    cnt3s    pulse(0 {vddd} {269.5*tclk}       {tedge} {tedge} {tclk/2-tedge} {tclk} 64)
VCNT3     cnt3s    cnt4s    pulse(0 {vddd} {frame+5.5*tclk}   {tedge} {tedge} {tclk/2-tedge} {tclk} 256)
VCNT4     cnt4s    0        pulse(0 {vddd} {frame+269.5*tclk} {tedge} {tedge} {tclk/2-tedge} {tclk} 64)
VSCK1     scks     sck2s    pulse(0 {vddd} {261.5*tclk}       {tedge} {tedge} {tclk/2-tedge} {tclk} 7)
VSCK2     sck2s    sck3s    pulse(0 {vddd} {333.5*tclk}       {tedge} {tedge} {tclk/2-tedge} {tclk} 6)
VSCK3     sck3s    sck4s    pulse(0 {vddd} {frame+261.5*tclk} {tedge} {tedge} {tclk/2-tedge} {tclk} 7)
VSCK4     sck4s    0        pulse(0 {vddd} {frame+333.5*tclk} {tedge} {tedge} {tclk/2-tedge} {tclk} 6)

* levels, as the sequencer's registers give them
VSHIFT    shifts   0        pwl(0 0
+   {261*tclk} 0  {261*tclk+tedge} {vddd}  {268*tclk} {vddd}  {268*tclk+tedge} 0
+   {333*tclk} 0  {333*tclk+tedge} {vddd}  {339*tclk} {vddd}  {339*tclk+tedge} 0
+   {frame+261*tclk} 0  {frame+261*tclk+tedge} {vddd}  {frame+268*tclk} {vddd}  {frame+268*tclk+tedge} 0
+   {frame+333*tclk} 0  {frame+333*tclk+tedge} {vddd}  {frame+339*tclk} {vddd}  {frame+339*tclk+tedge} 0)
VSTG      stgs     0        pwl(0 {vddd}
+   {268*tclk} {vddd}  {268*tclk+tedge} 0  {frame} 0  {frame+tedge} {vddd}
+   {frame+268*tclk} {vddd}  {frame+268*tclk+tedge} 0)
VCLR      clrs     0        pwl(0 {vddd}
+   {4*tclk} {vddd}  {4*tclk+tedge} 0  {268*tclk} 0  {268*tclk+tedge} {vddd}  {269*tclk} {vddd}  {269*tclk+tedge} 0
+   {frame} 0  {frame+tedge} {vddd}  {frame+4*tclk} {vddd}  {frame+4*tclk+tedge} 0
+   {frame+268*tclk} 0  {frame+268*tclk+tedge} {vddd}  {frame+269*tclk} {vddd}  {frame+269*tclk+tedge} 0)

* decisions, changing a quarter clock after the compare's rising edge
* frame 1: ones at compares 37-68 and 101-132; 269-288, a 0 at 289, ones at 290-300
* frame 2: ones at compares 5-70 and 81-144; 269-332
VD        ds       0        pwl(0 0
+   {37.25*tclk} 0  {37.25*tclk+tedge} {vddd}  {69.25*tclk} {vddd}  {69.25*tclk+tedge} 0
+   {101.25*tclk} 0  {101.25*tclk+tedge} {vddd}  {133.25*tclk} {vddd}  {133.25*tclk+tedge} 0
+   {269.25*tclk} 0  {269.25*tclk+tedge} {vddd}  {289.25*tclk} {vddd}  {289.25*tclk+tedge} 0
+   {290.25*tclk} 0  {290.25*tclk+tedge} {vddd}  {301.25*tclk} {vddd}  {301.25*tclk+tedge} 0
+   {frame+5.25*tclk} 0  {frame+5.25*tclk+tedge} {vddd}  {frame+71.25*tclk} {vddd}  {frame+71.25*tclk+tedge} 0
+   {frame+81.25*tclk} 0  {frame+81.25*tclk+tedge} {vddd}  {frame+145.25*tclk} {vddd}  {frame+145.25*tclk+tedge} 0
+   {frame+269.25*tclk} 0  {frame+269.25*tclk+tedge} {vddd}  {frame+333.25*tclk} {vddd}  {frame+333.25*tclk+tedge} 0)

* decision, from a source through 1 kOhm as the decision latch gives it
RD        ds       d        1k
CD        d        0        5f

.control
save v(dout) v(vddd)
tran 10n 8.3297m 0 1u
rusage trantime

* read every bit a quarter clock after its posedge, MSB first
let tclk = 12.107e-6
compose first    values 261 333 605 677
compose width    values 7   6   7         6
compose top      values 64  32  64        32
compose expected values 64  20  127       63
let supply = v(vddd)[0]
let failures = 0
let checked = 0
let scenario = 0
while scenario < 4
  let remainder = expected[scenario]
  let weight = top[scenario]
  let read = 0
  let bit = 0
  while bit < width[scenario]
    let sample = (first[scenario] + bit + 0.25) * tclk
    let level = -10
    meas tran level find v(dout) at=$&sample
    let got = level gt (0.5 * supply)
    let want = remainder ge weight
    let remainder = remainder - want * weight
    let read = read + got * weight
    let failures = failures + (got ne want)
    let checked = checked + ((level lt 0.2 * supply) and (level gt -5)) + (level gt 0.8 * supply)
    let weight = weight / 2
    let bit = bit + 1
  end
  echo "read_$&scenario = $&read"
  let scenario = scenario + 1
end

* a bit that could not be read, or read between the rails, is a failure
let failures = failures + 26 - checked
let timepoints = length(time)
echo "failures = $&failures"
echo "timepoints = $&timepoints"
.endc
