* ============================================================
* coldrv.spice  Column driver, 1.2 V control to 3.3 V line
* ============================================================
.subckt coldrv VDDD VDDA VSS A Y

* level shift
XSHIFT VDDD  VDDA  VSS   A     MID   ls_up

* two-stage buffer into the column line
XB1P   MIDB  MID   VDDA  VDDA  sg13_hv_pmos  w=4.00u   l=0.45u  $ fan-out 4 from the shifter output
XB1N   MIDB  MID   VSS   VSS   sg13_hv_nmos  w=2.00u   l=0.45u  $ fan-out 4 from the shifter output
XB2P   Y     MIDB  VDDA  VDDA  sg13_hv_pmos  w=16.00u  l=0.45u  $ 256 cells and 1 pF of wire, 2.5 ns edge at the slow corner
XB2N   Y     MIDB  VSS   VSS   sg13_hv_nmos  w=8.00u   l=0.45u  $ 256 cells and 1 pF of wire, 2.5 ns edge at the slow corner

.ends coldrv
