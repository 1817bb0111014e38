* ============================================================
* ls_dn.spice  Level shifter, 3.3 V to 1.2 V
* ============================================================
.subckt ls_dn VDDD VDDA VSS A Y

* thick-oxide inverter on the logic supply, takes the 3.3 V input
* The pull-up is weak on purpose. It holds the falling output several ns behind the
* comparator's reset, so the decision latch, closed by CMP, has shut before D falls.
XHVP   AB    A     VDDD  VDDD  sg13_hv_pmos  w=0.30u  l=3.00u  $ weak on purpose, delays the falling output
XHVN   AB    A     VSS   VSS   sg13_hv_nmos  w=0.30u  l=0.45u  $ strong at 3.3 V gate drive

* output inverter, non-inverting overall
XLVP   Y     AB    VDDD  VDDD  sg13_hv_pmos  w=1.00u  l=0.45u  $ hv PMOS, drives a latch input and a gate
XLVN   Y     AB    VSS   VSS   sg13_hv_nmos  w=0.50u  l=0.45u  $ drives a latch input and a gate

.ends ls_dn
