* ============================================================
* pkgate.spice  Packet request gate as event-driven logic
* ============================================================
* Port for port the transistor pkgate, its ports digital nodes; a bench
* bridges A from the analog decision and Y to the packet shifter.

.subckt pkgate_event VDDD VSS A B C Y

* Y = A and B and C
aand     [A B C]  Y  gate_and
.model gate_and d_and rise_delay=1n fall_delay=1n

.ends pkgate_event
