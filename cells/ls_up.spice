* ============================================================
* ls_up.spice  Cross-coupled level shifter, 1.2 V to 3.3 V
* ============================================================
.subckt ls_up VDDD VDDA VSS A Y

* input inverter on the logic supply
XINP   AB    A     VDDD  VDDD  sg13_hv_pmos  w=1.00u  l=0.45u  $ hv PMOS, drives one pull-down gate
XINN   AB    A     VSS   VSS   sg13_hv_nmos  w=0.50u  l=0.45u  $ drives one pull-down gate

* pull-downs, gates at 1.2 V logic levels
XPDL   OUTB  A     VSS   VSS   sg13_hv_nmos  w=2.00u  l=0.45u  $ wins against the load at 1.08 V gate drive, ss, -20 C
XPDR   OUT   AB    VSS   VSS   sg13_hv_nmos  w=2.00u  l=0.45u  $ matched to the other pull-down

* cross-coupled loads
XPUL   OUTB  OUT   VDDA  VDDA  sg13_hv_pmos  w=0.30u  l=2.00u  $ weak, so a 1.08 V input overpowers it
XPUR   OUT   OUTB  VDDA  VDDA  sg13_hv_pmos  w=0.30u  l=2.00u  $ matched to the other load

* output inverter, non-inverting overall
XOUTP  Y     OUTB  VDDA  VDDA  sg13_hv_pmos  w=1.00u  l=0.45u  $ about 20 fF in tens of ns
XOUTN  Y     OUTB  VSS   VSS   sg13_hv_nmos  w=0.50u  l=0.45u  $ about 20 fF in tens of ns

* dummy inverter input on OUT, balancing the two nodes
XBALP  BAL   OUT   VDDA  VDDA  sg13_hv_pmos  w=1.00u  l=0.45u  $ same gate load as the output inverter
XBALN  BAL   OUT   VSS   VSS   sg13_hv_nmos  w=0.50u  l=0.45u  $ same gate load as the output inverter

.ends ls_up
