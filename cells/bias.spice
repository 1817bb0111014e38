* ============================================================
* bias.spice  Column bias lines from the 1 uA reference
* ============================================================
* Every branch mirrors the IBIAS diode and feeds forward, so there is no
* self-biased loop and no zero-current state. Mirrors inside the block are
* uncascoded: VCN comes from VBP, and the low-voltage cascode gates leave an
* 8 um source only about 0.1 V, which costs it 5 to 9 % of its current.
* The skimming diodes sit on VDDSK, the supply of the pixels' skimming
* mirrors, so VSKP and VSKC follow that supply and not VDDA.

.subckt bias VDDA VDDSK VSS IBIAS VBP VCP VCN VBN VSKP VSKC

* reference diode, 1 uA
XMREF     IBIAS   IBIAS  VSS    VSS   sg13_hv_nmos  w=1u      l=160u  m=25  $ 25 units of 40 nA, 4000 um2 for the skimming ratio

* VBP and VCP
XMSBP     VBP     IBIAS  VSS    VSS   sg13_hv_nmos  w=1u      l=160u        $ unit sink, 40 nA
XMBP      VBP     VBP    VDDA   VDDA  sg13_hv_pmos  w=1u      l=8u          $ interface diode, 40 nA
XMSCP     VCP     IBIAS  VSS    VSS   sg13_hv_nmos  w=1u      l=160u        $ unit sink, 40 nA
XMCP      VCP     VCP    VDDA   VDDA  sg13_hv_pmos  w=1u      l=32u         $ interface diode, 40 nA, 4 x L for a cascode gate

* VBN and VCN
XMPBN     VBN     VBP    VDDA   VDDA  sg13_hv_pmos  w=1u      l=8u          $ mirror of the VBP diode, 40 nA
XMBN      VBN     VBN    VSS    VSS   sg13_hv_nmos  w=1u      l=8u          $ interface diode, 40 nA
XMPCN     VCN     VBP    VDDA   VDDA  sg13_hv_pmos  w=1u      l=8u          $ mirror of the VBP diode, 40 nA
XMCN      VCN     VCN    VSS    VSS   sg13_hv_nmos  w=1u      l=32u         $ interface diode, 40 nA, 4 x L for a cascode gate

* skimming reference, 160 nA
XMSSK1    VSKP    IBIAS  VSS    VSS   sg13_hv_nmos  w=1u      l=160u        $ unit sink 1 of 4, 40 nA
XMSSK2    VSKP    IBIAS  VSS    VSS   sg13_hv_nmos  w=1u      l=160u        $ unit sink 2 of 4
XMSSK3    VSKP    IBIAS  VSS    VSS   sg13_hv_nmos  w=1u      l=160u        $ unit sink 3 of 4
XMSSK4    VSKP    IBIAS  VSS    VSS   sg13_hv_nmos  w=1u      l=160u        $ unit sink 4 of 4
XMSKP     NSKP    VSKP   VDDSK  VDDSK sg13_hv_pmos  w=27.94u  l=200u        $ pixel mirror density, 160/36.8 of the base
XMSKPC    VSKP    VSKC   NSKP   VDDSK sg13_hv_pmos  w=27.94u  l=10u         $ pixel base cascode density, equal drop

* skimming cascode gate, 160 nA
XMSSC1    VSKC    IBIAS  VSS    VSS   sg13_hv_nmos  w=1u      l=160u        $ unit sink 1 of 4, 40 nA
XMSSC2    VSKC    IBIAS  VSS    VSS   sg13_hv_nmos  w=1u      l=160u        $ unit sink 2 of 4
XMSSC3    VSKC    IBIAS  VSS    VSS   sg13_hv_nmos  w=1u      l=160u        $ unit sink 3 of 4
XMSSC4    VSKC    IBIAS  VSS    VSS   sg13_hv_nmos  w=1u      l=160u        $ unit sink 4 of 4
XMSCA     NSCA    NSCA   VDDSK  VDDSK sg13_hv_pmos  w=25.8u   l=200u        $ pixel mirror density, its drop tracks the mirror's
XMSCB     VSKC    VSKC   NSCA   VDDSK sg13_hv_pmos  w=20u     l=10u         $ denser than the cascodes, leaves extra mirror VDS

.ends bias
