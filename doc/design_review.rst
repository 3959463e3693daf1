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

Review of the first cut
-----------------------

The first cut was read as a whole and run at the three corners. Every corner failure
traced to a current or a delay that followed absolute device parameters instead of a
ratio of like parts. The table keeps each case, what we changed, and where it stands in
the run of ``.ci/run`` on a clean clone of main of 2026-12-25, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - R1
     - Transfer gain 0.794 / 1.018 / 1.210 at ss / tt / ff. The OTA's degeneration was
       77 to 86 % effective and followed gm; the hold gain and the offsets followed
       absolute currents.
     - serious
     - The OTA's tails come from a constant-gm core of the pair's own device, the pair's
       body is tied to its source, and B = 1 with 2/(gm·Rdeg) about 0.10. Its sinks copy
       the tail line, so the output offset is a ratio of like groups.
     - own row ota_gain (0.891 / 0.906 / 0.904, met); accuracy (16.4 / 2.2 / 14.5 % at ss / tt / ff,
       open at ss and ff); own row hold_current_gain (open)
   * - R2
     - The hold instant moved with the corner and came after the next zero crossing at
       ss, through self-biased inverters on vdd and a fixed delay of four L 3 inverters.
     - serious
     - Control stages at the unit current Iu from one pbias load, so their gm follows
       1/R; the delay chain is gone.
     - control_lateness rows (met at every corner except the typical bound, 33.2
       degrees at tt); hold_timing_margin and own row hold_timing_margin_max (open)
   * - R3
     - X within 0.15 V of vdd at ss.
     - serious
     - M1a, the holder copies and M3 are W 16.
     - hold_headroom (0.431 V at ss, met)
   * - R4
     - The rect bench stopped at ss and ff; halves 13 % apart at ff; lag 48 degrees at
       30 mV.
     - serious
     - A commutated rectifier: one input stage and one output mirror serve both
       half-waves.
     - own row rect_halves (0.22 / 0.04 % at ss / tt); rect rows open at ff, where the
       output mirror's cascode is in triode
   * - R5
     - Hold-loop phase margin 15 to 43 degrees.
     - serious
     - A series RC from X to ground and IL_low four units; checked against Tian's probe.
     - hold_stability (58 / 60 / 58 degrees, met)
   * - R6
     - ripple_mismatch 3.45 %.
     - serious
     - Degenerated OTA unit groups; one rectifier path for both half-waves; holder copies
       W 16 L 2.
     - ripple_mismatch (1.65 % worst of ten, met); make mismatch (1.51 % worst of 50),
       recorded
   * - R7
     - Supply disturbance 6.77 / 2.37 / 1.49 %.
     - serious
     - The hold instant now lands near the peak at every corner; the supply path itself
       is not yet worked on.
     - supply_disturbance (3.58 / 2.00 / 3.30 %, open)
   * - R8
     - Power-down current 3.89 uA at ff.
     - serious
     - No pfet headers in the control paths, L 0.25 and L 0.5 devices where they are off
       in power-down.
     - pd_current (0.855 uA, met)
   * - R9
     - lost 1.15 / 1.81 / 0.63 us after the last peak.
     - minor
     - The second stage's bias loop is gone; the timers discharge from nbias.
     - ctrl bench (0.41 / 0.33 / 0.27 us); carrier_loss (met)
   * - R10
     - A tenth of full scale held +15.2 / −3.1 / +38.9 % off on a clean current.
     - serious
     - The loop fix (R5) and a longer output mirror.
     - own row hold_capture (+3.3 / +4.7 / +8.9 %, open)
   * - R11
     - Operating current 230 uA at tt, little margin for additions.
     - minor
     - Sized within 300 uA at tt.
     - op_current (243.4 uA, met)

Review of the corner changes
----------------------------

The planned changes to the OTA, rectifier, control paths and hold block were reviewed
before they were simulated, by a reviewer who saw only the specification and the changed
part of the design. Its findings, and what we did with them:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The OTA's pair current and its output sinks came from unlike references, which
       must track within 0.1 to 0.4 % at ff hot for 0.1 uA of offset.
     - serious
     - The sinks copy the tail line.
     - ota bench (offset −0.007 / −0.007 / +0.173 uA)
   * - V2
     - A rectifier summing the class-AB paths with a replica subtraction is low by up
       to 2·Iq at the peaks, 37 % at 30 mV with Iq = 0.2 uA.
     - serious
     - Not built; the rectifier is commutated by pol instead.
     - own rows rect_halves and rect_lag
   * - V3
     - A self-biased inverter starved on both sides has no defined rest point and
       little gain.
     - serious
     - Confirmed in a scratch run (gain below one). Each stage is starved on one side
       only.
     - ctrl bench, control_lateness rows
   * - V4
     - A hold after the peak while M3 conducts holds Ipeak·cos(dθ).
     - minor
     - Checked: at full scale the held value moves ±1.3 % between 5 and 35 degrees,
       because IL_low drains T slowly.
     - hold bench capture at 5, 15 and 35 degrees

Review of the rework as built
-----------------------------

The blocks then went beyond the reviewed plan (the OTA at B = 1 with degenerated unit
groups, the commutated rectifier, DC-coupled control stages, the RC at X and a larger
IL_low). That design was reviewed after it was simulated, by a reviewer who saw only the
specification and a description of the blocks as built. Its findings are open items.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix proposed
     - Covered by
   * - W1
     - At ff the rectifier's rest current (0.90 uA) exceeds the 30 mV signal (0.80 uA).
     - serious
     - A cascode line from a replica of the output mirror device.
     - rect rows at ff (open)
   * - W2
     - OTA output offsets of 0.23 and 0.15 uA one sigma differ by about 3.6 % of full
       scale between the half-waves.
     - serious
     - More degeneration and area in the load and sink units, or irect from the
       difference of the two outputs.
     - ripple_mismatch (1.65 % worst of ten, met); make mismatch; pending rect_mismatch
   * - W3
     - The rectifier's rest current mismatch (−0.74 to +0.69 uA) covers the 30 mV
       signal in some samples.
     - serious
     - A positive rest current of about 4 sigma, removed after the hold by a replica.
     - pending rect_mismatch
   * - W4
     - Supply edges couple through the input pairs' deep n-well and drain capacitance
       into both OTA outputs, which the commutated rectifier does not reject.
     - serious
     - A filtered bias for the deep n-well, or irect from the difference of the outputs.
     - supply_disturbance (open)
   * - W5
     - The OTA's offset at ff (+0.173 uA) does not track the other corners.
     - minor
     - A shared cascode line for the sink copies and the tails.
     - ota bench; accuracy at ff

Review of the rectifier and control-path changes
------------------------------------------------

The rectifier's tracking cascode line, its non-overlapping pol phases, its doubled
quiescent and keep-alive currents and the bypass of its bias nodes, and the control
paths' filtered load line, their supply-kick copy MD1 and the removal of their wire loads
went in after simulation, because they were found while mending the corner runs. They
were then reviewed by a reviewer who saw only the specification and the two changed
blocks and worked scratch decks with ideal bias lines, an ideal OTA and an nfet diode in
place of the hold input. Those stand-ins limit the figures below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - At ss, −40 C and 1.62 V the keep-alive drops only 53 mV across R_q, so the mirror
       diode's cascode is in triode at rest and the output cascode follows it as q falls
       with current. DC transfer 3 % low at 10 uA, 9 % at 20 uA and 20 % at 30 uA there,
       within 1 % at tt and ff. M_qsw, standard Vt with its body at vdd, drops about 0.3 V
       between qz and irect.
     - serious
     - pcl from its own low-voltage cascode reference sized for the largest current, and
       M_qsw's body on its source or the mirror switched off at its gates.
     - transfer_error and accuracy at ss, hold_current_gain; open (the detector reads
       gain 0.87 at ss)
   * - X2
     - With no carrier, the supply square makes vc1 pulse 8 to 18 ns at each supply edge at
       ff and −40 C, and vc1, vc2 and lost pulse on falling edges at ff, 125 C and
       1.62 V. MD1 leaves 2 mV on o1, and stage 2's gain of about 40 puts 60 mV on o2,
       which rests at stage 3's trip.
     - moderate
     - Hysteresis in stage 3 wider than the disturbance, or less DC gain in stage 2, and a
       no-carrier supply case at ff as a row.
     - open; not covered by a row
   * - X3
     - Over 24 fixed seeds at ss, 1.62 V, at −40 C and 125 C, seven samples cut the output
       mirror off at rest (irect about 1 pA), others reach 0.78 uA. The 96.5 % return
       leaves 1.75 % of Iu against several per cent of copy mismatch.
     - moderate
     - A return margin set from the measured spread, or larger copy devices, and the rest
       current in the mismatch run.
     - pending rect_mismatch
   * - X4
     - Each transmission gate's pfet is driven by the other phase, so all four pfets
       conduct while both phases are low (0.3 to 0.5 ns an edge at ss, up to 139 mV between
       ip and in) and in power-down.
     - minor
     - Each pfet driven by the inverse of its own nfet's gate.
     - open; the average output moved by 0.2 % in the reviewer's run
   * - X5
     - The control paths' schematic no longer carries wire loads, so a schematic run of
       the block leaves out the node capacitance that sets its lag.
     - minor
     - Every detector and block bench simulates the extracted eripa_ctrl (layout key in
       signoff/eripa.toml); the schematic is only the LVS reference.
     - every detector row; eripa_ctrl's own row

Review of the OTA's supply-edge and offset changes
--------------------------------------------------

Three changes went into the OTA and one into the rectifier after simulation: the supply
edge compensation (C_shunt from each pair source to vdd, the pair's well junction tied to
vdd, C_lead from 72 to 32 fF), the wider pfet load and output units with their longer
degeneration and the antiparallel lead C_mirror_lead between the output degeneration
nodes, and C_qka in the rectifier (design notes, supply disturbance and OTA). A reviewer
who saw only the specification and the changed OTA and rectifier ran the OTA alone with
its outputs held at 0.8 V, at tt and six crossings, against the previous OTA rebuilt from
the change; the rectifier change was read only. The detector was not run in this review,
so its supply figures are the OTA's output current on a 50 mV, 5 ns edge.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - C_shunt overcompensates the supply edge at tt and at cold corners: the MIM's current
       reaches the outputs after the 5 ns ramp and forms a second lobe of the other sign.
       Over both edges, ss 1.62 V −40 C gives 1379 nA p-p with the MIM and 985 nA with
       C_shunt removed and C_lead back at 72 fF (1604 nA for the previous OTA). The vdd to
       common-mode output transfer at 6.78 MHz is 3.29 against 0.96 uA/V at tt without the
       MIM, and the synchronous rectifier beside the detector ripples vdd at that frequency.
     - serious
     - Remove C_shunt and restore C_lead to 6 x 6 um; any later cancelling element of the
       same kind as the capacitance it cancels, sized at both temperature ends.
     - supply_disturbance in the detector: 2.96 / 1.23 / 1.22 % at ss / tt / ff with
       C_shunt (signoff run of 2026-12-25), 2.95 / 1.53 % at ss / tt with the proposed
       variant (supply bench, scratch copy), so C_shunt was kept; no row covers supply
       ripple at 6.78 MHz (pending ota_supply_cm)
   * - Y2
     - The cancellation rests on a fixed 40 fF estimate of the p-well to deep n-well
       junction; the kit's pw2dn model gives about twice that for the reviewer's estimated
       outline, ±21 % over ss and ff and with bias. The OTA is not drawn, so extraction
       will not correct it.
     - minor
     - The kit's pw2dn diode with the drawn outline in place of the capacitor.
     - open with the OTA layout (pending layout)
   * - Y3
     - C_mirror_lead raises the differential peak (1.92 against 1.41 at tt) and widens the
       6.78 MHz spread over the corners (gain 1.8 against 0.8 %, phase 5.6 against 3.4
       degrees); no ringing. The largest lead is +1.5 degrees at ff and −40 C.
     - minor
     - Keep while the corner rows pass.
     - transfer_error, accuracy and ripple at every corner (met in the signoff run of
       2026-12-25)
   * - Y4
     - The load cascode M_lcas is in triode at hot corners (Vsd 87 mV at rest at ff
       1.62 V 125 C, 115 mV before); the mirror ratio holds at DC.
     - note
     - None.
     - transfer_error at ff
   * - Y5
     - The differential offset falls by 25 % (254 against 338 nA one sigma over 200 seeds),
       3.1 % of the per-side peak current at 300 mV.
     - note
     - More pfet area gives diminishing returns.
     - ripple_mismatch and the 50-seed record (doc/mismatch.rst)
   * - Y6
     - The OTA's power-down current rises 18 % at ff 1.98 V 125 C (308 against 262 nA).
     - note
     - None.
     - pd_current
   * - Y7
     - C_qka is 11.5 fF in the kit model, and the timing mismatch of Y1 may apply to it.
     - note
     - Measure irect on a supply edge with and without it.
     - supply_disturbance
   * - Y8
     - C_lead as one MIM puts its bottom plate on sb only; the deep n-well tie is not in
       the netlist; the drawn MIM area grows by about 187 um2.
     - note
     - C_lead as an antiparallel pair when the OTA is drawn, the tie and area in the
       layout plan.
     - open with the OTA layout (pending layout)

Review of the benches and the README
------------------------------------

Two cases were found in the detector benches and the README, from detector runs with the
output written out.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - At ss the transfer bench averaged the 30 mV level during wake-up (15.3 against
       26.5 mV settled); the ripple and supply windows also opened early.
     - serious
     - Windows moved after wake-up; each level's drift is printed.
     - transfer, ripple, supply benches
   * - Z2
     - Under mismatch a 30 mV carrier can read as no carrier, and a DC load on out costs
       accuracy; the README stated neither.
     - minor
     - The README states both.
     - rect_mismatch (pending); none for the load
