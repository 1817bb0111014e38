* ============================================================
* declatch.spice  Decision latch, 1.2 V, high-transparent, clearable
* ============================================================
.subckt declatch VDDD VSS D EN LRST Q

* enable and data inverters
XENP   ENB   EN    VDDD  VDDD  sg13_lv_pmos  w=0.60u  l=0.13u  $ minimum, drives two gates
XENN   ENB   EN    VSS   VSS   sg13_lv_nmos  w=0.30u  l=0.13u  $ minimum, drives two gates
XDIP   DB    D     VDDD  VDDD  sg13_lv_pmos  w=0.60u  l=0.13u  $ minimum, isolates D from the storage node
XDIN   DB    D     VSS   VSS   sg13_lv_nmos  w=0.30u  l=0.13u  $ minimum, isolates D from the storage node

* transmission gate into the storage node
XTGN   DB    EN    STORE VSS   sg13_lv_nmos  w=0.30u  l=0.13u  $ overdrives the feedback inverter
XTGP   DB    ENB   STORE VDDD  sg13_lv_pmos  w=0.60u  l=0.13u  $ overdrives the feedback inverter

* output NOR, clear forces Q low
XNRP1  NORM  STORE VDDD  VDDD  sg13_lv_pmos  w=0.80u  l=0.13u  $ series pair, 2x width
XNRP2  Q     LRST  NORM  VDDD  sg13_lv_pmos  w=0.80u  l=0.13u  $ series pair, 2x width
XNRN1  Q     STORE VSS   VSS   sg13_lv_nmos  w=0.30u  l=0.13u  $ minimum
XNRN2  Q     LRST  VSS   VSS   sg13_lv_nmos  w=0.30u  l=0.13u  $ minimum

* clocked feedback inverter, holds while EN is low
XFBP1  FBP   Q     VDDD  VDDD  sg13_lv_pmos  w=0.30u  l=0.26u  $ long, the transmission gate wins
XFBP2  STORE EN    FBP   VDDD  sg13_lv_pmos  w=0.30u  l=0.13u  $ off while transparent
XFBN1  FBN   Q     VSS   VSS   sg13_lv_nmos  w=0.30u  l=0.26u  $ long, the transmission gate wins
XFBN2  STORE ENB   FBN   VSS   sg13_lv_nmos  w=0.30u  l=0.13u  $ off while transparent

.ends declatch
