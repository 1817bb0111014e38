* ============================================================
* cmp.spice  CDS input and PMOS StrongARM comparator
* ============================================================
.subckt cmp VDDA VSS VOUT VTH VRST CMPh RSTh Q QB
* Drawn by layout/cmp.py; its wiring capacitance comes from the extraction, so this
* schematic carries no estimated wire loads.

* CDS capacitors, top plate on the floating inputs
XCCDS  INP   VOUT  cap_cmim  w=8.20u  l=8.20u  $ 100 fF, keeps the CTIA load under 0.1 pF
XCREF  INN   VTH   cap_cmim  w=8.20u  l=8.20u  $ matched to C_CDS

* CDS reset switches to VRST
XSWP   INP   RSTh  VRST  VSS   sg13_hv_nmos  w=0.30u  l=0.45u  $ minimum drain area, gate 0.6 V below source when off: 3 fA at 70 C
XSWN   INN   RSTh  VRST  VSS   sg13_hv_nmos  w=0.30u  l=0.45u  $ matched, so its charge injection is common mode

* clock inverter
XCKP   CKB   CMPh  VDDA  VDDA  sg13_hv_pmos  w=1.00u  l=0.45u  $ drives the tail and four reset gates; drawn as two halves
XCKN   CKB   CMPh  VSS   VSS   sg13_hv_nmos  w=0.50u  l=0.45u  $ drives the tail and four reset gates

* tail and input pair
* The input pair's gate charge at evaluation kicks VOUT by 7 to 23 mV behind 1 MOhm and
* 100 fF. The kick is common mode, but VOUT is softer than VTH, so it leaves a systematic
* offset of -5 to -13 mV. Both stages share it, and it moves by 3 to 4 mV between VMID and VRST.
XTAIL  TAIL  CKB   VDDA  VDDA  sg13_hv_pmos  w=2.00u  l=0.45u  $ not limiting at VDDA 3.0 V, input 1.9 V; drawn as two halves
* Each input is two units in common centroid (P N N P). The kit's sg13_hv_pmos is at
* least 0.30 um wide, so the single 0.50/0.50 device splits into two 0.30/0.50 units:
* 20 % more gate area (and kick) than before, the least a split allows at this L.
XINP1  XP    INP   TAIL  VDDA  sg13_hv_pmos  w=0.30u  l=0.50u  $ narrowest unit: small gate charge for a small kick; offset cancels
XINP2  XP    INP   TAIL  VDDA  sg13_hv_pmos  w=0.30u  l=0.50u  $ second unit, own mismatch draw
XINN1  XN    INN   TAIL  VDDA  sg13_hv_pmos  w=0.30u  l=0.50u  $ matched input unit
XINN2  XN    INN   TAIL  VDDA  sg13_hv_pmos  w=0.30u  l=0.50u  $ second unit, own mismatch draw

* regenerative latch
XLPP   OP    ON    XP    VDDA  sg13_hv_pmos  w=1.00u  l=0.45u  $ regeneration gain
XLPN   ON    OP    XN    VDDA  sg13_hv_pmos  w=1.00u  l=0.45u  $ regeneration gain
XLNP   OP    ON    VSS   VSS   sg13_hv_nmos  w=0.50u  l=0.45u  $ regeneration gain
XLNN   ON    OP    VSS   VSS   sg13_hv_nmos  w=0.50u  l=0.45u  $ regeneration gain

* reset to ground while CMPh is low
XRXP   XP    CKB   VSS   VSS   sg13_hv_nmos  w=0.30u  l=0.45u  $ clears the node within the low half-period
XRXN   XN    CKB   VSS   VSS   sg13_hv_nmos  w=0.30u  l=0.45u  $ clears the node within the low half-period
XROP   OP    CKB   VSS   VSS   sg13_hv_nmos  w=0.30u  l=0.45u  $ clears the node within the low half-period
XRON   ON    CKB   VSS   VSS   sg13_hv_nmos  w=0.30u  l=0.45u  $ clears the node within the low half-period

* output buffers, both low in reset
* ON rises when INP is above INN, so Q is taken from ON.
XB1PQ  ONB   ON    VDDA  VDDA  sg13_hv_pmos  w=0.60u  l=0.45u  $ light load on the latch node
XB1NQ  ONB   ON    VSS   VSS   sg13_hv_nmos  w=0.30u  l=0.45u  $ light load on the latch node
XB2PQ  Q     ONB   VDDA  VDDA  sg13_hv_pmos  w=1.00u  l=0.45u  $ drives ls_dn and wiring
XB2NQ  Q     ONB   VSS   VSS   sg13_hv_nmos  w=0.50u  l=0.45u  $ drives ls_dn and wiring
XB1PB  OPB   OP    VDDA  VDDA  sg13_hv_pmos  w=0.60u  l=0.45u  $ matched to the Q side
XB1NB  OPB   OP    VSS   VSS   sg13_hv_nmos  w=0.30u  l=0.45u  $ matched to the Q side
XB2PB  QB    OPB   VDDA  VDDA  sg13_hv_pmos  w=1.00u  l=0.45u  $ matched to the Q side
XB2NB  QB    OPB   VSS   VSS   sg13_hv_nmos  w=0.50u  l=0.45u  $ matched to the Q side

.ends cmp
