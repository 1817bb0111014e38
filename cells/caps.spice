* ============================================================
* caps.spice  Integration and charge-removal capacitor array
* ============================================================

* Unit 62.5 fF (6.4 x 6.4 um). C_INT, C_DAC and the compensation units
* form one common-centroid block inside a ring of dummy units (CDM).

.subckt caps S VOUT CX TP BP BH BL TI H0 H1 H2 H3 L0 L1 L2 L3 LM0 LM1 VRST VSS

* C_INT low range, 4 units
CI1  S  VOUT cap_cmim w=6.4u l=6.4u  $ unit, 0.25 pF in all
CI2  S  VOUT cap_cmim w=6.4u l=6.4u  $ unit
CI3  S  VOUT cap_cmim w=6.4u l=6.4u  $ unit
CI4  S  VOUT cap_cmim w=6.4u l=6.4u  $ unit

* C_INT high-range section, 12 units
CI5  S  CX   cap_cmim w=6.4u l=6.4u  $ unit, 0.75 pF in all
CI6  S  CX   cap_cmim w=6.4u l=6.4u  $ unit
CI7  S  CX   cap_cmim w=6.4u l=6.4u  $ unit
CI8  S  CX   cap_cmim w=6.4u l=6.4u  $ unit
CI9  S  CX   cap_cmim w=6.4u l=6.4u  $ unit
CI10 S  CX   cap_cmim w=6.4u l=6.4u  $ unit
CI11 S  CX   cap_cmim w=6.4u l=6.4u  $ unit
CI12 S  CX   cap_cmim w=6.4u l=6.4u  $ unit
CI13 S  CX   cap_cmim w=6.4u l=6.4u  $ unit
CI14 S  CX   cap_cmim w=6.4u l=6.4u  $ unit
CI15 S  CX   cap_cmim w=6.4u l=6.4u  $ unit
CI16 S  CX   cap_cmim w=6.4u l=6.4u  $ unit

* loop compensation at the summing node, 8 units
CC1  S  VRST cap_cmim w=6.4u l=6.4u  $ unit, 0.5 pF in all
CC2  S  VRST cap_cmim w=6.4u l=6.4u  $ unit
CC3  S  VRST cap_cmim w=6.4u l=6.4u  $ unit
CC4  S  VRST cap_cmim w=6.4u l=6.4u  $ unit
CC5  S  VRST cap_cmim w=6.4u l=6.4u  $ unit
CC6  S  VRST cap_cmim w=6.4u l=6.4u  $ unit
CC7  S  VRST cap_cmim w=6.4u l=6.4u  $ unit
CC8  S  VRST cap_cmim w=6.4u l=6.4u  $ unit

* C_DAC low range, both ranges use it
CD1  TP BP   cap_cmim w=6.4u   l=6.4u    $ unit
CDF1 TP BP   cap_cmim w=6.165u l=6.165u  $ 58 fF, centres the trim at 120.5 fF

* C_DAC high-range section
CD2  TP BH   cap_cmim w=6.4u   l=6.4u    $ unit
CD3  TP BH   cap_cmim w=6.4u   l=6.4u    $ unit
CD4  TP BH   cap_cmim w=6.4u   l=6.4u    $ unit
CD5  TP BH   cap_cmim w=6.4u   l=6.4u    $ unit
CD6  TP BH   cap_cmim w=6.4u   l=6.4u    $ unit
CDF2 TP BH   cap_cmim w=5.662u l=5.662u  $ 49 fF, centres the trim at 482 fF

* packet trim, high range, 0.5 % steps of 1 pC
CH0  TP H0   cap_cmim w=1.239u l=1.239u  $ 2.5 fF
CH1  TP H1   cap_cmim w=1.773u l=1.773u  $ 5 fF
CH2  TP H2   cap_cmim w=2.529u l=2.529u  $ 10 fF
CH3  TP H3   cap_cmim w=3.599u l=3.599u  $ 20 fF

* packet trim, low range, 0.5 % steps of 0.25 pC
CL0A L0  LM0 cap_cmim w=1.239u l=1.239u  $ 2.5 fF, bridge to 0.625 fF
CL0B LM0 TP  cap_cmim w=1.239u l=1.239u  $ 2.5 fF, bridge
CL0C LM0 VSS cap_cmim w=1.773u l=1.773u  $ 5 fF, bridge shunt
CL1A L1  LM1 cap_cmim w=1.239u l=1.239u  $ 2.5 fF, series pair to 1.25 fF
CL1B LM1 TP  cap_cmim w=1.239u l=1.239u  $ 2.5 fF, series pair
CL2  TP  L2  cap_cmim w=1.239u l=1.239u  $ 2.5 fF
CL3  TP  L3  cap_cmim w=1.773u l=1.773u  $ 5 fF

* integration-gated legs, detector loss of an ordinary packet
CIH  TI  BH  cap_cmim w=1.773u l=1.773u  $ 5 fF, 1 % of the high-range packet
CIL  TI  BL  cap_cmim w=1.159u l=1.159u  $ 2.2 fF, 1.8 % of the low-range packet

* dummy ring round the matched block, both plates on VSS
CDM1   VSS VSS  cap_cmim w=6.4u l=6.4u    $ shorted unit, gives the outer units an inner unit's surroundings
CDM2   VSS VSS  cap_cmim w=6.4u l=6.4u    $ shorted unit
CDM3   VSS VSS  cap_cmim w=6.4u l=6.4u    $ shorted unit
CDM4   VSS VSS  cap_cmim w=6.4u l=6.4u    $ shorted unit
CDM5   VSS VSS  cap_cmim w=6.4u l=6.4u    $ shorted unit
CDM6   VSS VSS  cap_cmim w=6.4u l=6.4u    $ shorted unit
CDM7   VSS VSS  cap_cmim w=6.4u l=6.4u    $ shorted unit
CDM8   VSS VSS  cap_cmim w=6.4u l=6.4u    $ shorted unit
CDM9   VSS VSS  cap_cmim w=6.4u l=6.4u    $ shorted unit
CDM10  VSS VSS  cap_cmim w=6.4u l=6.4u    $ shorted unit
CDM11  VSS VSS  cap_cmim w=6.4u l=6.4u    $ shorted unit
CDM12  VSS VSS  cap_cmim w=6.4u l=6.4u    $ shorted unit
CDM13  VSS VSS  cap_cmim w=6.4u l=6.4u    $ shorted unit
CDM14  VSS VSS  cap_cmim w=6.4u l=6.4u    $ shorted unit
CDM15  VSS VSS  cap_cmim w=6.4u l=6.4u    $ shorted unit
CDM16  VSS VSS  cap_cmim w=6.4u l=6.4u    $ shorted unit
CDM17  VSS VSS  cap_cmim w=6.4u l=6.4u    $ shorted unit
CDM18  VSS VSS  cap_cmim w=6.4u l=6.4u    $ shorted unit
CDM19  VSS VSS  cap_cmim w=6.4u l=6.4u    $ shorted unit
CDM20  VSS VSS  cap_cmim w=6.4u l=6.4u    $ shorted unit
CDM21  VSS VSS  cap_cmim w=6.4u l=6.4u    $ shorted unit
CDM22  VSS VSS  cap_cmim w=6.4u l=6.4u    $ shorted unit
CDM23  VSS VSS  cap_cmim w=6.4u l=6.4u    $ shorted unit
CDM24  VSS VSS  cap_cmim w=6.4u l=6.4u    $ shorted unit
CDM25  VSS VSS  cap_cmim w=6.4u l=6.4u    $ shorted unit
CDM26  VSS VSS  cap_cmim w=6.4u l=6.4u    $ shorted unit
CDM27  VSS VSS  cap_cmim w=6.4u l=6.4u    $ shorted unit
CDM28  VSS VSS  cap_cmim w=6.4u l=6.4u    $ shorted unit

.ends caps
