* ============================================================
* coldrv.spice  Column driver as a bridge onto its analog line
* ============================================================
* Port for port the transistor coldrv, a digital 1.2 V input and a 3.3 V line.
* The bench gives each instance the delay and drive that the transistor driver
* shows into the same line, from a short run at the same corner: a 1 ns step
* behind the driver's resistance gives the line its 10-90 % edge.

.subckt coldrv_event VDDD VDDA VSS A Y delay=3n rout=500

* delay
adelay   A  a_late  late
.model late d_buffer rise_delay={delay} fall_delay={delay}

* output edge and drive at the analog supply
aout     [a_late]  [y_step]  drive_out
.model drive_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n
RDRIVE   y_step  Y  {rout}

.ends coldrv_event
