* ============================================================
* rowbuf.spice  Row line driver as a digital delay
* ============================================================
* Port for port the transistor rowbuf, for a line whose every load in the bench
* is event-driven logic: the line is then a digital node, its transition taken
* at the time the transistor driver brings the line through half its swing, from
* a short run at the same corner into the same line load.

.subckt rowbuf_event VDDD VSS A Y delay=3n

abuf     A  Y  line
.model line d_buffer rise_delay={delay} fall_delay={delay}

.ends rowbuf_event
