stall case: the pixel counter powered up
* ============================================================
* stall_counter_powerup.sp  Thick-oxide deck that stops on "timestep too small"
* ============================================================
* {models} and {netlist} are filled in by tests/test_stall_cases.py: the model
* folder (the kit's, or a scratch copy) and the counter's schematic netlist.
* The 1.2 V supply and the counter's clear and stage inputs ramp from zero in
* 1 us through 1 kOhm, as at the pixel's power-up; the rest are held low.
.lib {models}/cornerMOShv.lib mos_tt
.temp 27
.include {netlist}
.options method=gear

vddd    vddd    0       pwl(0 0 1u 1.2)
vclr    clr_s   0       pwl(0 0 1u 1.2)
vstg    stg_s   0       pwl(0 0 1u 1.2)
vlow    low     0       0
rclr    clr_s   clr     1k
rstg    stg_s   stg     1k
rcnt    low     cnt     1k
rsh     low     shift   1k
rsck    low     sck     1k
cclr    clr     0       8p
cstg    stg     0       5p
ccnt    cnt     0       6p
csh     shift   0       12p
csck    sck     0       7p
xcnt    vddd 0 cnt low clr stg shift sck dout counter

.control
set num_threads=1
tran 0.5u 20u uic
meas tran dout_end find v(dout) at=19.9u
.endc
.end
