counter_event bench: the event-driven counter through the counter bench's vectors
* ============================================================
* counter_event.sp  Event-driven counter against its cell's vectors
* ============================================================
* The whole-frame bench runs the counter as ngspice's own digital models; this
* bench holds that model to the transistor counter's own vectors and reads.

.include $ROOT/cells/event/rowbuf.spice
.include $ROOT/cells/event/counter.spice

* sequencer outputs and the decision through 1 kOhm, taken at half the supply
RCNT      cnts     cnta     1k
RSCK      scks     scka     1k
RSHIFT    shifts   shifta   1k
RSTG      stgs     stga     1k
RCLR      clrs     clra     1k
CCNT      cnta     0        5f
CSCK      scka     0        5f
CSHIFT    shifta   0        5f
CSTG      stga     0        5f
CCLR      clra     0        5f
ain       [cnta scka shifta stga clra d]  [cnt_in sck_in shift_in stg_in clr_in d_in]  line_in
.model line_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1n fall_delay=1n

* row drivers, with the delay the transistor driver shows into a column's line
XBCNT     vddd 0 cnt_in   cnt   rowbuf_event  delay=7n
XBSCK     vddd 0 sck_in   sck   rowbuf_event  delay=8n
XBSHIFT   vddd 0 shift_in shift rowbuf_event  delay=12n
XBSTG     vddd 0 stg_in   stg   rowbuf_event  delay=6n
XBCLR     vddd 0 clr_in   clr   rowbuf_event  delay=9n

* counter, and DOUT onto the column readout's wire
XDUT      vddd 0 cnt d_in clr stg shift sck dout_d  counter_event
aout      [dout_d]  [dout]  line_out
.model line_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n
CLINE     dout     0        20f

.include $ROOT/benches/counter_vectors.inc

.end
