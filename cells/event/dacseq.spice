* ============================================================
* dacseq.spice  DAC sequencing as event-driven logic
* ============================================================
* Port for port the transistor dac_sequencer, with the packet request PK as a
* 1.2 V digital node in place of its shifted copy PKh. Each output follows PK,
* or its complement, after the rise and fall delays that the transistor
* sequencer and its shifter show from PK at the same corner, and reaches its
* switch gates at the analog supply through a bridge and a drive resistance.
* The bench measures the delays; the defaults are typical.

.subckt dac_sequencer_event VDDA VSS PK TPS TPV BPU BPD BOOSTh
+ tps_rise=138n   tps_fall=4.6n
+ tpv_rise=4.8n   tpv_fall=1.2n
+ bpu_rise=265n   bpu_fall=6.6n
+ bpd_rise=116n   bpd_fall=141n
+ boost_rise=1.3n boost_fall=117n
+ edge=1n rout=2k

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

* switch gates at the analog supply
aout     [tps_d tpv_d bpu_d bpd_d boost_d] [tps_s tpv_s bpu_s bpd_s boost_s] gate_drive
.model gate_drive dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise={edge} t_fall={edge}
RTPS     tps_s    TPS     {rout}
RTPV     tpv_s    TPV     {rout}
RBPU     bpu_s    BPU     {rout}
RBPD     bpd_s    BPD     {rout}
RBOOST   boost_s  BOOSTh  {rout}

.ends dac_sequencer_event
