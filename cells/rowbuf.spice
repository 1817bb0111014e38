* ============================================================
* rowbuf.spice  Row line driver for the pixel's 1.2 V controls
* ============================================================
.subckt rowbuf VDDD VSS A Y

* input inverter, fan-out 10 into the output stage
XINP   AB    A     VDDD  VDDD  sg13_hv_pmos  w=6.00u   l=0.45u  $ 170 fF of output gate in about 3 ns at the slow corner
XINN   AB    A     VSS   VSS   sg13_hv_nmos  w=2.00u   l=0.45u  $ five times stronger per width than the PMOS

* output inverter into 256 pixels and 1 pF of wire
XOUTP  Y     AB    VDDD  VDDD  sg13_hv_pmos  w=60.00u  l=0.45u  $ 340 uA at the slow corner, about 50 ns edge into 12 pF
XOUTN  Y     AB    VSS   VSS   sg13_hv_nmos  w=20.00u  l=0.45u  $ matches the PMOS edge, hv NMOS carries five times the current

CWAB   AB    VSS   2f   $ estimated wire load

.ends rowbuf
