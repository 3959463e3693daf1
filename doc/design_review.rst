Design review
=============

The architecture was reviewed before any circuit was designed. The reviewers had the
specification, the architecture and the kit notes, worked concrete cases by hand and
reported only faults they could show with a failing case. No simulation was run for the
review itself. The table keeps each finding in our words, what we changed, and the
bench or row that now covers it. Rows marked "own" are rows of signoff/eripa.toml that
the specification does not name. Figures quoted here come from the schematic benches at
tt_1v80_27C only; the corner runs come later.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The hold loop at the peak. X integrates the current error and M3 carries only
       the discharge current there, so the second pole (gm3 over the capacitance on T)
       sits far below the loop's crossover. The phase margin is a few degrees and the
       ringing is stored on the hold capacitor as overshoot.
     - serious
     - IL_low keeps M3 conducting up to the hold instant. X has a clamp, and M3's drain
       current is limited. A series RC at X is the next step if the margin stays low.
     - holdloop bench (row hold_stability) at IL_low and IL_high, 30 and 300 mV; hold
       bench capture error against a clean current
   * - 2
     - Headroom of X at ss, 1.62 V, −40 C and 300 mV. With standard-Vt M1a and M3, X
       rises to within 50 to 190 mV of vdd and clips the rectifier's cascoded output.
     - serious
     - M3 and the M1a family are nfet_01v8_lvt. X must stay 0.35 V below vdd.
     - hold bench prints hold_x_headroom_v; own row hold_headroom at every corner;
       transfer rows at ss
   * - 3
     - Droop in a late hold instant. T falls at IL/CT while the hold instant lags the
       peak, which makes the output 6 to 23 % low and moves the gain between corners.
     - serious
     - IL has two levels timed by pol. IL_high flows from the start of tracking to the
       zero crossing, IL_low from there to the hold instant. The control edges come 0 to
       30 degrees after the peak of vid; the hold block then waits 13 to 16 ns for the
       lagging rectifier (case S3), and IL_low, a sixteenth of IL_high, keeps the droop
       in that time small.
     - accuracy_typical and accuracy rows; ctrl bench lateness (own rows
       control_lateness_min, control_lateness_typical and control_lateness_max);
       timing bench (own row hold_timing_margin)
   * - 4
     - Ripple at 6.78 MHz from mismatch. Holder A takes the positive peaks and holder B
       the negative ones, so any difference between the two paths appears at the
       carrier frequency. Mirrors sized for speed give 3 to 5 % before filtering.
     - serious
     - The asymmetry budget is 4 % of full scale before the output filter, and the
       output has two RC sections for 8x attenuation.
     - ripple row; ripple_mismatch row (10 fixed seeds); a 50-seed make target (not
       built yet, listed in signoff/pending)
   * - 5
     - OTA linear range at ss and −40 C with high resistors. The tail current falls to
       0.72 to 0.78 of typical and 300 mV compresses by 5.6 %.
     - serious
     - It = 40 uA with output mirrors of ratio 0.5, so It·2Rs stays above 450 mV at the
       slow cold corner.
     - ota bench prints the compression at 300 mV; transfer_error and accuracy rows at ss
   * - 6
     - Rectifier inputs at 300 mV. A diode-connected input cannot sink the reversed OTA
       current, so the node falls about 0.5 V for half of each cycle.
     - serious
     - Class-AB bidirectional inputs that stay within 100 mV of their rest voltage.
     - rect bench prints the input excursion at 30 and 300 mV; own row rect_excursion
   * - 7
     - Carrier loss. Without a carrier the control paths stop, the holder in hold never
       returns to T, and the output stays near full scale for milliseconds.
     - serious
     - A timer in the control block raises lost after about 0.5 us without an edge. Both
       holders then join T with IL_high.
     - carrier_loss bench, own row carrier_loss
   * - 8
     - Wake-up overshoot. With T grounded and the OTA running, X charges to near vdd, and
       M3 slews T far past its value when the clamps open.
     - serious
     - X is clamped with T until bias_ok, and M3's drain current is limited.
     - wakeup row; the wakeup bench also prints the overshoot
   * - 9
     - Bias scaling. The unit current goes as 1/(μR²) and the signal as 1/R, so IL falls
       at ss cold (slow release) and the rectifier's rest current rises at ff hot (the
       30 mV point falls into the dead zone).
     - serious
     - Each bias current is sized at the corner where it binds: IL_high at ss cold, the
       rectifier's rest current under 0.1 uA at ff hot.
     - release row at ss; transfer rows at ff; own row rect_ires
   * - 10
     - Release without the gate load. The gates of M1a and the copies add about 0.4 pF to
       T, so the decay is 1.8 times slower than IL/CL alone.
     - serious
     - The decay rate is IL_high over all of the capacitance on T.
     - release row
   * - 11
     - Control paths at 30 mV. Only about 26 mV reaches the first inverter output, so a
       10 mV trip mismatch in the next stage moves the hold instant by about 24 degrees
       and at 2.4 sigma a path stops toggling.
     - serious
     - Each gain stage is AC-coupled and self-biased.
     - ctrl bench at 30 mV over 10 fixed seeds (own row control_lateness_mismatch)
   * - 12
     - Supply edges. A 50 mV, 5 ns supply step moves the first inverter output before its
       loop re-centres, which can swap the holders for a moment at 30 mV.
     - minor
     - The holders swap only when both control paths have changed (see case S1 below).
     - supply row
   * - 13
     - Output offset. Below |i| = Ires both rectifier halves conduct, so the output at
       zero input is Ires·RL.
     - minor
     - The rectifier's rest current is held under 0.1 uA.
     - own row rect_ires; accuracy rows; carrier_loss prints the output with no carrier

Two proposals were not taken. A fast tracking node copied onto the hold capacitors by a
one-way follower (for finding 1) stays a fallback, because such a follower overshoots by
several thermal voltages at a vanishing current unless a matched pull-down flows, which
brings the droop of finding 3 back. Raising IL for 0.5 us after wake-up (for finding 8)
is covered by IL_high, which already removes an overshoot within a few cycles.

Cases of the second review
--------------------------

A second reading of the plan, also without simulation, gave three cases. Each was checked
by the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A supply edge that toggles one control path alone swaps the holders, so the
       holder in hold joins T in the middle of a cycle.
     - serious
     - The hold block's latch changes state only when vc1 and vc2 have both changed.
     - supply row; hold bench
   * - S2
     - The supply bench placed every edge at one phase of the carrier, so the worst
       phase could be missed.
     - serious
     - The supply bench repeats the run with the wave delayed from 0 to 30 ns in 5 ns
       steps. Successive edges of the 1 MHz wave fall 0.39 carrier periods apart, so
       each edge polarity is placed every 5 ns or closer over the half period, and the
       worst run is reported.
     - supply row (disturbance_pct is the worst of seven delays)
   * - S3
     - The hold instant was timed against the peak of vid, while the hold captures the
       peak of irect, which lags vid by the rectifier's delay. A control path with
       little lateness would end tracking before the current's peak.
     - serious
     - The hold block delays vc1 and vc2 by four long inverters, so the holder is
       released after irect's peak and after the tracking loop has reached it. The
       margin between the track switch opening and irect's peak is measured with the
       rectifier, control paths and hold block together.
     - timing bench, own row hold_timing_margin
