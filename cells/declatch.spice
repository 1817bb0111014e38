* ============================================================
* declatch.spice  Decision latch, 1.2 V, high-transparent, clearable
* ============================================================
.subckt declatch VDDD VSS D EN LRST Q

* enable and data inverters
XENP   ENB   EN    VDDD  VDDD  sg13_hv_pmos  w=1.00u  l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XENN   ENB   EN    VSS   VSS   sg13_hv_nmos  w=0.50u  l=0.45u  $ 14 uA at the slow corner, drives two gates
XDIP   DB    D     VDDD  VDDD  sg13_hv_pmos  w=1.00u  l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XDIN   DB    D     VSS   VSS   sg13_hv_nmos  w=0.50u  l=0.45u  $ isolates D from the storage node

* transmission gate into the storage node
XTGN   DB    EN    STORE VSS   sg13_hv_nmos  w=0.50u  l=0.45u  $ pass pair, the keeper is off while it conducts
XTGP   DB    ENB   STORE VDDD  sg13_hv_pmos  w=1.00u  l=0.45u  $ pass pair, the keeper is off while it conducts

* output NOR, clear forces Q low
XNRP1  NORM  STORE VDDD  VDDD  sg13_hv_pmos  w=2.00u  l=0.45u  $ series pair, twice the width
XNRP2  Q     LRST  NORM  VDDD  sg13_hv_pmos  w=2.00u  l=0.45u  $ series pair, twice the width
XNRN1  Q     STORE VSS   VSS   sg13_hv_nmos  w=0.50u  l=0.45u  $ 14 uA at the slow corner, drives the counter's D
XNRN2  Q     LRST  VSS   VSS   sg13_hv_nmos  w=0.50u  l=0.45u  $ 14 uA at the slow corner, drives the counter's D

* clocked feedback inverter, holds while EN is low
XFBP1  FBP   Q     VDDD  VDDD  sg13_hv_pmos  w=0.60u  l=0.45u  $ minimum, only holds the node
XFBP2  STORE EN    FBP   VDDD  sg13_hv_pmos  w=0.60u  l=0.45u  $ off while transparent
XFBN1  FBN   Q     VSS   VSS   sg13_hv_nmos  w=0.30u  l=0.45u  $ minimum, only holds the node
XFBN2  STORE ENB   FBN   VSS   sg13_hv_nmos  w=0.30u  l=0.45u  $ off while transparent

.ends declatch
