counter bench: two frames of counts, saturation, stop and MSB-first reads
* ============================================================
* counter.sp  Counts, saturation, stop flag and serial read
* ============================================================
* The frame's order and clock are kept. Frame 1 counts 64 scattered decisions in
* stage 1 and 20 in stage 2 before a 0, then ones that must be ignored. Frame 2
* counts 130 (saturates at 127) and 64 (saturates at 63).

.param tclk  = 12.107u
.param tedge = 5n
.param frame = {344*tclk}

* supply
VDDD      vddd     0        {vddd}

* clock and the sequencer's output gates, CNT = CLK low and count phase
VCLK      clk      0        pulse(0 {vddd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
VCNTB     cntbs    0        pwl(0 {vddd}
+   {5*tclk} {vddd}  {5*tclk+tedge} 0  {261*tclk} 0  {261*tclk+tedge} {vddd}
+   {269*tclk} {vddd}  {269*tclk+tedge} 0  {333*tclk} 0  {333*tclk+tedge} {vddd}
+   {frame+5*tclk} {vddd}  {frame+5*tclk+tedge} 0  {frame+261*tclk} 0  {frame+261*tclk+tedge} {vddd}
+   {frame+269*tclk} {vddd}  {frame+269*tclk+tedge} 0  {frame+333*tclk} 0  {frame+333*tclk+tedge} {vddd})
VSHB      shiftbs  0        pwl(0 {vddd}
+   {261*tclk} {vddd}  {261*tclk+tedge} 0  {268*tclk} 0  {268*tclk+tedge} {vddd}
+   {333*tclk} {vddd}  {333*tclk+tedge} 0  {339*tclk} 0  {339*tclk+tedge} {vddd}
+   {frame+261*tclk} {vddd}  {frame+261*tclk+tedge} 0  {frame+268*tclk} 0  {frame+268*tclk+tedge} {vddd}
+   {frame+333*tclk} {vddd}  {frame+333*tclk+tedge} 0  {frame+339*tclk} 0  {frame+339*tclk+tedge} {vddd})
XCNTNA    cntg     clk      0        0     sg13_hv_nmos  w=2u l=0.45u
XCNTNB    cntg     cntbs    0        0     sg13_hv_nmos  w=2u l=0.45u
XCNTPA    cntp     clk      vddd     vddd  sg13_hv_pmos  w=8u l=0.45u
XCNTPB    cntg     cntbs    cntp     vddd  sg13_hv_pmos  w=8u l=0.45u
XSCKNA    sckg     clk      0        0     sg13_hv_nmos  w=2u l=0.45u
XSCKNB    sckg     shiftbs  0        0     sg13_hv_nmos  w=2u l=0.45u
XSCKPA    sckp     clk      vddd     vddd  sg13_hv_pmos  w=8u l=0.45u
XSCKPB    sckg     shiftbs  sckp     vddd  sg13_hv_pmos  w=8u l=0.45u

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

* source impedance and line of every input
RCNT      cntg     cnt      1k
CCNT      cnt      0        20f
RSCK      sckg     sck      1k
CSCK      sck      0        20f
RSHIFT    shifts   shift    1k
CSHIFT    shift    0        20f
RSTG      stgs     stg      1k
CSTG      stg      0        20f
RCLR      clrs     clr      1k
CCLR      clr      0        20f
RD        ds       d        1k
CD        d        0        5f

* counter, and the column readout input with its wire on DOUT
XDUT      vddd 0 cnt d clr stg shift sck dout  counter
XLOADN    doutb    dout     0        0     sg13_hv_nmos  w=1u l=0.45u
XLOADP    doutb    dout     vddd     vddd  sg13_hv_pmos  w=2u l=0.45u
CLINE     dout     0        20f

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
.end
