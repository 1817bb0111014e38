* ============================================================
* dac.spice  Two-phase charge-removal DAC switches and sequencing
* ============================================================


* The sequencing is logic and the switches are analog, so a whole-frame bench can
* run the first as event-driven logic (cells/event/dacseq.spice) around the second.
* The two keep the devices in the order of the single subcircuit they were, which
* the block benches' runs were made with.
.subckt dac VDDA VSS S TP BP BH BL TI H0 H1 H2 H3 L0 L1 L2 L3 LM0 LM1
+ VRST VSAT VBP VBN PKh INTh HIRh PKT0h PKT1h PKT2h PKT3h BOOSTh
XSEQ   VDDA VSS VBN VBP PKh INTh HIRh PKT0h PKT1h PKT2h PKT3h
+      TPS TPV BPU BPD BOOSTh INTb HIRb PKT0b PKT1b PKT2b PKT3b dac_sequencer
XSW    VDDA VSS S TP BP BH BL TI H0 H1 H2 H3 L0 L1 L2 L3 LM0 LM1
+      VRST VSAT VBN INTh HIRh PKT0h PKT1h PKT2h PKT3h INTb HIRb PKT0b PKT1b PKT2b PKT3b
+      TPS TPV BPU BPD dac_switches
.ends dac


* ------------------------------------------------------------
* Sequencing: packet request to the switch gates and the boost,
* and the control lines' complements
* ------------------------------------------------------------
.subckt dac_sequencer VDDA VSS VBN VBP PKh INTh HIRh PKT0h PKT1h PKT2h PKT3h
+ TPS TPV BPU BPD BOOSTh INTb HIRb PKT0b PKT1b PKT2b PKT3b

* packet input buffer
XIP1P  PKb    PKh    VDDA VDDA sg13_hv_pmos w=1u   l=0.45u $ minimum inverter, no static current
XIP1N  PKb    PKh    VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u $ minimum inverter, no static current
XIP2P  P      PKb    VDDA VDDA sg13_hv_pmos w=1u   l=0.45u $ minimum inverter, no static current
XIP2N  P      PKb    VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u $ minimum inverter, no static current


* local complements
XIINP  INTb   INTh   VDDA VDDA sg13_hv_pmos w=1u   l=0.45u $ minimum inverter, no static current
XIINN  INTb   INTh   VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u $ minimum inverter, no static current
XIHRP  HIRb   HIRh   VDDA VDDA sg13_hv_pmos w=1u   l=0.45u $ minimum inverter, no static current
XIHRN  HIRb   HIRh   VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u $ minimum inverter, no static current
XIK0P  PKT0b  PKT0h  VDDA VDDA sg13_hv_pmos w=1u   l=0.45u $ minimum inverter, no static current
XIK0N  PKT0b  PKT0h  VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u $ minimum inverter, no static current
XIK1P  PKT1b  PKT1h  VDDA VDDA sg13_hv_pmos w=1u   l=0.45u $ minimum inverter, no static current
XIK1N  PKT1b  PKT1h  VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u $ minimum inverter, no static current
XIK2P  PKT2b  PKT2h  VDDA VDDA sg13_hv_pmos w=1u   l=0.45u $ minimum inverter, no static current
XIK2N  PKT2b  PKT2h  VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u $ minimum inverter, no static current
XIK3P  PKT3b  PKT3h  VDDA VDDA sg13_hv_pmos w=1u   l=0.45u $ minimum inverter, no static current
XIK3N  PKT3b  PKT3h  VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u $ minimum inverter, no static current

* Each delay node ramps on a starved current into the gates of a long, narrow
* first restore stage, which draws at most 3 uA while the node crosses. Its
* output edge is steep enough for a short second stage, and the third is a
* minimum inverter with fast input edges. No stage feeds back, since the
* kit's PSP103 has stopped on "timestep too small" in regenerating restores.

* TP onto S, rise delayed about 0.13 us by a VBN-starved pull-down
XDAP   RA     P      VDDA VDDA sg13_hv_pmos w=1u   l=0.45u $ fast reset of the delay node
XDAN   RA     P      RAS  VSS  sg13_hv_nmos w=0.5u l=0.45u $ switch of the starved pull-down
XDAS   RAS    VBN    VSS  VSS  sg13_hv_nmos w=4u   l=8u    $ 160 nA into the restore's 20 fF of gate
XDAIP  TA     RA     VDDA VDDA sg13_hv_pmos w=0.5u l=4u    $ long and narrow: 3 uA at most while RA crosses
XDAIN  TA     RA     VSS  VSS  sg13_hv_nmos w=0.5u l=4u    $ long and narrow: 3 uA at most while RA crosses
XDAUP  UA     TA     VDDA VDDA sg13_hv_pmos w=0.5u l=2u    $ second stage, 7 uA at most on TA's 20 ns edge
XDAUN  UA     TA     VSS  VSS  sg13_hv_nmos w=0.5u l=2u    $ second stage, 7 uA at most on TA's 20 ns edge
XDAOP  tps    UA     VDDA VDDA sg13_hv_pmos w=1u   l=0.45u $ minimum inverter, fast input edges
XDAON  tps    UA     VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u $ minimum inverter, fast input edges

* TP on VRST, break-before-make with TP onto S
XNTVP1 NTVM   P      VDDA VDDA sg13_hv_pmos w=2u   l=0.45u $ series pull-up, doubled
XNTVP2 tpv    tps    NTVM VDDA sg13_hv_pmos w=2u   l=0.45u $ series pull-up, doubled
XNTVN1 tpv    P      VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u $ minimum pull-down
XNTVN2 tpv    tps    VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u $ minimum pull-down

* BP pull-up enable, rise delayed after TP reaches S
XDBP   RB     tps    VDDA VDDA sg13_hv_pmos w=1u   l=0.45u $ fast reset of the delay node
XDBN   RB     tps    RBS  VSS  sg13_hv_nmos w=0.5u l=0.45u $ switch of the starved pull-down
XDBS   RBS    VBN    VSS  VSS  sg13_hv_nmos w=4u   l=8u    $ 160 nA into the restore's 20 fF of gate
XDBIP  TB     RB     VDDA VDDA sg13_hv_pmos w=0.5u l=4u    $ long and narrow: 3 uA at most while RB crosses
XDBIN  TB     RB     VSS  VSS  sg13_hv_nmos w=0.5u l=4u    $ long and narrow: 3 uA at most while RB crosses
XDBUP  UB     TB     VDDA VDDA sg13_hv_pmos w=0.5u l=2u    $ second stage, 7 uA at most on TB's 20 ns edge
XDBUN  UB     TB     VSS  VSS  sg13_hv_nmos w=0.5u l=2u    $ second stage, 7 uA at most on TB's 20 ns edge
XDBOP  bpu    UB     VDDA VDDA sg13_hv_pmos w=1u   l=0.45u $ minimum inverter, fast input edges
XDBON  bpu    UB     VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u $ minimum inverter, fast input edges

* hold, fall delayed after TP leaves S
XDCN   RC     tps    VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u $ fast set of the delay node
XDCP   RC     tps    RCS  VDDA sg13_hv_pmos w=1u   l=0.45u $ switch of the starved pull-up
XDCS   RCS    VBP    VDDA VDDA sg13_hv_pmos w=4u   l=8u    $ 160 nA into the restore's 20 fF of gate
XDCIP  TC     RC     VDDA VDDA sg13_hv_pmos w=0.5u l=4u    $ long and narrow: 3 uA at most while RC crosses
XDCIN  TC     RC     VSS  VSS  sg13_hv_nmos w=0.5u l=4u    $ long and narrow: 3 uA at most while RC crosses
XDCUP  UC     TC     VDDA VDDA sg13_hv_pmos w=0.5u l=2u    $ second stage, 7 uA at most on TC's 20 ns edge
XDCUN  UC     TC     VSS  VSS  sg13_hv_nmos w=0.5u l=2u    $ second stage, 7 uA at most on TC's 20 ns edge
XDCOP  hold   UC     VDDA VDDA sg13_hv_pmos w=1u   l=0.45u $ minimum inverter, fast input edges
XDCON  hold   UC     VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u $ minimum inverter, fast input edges

* BP pull-down, only after TP has left S
XNBDP1 NBDM   bpu    VDDA VDDA sg13_hv_pmos w=2u   l=0.45u $ series pull-up, doubled
XNBDP2 bpd    hold   NBDM VDDA sg13_hv_pmos w=2u   l=0.45u $ series pull-up, doubled
XNBDN1 bpd    bpu    VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u $ minimum pull-down
XNBDN2 bpd    hold   VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u $ minimum pull-down

* boost, from the packet edge until TP has left S
* It lasts to XFR's falling edge. In the high range BP's 4 us ramp and the
* CTIA's settling fill the half clock. In the low range S rings for about 5 us
* after the ramp, and TP also carries the parked high-range section (BH on
* VRST), so the packet moves by about 1 % of itself per microsecond of an
* earlier release: ending it 2.5 or 3.7 us after the packet edge put four
* packets 0.72 % over and 0.75 % under 4 C_DAC x 2 V at typical.
XNBOP1 NBOM   P      VDDA VDDA sg13_hv_pmos w=2u   l=0.45u $ series pull-up, doubled
XNBOP2 BOOSTb hold   NBOM VDDA sg13_hv_pmos w=2u   l=0.45u $ series pull-up, doubled
XNBON1 BOOSTb P      VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u $ minimum pull-down
XNBON2 BOOSTb hold   VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u $ minimum pull-down
XIBOP  BOOSTh BOOSTb VDDA VDDA sg13_hv_pmos w=1u   l=0.45u $ drives the CTIA boost switches
XIBON  BOOSTh BOOSTb VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u $ drives the CTIA boost switches
.ends dac_sequencer


* ------------------------------------------------------------
* Switches: top plate, bottom plates, range and trim legs
* ------------------------------------------------------------
.subckt dac_switches VDDA VSS S TP BP BH BL TI H0 H1 H2 H3 L0 L1 L2 L3 LM0 LM1
+ VRST VSAT VBN INTh HIRh PKT0h PKT1h PKT2h PKT3h INTb HIRb PKT0b PKT1b PKT2b PKT3b
+ TPS TPV BPU BPD

* top-plate switches
XTS    TP     tps    S    VSS  sg13_hv_nmos w=0.5u l=0.45u $ small charge injection into S
XTV    TP     tpv    VRST VSS  sg13_hv_nmos w=0.5u l=0.45u $ parks TP between packets

* current-limited BP pull-up, mirrored from VBN onto VSAT
XLS    LS     VBN    VSS  VSS  sg13_hv_nmos w=2u   l=8u    $ 80 nA reference
XLE    LG     bpu    LS   VSS  sg13_hv_nmos w=0.5u l=0.45u $ enable
XLD    LG     LG     VSAT VDDA sg13_hv_pmos w=1u   l=1u    $ diode, small gate area for a quick start
XLO    BP     LG     VSAT VDDA sg13_hv_pmos w=3u   l=1u    $ about 280 nA into C_DAC, half of what boost sinks
XLU    LG     bpu    VSAT VDDA sg13_hv_pmos w=1u   l=0.45u $ turns the mirror off between packets

* BP pull-down
XBD    BP     bpd    VRST VSS  sg13_hv_nmos w=1u   l=0.45u $ returns BP after TP has left S

* range select of the bottom plates
XRHN   BP     HIRh   BH   VSS  sg13_hv_nmos w=0.5u l=0.45u $ transmission gate, 0.6 to 2.6 V
XRHP   BP     HIRb   BH   VDDA sg13_hv_pmos w=1u   l=0.45u $ transmission gate, 0.6 to 2.6 V
XRHV   BH     HIRb   VRST VSS  sg13_hv_nmos w=0.5u l=0.45u $ parks the high-range section
XRLN   BP     HIRb   BL   VSS  sg13_hv_nmos w=0.5u l=0.45u $ transmission gate, 0.6 to 2.6 V
XRLP   BP     HIRh   BL   VDDA sg13_hv_pmos w=1u   l=0.45u $ transmission gate, 0.6 to 2.6 V
XRLV   BL     HIRh   VRST VSS  sg13_hv_nmos w=0.5u l=0.45u $ parks the low-range legs

* packet trim legs
XH0N   BH     PKT0h  H0   VSS  sg13_hv_nmos w=0.5u l=0.45u $ transmission gate, 0.6 to 2.6 V
XH0P   BH     PKT0b  H0   VDDA sg13_hv_pmos w=1u   l=0.45u $ transmission gate, 0.6 to 2.6 V
XH0V   H0     PKT0b  VRST VSS  sg13_hv_nmos w=0.5u l=0.45u $ parks an unused leg
XL0N   BL     PKT0h  L0   VSS  sg13_hv_nmos w=0.5u l=0.45u $ transmission gate, 0.6 to 2.6 V
XL0P   BL     PKT0b  L0   VDDA sg13_hv_pmos w=1u   l=0.45u $ transmission gate, 0.6 to 2.6 V
XL0V   L0     PKT0b  VRST VSS  sg13_hv_nmos w=0.5u l=0.45u $ parks an unused leg
XH1N   BH     PKT1h  H1   VSS  sg13_hv_nmos w=0.5u l=0.45u $ transmission gate, 0.6 to 2.6 V
XH1P   BH     PKT1b  H1   VDDA sg13_hv_pmos w=1u   l=0.45u $ transmission gate, 0.6 to 2.6 V
XH1V   H1     PKT1b  VRST VSS  sg13_hv_nmos w=0.5u l=0.45u $ parks an unused leg
XL1N   BL     PKT1h  L1   VSS  sg13_hv_nmos w=0.5u l=0.45u $ transmission gate, 0.6 to 2.6 V
XL1P   BL     PKT1b  L1   VDDA sg13_hv_pmos w=1u   l=0.45u $ transmission gate, 0.6 to 2.6 V
XL1V   L1     PKT1b  VRST VSS  sg13_hv_nmos w=0.5u l=0.45u $ parks an unused leg
XH2N   BH     PKT2h  H2   VSS  sg13_hv_nmos w=0.5u l=0.45u $ transmission gate, 0.6 to 2.6 V
XH2P   BH     PKT2b  H2   VDDA sg13_hv_pmos w=1u   l=0.45u $ transmission gate, 0.6 to 2.6 V
XH2V   H2     PKT2b  VRST VSS  sg13_hv_nmos w=0.5u l=0.45u $ parks an unused leg
XL2N   BL     PKT2h  L2   VSS  sg13_hv_nmos w=0.5u l=0.45u $ transmission gate, 0.6 to 2.6 V
XL2P   BL     PKT2b  L2   VDDA sg13_hv_pmos w=1u   l=0.45u $ transmission gate, 0.6 to 2.6 V
XL2V   L2     PKT2b  VRST VSS  sg13_hv_nmos w=0.5u l=0.45u $ parks an unused leg
XH3N   BH     PKT3h  H3   VSS  sg13_hv_nmos w=0.5u l=0.45u $ transmission gate, 0.6 to 2.6 V
XH3P   BH     PKT3b  H3   VDDA sg13_hv_pmos w=1u   l=0.45u $ transmission gate, 0.6 to 2.6 V
XH3V   H3     PKT3b  VRST VSS  sg13_hv_nmos w=0.5u l=0.45u $ parks an unused leg
XL3N   BL     PKT3h  L3   VSS  sg13_hv_nmos w=0.5u l=0.45u $ transmission gate, 0.6 to 2.6 V
XL3P   BL     PKT3b  L3   VDDA sg13_hv_pmos w=1u   l=0.45u $ transmission gate, 0.6 to 2.6 V
XL3V   L3     PKT3b  VRST VSS  sg13_hv_nmos w=0.5u l=0.45u $ parks an unused leg

* integration-gated legs
* The legs leave TP, rather than their bottom plates leaving BP, so an INT
* edge that meets the end of a packet cannot hand charge back to S.
XTIN   TI     INTh   TP   VSS  sg13_hv_nmos w=0.5u l=0.45u $ joins TP while the detector is on S
XTIV   TI     INTb   VRST VSS  sg13_hv_nmos w=0.5u l=0.45u $ parks the legs after integration

* bridge midpoints, reset between packets
XM0    LM0    tpv    VRST VSS  sg13_hv_nmos w=0.5u l=0.45u $ minimum, defines the floating node
XM1    LM1    tpv    VRST VSS  sg13_hv_nmos w=0.5u l=0.45u $ minimum, defines the floating node

* estimated wire loads
CWT  TP     VSS    3f  $ estimated wire load
CWB  BP     VSS    5f  $ estimated wire load
.ends dac_switches
