* ============================================================
* pkgate.spice  Packet request gate, Y = A and B and C
* ============================================================
.subckt pkgate VDDD VSS A B C Y

* three-input NAND
XNA    YB    A     NA    VSS   sg13_hv_nmos  w=1.00u  l=0.45u  $ three in series, still ns at the slow corner
XNB    NA    B     NB    VSS   sg13_hv_nmos  w=1.00u  l=0.45u  $ three in series, still ns at the slow corner
XNC    NB    C     VSS   VSS   sg13_hv_nmos  w=1.00u  l=0.45u  $ three in series, still ns at the slow corner
XPA    YB    A     VDDD  VDDD  sg13_hv_pmos  w=1.00u  l=0.45u  $ hv PMOS, one on is enough to pull up
XPB    YB    B     VDDD  VDDD  sg13_hv_pmos  w=1.00u  l=0.45u  $ hv PMOS, one on is enough to pull up
XPC    YB    C     VDDD  VDDD  sg13_hv_pmos  w=1.00u  l=0.45u  $ hv PMOS, one on is enough to pull up

* output inverter into the packet shifter
XON    Y     YB    VSS   VSS   sg13_hv_nmos  w=0.50u  l=0.45u  $ drives one shifter input and its pull-down
XOP    Y     YB    VDDD  VDDD  sg13_hv_pmos  w=1.50u  l=0.45u  $ raises the shifter's pull-down gate within ns

.ends pkgate
