# Nyalux review results

## 1. Design-review findings

Each finding of the design review of the plan is listed below with the test or run
that shows it, its result so far and the run that gave the result. Figures come from
schematic simulations; none is from an extracted layout or the model yet. Runs are
`signoff sim signoff/nyalux.toml BENCH --corner CORNER` unless the row says
`signoff run`. A finding whose run has not been made says so.

| finding | what shows it | result | run |
|---|---|---|---|
| DR1 packet handed back at DAC reset | packet bench: four successive packets against 4 C_DAC x 2 V | 0.004 % at typical, high range (budget 0.5 %); the low-range run at typical stops on "timestep too small" at 139.234 us (pending, 'tool:') | packet, typical |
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
| FC1 the timestep stall | the flop case with the kit's model and a probed copy; conv at three corners, both ranges | cause found, not cured (design notes, "The timestep stall"): a Newton attempt of the compiled PSP103, which has no voltage limiting, diverges, and ngspice 45 restarts every smaller step of an OSDI device from the diverged iterate. The thin-oxide trigger (the IGINV partition) is out of the pixel; the thick-oxide frame still stops within 10 us. conv rows pending, 'tool:' | tests/test_stall_cases.py; conv, typical |
| FC2 frame cost | conv prints its timepoints and CPU time, phase by phase | the counter is now 296 thick-oxide transistors in place of about 500 in the kit's scan flops; no whole frame finishes, so no frame time yet | conv |
| FC3 counter reads wrong codes | counter bench: 64, 20, 127 and 63 read in two frames | the new counter's bench stops at 466 us before any read (pending, 'tool:'); the old cell's wiring was read against the kit's cells and found right, the old bench's cause not settled | counter, typical |
| FC4 two IBIAS models | every deck includes benches/ibias.inc, 1 uA with 100 MOhm to ground | done: skim_trim, bias, the CTIA benches and conv include it | all benches |
| FC5 trim without the CTIA's offset | skim_trim on the pixel: ctia, caps, dac and cmp in the loop, code chosen by VOUT's slope at zero signal, C_eff from a known 2 nA | residual 0.066 nA typical; mismatch samples include the CTIA's devices (see DR4) | skim_trim, typical and slow, 8 samples |
| FC6 bias settling | bias bench: a column of 256 skim sources, supplies ramped from zero; conv holds reset for 400 us and prints VSKP at the frame's start and end | the skimming current settles 11.3 to 11.6 ms after power-up (2.8 frames); conv's figure waits for a finished frame | bias, three corners |
| FC7 the CDS load | ctia_loop, packet, detnode and ctia_op load VOUT with the comparator itself | phase margin 58.5 deg high and 66.2 deg low at typical (was 64.9 and 65.3 with C_CDS to ground); CIL and CIH keep their size, the last packet staying within 0.3 % at typical | ctia_loop, packet, detnode, typical |
| FC8 power with boost and slow edges | packet bench prints the boost's and the DAC's charge per packet | DAC about 20 pC a packet from VDDA, boost 9.3 pC; an attempt that ends the boost at VSAT stalled and is not landed (pending) | packet, typical |
| FC9 skimming reference supply | skim_trim with VDDSK 10 mV above and below VDDA | residual moves by 0.0006 nA (typical), 0.0002 nA (slow) and 0.0024 nA (fast) | skim_trim, three corners |
| FC10 packet grows with the signal | packet bench, 19 nA against 1 nA | -0.108 % high and -0.118 % low at typical (budget 0.1 %, pending); the boost changes S's offset from the signal for its 6.1 us | packet, typical |

## 3. Cases of the second reading

| case | what shows it | result | run |
|---|---|---|---|
| BP's 2 V edge makes the CTIA slew | packet bench with the current-limited BP (about 0.28 uA, 4 us ramp) | k_p 1.02 % high, 1.61 % low, far below the 4-9 % of the hard edge | packet, typical |
| VTH leaves VRST as C_REF's sampling ends | frame: RST falls at 3.5 T, VTH moves at 4.0 T; column driver delay | RST falls at 3.5 T in the RTL; 6 us of hold against a slowest column driver of 4.0 ns | test_sequencer_frame, shifters at slow |
| last stage-1 compare before VOUT settles | frame: INT falls at 259.5 T, the last compare is at 260 T | INT falls at 259.5 T and the last stage-1 compare comes at 260 T, 6 us later; not yet shown in a whole conversion | test_sequencer_frame |
