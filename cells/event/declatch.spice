* ============================================================
* declatch.spice  Decision latch as event-driven logic
* ============================================================
* Port for port the transistor declatch, its ports digital nodes: ngspice's own
* digital models take back their events when the analog solver rejects a step,
* which a co-simulated process cannot. A bench bridges D from the analog
* decision.

.subckt declatch_event VDDD VSS D EN LRST Q

* transparent while EN is high, cleared while LRST is high
alatch   D EN null LRST Q null  latch
.model latch d_dlatch data_delay=1n enable_delay=1n reset_delay=1n ic=0 rise_delay=1n fall_delay=1n

.ends declatch_event
