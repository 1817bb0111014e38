declatch_event bench: the event-driven decision latch through the latch bench's vectors
* ============================================================
* declatch_event.sp  Event-driven latch against its cell's vectors
* ============================================================
* The whole-frame bench runs the decision latch as ngspice's own digital model;
* this bench holds that model to the transistor latch's function vectors.

.include $ROOT/cells/event/declatch.spice

VDDD   vddd   0      {vddd}

.include $ROOT/benches/declatch_vectors.inc

* latch under test, its inputs taken at half the supply
CD     d      0      5f
CEN    en     0      5f
CLRST  lrst   0      5f
ain    [d en lrst]  [d_in en_in lrst_in]  line_in
.model line_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1n fall_delay=1n
XLAT   vddd 0 d_in en_in lrst_in q_d  declatch_event
aout   [q_d]  [q]  line_out
.model line_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n
CQ     q      0      5f

.meas tran failures param='function_failures'
.tran 1n 11u

.end
