# Nyalux review results

## 1. Design-review findings

Each finding of the design review of the plan is listed below with the test or run
that shows it, its result so far and the run that gave the result. Figures come from
schematic simulations; none is from an extracted layout or the model yet. Runs are
`signoff sim signoff/nyalux.toml BENCH --corner CORNER` unless the row says
`signoff run`. A finding whose run has not been made says so.

| finding | what shows it | result | run |
|---|---|---|---|
| DR1 packet handed back at DAC reset | packet bench: four successive packets against 4 C_DAC x 2 V | low range, CTIA and array extracted: -0.367 % at typical, -0.359 % at slow, -0.391 % at fast (budget 0.5 %), the runs that stopped on the first cut's schematic now run through; high range 0.004, 0.030 and 0.016 % on the first cut's schematic | packet, three corners, low range |
| DR1 (whole conversion) | conv at typical | no whole frame finishes (the timestep stall, FC1) | conv, typical |
| DR2 1.2 V controls on 3.3 V devices | shifters bench: swing and delay of ls_up, ls_dn and the column driver, ls_up also at VDDD 1.08 V with VDDA 3.6 V | 100 % swing at every corner; column driver 2.7 to 4.0 ns; ls_up at 1.08 V / 3.6 V 1.9 to 2.8 ns | shifters, three corners |
| DR2 (every shifter at transistor level) | conv | every control of a 3.3 V gate goes through ls_up or a column driver, and the 1.2 V controls through the thick-oxide row driver; no whole frame finishes | conv |
| DR3 packet loss, last packet, packet growth | packet bench with the comparator as VOUT's load | k_p 1.02 % high, 1.61 % low; last packet -0.037 % high, +0.112 % low (budget 0.3 %); 19 nA against 1 nA -0.108 % high, -0.118 % low (budget 0.1 %, pending) | packet, typical |
| DR4 skimming step | skim_trim on the pixel with the CTIA in the loop, 8 mismatch samples a corner | residual 0.066, 0.166 and 0.116 nA at typical, slow and fast; 8 slow samples 0.001 to 0.139 nA; 7 of 8 typical samples 0.004 to 0.153 nA, the 8th stops (pending, 'tool:') | skim_trim, three corners, 8 samples |
| DR5 over-range at the capacitor corner | counter bench with 130 counts (saturates at 127); the model's INL at fast | the thick-oxide counter bench stops at 466 us before any read (pending, 'tool:'); model not built | counter, typical |
| DR6 over-range flag lost at the stage-2 clear | counter bench: N read before the clear, saturation in both stages | as DR5: no result yet | counter |
| DR7 CTIA budget | ctia_op: gm and output branch; detnode with the comparator as load | gm 3.43 uS, branch 44.4 nA, gain 82.3 dB at typical; detnode 0.002 mV (high) and 0.115 mV (low) at typical | ctia_op, detnode, typical |
| DR8 power count | conv: cell VDDA and VDDD, 1/256 of the bias block and of the column drivers, each printed | the bench prints each part; no whole conversion finishes, so no figure yet | conv |
| DR9 noise arithmetic | the model's SNR with each noise part | not built; skim noise from .noise is 3.96 fC rms over T_INT (an estimate), 0.25 LSB in the high range against a 0.08 LSB budget | scratch .noise run of skim, typical |
| DR10 CI time | time one conversion before the other benches | no whole frame finishes; the first cut measured about 600 timepoints a clock at 40-65 ms each | conv |
| DR11 VTH during reset | conv: stage-1 decisions at 10 nA; the frame's event times | VTH stays on VRST until 4.0 T and RST falls at 3.5 T in the RTL; no whole frame finishes | test_sequencer_frame |

## 2. Findings of the review of the first cut

| finding | what shows it | result | run |
|---|---|---|---|
| FC1 the timestep stall | tests/test_stall_cases.py: the kit's flop and the pixel's counter at power-up (tests/cases/stall_counter_powerup.sp) stop with the kit's models; probed builds show every retry starting from a non-finite iterate and, in thick oxide, the diverged attempt meeting an impact-ionisation multiplication above 1; the counter runs with swimpact = 0 in a scratch copy | cause found, not cured in the design: the compiled PSP103 has no voltage limiting, a diverged attempt reaches VDS above about 6 V where SWIMPACT multiplies by more than 1, and ngspice 45 restarts every smaller step of an OSDI device from it. conv rows pending, 'tool:' naming the term. One failure listed as this stall was not: skim_trim's operating point at slow was an undriven trim leg (design notes, section 4), now cured. Stand-in (signs nothing): the whole frame on a scratch copy with swimpact = 0 ran to its end at typical (see FC2 and the README) | pytest; conv, typical; make standin |
| FC2 frame cost | conv and the stand-in print timepoints by phase and CPU time | unmet: a whole frame at typical, high range, took 84.5 CPU-minutes and 119,106 timepoints with d_cosim (stage 1: 93,394, about 363 a clock), on the stand-in's scratch models. With d_cosim, ngspice lowers trtol from 7 to 1 for its XSPICE devices; the same frame with the sequencer replayed as PWL sources keeps trtol 7 (see the README for its time). Each edge cluster takes 80-100 points at 0.05-0.8 ns; 27 % of the attempted points are rejected, and each point costs 5.2 Newton iterations of about 6.6 ms (about 700 PSP103 devices) | standin, typical, high range |
| FC3 counter reads wrong codes | counter bench: 64, 20, 127 and 63 read in two frames | not shown: with the kit's models the bench stops at 454 us (pending, 'tool:'); on the scratch copy it read 32 where 64 was due because the solver moved the stop latch to its other state within one 1.2 ns step in which none of its inputs moved (88.5 clocks in), the same unlimited Newton step; with 200 ns source edges it read 68 and 32 and stopped at 4.70 ms. The conversion's own packet count is shown by the stand-in frame | counter, typical (kit and scratch copy) |
| FC4 two IBIAS models | every deck includes benches/ibias.inc, 1 uA with 100 MOhm to ground | done: skim_trim, bias, the CTIA benches and conv include it | all benches |
| FC5 trim without the CTIA's offset | skim_trim on the pixel: ctia, caps, dac and cmp in the loop, code chosen by VOUT's slope at zero signal, C_eff from a known 2 nA | residual 0.069, 0.167 and 0.125 nA at typical, slow and fast; 8 samples a corner with the CTIA's devices in the draw, worst 0.230 nA (limit 0.4); every run solves since the unselected legs' dump was made an NMOS (design notes, section 4) | signoff sim skim_trim, three corners, 8 samples; CTIA, array and comparator extracted |
| FC6 bias settling | bias bench: a column of 256 skim sources, supplies ramped from zero; conv holds reset for 400 us and prints VSKP at the frame's start and end | the skimming current settles 11.3 to 11.6 ms after power-up (2.8 frames); in the stand-in frame VSKP is 2.354819 V at the frame's start and end | bias, three corners; standin |
| FC7 the CDS load | ctia_loop, packet, detnode and ctia_op load VOUT with the comparator itself, now its extracted layout | the CTIA benches carry the drawn comparator; phase margin 63.9 to 68.2 deg, detnode 0.069 to 0.400 mV at three corners (README) | ctia_loop, packet, detnode; CI run of 4a57efb |
| FC8 power with boost and slow edges | conv prints power with each part; the packet bench prints the DAC's and the boost's charge | stand-in frame at 10 nA, typical, high range, first-cut DAC: 2.01 uW (cell VDDA 1.99, VDDD 0.003, bias share 0.002, driver share 0.017 uW) against 1.5 uW; see the README for the reworked DAC | standin, typical; packet |
| FC9 skimming reference supply | skim_trim with VDDSK 10 mV above and below VDDA | residual moves by 0.0006 nA (typical), 0.0002 nA (slow) and 0.0024 nA (fast) | skim_trim, three corners |
| FC10 packet grows with the signal | packet bench, 19 nA against 1 nA; scratch copies of its single-packet run with S, VBN and VBP saved | unmet (-0.092 % high, -0.143 % low at typical; see the README). Cause found: BOOST moves S by I_SIG (1/gm - 1/gm_boost) for its whole 6 us and the bolometer takes the difference; BOOST cannot be shortened while its switched legs kick the shared bias lines by 18-29 mV (design notes, section 9). Three attempts recorded; the third (a bias held in the pixel for the boost legs) quiets the lines on a scratch copy and waits to be drawn | packet; scratch diagnosis runs, typical |

## 3. Cases of the second reading

| case | what shows it | result | run |
|---|---|---|---|
| BP's 2 V edge makes the CTIA slew | packet bench with the current-limited BP (about 0.28 uA, 4 us ramp) | k_p 1.02 % high, 1.61 % low, far below the 4-9 % of the hard edge | packet, typical |
| VTH leaves VRST as C_REF's sampling ends | frame: RST falls at 3.5 T, VTH moves at 4.0 T; column driver delay | RST falls at 3.5 T in the RTL; 6 us of hold against a slowest column driver of 4.0 ns | test_sequencer_frame, shifters at slow |
| last stage-1 compare before VOUT settles | frame: INT falls at 259.5 T, the last compare is at 260 T | INT falls at 259.5 T and the last stage-1 compare comes at 260 T, 6 us later; not yet shown in a whole conversion | test_sequencer_frame |

## 4. The drawn core

| item | what shows it | result | run |
|---|---|---|---|
| CTIA drawn, input pair interdigitated (A B B A) | signoff run signoff/ctia.toml: KLayout DRC, LVS, extraction, ctia_alone | DRC 0 errors, LVS match, 4039 um2, 480 fF of wiring; phase margin 60.2-64.6 deg extracted at three corners, both ranges (limit 55) | signoff run signoff/ctia.toml |
| C_INT and C_DAC in common centroid with a dummy ring | signoff run signoff/caps.toml: DRC, LVS, extraction, caps_alone | DRC 0 errors, LVS match, 6237 um2, 344 fF of wiring; packet against half the C_INT swing +0.16 to +0.24 % extracted (limit 2 %) | signoff run signoff/caps.toml |
| comparator drawn, inputs in common centroid (P N N P) | signoff run signoff/cmp.toml: DRC, LVS, extraction, cmp_alone | DRC 0 errors, LVS match (27 devices), 632 um2, 81.7 fF of wiring; cmp_alone 0 failures extracted at three corners; offset shift -3.25 to -4.25 mV (was +24 to +34 mV on the first drawing) | signoff run signoff/cmp.toml |
| planted layout fault | tests/faults/caps_centroid_unit_swapped.patch, a [[fault]] of signoff/caps.toml | LVS catches it | signoff run signoff/caps.toml |
| detnode, ctia_pm and the 10 nA conversion on the extracted core | nyalux.toml gives ctia and caps their layout keys, so every pixel bench simulates their extracted netlists | detnode 0.175 / 0.143 mV at typical (low / high range); ctia_pm and the rest from the signoff run; the conversion stops as conv_typical (pending) | detnode, typical |

## 5. Crossed corners

Each block's shortest bench once at the crossings of the specification's ranges, outside
CI (`make crossed`, benches/crossed.toml; CTIA and array extracted, the rest schematic;
one nominal run each). Crossings: ss_cold_hi (ss, -20 C, 3.6 / 1.32 V, wcs), ss_hot_lo
(ss, 70 C, 3.0 / 1.08 V, wcs), ff_hot_lo (ff, 70 C, 3.0 / 1.08 V, bcs), ss_bcs (ss,
-20 C, 3.0 / 1.08 V, bcs passives), ff_wcs (ff, 70 C, 3.6 / 1.32 V, wcs passives).

| bench (limit) | ss_cold_hi | ss_hot_lo | ff_hot_lo | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| detnode mV, low / high (<= 0.5) | 0.196 / 0.075 | 0.038 / 0.088 | 0.138 / 0.190 | 0.142 / 0.210 | 0.205 / 0.110 |
| ctia_loop worst PM deg (>= 55) | 64.4 | 65.1 | 63.8 | 63.8 | 64.5 |
| ctia_op gm uS (>= 3, DR7) | 4.06 | **2.94** | **2.99** | 4.05 | 3.003 |
| skim_trim residual nA (<= 0.4) | 0.131 | 0.020 | 0.170 | 0.166 (was: operating point failed, before the skim's dump was made an NMOS) | 0.117 |
| shifters swing % (>= 90) | 100 | 100 | 100 | 100 | 100 |
| declatch failures (0) | 0 | 0 | 0 | 0 | 0 |
| declatch failures (0), drawn comparator, +-60 mV compares / hold margin ns | 0 / 9.3 | 0 / 17.7 | 0 / 12.2 | 0 / 16.9 | 0 / 8.3 |
| bias startup error % (<= 1) / settling ms | 1e-4 / 11.25 | 1e-4 / 12.26 | 1e-4 / 11.67 | 1e-4 / 11.27 | 1e-4 / 11.65 |
| caps_alone %, low / high (+-2) | 0.24 / 0.19 | 0.23 / 0.19 | 0.23 / 0.16 | 0.23 / 0.16 | 0.24 / 0.19 |
| ctia_alone PM deg, low / high (>= 55) | 64.4 / 60.0 | 63.7 / 64.7 | 62.7 / 61.6 | 64.8 / 56.8 | 63.4 / 64.5 |
| cmp_alone failures (0), schematic comparator | stalls | **2** | stalls | stalls | 0 |
| cmp_alone failures (0), drawn comparator extracted | stalls (5.0 us, rsth) | 0 | 0 | 0 | 0 |

Missed at the crossings: DR7's gm at 70 C and 3.0 V (2.94 uS ss, 2.99 uS ff; the
weak-inversion pair's gm falls as 1/T from a fixed tail, which loses a little current
at 3.0 V; a further 40 nA tail unit or a PTAT share in the bias is the fix, not made);
cmp_alone with 2 wrong VMID decisions at ss_hot_lo on the schematic comparator (cause not established; the drawn comparator makes none there, signoff sim benches/crossed.toml cmp_alone, and ss_bcs's skim trim now solves, signoff sim skim_trim, both run on this cut). Packet at
ss_hot_lo: high range met, low range signal packet -0.141 % (missed at the locked corners
too). counter and conv stall as at the locked corners.
