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
kit's models are not edited and no figure comes from those builds).

1. A Newton attempt diverges. The compiled PSP103 has no voltage limiting, so at a fast
   edge an iterate can overshoot by hundreds of volts, and the junction and tunnelling
   exponentials then overflow to non-finite values. A probe in the model shows the
   first such iterate in the flop case and in the pixel deck.
2. ngspice 45 then retries with an eighth of the step, but an OSDI device evaluates at
   the solver's previous iterate, which is now the diverged one. The kit's own
   built-in devices would predict from their state history instead. In the probed
   flop, every retry down to a step of 6e-20 s starts from non-finite terminal
   voltages, so a single diverged attempt ends the run (tests/test_stall_cases.py).

This is why no option, tolerance or edge rate cured it, why `itl4` = 100 stops at the
same instant as 10, and why any small change of the trajectory moves the stop.

| failure | cause | fix |
|---|---|---|
| The kit's scan flop stops at 3 of 5 temperatures | In thin oxide, the source/drain partition of the gate-to-channel current (IGINV, the `x < 1e-3` switch of the series and exact forms) gives a wrong derivative where an on device's VDS settles through about 0.3 to 2 mV, and the attempt diverges | With the partition held at its series form in a scratch build, the flop ran at all 5 temperatures. The pixel's 1.2 V logic is now built of thick-oxide devices, which have no gate-channel current (IGINV = 0) and lower leakage at 70 C |
| The thick-oxide pixel, the counter and the packet bench still stop | Diverging attempts at edges and during the supply ramp (stacked nodes held only by leakage, the bias block at low supply); any one of them is fatal, as above | None found in the design. The conv rows are listed as a simulator fault ('tool:'). A run of the same circuit in segments, each started from the node voltages at the last accepted timepoint of the one before, with the sequencer replayed from its RTL, reached 678 us (clock 22 of the frame) at typical, then a segment's own start failed; it is not kept |
| The whole-frame operating point fails with every node non-finite | The same divergence during gmin and source stepping | The frame starts from zero with the supplies ramped over 1 us, and the sequencer holds reset for 400 us while the bias settles |
| A run with voltage limiting added to the scratch model stopped at its first timepoint | Not found; the attempt was dropped | Open |
