* ============================================================
* dacseq.spice  DAC sequencing as event-driven logic
* ============================================================
* Port for port the transistor dac_sequencer, with its inputs as 1.2 V digital
* nodes: the packet request PK in place of its shifted copy PKh, and INT, HIR and
* PKT3..PKT0 in place of their 3.3 V lines. Each output follows its input, or the
* input's complement, after the rise and fall delays that the transistor
* sequencing and its shifter show at the same corner, and reaches its switch
* gates at the analog supply through a bridge and a drive resistance. The bench
* measures the delays; the defaults are typical.

.subckt dac_sequencer_event VDDA VSS PK INT HIR PKT0 PKT1 PKT2 PKT3
+ TPS TPV BPU BPD BOOSTh INTb HIRb PKT0b PKT1b PKT2b PKT3b
+ tps_rise=138n   tps_fall=4.6n
+ tpv_rise=4.8n   tpv_fall=1.2n
+ bpu_rise=265n   bpu_fall=6.6n
+ bpd_rise=116n   bpd_fall=141n
+ boost_rise=1.3n boost_fall=117n
+ int_delay=4n edge=5n rout=50k

* outputs in phase with PK
atps     PK  tps_d    tps_delay
.model tps_delay d_buffer rise_delay={tps_rise} fall_delay={tps_fall}
abpu     PK  bpu_d    bpu_delay
.model bpu_delay d_buffer rise_delay={bpu_rise} fall_delay={bpu_fall}
aboost   PK  boost_d  boost_delay
.model boost_delay d_buffer rise_delay={boost_rise} fall_delay={boost_fall}

* outputs in antiphase
atpv     PK  tpv_d    tpv_delay
.model tpv_delay d_inverter rise_delay={tpv_rise} fall_delay={tpv_fall}
abpd     PK  bpd_d    bpd_delay
.model bpd_delay d_inverter rise_delay={bpd_rise} fall_delay={bpd_fall}

* complements of the control lines, INT's after its column line
aint     INT   intb_d   int_complement
.model int_complement d_inverter rise_delay={int_delay} fall_delay={int_delay}
ahir     HIR   hirb_d   static_complement
apkt0    PKT0  pkt0b_d  static_complement
apkt1    PKT1  pkt1b_d  static_complement
apkt2    PKT2  pkt2b_d  static_complement
apkt3    PKT3  pkt3b_d  static_complement
.model static_complement d_inverter rise_delay=1n fall_delay=1n

* switch gates at the analog supply
aout     [tps_d tpv_d bpu_d bpd_d boost_d intb_d hirb_d pkt0b_d pkt1b_d pkt2b_d pkt3b_d]
+        [tps_s tpv_s bpu_s bpd_s boost_s intb_s hirb_s pkt0b_s pkt1b_s pkt2b_s pkt3b_s] gate_drive
.model gate_drive dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise={edge} t_fall={edge}
RTPS     tps_s    TPS     {rout}
RTPV     tpv_s    TPV     {rout}
RBPU     bpu_s    BPU     {rout}
RBPD     bpd_s    BPD     {rout}
RBOOST   boost_s  BOOSTh  {rout}
RINTB    intb_s   INTb    {rout}
RHIRB    hirb_s   HIRb    {rout}
RPKT0B   pkt0b_s  PKT0b   {rout}
RPKT1B   pkt1b_s  PKT1b   {rout}
RPKT2B   pkt2b_s  PKT2b   {rout}
RPKT3B   pkt3b_s  PKT3b   {rout}

.ends dac_sequencer_event
