.. ============================================================================
.. design_review.rst  Failing cases found in the plan, and their fixes
.. ============================================================================

Nyalux design review
====================

The plan was reviewed before any circuit by reviewers who had no part in it and
worked concrete cases through it. A second reading of the plan added three cases.
Each row below gives the failing case, its severity, the fix and the test or run
that covers it. The results of those runs are kept in the review table,
"Nyalux review results", section 1.

First review
------------

The table below lists the cases of the first review.

==== ======================================================== ======== ============================================================ ===========================================
Id   Failing case                                             Severity Fix                                                          Covered by
==== ======================================================== ======== ============================================================ ===========================================
DR1  C_DAC's plate returning to VRST hands the packet back,   serious  Two-phase transfer with a top-plate switch: TP on S only     packet bench (four packets), conv
     so every compare fires after the first crossing                   during a packet, BP back to VRST only after TP has left S
DR2  1.2 V controls cannot switch 3.3 V devices               serious  Every control of a 3.3 V gate through a level shifter        shifters bench, conv with every shifter
DR3  Packets taken while INT is high lose charge through the  serious  Decision-gated BOOST during each packet, TP released under  packet bench, conv; the model's DNL later
     detector; the last one does not; the packet grows with            BOOST, C_DAC sized so the trim centre covers the loss
     the signal
DR4  A 0.45-0.6 nA skimming step is too coarse for the low    serious  0.2 nA step, +-3.1 nA span, code with the smallest          skim_trim with mismatch, conv in the low
     range                                                             residual >= 0                                                range
DR5  12-bit code clips at the -10 % capacitor corner          serious  Seventh packet bit, D = 64 N + L exact to 8191               counter bench; the model's INL later
DR6  One clear for both stages loses the over-range flag      serious  N shifted out before the stage-2 clear; both stages         counter bench
                                                                       saturate
DR7  0.75 uW of CTIA cannot give 3 uS and source the ramp     serious  1.0 uW, gm >= 3 uS at 70 C, branches >= 35 nA, C_L <= 0.1 pF ctia_op bench, detnode, conv
DR8  The power bench counts the whole shared bias block       serious  Bias and column drivers on their own sources, counted at    conv's power parts
                                                                       1/256
DR9  Noise arithmetic; rms code measured against the line     moderate rms code about the mean of seeded frames                     the model's SNR later
DR10 Whole conversions at every corner against CI's time      moderate Time one conversion first; the sequencer in d_cosim         conv's run time
DR11 VTH undefined while C_REF samples                        serious  VTH = VRST during reset                                      conv's stage-1 decisions
==== ======================================================== ======== ============================================================ ===========================================

Second review
-------------

The table below lists the cases of the second reading of the plan.

==== ======================================================== ======== ============================================================ ===========================================
Id   Failing case                                             Severity Fix                                                          Covered by
==== ======================================================== ======== ============================================================ ===========================================
R2.1 BP's 2 V edge through C_DAC throws S by about 1.5 V; the serious  BP driven through a current-limited switch so that C_DAC's  packet bench (k_p, last-packet difference)
     CTIA slews even with BOOST and the detector takes 4-9 %           current stays below what BOOST sinks
     of the packet
R2.2 VTH leaves VRST on the clock edge that ends C_REF's      serious  RST falls at mid-clock (3.5 T); VTH moves to VMID half a     conv, shifters bench (column driver delay)
     sampling, so a late RSTh stores a 1 V error                       clock later (4.0 T), far beyond the slowest column driver
R2.3 The last stage-1 compare fires on the edge that drops    moderate Both INT edges and RST's fall half a clock earlier: INT from conv (VOUT settling before the last compare)
     INT, before VOUT settles to the held residue                      3.5 T to 259.5 T, so the last compare gets 6 us to settle
==== ======================================================== ======== ============================================================ ===========================================
