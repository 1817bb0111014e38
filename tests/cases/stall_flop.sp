stall case: the kit's scan flop toggled by its own output
* ============================================================
* stall_flop.sp  Smallest deck that stops on "timestep too small"
* ============================================================
* {pdk} is filled in by tests/test_stall_cases.py. The flop's Q_N feeds its D,
* so every clock edge toggles it; the clock comes through 10 kOhm and 20 fF.
.lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vddd    vddd    0       1.2
vclk    clk_s   0       pulse(0 1.2 100n 2n 2n 98n 200n)
rclk    clk_s   clk     10k
cclk    clk     0       20f
vrb     rb      0       pwl(0 0 300n 0 302n 1.2)
vlo     lo      0       0
x1      q qn clk qn rb lo lo vddd 0 sg13g2_sdfrbp_1

.control
tran 20n 20u 0 50n
meas tran q_end find v(q) at=19.9u
.endc
.end
