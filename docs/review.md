# Nyalux review results

## 1. Design-review findings

Each finding of the design review of the plan is listed below with the test or run
that shows it, its result so far and the run that gave the result. Figures come from
schematic simulations; none is from an extracted layout or the model yet. A finding
whose run has not been made says so.

| finding | what shows it | result | run |
|---|---|---|---|
| DR1 packet handed back at DAC reset | packet bench: four successive packets against 4 C_DAC x 2 V | 0.009 % to 0.121 % over five corner and range runs (budget 0.5 %); the run at typical, high range stops on a too-small time step (pending) | packet in `signoff run`, three corners |
| DR1 (whole conversion) | conv at typical, stage-1 decisions | packets taken and returned as planned in the first 12 clocks (VOUT 2.04 V to 1.27 V in one packet); no whole frame has finished | conv, 12-clock debug run at typical |
| DR2 1.2 V controls on 3.3 V devices | shifters bench: swing and delay of ls_up, ls_dn, column driver | 100 % swing at every corner; column driver 2.4 to 3.1 ns | `signoff sim ... shifters`, three corners |
| DR2 (every shifter at transistor level) | conv | every control of a 3.3 V gate goes through ls_up or a column driver in the conv deck; no whole frame has finished | conv |
| DR3 packet loss, last packet, packet growth | packet bench: k_p, last against ordinary packet, 19 nA against 1 nA | k_p 1.0 % high, 1.55 % low; last packet -0.096 % to +0.174 %, but +0.332 % at slow, low range (budget 0.3 %, pending); 19 nA against 1 nA -0.072 % to -0.211 % (budget 0.1 %, pending) | packet in `signoff run`, three corners |
| DR4 skimming step | skim_trim at every corner with 8 mismatch samples | step 0.196 to 0.205 nA without mismatch; worst residual 0.206 nA of 24 samples (limit 0.4) | skim_trim, three corners, 8 samples |
| DR5 over-range at the capacitor corner | counter bench with 64 and 130 counts; the model's INL at fast | counter bench stops on a too-small timestep before any read (pending); model not built | counter |
| DR6 over-range flag lost at the stage-2 clear | counter bench: N read before the clear, saturation in both stages | as DR5: no result yet (pending) | counter |
| DR7 CTIA budget | ctia_op: gm and output branch at every corner; detnode | gm 3.02 uS at 70 C, branches 42.6 nA or more; detnode 0.112 mV worst | ctia_op, detnode, three corners |
| DR8 power count | conv: cell VDDA and VDDD, 1/256 of the bias block and the column drivers, each printed | the conv bench prints each part; no whole conversion finished, so no figure yet | conv |
| DR9 noise arithmetic | the model's SNR with each noise part | not built; skim noise from .noise is 3.96 fC rms over T_INT (an estimate), 0.25 LSB in the high range against a 0.08 LSB budget | scratch .noise run of skim, typical |
| DR10 CI time | time one conversion before the other benches | 12 clocks took 249 s at typical (about 600 timepoints a clock); a whole frame runs for hours, so conv is bounded in CI and pending | conv, 12-clock debug run |
| DR11 VTH during reset | conv: stage-1 decisions at 10 nA | the first compares in the 12-clock run decided as expected after reset; the whole frame did not finish | conv, 12-clock debug run |

## 2. Cases of the second reading

| case | what shows it | result | run |
|---|---|---|---|
| BP's 2 V edge makes the CTIA slew | packet bench with the current-limited BP (about 0.28 uA, 4 us ramp) | k_p 1.0 % high, 1.55 % low, far below the 4-9 % of the hard edge; the last packet matches within 0.17 % | packet, typical |
| VTH leaves VRST as C_REF's sampling ends | frame: RST falls at 3.5 T, VTH moves at 4.0 T; column driver delay | RST falls at 3.5 T in the RTL; 6 us of hold against a slowest column driver of 3.05 ns | test_sequencer_frame, shifters at slow |
| last stage-1 compare before VOUT settles | frame: INT falls at 259.5 T, the last compare is at 260 T | INT falls at 259.5 T and the last stage-1 compare comes at 260 T, 6 us later; not yet shown in a whole conversion | test_sequencer_frame (the RTL in Icarus) |
