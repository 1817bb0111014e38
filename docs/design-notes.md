# Nyalux design notes

Each design failure met while building the first cut, with its cause and fix. Figures
are from schematic simulations, at the typical corner unless a corner is named.

## 1. CTIA, capacitor array and DAC

| failure | cause | fix |
|---|---|---|
| gm 2.5 uS at 70 C with 120 nA a side | The hv PMOS input gives at most 23 /V of gm/Id at 70 C | Tail of seven 40 nA units (280 nA) and a W/L = 40 input pair |
| Output branches 34 nA, not 40 | The sinks run at about 0.15 V of VDS | 4.75 sink units a side |
| Boosted gm halved | The W 2 / L 8 PMOS cascode could not carry the boosted branch; the mirror gate fell to 0.1 V | W 4 / L 8 cascodes |
| S rose 0.5 V during a packet and the packet lost 13 % | A folded cascode sinks only 2 I_sink - I_tail while the sinks are below the tail | 600 nA boost sink legs a side and a current limit of about 0.28 uA on BP |
| Phase margin 22 deg in the high range, boost off | With no C_DAC on S between packets, unity gain sat at 1.5-3 MHz, near the folding-node and mirror poles | 0.5 pF from S to VRST and a smaller input pair: 64-67 deg |
| DC gain 77 dB at VOUT = 2.6 V | NMOS cascodes shortened to L 0.75-1 um | Back to W 8 / L 2 |
| ctia_loop operating point failed with a packet held | The trim-leg bridge midpoints float while a packet is held | rshunt in that bench only |
| The last packet differed by -0.35 % (high) and -0.76 % (low) | Packets taken while INT is high lose 1.0-1.7 % through the detector; the last one does not | INT-gated trim legs of 5 fF and 2.2 fF |
| Every case of a bench loop ran the same | String comparisons in ngspice .control `if` fail silently | Numeric loops |

## 2. Whole conversion

| failure | cause | fix |
|---|---|---|
| The sequencer's outputs stayed unknown in d_cosim | RST_N was low from time zero, so the asynchronous reset saw no falling edge and no clock edge came while it was low | RST_N is pulsed low after time zero, across the first clock edge |
| The conversion's operating point failed | Latches and shifters have several solutions, and the sequencer's outputs are unknown at time zero | Supplies and references ramp from zero over 1 us and the transient starts from zero (uic) |
| 30 clocks had not finished after 8 minutes | An output step of 20 ns is also the largest time step, so the frame needed over 200,000 steps | Output step 0.5 us |
| Each clock edge cost about 30 timepoints with no transistor switching | Every corner of the analog clock source is a breakpoint where the solver restarts from a tiny step; the clock reaches only the sequencer | The clock and RST_N reach the sequencer as digital events (d_source) |
| Still about 600 timepoints a clock at 40-50 ms each | The decision, packet and counter edges ripple through several fast stages, and reltol 1e-3 or 3e-4 stops on a too-small time step | Open: a whole frame takes hours; the conv rows are pending |
| ctia_loop's operating point failed at fast, and the packet and cmp runs stopped earlier than in their block runs | `method=gear reltol=1e-4` was set for every bench in the sign-off configuration, not only for the conversion | The option was taken out of the configuration; the conversion deck sets its own |
| The first whole-conversion runs stopped at once on "invalid literal for int()" | signoff passes the range parameter as "1.0" | The range is read as a number and checked to be 0 or 1 |
| "time reversal in Icarus Shim VPI" messages | The analog solver rejects a step after the Icarus process has advanced | Open: the sequencer's inputs change only at fixed event times, so its outputs keep their times, but the run's digital state is checked only through the decoded code |
| Whole-frame runs stop on a too-small time step at a digital edge (the first compare at 66.6 us, or RST's fall at 48.4 us), at a row-buffer or column-driver node | Not found. A 12-clock run of the same circuit passed these edges. Tried without success: replaying the sequencer's events without d_cosim, trap, maxord 2, gmin 1e-10, rshunt, 1 ns bridge edges, and an RC wire between the buffers and the pixel (rshunt 1e10 reached 78.7 us) | Open; the conv rows are pending |

## 3. Comparator

| failure | cause | fix |
|---|---|---|
| Every compare decided 1 with a 1/1 um input pair | The tail node's rise coupled gate charge into INP (+68 mV) and INN (+37 mV); INP sits behind the CTIA's output impedance, so the common-mode kick became about 30 mV differential | Input pair reduced to 0.5/0.5 um; the differential kick 2 ns into the decision is below 0.1 mV |
| Kick-cancelling dummies over-cancelled (-9 mV) | The tail no longer discharged fully between compares | Dummies removed |
| The first cmp bench stopped on "timestep too small" after 4 minutes | 10 ns reference steps coincided with the clock edges at a 2 ns maximum step | 100 ns steps on the bench sources and a 20 ns output step |
| An offset search ramp of +-8 mV, then +-16 mV, was clipped and read false offsets | The first counted compare was already 1 | +-48 mV ramp and a ramp_clipped figure |
| Hold margin of the decision latch at CMP falling was 3.4 ns | ls_dn's falling output followed the comparator's reset too closely | A weak 0.3/3 um pull-up in ls_dn's thick-oxide inverter delays only the falling output (margin 5.7 ns at fast) |
| ls_dn showed a negative rise delay | A 2 ns bench source crossed its 0.5 V trip point early | The bench drives it from an inverter like the comparator's output stage |

## 4. Skimming source, bias and counter

| failure | cause | fix |
|---|---|---|
| 0.2 nA legs as their own strong-inversion mirrors need W/L near 1/4000 | Step of 1/5000 of IBIAS | One trim mirror of 6.2 nA feeds a binary cascode splitter of equal 1/10 um units |
| LSB 13 % heavy (0.248 nA) | Unequal unit widths in the splitter | Identical units with m |
| Trim mirror 9 % above its width ratio | Narrow-width gain of about 0.1 um | Base and reference widths corrected |
| Skim current sigma 0.69 nA | Short (8 um) NMOS sinks in the IBIAS mirror | L 160 um units: sigma 0.16 nA |
| Skim sinks lost 20 % under the VCN cascode | Only 0.13 V left across them | Skim sinks uncascoded, L 160 um |
| VBN and VCN diodes carried 38 nA, not 40 | Fed through a VCP-cascoded source | Fed by plain mirrors |
| VSKC took about 14 ms to settle at 40 nA | 290 pF of column load | Branch raised to 160 nA: about 6 ms |
| Skim noise 5.6 fC rms over T_INT | L 100 um mirrors | L 200 um PMOS and L 160 um NMOS mirrors: 3.96 fC (a .noise estimate) |
| The counter bench printed "failures = 0" after its measures had failed | Unread bits were not counted | Bits that cannot be read count as failures |
| The counter bench stops on "timestep too small" 1-5 us into its run, at an input node | Not found: gear and trap, looser and tighter tolerances, smaller steps, slower edges and direct drive were tried; reltol 1e-4 with abstol 1e-12 ran 4 us of a minimal deck | Open (pending); the same counter switched correctly in the first 12 clocks of the conversion |
| skim_trim's operating point failed at slow once the CTIA was simulated extracted (nominal and one of 8 samples); it had been listed as the timestep stall | Each unselected trim leg was dumped by a PMOS to VSS with its gate at VSS, which conducts only while the leg is at least |VTP| (1.07 to 1.25 V) above VSS; below that the leg had no DC path. Gmin stepping carried a leg to -0.10 to -0.36 V, a state no device can hold, and stopped there (operating-point decks with 0 V meters, diagnosis only) | The dump is an NMOS to VSS driven by a local complement of each bit: all 27 runs (216 operating points) solved with no stepping failure at three corners with the CTIA, array and comparator extracted; residual 0.167, 0.069 and 0.125 nA at slow, typical and fast, worst sample 0.230 nA (signoff sim skim_trim, 8 samples a corner). An off leg now holds its DET switch at VGS = 0: 0.92 pA from DET per off leg at fast, 70 C (schematic operating point), part of the residual the trim takes up. skim_trim now also fails a run that starts from ngspice's transient fallback, whose bias is unsettled |

## 5. Changes of the second cut

| failure | cause | fix |
|---|---|---|
| Phase margin fell from 64.9 to 58.5 deg in the high range | The benches loaded VOUT with C_CDS to ground; in the pixel C_CDS sits in series with the comparator's input, so VOUT sees far less load | Every CTIA bench loads VOUT with the comparator itself; 57.5 deg is the worst over three corners (limit 55) |
| The skimming trim missed the CTIA's input offset | The trim held DET at an ideal VRST | The trim runs on the pixel's analog path with the CTIA in the loop and picks the code by the sign of VOUT's slope at zero signal, with C_eff from a known 2 nA drawn in the same run |
| Skimming current 1.3 nA apart between trim and conversion | Two models of IBIAS | One Norton IBIAS in benches/ibias.inc, included by every deck |
| The skimming reference sat on VDDA, the pixel's mirrors on VDDSK | The bias block's skimming diodes were on VDDA | The skimming reference devices sit on VDDSK; 10 mV between the supplies moves the residual by at most 0.0024 nA |
| The bias bench read a false DET current of 0.16 to 0.6 nA that changed with reltol | Trapezoidal integration over long steps rang on the stiff bias nodes | Gear in that bench; it matches the operating point to 4e-5 nA and its settling time moves 0.04 % between reltol 1e-3 and 1e-4 |
| The skimming current settles 11.5 ms after power-up | 256 cells' skim gates on VSKP and VSKC fed by 160 nA | The conversion bench holds reset while the bias settles; a start-up aid for the column is not built (pending) |
| The counter bench's CNT gate stopped the run | The bench's own NOR had a series-PMOS midpoint held only by leakage while CLK was high | CNT, SCK and the other controls reach the counter through the pixel's row driver, as in the conversion bench; the bench still stops at the first toggle of bit 0 (see "The timestep stall") |
| The low-range packet run stopped at 139 us | Attempts diverged where the midpoints of the DAC's series pull-ups (NTVM, NBOM) were held only by leakage during a packet | Not kept: with those stacks reordered so their midpoints stay tied to VDDA, the low range ran through at typical, but the high range's last-packet run stopped at 103 us and the low range at fast at 91 us, the stall moving with the trajectory |
| The DAC drew about 20 pC from VDDA a packet, for 1 pC delivered | Its starved delay nodes ramp slowly through the restore inverters' crossing region | Open: starved and Schmitt restore stages were tried in scratch runs; both stopped on the timestep stall or failed their operating point |

## 6. The timestep stall

Every whole frame, and the counter, packet and comparator benches, stopped on
"timestep too small" at a node that changes from run to run. The cause was found with
scratch builds of the kit's PSP103 Verilog-A source (`openvaf`, diagnosis only; the
kit's models are not edited and no signed figure comes from those builds).

1. A Newton attempt diverges. The compiled PSP103 has no voltage limiting, so at an
   edge or during the supply ramp an iterate can land volts or hundreds of volts off.
   A probe in the model shows such iterates in the flop case, in the counter at
   power-up and in the pixel deck.
2. In thick oxide, the diverged iterate meets the impact-ionisation term (SWIMPACT).
   On the sg13_hv card its multiplication factor passes 1 at a VDS of about 6 V, so at
   the diverged point the drain-to-bulk current exceeds the channel current and the
   iterate does not come back. A probe of the multiplication shows it above 1, at a VDS
   of 7 to 8 V, in the attempt that stalls the counter at power-up
   (tests/test_stall_cases.py).
   In thin oxide the same role is played by the source/drain partition of the
   gate-to-channel current (IGINV).
3. ngspice 45 then retries with an eighth of the step, but an OSDI device evaluates at
   the solver's previous iterate, which is now the diverged one. The kit's own
   built-in devices would predict from their state history instead. In the probed
   flop, every retry down to a step of 6e-20 s starts from non-finite terminal
   voltages, so a single diverged attempt ends the run (tests/test_stall_cases.py).

This is why no option, tolerance or edge rate cured it, why `itl4` = 100 stops at the
same instant as 10, and why any small change of the trajectory moves the stop.

| failure | cause | fix |
|---|---|---|
| The kit's scan flop stops at 3 of 5 temperatures | In thin oxide, the source/drain partition of the gate-to-channel current (IGINV, the `x < 1e-3` switch of the series and exact forms) gives a wrong derivative where an on device's VDS settles through about 0.3 to 2 mV, and the attempt diverges | With the partition held at its series form in a scratch build, the flop ran at all 5 temperatures. The pixel's 1.2 V logic is now built of thick-oxide devices, which have no gate-channel current (IGINV = 0) and lower leakage at 70 C |
| The thick-oxide pixel, the counter and the packet bench still stop | A diverged attempt (above) reaches VDS of 6 V and more, where the sg13_hv card's impact ionisation multiplies by more than one | None in the design: the smallest thick-oxide case is the counter powered up alone (tests/cases/stall_counter_powerup.sp), which stops 0.36 us in with the kit's models and runs to its end with swimpact = 0 in a scratch copy. With swimpact = 0 in a scratch copy, the whole frame ran with no stall (the stand-in `make standin`, scripts/conv_standin.py, which signs nothing). The frame itself now runs to its end on the kit's models, with fewer devices and edges in its Newton solves (section 11); the counter bench keeps a reason starting 'tool:' that names the term |
| Bench source edges slowed from 5 ns to 200 ns did not cure the counter bench | The divergence does not need a fast edge: it starts at ordinary steps | The counter bench with 200 ns edges stopped at 48 us with the kit's models (against 454 us with 5 ns) |
| The counter bench read 32 where 64 was due, on the scratch copy | At a CNT edge (88.5 clocks in), the solver moved the stop latch (STOP, STOPB) to its other state within one 1.2 ns step in which none of its inputs had moved: the same unlimited Newton step, now landing in the other state of a bistable pair instead of stalling | Open. The stand-in's codes are therefore checked against the transfer formula and read as a stand-in only; a latch that flips with no input change is a simulator artifact, not a design fault, and it is listed |
| The whole-frame operating point fails with every node non-finite | The same divergence during gmin and source stepping | The frame starts from zero with the supplies ramped over 1 us, and the sequencer holds reset for 400 us while the bias settles |
| A run in segments, each started from the node voltages at the last accepted point | Starting with `uic` leaves the models' internal nodes at zero, and the first step diverges; started from an operating point with the node voltages held (`.ic` without `uic`), each segment starts, but the kit's models stall again every 0.2 to 0.6 us during the supply ramp | Not kept as a stand-in: on the kit's models it does not pass the power-up |
| A run with voltage limiting added to the scratch model stopped at its first timepoint | Not found; the attempt was dropped | Open |

## 7. Plan budgets that are missed

The architecture's budgets are a plan, not rows; three are missed. Each is held here
against the row it serves (hand arithmetic from the architecture's figures and the runs
named; no new simulation).

| budget | missed by | what it serves | analysis |
|---|---|---|---|
| CTIA quiescent 1.0 uW | 1.21 uW at typical (ctia_op) | the power row, 1.5 uW for the whole pixel at typical | gm >= 3 uS at 70 C (DR7) needs about 280 nA of tail on sg13_hv PMOS in weak inversion, and the output branch >= 35 nA: 370 nA from 3.3 V is 1.22 uW, so the budget cannot be met with the DR7 figure kept. With the plan's other parts (boost 0.08, comparator and shifters 0.12, latch and counter 0.05, shared 0.05 uW) the pixel comes to 1.51 uW and the plan's 0.2 uW margin is spent; on top come the boost, 8.4 pC from VDDA a packet in the high range (packet bench, typical; 9.2 pC in the low range) or about 0.21 uW at 10 nA (31 packets a frame, 240 frames a second) against the plan's 0.08, and the DAC, 2.03 pC a packet or about 0.05 uW. By this arithmetic the pixel comes to about 1.69 uW at 10 nA: the power row is missed by the design, not only unmeasured, unless the boost is shortened (section 9) and the CTIA's tail cut. The whole conversion on the kit's models reads 1.614 uW at typical in both ranges (conv, section 11; pending) |
| BOOST gm 25 uS | 13.1 uS at typical (ctia_op) | DR1 and DR3: the packet's charge taken in without S moving | shown by the packet rows it serves, not by gm: four packets 0.004 % (budget 0.5 %) and the last packet -0.037 % high and +0.112 % low (budget 0.3 %) at typical are met with the lower gm; the packet's growth with the signal (dr3_signal_packet) is the one row missed, and its cause is the boost's duration, not its gm (FC10) |
| skimming noise 0.08 LSB rms | 0.25 LSB in the high range (a .noise estimate of the skim block, 3.96 fC over T_INT) | the SNR row, 72 dB at 19 nA (stretch 77 dB) | with the architecture's other parts (quantization 0.289, bolometer 0.10, CTIA 0.02, DAC 0.03, comparator 0.03 LSB) the total becomes sqrt(0.289^2 + 0.10^2 + 0.25^2 + 0.02^2 + 0.03^2 + 0.03^2) = 0.40 LSB in place of 0.32, and SNR = 20 log10(4047 / 0.40) = 80.1 dB in place of 82: the row and its stretch still hold with 8 dB and 3 dB to spare. The model (pending) is to confirm it with the .noise figures |

## 8. The drawn core

The CTIA and the capacitor array are drawn by one KLayout script each (layout/),
checked by the kit's KLayout DRC and by LVS, and extracted with capacitance only
(`signoff run` on signoff/ctia.toml and caps.toml). The comparator was drawn first with
the tail change below, which is not landed; the committed first-cut comparator is now
drawn (layout/cmp.py, signoff/cmp.toml: DRC 0, LVS match, cmp_alone 0 failures
extracted at three corners), each input split into two 0.30/0.50 um units, the least
split the kit's 0.30 um minimum width allows.

| failure | cause | fix |
|---|---|---|
| CTIA phase margin 51.8 deg extracted, high range, typical | FO and FM carry about 50 nA (1/gm about 0.7 MOhm), so their pole sits near the loop's unity frequency; long unit rows with tracks in alphabetical order gave FO-FM 34 fF of coupling and about 54 fF a node | Unit arrays as columns, FO, FM and TAIL kept inside one band, signal tracks alternating with quiet ones: FO and FM about 25-29 fF, margin 60.1-64.6 deg extracted (ctia_alone, three corners) |
| The loop benches read the margin low | The two injection copies shared their range and packet lines; the voltage-injected copy's swing coupled into the current-injected one through gate and wiring capacitance (57.3 against 61.2 deg in ctia_alone, 58.5 against 61.4 in ctia_loop, typical, high range) | Each copy drives its own control lines through 10 kOhm, in ctia_alone and ctia_loop |
| Capacitor array: VOUT-CX 50 fF and BH-BP 39 fF of coupling | Metal4 bottom-plate tracks ran the whole array under Metal5 | Metal2 tracks, each only as long as its row needs, VOUT kept off CX: 14.7 fF and 6.7 fF |
| The array's packet charge read 0.35 % low in its bench | PWL drive edges: ngspice restarts with a backward-Euler step at each breakpoint, and the summed current no longer matched | Raised-cosine drives with no corner: the schematic figure agrees with the kit's capacitance formula within 0.01 % |
| Comparator offset shift between VMID and the ramp's first step +24 to +34 mV extracted (about 2 LSB), against -5 mV on the schematic | The tail was a strong switch, so the input pair ran in strong inversion at a common-mode-dependent I/gm (about 0.3 V at VMID, 0.65 V at the ramp's first step); a charge imbalance on XP, XN, OP and ON (CKB coupled 1.27 fF to ON and 0.79 fF to OP) was referred to the input through that ratio and did not cancel between the stages | A current-limited tail (a small CKB switch at VDDA, then four always-on 0.30/5 um PMOS in series) and wider inputs (2 x 2.0/0.50 um a side) kept the pair near weak inversion at both levels: shift -0.5 to -0.75 mV extracted at three corners (cmp_alone), random shift about 3.8 mV one sigma (4 samples, typical, schematic). Not landed: in the pixel's benches this comparator raised detnode to 0.70 mV in the low range (limit 0.5, with the first-cut DAC), the operating points of detnode and skim_trim failed with it, the decision-latch bench missed once at fast, and the stand-in's head of the frame stopped twice at its tail's midpoint (xcmp.t1). The first-cut comparator stays; it is now drawn itself (the two rows below) |
| Drawn first-cut comparator: offset shift +46 mV (cmp_alone, typical, extracted, first drawing) | CKB ran on one track on the ON side (0.80 fF to OP against 1.32 fF to ON), and XP stood beside a tail strip while XN stood beside a latch device (8.65 against 9.33 fF of wiring) | CKB on two tracks symmetric about TAIL, joined by XCKP's drain drops; the P N N P input units between the tail's halves so each drain has the same neighbours: XP/XN 8.54/8.57 fF, shift -3.75, -3.25 and -4.25 mV at typical, slow and fast (signoff run signoff/cmp.toml) |
| detnode 0.72 mV in the low range (limit 0.5) with the drawn comparator in the pixel (typical) | RSTh ran beside the inputs (3.85 fF to INP); its falling edge at the end of reset kicked VOUT through C_CDS | VRST tracks either side of INP and INN, RSTh at the bottom (0.43 fF to INP): detnode 0.149 / 0.242 mV high / low at typical. The not-landed comparator's 0.70 mV may have had the same cause (not checked) |
| The decision-latch bench read 1 failure at every corner once the comparator was simulated extracted (CI run of commit 4a57efb) | Its second compare put VOUT 20 mV below VTH, inside the drawn comparator's own offset (-19 to -32 mV extracted at three corners, cmp bench; -5 to -13 mV on the schematic), so the comparator answered 1 and the latch, correctly, held a 1 | The bench's compares are +-60 mV, beyond the offset and its mismatch: 0 failures, hold margin 10.7, 16.9 and 8.3 ns at typical, slow and fast (signoff sim declatch). The offset itself cancels between the stages; its shift is the row that matters (cmp_offset_shift) |
| The comparator decided 0 for an input 128 mV high | At the default reltol the 2 ns decision was taken in 1 ns steps | Its benches set reltol 1e-4; the tighter 1e-5 runs stopped on the timestep stall, so 1e-4 is shown better than the default only |
| A long tail device at the clock edge pulled TAIL to -3 V | A 20 um channel whose gate or source takes a 3.3 V step dumps its channel charge onto the far node in the quasi-static model | Long devices kept away from edges: the switch at VDDA, the limiter split into 5 um units between the switch and TAIL |
| The comparator's first compare after a reset or a level change sits off its threshold | TAIL rests where the previous compare left it | Its bench scores only after two compares at the same level; in the pixel the first compare of each stage sees this, a term for the model |
| The DAC drew about 21 pC from VDDA a packet | Its starved delay nodes ramp at about 7 V/us through minimum restore inverters (72 uA at the crossing) and the gates after them | Each restore is now a long, narrow first stage (W 0.5 / L 4 um, 3.3 uA at the crossing), a W 0.5 / L 2 um stage and a minimum inverter; the delay capacitors are gone, 160 nA into the first stage's gates giving about 0.13 us. 2.03 pC a packet at typical in both ranges (about 0.05 uW at 10 nA), four packets -0.143 % high and -0.377 % low, last packet +0.121 % high (packet bench, typical, CTIA and array extracted) |
| Ending BOOST once BP has settled (FC8) broke DR1 in the low range | S rings for about 5 us after BP's ramp (the boost's switched legs kick the shared bias lines, section 9), and TP carries the high-range section parked on VRST, so the packet moves about 1 % per microsecond of earlier release (+0.72 % at 2.5 us, -0.75 % at 3.7 us); in the high range BP reaches 2.59 V about 4.8 us after XFR rises and S settles within 0.5 mV only at 5.9 us of the 6.05 us half clock | Not landed: BOOST lasts to XFR's fall. A shorter boost needs faster low-range settling of S under boost (CTIA) or the high-range section lifted off TP in the low range (caps, DAC park); a self-snapping restore stopped the simulator at every snap |

## 9. The packet's growth with the signal (FC10) and the kicked bias lines

Diagnosis runs: scratch copies of the packet bench's single-packet run (typical, CTIA and
array extracted, packet at clock 8, 1 nA and 19 nA a range), with S, BP, TP, VBN and VBP
of the slice with the packet (A) and the one without (B) saved; the integrals below are
arithmetic on those waveforms. Nothing here is a sign-off run.

- **What FC10 is.** While BOOST is on, S sits I/gm off VRST with the boosted gm (about
  13 uS); slice B, and the pixel between packets, sits at I/gm with the quiescent gm
  (3.4 uS). The signal thus moves S by I_SIG (1/gm - 1/gm_boost) for as long as BOOST
  lasts, and the bolometer (10 MOhm) takes the difference: at 19 nA against 1 nA, S(A) -
  S(B) was 4.4 mV higher through the high range's 4.4 us ramp and 1.3 mV higher (low
  range) for the 4 us that BOOST lasts after the ramp. The extra charge through the
  detector came to 2.5 fC of the 1.0 pC packet in the high range and 0.81 fC of the
  0.25 pC packet in the low range (0.25 % and 0.32 %); the release term (the packet is
  C_DAC (VSAT - V_S at release), architecture, "The summing node is the detector") and
  the settling below take back about 0.17 %, leaving the bench's -0.089 % and -0.139 %.
  The term grows with the boost's duration, which is also most of the boost's charge
  (8.4 pC a packet in the high range, about 0.21 uW at 10 nA, against the plan's 0.08 uW).
- **Why BOOST cannot end sooner (the low-range "ringing" of section 8).** Switching the
  boost legs kicks the shared bias lines: VBN rose 18 mV and VBP fell 29 mV at BOOST's
  start, and at its end VBP rose 21 mV and VBN fell 9 mV; they recover over 5-10 us
  (still 5.2 and 3.2 mV off at the packet bench's read point, 108.7 us). In weak
  inversion an 18 mV step on VBN changes every VBN-biased current by a factor of about
  1.7, so S and VOUT wander for microseconds after the ramp; that is what the low
  range's slow "ringing" was. With the CTIA's boost legs fed from an ideal copy of VBP
  and VBN (diagnosis only), the lines moved 3-7 mV at BOOST's start and settled within
  0.1 mV by 4 us; S settled 2 us after the boost's start and stayed there; the kick at
  BOOST's end remained (18 mV on VBN), from the DAC's and the folding sinks' switched
  drains.
- **What it means in the array.** The lines are shared by the 256 pixels of a column, and
  only the pixels that take a packet kick them: each pixel's packet and settling then
  depend on how many others take one at the same clock. A column's line carries 256
  pixels' gates behind the bias block's diode of about 1 uS, a time constant of the order
  of 100 us (an estimate from the gate areas), so such kicks would add up over clocks
  rather than recover within one. A fix therefore has to keep the charge off the line
  (legs that do not swing their gate's neighbours, or a bias held on a capacitor in each
  pixel), not only recover it faster. This crosstalk is not yet
  simulated (no multi-pixel bench).
- **Tried, not kept.** The boost legs' units resized to the same W/L at L = 1 um
  (0.62/1 um for each 5/8 um unit), to cut their gate-drain coupling: the kick on VBP
  fell to 6 mV but the short devices' currents no longer kept the sinks above half the
  boosted tail, and S was thrown 136 mV (the CTIA slewed). Recorded attempts on FC10:
  (1) BOOST ended once BP settled (section 8); (2) this resize; (3) below.
- **The held bias, tried on the extracted netlist (diagnosis, not landed).** The boost
  legs' gates on nodes of their own, joined to VBP and VBN by a minimum switch each
  that opens while BOOST is on (scratch copy of the extracted CTIA; the drawn layout
  does not have it): the shared lines moved 4 mV at BOOST's start and were back within
  0.1 mV 2 us later, S settled about 3 us after BOOST's start and then held (1.7-2.4 mV,
  the signal's term above), and at the packet bench's read point the lines were 0.04
  and 0.42 mV off (against 5.2 and 3.2 mV). The held nodes themselves took +29 and
  -43 mV, the same at every packet; the reconnection at BOOST's end still kicked the
  lines by 13 and 21 mV for about 3 us, so the switches should close only after the
  legs have turned off. This is the fix to draw; it is the third recorded attempt.
- **Fix to build.** Keep the switching charge off the shared lines: the boost legs' bias
  held on a small capacitor in each pixel, connected to the line only between packets (so
  a kick lands on that pixel's own node and is undone when BOOST ends), or boost legs on
  lines of their own that nothing else loads, with the column line's kick budgeted; then
  end BOOST by the DAC's own timing once S has settled (about 2 us in the low range),
  which shortens the FC10 term and the boost charge together. This changes the CTIA's
  drawn layout and the pixel's ports, and is not yet done.

## 10. The sign-off's cost

CI may run on two cores, so its simulations must sum to at most 180 CPU-minutes; the
run before this cut took 181 minutes of user time in all. The packet bench is most of
it (six runs, 11 to 20 CPU-minutes each).

| failure | cause | fix |
|---|---|---|
| A packet run costs 725 s at typical, high range (1213 s at slow, low range) | `tran 10n` with no maximum step forces about 1,214 points through every quiet clock, two thirds of the bench; each packet clock takes about 1,650 points, 200 of them rejected (rusage per clock of a scratch copy) | Not cut. A 200 ns maximum step took 24-28 % of the CPU, but moved the packet figures by up to 3 % of their limits (enough to flip the low range's last packet at typical from +0.302 to +0.298 %) and stopped on the timestep stall at node HIR at the packet's closing edge (typical, high range, 102.913 us; slow, low range, 97.110 us) |
| A 50 ns maximum step (about half the CPU: 291-358 s a run against 808 s at typical, high range) stopped at typical in both ranges (109.25 us high, 97.13 us low) | The timestep stall (section 6) at the packet's edges | Not kept |
| A shorter timeline (reset to clock 1.5, a two-clock precharge at twice the current, the packet at clock 4; about 30 % fewer points) stopped at node HIR | The timestep stall (section 6) at the packet's closing edge, typical, both ranges (115.15 us high, 54.6 us low): any change of the trajectory moves where it strikes | Not kept; the bench keeps its timeline. The cut is taken elsewhere: the conversion's skimming trim leaves out the two VDDSK runs it does not use, and the comparator's mismatch rows take 3 samples a corner in place of 4 |
| The packet bench still cost about 110 CPU-minutes over its six runs | As above | Each run starts from the operating point in reset (three clocks earlier), the four-packet run leaves out the slice without packets, and three phase-shifted sinusoids on 1 pF, connected to nothing in the circuit, hold the step near 15 ns from 0.5 us before each packet's opening edge to 2 us after its closing edge; elsewhere the step follows the circuit up to 200 ns. 23.2 CPU-minutes over the six runs, every row within 0.004 points of the old bench, and within 0.001 points of the same bench at reltol 1e-5 (typical, high range). Pacing only 1.5 us about each edge moved four packets by 0.017 points; a single-phase pacer rejected 591 steps a window against 66 for three phases. Five versions stalled at node HIR, each at another place (60.7 to 121.4 us), which any change of the trajectory moves; the kept one passed all six |
| The stand-in's whole frame was killed by the 30-minute wall-clock guard of every ngspice run, and CI failed with the design unchanged (1800 CPU-seconds alone, then 1862.8 s for the whole frame, against 1008-1182 s where it was recorded) | The run's end depended on the machine's speed and load, and this machine took 31 ms a timepoint against 17-20 | The frame is bounded by 200,000 accepted timepoints (`stop after`), about three times a whole frame at 10 nA; a frame cut there fails as a stop, and a 3-hour wall guard is left only against a run hung inside one step. CI green on commit c2eb957 |
| CI took 213.7 CPU-minutes on a slower machine, above its 180 (commit c2eb957) | The stand-in's whole frame ran in CI (31 CPU-minutes there), though a frame's budget in CI is 10 (design review, RV4), and every run costs 1.6 to 2 times what it did on the machine where the budget was first met | The stand-in's frame is `make standin`, outside CI, with its results recorded in the README (26.0 CPU-minutes on this cut, code 1903); the CI run of commit d3479e3 took 161.3 CPU-minutes with the flow bench failing at once, about 165 with the flow |
| Every script's simulator run had a wall-clock time-out of 300 to 1800 s, so a run's pass could depend on the machine's speed and load, as the frame's had | Limits by seconds | Every transient that the scripts write has `stop after N` before its `tran`, about twenty times the accepted timepoints it takes, and a run cut there fails (tests/test_tran_bounds.py); the wall-clock time-out is an hour, a guard against a hung process only. The model's figures at typical, high range, came out equal to the run before the change |
| The sequencer's flow bench failed in CI with "No rule to make target 2_1_floorplan.sdc" and passed when run alone | `make test` runs its targets with -j2, and make passes its job flags to every make below it through MAKEFLAGS: the stock flow's makefile ran its targets in parallel, which it is not written for (reproduced with MAKEFLAGS=-j2) | The flow bench removes make's job variables from the flow's environment (tests/test_logic_flow.py); passed under MAKEFLAGS=-j2 |

## 11. A frame that runs

The whole-frame bench (conv) runs at transistor level only the blocks that must be
transistors: the sequencer is replayed from its own RTL run as digital events
(d_source), the column drivers are bridges with the delay and drive their transistor
cells show into the same line in a short run at the same corner, the row lines are
digital nodes with the row driver's delay, and the logic that acts in the frame runs as
ngspice's own event-driven models, which take back their events when the analog solver
rejects a step: the pixel's logic (decision latch, packet gate, counter) and the DAC's
sequencing with its shifter and the complements of INT, HIR and the packet trim
(cells/event/dacseq.spice, each switch gate after the delays the transistor sequencing
shows at the same corner). The static pins' shifters, which do not act in the frame, are
their held outputs. Every analog block and switch stays at transistor level, the CTIA,
array and comparator extracted. The event models pass the counter and latch benches' own
vectors (counter_event, declatch_event). Each attempt below is a run of conv at typical
with the kit's models; the stop is where ngspice printed "timestep too small".

| attempt | stop (kit's models) | cost | kept |
|---|---|---|---|
| 1. Drivers as bridges into analog line nodes, the pixel's logic at transistor level, supplies ramped from zero, reset held 400 us | 42.3 us, in the bias settling with reset held, node ibias (high range) | 48 s | no: the logic at transistor level stops before the frame starts |
| 2. As 1 with the logic as event-driven models | 1604.8 us, clock 99, 0.14 us after the posedge (high range) | 724 s to the stop, 276 timepoints a clock at 26 ms each | no: each 1.2 V row line was an analog RC node read only by event models, and its edges cost about 100 timepoints a clock |
| 3. As 2 with the row lines digital | 714.8 us, clock 25, 8 ns before the negedge, cause unrecorded (high range) | 152 s to the stop, 130 timepoints an ordinary clock and 600 a packet clock | the line model is kept |
| 4. As 3 with `set xtrtol=7`, the analog default, in place of the 1 that XSPICE devices force | 0.26 us, in the supply ramp | | no: on the scratch models over 40 clocks it took half the timepoints but the frame was wrong (packets at clocks 6, 10, 16 in place of 13, 21, 30; VOUT fell to 0.13 V), so trtol 1 is kept for accuracy |
| 5. As 3, started from the bench's operating point in place of the supply ramp: gmin and source stepping diverge on the kit's models from zero, so the operating point of the same circuit on the scratch models is given to the kit's models as .nodeset (a start for Newton only); the kit's models then solve it with no stepping | high range 375.4 us (clock 30.5, node ibias); low range 139.2 us (clock 11, cause unrecorded) | 73 s and 16 s to the stop | yes: the bench as it stands |
| 6. As 5, with every Newton iterate beyond 4.5 V on a device printed by a probed scratch build of PSP103 (diagnosis only; its stops fall elsewhere) | diverged attempts, most of them recovered, at almost every CMPh edge in the comparator and at each packet's edges in the DAC's delay chains; of eight stops with the signal moved by 1e-5 of itself (six low range, two high), four were a comparator decision and four the DAC's sequencing at a packet's start or end. In each comparator stop the step after the CMPh edge was 49.6 ns, a tenth of the 496 ns step before the edge, which ngspice takes after a breakpoint; the bridge's edge is no breakpoint, so one Newton solve took the whole decision | 15 to 30 s each | no: diagnosis |
| 7. As 5 with step marks: a source whose corners are breakpoints 2, 4, ... 512 ns after each edge of RST, INT, CMP and XFR (`simulate.step_marks`) | low range 151.5 us, in the DAC's delay chains at a packet's start; in the probed build no comparator device diverged again over 2.5 ms | | kept |
| 8. As 7 with the DAC's sequencing and its shifter as event-driven logic, gate edges of 1 ns | low range 151.6 us, the BP mirror's enable (XLE onto XLS's drain) turning on within the 2.4 ns step after BPU's edge | 26 s to the stop | no |
| 9. As 8 with gate edges of 5 ns (the transistor sequencing's are 0.2 to 0.6 ns) | none: both ranges ran to the end, low range 1919 (N 29, L 63), high range 1903 (N 29, L 47) | 81,839 and 81,834 timepoints, 668 and 663 CPU-seconds | yes |
| 10. As 9 with the ten static pins' shifters as their held outputs, their leakage from a transistor run of one shifter held high and one held low | none: the same codes | 81,769 timepoints and 455 CPU-seconds (low range) | yes |
| 11. As 10 with marks at 2, 8, 32, 128 and 512 ns in place of nine at 2 to 512 ns, and the step limit at 2 us in place of 0.5 us (each tried alone first at three corners, high range, with the same codes) | none at any corner in either range; the same codes but for 1830 in place of 1829 at slow, low range | 67,304 to 69,412 timepoints and 335 to 349 CPU-seconds a frame | yes: the bench as it stands |

With attempt 9 the same bench ran to the end at slow and fast in both ranges too, 80,930
to 81,537 timepoints and 556 to 641 CPU-seconds a frame; the codes of every corner are
in the README's results. The short transistor run that measures the pixel's logic energy
had stopped at fast at its first counts (60.5 us, node cnt); with step marks after each
of its sources' edges it runs at every corner. In two block benches the marks did not
cure the stall, and they were not kept there. The drawn comparator's bench (cmp_alone),
whose steps are already at most 20 ns with 5 ns clock edges, had stopped at the crossing
ss_cold_hi (5.0 us, node rsth); with marks after each CMPh edge it ran there with no
wrong decision, but stopped at ss_bcs (186.6 us, node vrst), which it had passed
without them. The transistor counter bench with marks after each half-clock edge ran to
829.4 us in place of 454 us and stopped at node scka (dr5_dr6_counter).

Without the static pins' shifters the frame has about 180 PSP devices and costs 5 to 6 ms
a timepoint. A switch gate's edge sets no figure of the frame, so the event model's 5 ns
edges change no row; the packet bench and the model's packet runs keep the transistor
sequencing.

| failure | cause | fix |
|---|---|---|
| With the DAC split into its sequencing and its switches, the packet bench stopped at typical in the high range (97.1 us, node hir; CI run of commit a85d2a3), which it had passed in every run before | The split put the control lines' complements after the delay chains, so the flattened netlist, and with it the trajectory, changed; the stall of section 6 then fell on a packet edge | The sequencing subcircuit holds the complements too, so `dac` flattens to its devices in the order of the single subcircuit it was, and the block benches run as before; the frame takes the complements from the event model |

## 12. The model's block runs

The model's parameters come from short runs at each corner (`scripts/model_params.py`):
the skimming trim, one slice of the pixel taking packets at three signals and the last
packet with INT low, the comparator's thresholds through its CDS capacitors with the CTIA
driving VOUT, and .noise of the detector, skimming source, CTIA loop and DAC switches.

| failure | cause | fix |
|---|---|---|
| At the default reltol the packets came out 0.25 % larger, and about half the packet runs stopped on the timestep stall | Too coarse a step across the packet's edges | reltol 1e-4: packets within 0.012 % of reltol 3e-5 at typical in both ranges |
| Packet runs stopped at node VRST after a packet's closing edge (6.9 us at the default reltol; 30.2 us at 1e-4, typical, low range) | The stall of section 6 | PKh driven through the pixel's own ls_up, and breakpoints every 20 ns for 240 ns after each packet edge, which halved the Newton iterations a point (11 to 4.5); no stop in ten full runs since |
| The comparator decided a compare 16 mV below its threshold as 1 at the default reltol | The decision in coarse steps, as in section 3 | reltol 1e-4 for the thresholds |
| The operating point of the integrating state for .noise failed at fast | The integrating state has no DC solution of its own | Noiseless 1e15 H feeds hold VOUT - S and the floating CDS inputs at DC; the state at the end of a packet has none under any variant tried, so its sampling noise is taken equal to the one between packets |
| S settles for tens of microseconds after the operating point, a packet or an INT edge | The loop's slow pole through the 10 MOhm detector | Each packet is read from lines fitted 30 us later, with a bend check |
| The skimming noise is 0.23 LSB and the CTIA's 0.39 LSB at 19 nA, typical, against the architecture's 0.08 and 0.02 | The shared bias block gives 2.2 of the skim's 3.65 fC; the CTIA's part is the input pair's flicker noise below 100 Hz turned into current by the detector | Not changed: the SNR is 76.0 dB at typical against the 72 dB row, and misses its 77 dB stretch |
| VOUT steps +3.6 mV (high range) and +15.6 mV (low range) when CDS sampling ends, at typical | The reset switch's charge, on the edge that ends sampling (the architecture's note on CDS) | An offset of the code that the skimming trim takes up; the thresholds follow the interface and the model starts VOUT at zero, so the model reads about 0.23 LSB (high) and 1.0 LSB (low) apart from the transistors on this account; the block run prints it as v_reset_step |

| failure | cause | fix |
|---|---|---|
| A model run took about 165 CPU-seconds in Icarus | The model stepped clock by clock, and each Icarus function call costs microseconds | Without noise the first-order loop's count is the integrated swing above the threshold, in packets, rounded up, so the noiseless path is a closed form; a test holds it to the clock-by-clock path over 400 inputs up to 85 nA; 5 to 13 CPU-seconds a run |

## 13. The sequencer's bench and flow

| failure | cause | fix |
|---|---|---|
| The sequencer bench's first pixel read L = 0 in every conversion | It took its decision at the instant CMP rose at k = 269, while CLR was still falling on the same edge, so the counter was still held clear | The bench's pixel samples VOUT at CMP's edge and latches the decision 10 ns later, as the StrongARM and the latch do; the same-edge margin in the transistors is listed in pending (clr_cmp_edge) |
| The flow took 5.8 CPU-minutes | The platform's routing tracks miss the cells' grid | Tracks on the cells' pitch (0.48 um in x, 0.42 um in y, Metal1 to Metal5) and a third of each layer held back (`flow/nyalux_seq/make_tracks.tcl`, `fastroute.tcl`): 3.5 CPU-minutes |
| The gated strobes CMP, XFR, CNT and SCK were not timed against glitches | OpenSTA infers a clock-gating check only where the gated clock reaches a register, and these end at output ports | `flow/nyalux_seq/strobe_checks.tcl` adds the enable's setup and hold against the gating edge; the thinnest is the CMP gate's hold at fast, 0.112 ns with the 5 % derate (logic_flow, this cut) |
