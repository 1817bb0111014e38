* ============================================================
* skim.spice  Cascoded PMOS skimming source, 5-bit binary trim
* ============================================================
* The trim legs are cascode splitters on one shared trim mirror, not mirrors
* of their own: a 0.2 nA mirror device in strong inversion would need a
* W/L near 1/4000. Splitters of one length divide by width in any region.
* An unselected leg is dumped to VSS, so the trim mirror never changes its
* operating point and the step does not depend on the code.
* The dump is an NMOS switch driven by the bit's local complement, so an
* unselected leg has a DC path at any voltage. The earlier PMOS dump, gate at
* VSS, held a leg only down to |VTP| (1.07 to 1.25 V in the fast and slow
* operating points) and left it no DC path below that: gmin stepping carried
* such a leg below VSS and stopped there, and the skimming trim's operating
* point failed at slow. Cost: an off leg now sits at VSS, so its DET switch
* has VGS = 0 and draws 0.9 pA from DET at fast, 70 C (about 2 fA before).

.subckt skim VDDSK VSS DET VSKP VSKC SKT4h SKT3h SKT2h SKT1h SKT0h

* base mirror, 36.8 nA
XMBASE    NBASE   VSKP  VDDSK  VDDSK  sg13_hv_pmos  w=6.429u  l=200u        $ 184/31 of the trim mirror, 0.1 um edge gain included
XMBASEC   DET     VSKC  NBASE  VDDSK  sg13_hv_pmos  w=6.429u  l=10u         $ reference cascode's density, equal drop

* trim mirror, 6.2 nA
XMTRIM    NTRIM   VSKP  VDDSK  VDDSK  sg13_hv_pmos  w=1u      l=200u        $ 1.2 uA per square, 31 steps of 0.2 nA
C_NTRIM   NTRIM   VSS   3f                                                  $ estimated wire load over the splitter row

* binary cascode splitter
XMSPLIT4  LEG4    VSKC  NTRIM  VDDSK  sg13_hv_pmos  w=1u      l=10u   m=16  $ 3.2 nA, 16 units of the LSB splitter
XMSPLIT3  LEG3    VSKC  NTRIM  VDDSK  sg13_hv_pmos  w=1u      l=10u   m=8   $ 1.6 nA, 8 units
XMSPLIT2  LEG2    VSKC  NTRIM  VDDSK  sg13_hv_pmos  w=1u      l=10u   m=4   $ 0.8 nA, 4 units
XMSPLIT1  LEG1    VSKC  NTRIM  VDDSK  sg13_hv_pmos  w=1u      l=10u   m=2   $ 0.4 nA, 2 units
XMSPLIT0  LEG0    VSKC  NTRIM  VDDSK  sg13_hv_pmos  w=1u      l=10u   m=1   $ 0.2 nA, 10 um2 unit, 4 % of an LSB

* leg steering, high selects DET, low dumps the leg to VSS
XIS4P     SKT4b   SKT4h VDDSK  VDDSK  sg13_hv_pmos  w=0.5u    l=0.45u              $ local complement, minimum inverter, no static current
XIS4N     SKT4b   SKT4h VSS    VSS    sg13_hv_nmos  w=0.5u    l=0.45u              $ local complement, minimum inverter, no static current
XMON4     LEG4    SKT4h DET    VSS    sg13_hv_nmos  w=0.5u    l=0.5u               $ static switch, small for low leakage
XMDUMP4   LEG4    SKT4b VSS    VSS    sg13_hv_nmos  w=0.5u    l=0.5u               $ dump to VSS, on at any leg voltage when the leg is off
XIS3P     SKT3b   SKT3h VDDSK  VDDSK  sg13_hv_pmos  w=0.5u    l=0.45u              $ local complement, minimum inverter, no static current
XIS3N     SKT3b   SKT3h VSS    VSS    sg13_hv_nmos  w=0.5u    l=0.45u              $ local complement, minimum inverter, no static current
XMON3     LEG3    SKT3h DET    VSS    sg13_hv_nmos  w=0.5u    l=0.5u               $ static switch, small for low leakage
XMDUMP3   LEG3    SKT3b VSS    VSS    sg13_hv_nmos  w=0.5u    l=0.5u               $ dump to VSS, on at any leg voltage when the leg is off
XIS2P     SKT2b   SKT2h VDDSK  VDDSK  sg13_hv_pmos  w=0.5u    l=0.45u              $ local complement, minimum inverter, no static current
XIS2N     SKT2b   SKT2h VSS    VSS    sg13_hv_nmos  w=0.5u    l=0.45u              $ local complement, minimum inverter, no static current
XMON2     LEG2    SKT2h DET    VSS    sg13_hv_nmos  w=0.5u    l=0.5u               $ static switch, small for low leakage
XMDUMP2   LEG2    SKT2b VSS    VSS    sg13_hv_nmos  w=0.5u    l=0.5u               $ dump to VSS, on at any leg voltage when the leg is off
XIS1P     SKT1b   SKT1h VDDSK  VDDSK  sg13_hv_pmos  w=0.5u    l=0.45u              $ local complement, minimum inverter, no static current
XIS1N     SKT1b   SKT1h VSS    VSS    sg13_hv_nmos  w=0.5u    l=0.45u              $ local complement, minimum inverter, no static current
XMON1     LEG1    SKT1h DET    VSS    sg13_hv_nmos  w=0.5u    l=0.5u               $ static switch, small for low leakage
XMDUMP1   LEG1    SKT1b VSS    VSS    sg13_hv_nmos  w=0.5u    l=0.5u               $ dump to VSS, on at any leg voltage when the leg is off
XIS0P     SKT0b   SKT0h VDDSK  VDDSK  sg13_hv_pmos  w=0.5u    l=0.45u              $ local complement, minimum inverter, no static current
XIS0N     SKT0b   SKT0h VSS    VSS    sg13_hv_nmos  w=0.5u    l=0.45u              $ local complement, minimum inverter, no static current
XMON0     LEG0    SKT0h DET    VSS    sg13_hv_nmos  w=0.5u    l=0.5u               $ static switch, small for low leakage
XMDUMP0   LEG0    SKT0b VSS    VSS    sg13_hv_nmos  w=0.5u    l=0.5u               $ dump to VSS, on at any leg voltage when the leg is off

.ends skim
