Design notes
============

Each failure met while building the detector, with its cause and its fix. Figures name
the run that made them. "Bench" means a committed deck under benches/ run with
``signoff sim signoff/eripa.toml BENCH --corner CORNER`` on the schematic netlists.
"Scratch run" means a deck that was run once to find a cause and is not kept; its
circuit and conditions are given so that it can be repeated. Figures without a corner
are at tt_1v80_27C. Every figure here is from the schematic; nothing is from an
extracted layout or from the model.

Corners of the first cut
------------------------

The first cut met its rows at tt_1v80_27C only. We ran the ota, rect, hold, holdloop
and ctrl benches of that cut (commit "Design notes: supply and timing bench failures")
once at each corner and wrote the detector's gain at 300 mV as the product of the block
gains. Figures are ss_1v62_m40C / tt_1v80_27C / ff_1v98_125C. At ss and ff the rect
bench's own checks stopped the run, so its figures there were read from the run's log.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Block figure (bench)
     - ss
     - tt
     - ff
   * - OTA B·Gm (ota), uS
     - 22.38
     - 25.35
     - 30.04
   * - OTA B·Gm·Rdeg, Rdeg 17.12 / 15.65 / 14.30 kOhm
     - 0.383
     - 0.397
     - 0.430
   * - Rectifier peak over OTA peak current at 300 mV (rect), rest current included
     - 0.968
     - 1.028
     - 1.146
   * - Rectifier rest current (rect), uA
     - 0.036
     - 0.215
     - 1.20
   * - Rectifier halves at 300 mV (rect), uA
     - 6.59, 6.41
     - 7.72, 7.91
     - 9.68, 10.97
   * - Hold transimpedance at full scale (hold), kOhm
     - 37.63
     - 37.65
     - 36.51
   * - Hold current gain, transimpedance over RL (40.40 / 36.92 / 33.77 kOhm)
     - 0.931
     - 1.020
     - 1.081
   * - Hold capture at a tenth against full scale (hold), %
     - −3.1
     - +15.2
     - +38.9
   * - Product B·Gm × rectifier × hold transimpedance
     - 0.815
     - 0.981
     - 1.257
   * - Transfer slope of the detector (transfer)
     - 0.794
     - 1.018
     - 1.210
   * - Control lateness, earliest and latest edge (ctrl), deg
     - 50.3, 77.3
     - 11.5, 27.6
     - −8.4, 3.8
   * - Hold-loop phase margin (holdloop), deg
     - 15.2
     - 29.0
     - 43.3

The product follows the detector's slope within 4 %; the rest is the hold instant in the
detector against the clean current of the hold bench. Every factor moves with the
corner, and each for the reason given in the review of the first cut: the OTA's
degeneration follows gm, the rectifier's rest current follows the absolute quiescent
current of its crossover stage, the hold gain follows the capture delay of four long
inverters, and the control edges follow vdd less the thresholds of self-biased
inverters. The changes below replace each with a ratio of like parts.

Bias (eripa_bias)
-----------------

**bias_ok stayed low at ff and −40 C.** In the crossings run (``make crossings``),
bias_ok sat at 0.94 V at ff with 1.98 V and −40 C, so the hold block never left reset
and the holdloop bench read no loop at all. Cause: bias_ok compares a copy of Iu with a
fixed sink, one nfet W 0.42 L 16, whose current at ff and −40 C (about 9 uA) exceeded
Iu there (7.2 uA). Fix: three such devices in series, under half of Iu at every corner
by hand estimate (about 4.3 uA at ff −40 C, 1.1 uA at ss). Result (bias bench): bias_ok
at vdd at ff_1v98_m40C, ss_1v62_m40C, tt_1v80_27C and ff_1v98_125C; the holdloop bench
at ff_1v98_m40C then gives 57.9 degrees. The crossings record predates this fix; the
ctrl, hold and rect benches at ff_1v98_m40C were run again after it and are listed in
signoff/pending. The 50-seed ripple record (``make mismatch``: worst 1.51 %, mean 0.59 %,
standard deviation 0.30 %) also predates it; bias_ok is already high at tt_1v80_27C, so
the fix does not act there.

Simulator set-up
----------------

**Scratch decks gave other currents than the benches.** A scratch deck run with plain
``ngspice -b`` read the kit's models without ``ngbehavior=hsa``, which signoff sets in its
own .spiceinit. The instance scale was not applied and every rectifier current came out
different from the bench. Cause: the kit's combined models need the hsa mode. Fix: scratch
decks run in a folder with a .spiceinit that sets ``ngbehavior=hsa``, ``ng_nomodcheck``
and ``num_threads=1``, as signoff does. Conclusions drawn from the early scratch runs were
all repeated in that mode before any change was kept.

**reltol=1e-4 made the benches slow.** With ``options = "reltol=1e-4"`` in [spice] the hold
bench took 138 s; with ngspice's default it takes 26 s and gives the same figures to the
printed digits at the points compared (hold bench, capture error and gains). Fix: the
option was removed from signoff/eripa.toml.

**The supply bench stopped at its second run.** Its delay loop kept the delay in a vector
made with ``let``, which belongs to the plot that was current; after the next ``tran``
the vector was gone and ``alterparam dly=`` had no value, so ngspice stopped the run
(supply bench, first attempt). Fix: the seven delayed runs are written out one by one,
the bench prints how many it made, and the post-processing fails unless it finds
exactly that many waveforms.

**The timing bench left out the hold block's own delay.** It compared the control edges
with irect's peak, so a delay inside the hold block was not seen. Fix: a copy of irect
feeds a hold block in the bench, and the margin is taken at its track switch opening
(timing bench: 18.3 degrees at 30 mV, 38.3 at 300 mV, worst cases).

Control paths (eripa_ctrl)
--------------------------

**Lateness too large.** The first control path had L = 3 um devices in every stage and a
450 fF coupling capacitor between the stages. The edges came so late that the hold
instant missed the peak. Fix: all stages are nfet W 0.42 L 0.65 over pfet_01v8_lvt W 0.42
L 0.65 at about 5 uA, and the coupling capacitor is 18 fF. Result (ctrl bench): lateness
12.3 and 11.5 degrees at 300 mV, 27.6 and 26.4 degrees at 30 mV.

**vc1 and vc2 split at 30 mV.** Both stages of a path shared one supply header, so the
second stage's current moved the first stage's trip point and the two paths' edges
separated at small signals. Fix: each stage has its own header.

**lost came late.** lost rose 1.15 us after the last peak (ctrl bench), against the
architecture's "about 0.5 us". Cause: after the carrier stopped, the bias loop of the
second stage rang for about 0.9 us and kept toggling the timer reset. Fixed with the
corner rework below, which removes that loop.

**Lateness followed vdd less the thresholds.** At the corners the edges came 50 to 77
degrees after the peak at ss_1v62_m40C and 8 degrees before it at ff_1v98_125C (ctrl
bench). Cause: the self-biased inverters sat on vdd through pfet headers, so their
current (5.8 / 20.9 / 50.8 uA at ss / tt / ff) and bandwidth followed vdd − Vtn − abs(Vtp).
A first rework starved each inverter on both sides from pbias and nbias. It had no
small-signal gain, because two current sources fix the stack current and the input
devices act as followers: at 30 mV o1 swung 4 mV p-p against 26 mV at its input, and
the edges fell at −65 to +41 degrees (scratch run of the ctrl bench circuit). Fix: each
stage is an nfet at Iu from one unit pbias load, so its gm follows Iu, which the
constant-gm reference holds proportional to 1/R. CC (110 fF MIM) into the input
resistance of stage 1 (RF 690 kOhm) sets the lag, so the lateness is a ratio of MIM,
res_high_po and that gm. The second stage is DC-coupled and equal to the first, so its
trip is the first stage's rest point; the 18 fF coupling capacitor and the second
stage's 2 MOhm bias loop are gone. With W 1 L 0.5 input devices the edges came 26.0 to
34.7 degrees after the peak at ss, 20.0 to 29.0 at tt and 17.5 to 29.7 at ff (ctrl
bench, earliest and latest edge at 30 and 300 mV).

**The mismatch run put an edge before the peak.** With W 1 L 0.5 input devices, sample 7
of the fixed-seed run at tt gave −4.6 degrees (ctrl bench in the full sign-off run), with
the other edge of the same path at 59 degrees. Cause: the trip of stage 2 and the rest
point of stage 1 differ by the two devices' threshold mismatch, and at 30 mV o1 swings
only about ±27 mV, so 15 mV of offset moves the edges by about 35 degrees. Fix: both
devices are W 2 L 1, four times the area at the same W/L, so half the threshold spread. Result (ctrl
bench): 15.6 degrees earliest over the ten samples. The cost is lateness at 30 mV:
21.4 to 33.2 degrees at tt, 28.4 to 37.9 at ss and 19.6 to 30.4 at ff, so the typical
bound of 30 degrees is missed. Attempts to win it back, each at tt and ss (ctrl bench):
CC 82 fF (32.1, 36.6 degrees latest), 67 fF (31.9, 36.3), 58 fF (32.0, 36.2, and the
mismatch row failed at −3.4 degrees because o1 swings less), 50 fF (32.4, 36.2); RF
930 kOhm with CC 82 fF (33.7, 38.1); the second stage at 2 Iu (35.6, 44.0). The latest
edge at 30 mV is set by the time stage 2 takes to cross with a small o1 swing, which
none of these shortened.

**The chain toggled with no carrier at ff.** With the carrier off at ff_1v98_125C, vc1
and vc2 pulsed every two or three periods and lost chattered. Cause: the timers charged
from pbias (then from a pcas cascode), and each reset moved that line by a few mV
(pcas 1.042 to 1.046 V, scratch run); the DC-coupled chain rests at its own trip with no
carrier, so the step flipped it. Fix: both timers discharge a 78 fF MIM through an nbias
unit of L 16 (about Iu/16), the third stage's load is cascoded from pcas, and pbias has a
0.45 pF MIM to vdd in the block. Result (ctrl bench): no edge after the carrier stops,
lost rises 0.41 / 0.33 / 0.27 us after the last peak at ss / tt / ff (with the final
W 2 L 1 input devices).

**Power-down current 1.36 uA at ff.** Cause: the three W 4 L 0.15 pfet headers, then an
lvt reset driver and the output NORs' W 1.68 pull-ups. Fix: the headers are gone with the
rework, o2 is pulled low and o3 high in power-down so that both NOR pull-ups are off,
and the pd buffer's off devices are L 0.5. In the bias block the pd buffer's pfet MPB1
is W 0.42 L 0.5. Result: ctrl_ipd_ua 0.167 at ff (ctrl bench) and bias_ipd_ua 0.092 at
ff (bias bench); Iu and the bias lines are unchanged to the printed digits.

**A supply step still moves one 30 mV edge (open).** A scratch deck with two copies of
the bias and control blocks, one on a steady vdd and one on the 50 mV, 1 MHz square with
5 ns edges, gives edge shifts of at most 1.35 degrees at 300 mV and no lost or extra
edge. At 30 mV the one edge that falls about 20 ns after a supply edge moves 8.7 degrees
at tt and 9.3 at ss. Cause: the load's gate-drain and drain-well capacitance (about
2.7 fF of 34 fF at o1) puts about 4 mV on o1, which decays in about 7 ns against a
55 mV swing at 30 mV. The detector's supply row judges what this does at the output.

Peak hold (eripa_hold)
----------------------

**The loop rang and held 10 % high at full scale.** Cause: the follower's load was the
bare hold capacitor, so the two integrators of the loop (X and T) gave almost no phase
margin. Fix: 5 kOhm in series with each hold capacitor puts a zero near 60 MHz, so M1a
sees T before the capacitor does.

**X could not return in time at small signals.** An lvt level shift put the clamp 0.35 V
below the level where M3 conducts at a tenth of full scale, and X could not slew back
before the hold instant. Fix: a standard-Vt level shift puts the clamp about 0.4 V above T.

**Phase margin below 45 degrees.** The first hold block gave 15.4 and 7.0 degrees
at 30 mV (pol low and high) and 23.3 and 12.0 degrees at 300 mV (holdloop bench). The
first cut, with the series resistors and the standard-Vt clamp shift, gave 34.6, 80.5,
52.9 and 29.0 degrees in the same cases, and 15.2 at ss. Fixed in the corner rework
below.

**Hold instant before the current's peak.** The holder was released at the control edge,
12 to 28 degrees after the peak of vid, while the rectified current peaked 10 to 50
degrees after vid and the tracking loop needed about 10 ns more to reach it. The output
was 14 % low at 300 mV and 33 % low at 84 mV. Scratch runs of the whole detector at 30,
84 and 300 mV with an ideal delay line in vc1 and vc2 gave 24, 56, 258 mV with no delay;
28, 68, 291 mV at 5 ns; 34, 78, 302 mV at 10 ns; 37, 85, 301 mV at 15 ns. Fix: four
inverters of L 3 um in each control input of the hold block delay the hold instant by
13 to 16 ns. This places the hold instant later than the architecture's "0 to 30
degrees after the peak" of vid (see the timing bench and signoff/pending); the droop that
bound was meant to limit is small because IL_low is a sixteenth of IL_high.

**The hold bench now reads high at a tenth of full scale.** With the capture delay, the
hold bench's clean rectified current (no lag, control edges 15 degrees after its peak)
is held 15 % higher at a tenth of full scale than at full scale (hold bench,
hold_capture_error_pct 15.2; it was -0.3 % before the delay). The delay is matched to
the lagging current of the rectifier, so the hold block on its own no longer captures a
clean current exactly. The detector's transfer is the figure that counts, and the
corners will show how well the delay tracks the rectifier's lag.

**Capture delay removed (corner rework).** The four L 3 inverters delayed the hold
instant by a fixed 13 to 16 ns that followed nothing in the signal path, so the hold
came after the next zero crossing at ss (timing bench, 94 to 97 degrees after the irect
peak at 300 mV) and the capture at a tenth of full scale read +15.2 / −3.1 / +38.9 % at
ss / tt / ff (hold bench). Fix: vc1 and vc2 drive the latch directly, and the track switch
opens 0.9 ns after the control edge at tt, 1.25 to 1.39 ns at ss and 0.70 to 0.76 ns at ff
(scratch run of the hold block with step edges).

**The X clamp leaked into the held current at ff.** The standard-Vt level shift of the
clamp sat above M3's turn-on at ff hot and put 0.54 uA into X at a tenth of full scale
(80 nA at tt), most of the first cut's +38.9 % capture at ff; at ss it was pinned at vdd.
Fix: the shift (MCLF) is lvt and its bias (MCLS) W 1 L 1.5. Result (scratch operating
point): 29.5 nA at ff, 0.28 nA at tt. With the loop fix below the clamp is no longer
reached at a tenth of full scale; turning it off moved the capture by under 0.5 %.

**Headroom of X at ss.** X reached 1.467 V at 1.62 V (hold bench at ss, headroom
0.153 V), because a W 2 L 2 M1a puts T at 0.75 V at full scale at −40 C. Fix: M1a, both
holder copies and M3 are W 16. Result (hold bench): 0.431 / 0.762 / 1.117 V at ss / tt /
ff.

**The tracking loop crossed over below the carrier.** Without the capture delay, a
tenth of full scale was held −15.3 / −24.4 / +22.2 % against full scale, and −28 % to
+55 % between control edges 5 and 35 degrees after the current's peak (hold bench with
two extra pairs, scratch). Cause: at a tenth of full scale with IL_low, M3 never turns off
and X never reaches its clamp, but the loop behaves as two integrators in a row (X, and T
through M3 at gm3 = IL_low/(n·Ut)) with a natural frequency of about 4.4 MHz; the
Tian probe read a 4 MHz crossover. The loop lagged and rang, and because M3 only
charges T, the hold kept whatever part of the ring it fell on. Attempts (scratch runs of
the hold bench and the Tian probe, each over 5, 15 and 35 degrees):

- A larger series resistor on each hold capacitor (20 to 50 kOhm, CL 0.5 and 1 pF, M3
  W 8 to 32) lifted the margin to 54 degrees, but the capacitor then lagged T by 50 ns and
  the full-scale gain fell 35 %.
- The series time constant held at 2.5 ns with M3 up to W 64 gave at most 31 degrees.
- A capacitor switched onto X during the IL_high window had no effect, because its nfet
  switch does not conduct with X near 1.2 V.
- A replica of M3 driving the X clamp brought the capture ratio within 5.4 % but lost
  27 % of the gain; it addressed a clamp that the loop does not reach at a tenth.
- IL_low two and four times larger without other change only moved the ringing
  (−38 % to +59 % at tt over the three lateness values).

Fix: a series RC from X to ground (res_high_po 100 kOhm, MIM 0.35 pF) makes X resistive
above about 4.5 MHz, so the low-current cases cross over as one integrator, and IL_low is
four units (about 240 nA at tt, a quarter of IL_high) so that gm3 at the peak puts the
crossover above the RC's zero. Result (holdloop bench, worst of the four cases):
58.1 / 60.4 / 57.6 degrees at tt / ss / ff; the Tian probe gives 56 degrees at tt in the
same conditions. The capture now moves by at most 2.4 % between 5 and 35 degrees at each
corner.

**The holdloop bench was checked against a loop-breaking probe.** A scratch deck breaks
the loop at M3's gate with a series voltage source and a shunt current source (Tian's
method, T = (Tv·Ti − 1)/(Tv + Ti + 2), two AC runs a case), first checked on a
three-stage loop of known return ratio. Same conditions as the bench, final loop, at
tt: 96.8 / 58.1 / 68.0 / 78.1 degrees on the bench against 89 / 56 / 62 / 75 with the
probe (30 mV pol low, 30 mV pol high, 300 mV pol low, 300 mV pol high). On the first
cut's loop the two agreed within 3 degrees except one case where the clamp conducted
(80.5 against 91.0). The bench's H/(1 − H) is therefore a fair stand-in for this loop,
a few degrees optimistic at the high-margin cases. It also once reported 375 degrees
for a loop whose phase started on another branch; the margin is now brought into
−180 to +180 degrees before it is stored.

**The hold instant sits on the peak at 30 mV (open).** Without the capture delay the
track switch opens within 1.4 ns of the control edge, and at 30 mV the control edges
come 21 to 33 degrees after the vid peak at tt and 28 to 38 at ss (ctrl bench), while the
rectified current at 30 mV lags 12.7 degrees at tt and 24.9 at ss (rect bench). The
timing bench gives −1.2 degrees at ss and −0.6 at ff (CI run), 7.8 at tt, and −0.6 at tt
in a run before the bias_ok fix: the hold comes within about a degree of the current's
peak. Cause: the rectifier's lag at 30 mV, which grows at ss, against control edges
that the typical bound of 30 degrees keeps early. The hold block's capture moves by at
most 2.4 % between 5 and 35 degrees, so the output error this leaves is small, but the
row is missed. The fix belongs in the rectifier's speed at small currents, not in a
delay.

**The hold reads high at a tenth at ff (open).** After the loop fix a tenth of full
scale was held +16.4 % high at ff, flat in lateness, so the cause was static. A DC
hold at ff gave an output mirror ratio of 1.051 at 7.6 uA and 1.134 at 0.76 uA, while
the copies matched M1a within 1.1 %. Attempts (scratch hold bench, capture and current
gain at tt / ss / ff): output cascodes W 16 (+20.0 % at ff), W 2 (+9.4 % at ff, current
gain +12.9 % of tt), W 1 (+47.6 % at ss); mirror W 4 L 4 (+5.2 / +5.1 / +8.5 %, gain
0.977 / 0.893 / 1.022); W 8 L 2 (+4.8 / +2.4 / +10.0 %, gain 0.983 / 0.920 / 1.039). The
mirror is now W 8 L 3: +4.7 / +3.3 / +8.9 % at 15 degrees (hold bench), not yet within
the 3 % of row hold_capture. A mirror whose input and output see equal Vsd by
construction is the next step.

**The full-scale current gain moves with the corner (open).** The held output current
over the input peak current is 0.983 / 0.917 / 1.031 at tt / ss / ff (hold bench, row
hold_current_gain). Attempts: the loop fix with the first mirror (0.982 / 0.922 / 1.062),
output cascodes W 2 (0.999 / 0.926 / 1.128), mirror W 4 L 4 (0.977 / 0.893 / 1.022) and
the final W 8 L 3. The ss figure is the largest part, and its cause has not been traced;
the output mirror and its cascode at 1.62 V and −40 C come first.

**The A/B bench read a holder difference that was its own.** The A/B run of the hold
bench held a steady current while pol kept toggling, so T carried ripple at the carrier
rate from the IL_high window, and the two hold edges fell at unrelated phases of it
(−7.05 % at tt). The edges are now half a carrier period apart against pol, as the peaks
are in the detector: +0.16 % on the same netlist.

**Power-down current of the hold block.** The minimum-length gates leaked 0.15 to 0.29 uA
each at ff hot, 1.21 uA in all (scratch transient with pd high). Fix: every gate is
L 0.25; the switch still opens within 1.4 ns at ss. Result: 0.026 uA at ff.

Rectifier (eripa_rect)
----------------------

**Output compliance 21 %.** The cascode gates of the pfet mirrors were 0.52 V below vdd,
the same density as the cascodes, so the mirror devices sat at 20 mV drain-source in
triode and the output followed the cascode's own saturation current. irect fell 21 %
between 0.9 V and vdd − 0.35 V (rect bench, rect_compliance_pct 20.7). Fix: the cascode
bias diode is W 0.5 L 4, which puts the cascode gates about 0.83 V below vdd, and the
output mirrors and cascodes are L 1 W 8 against channel-length modulation. Result: 1.5 %
(rect bench).

**A narrower nfet cascode diode starved the cascodes into z.** Raising the nfet cascode
bias (diode W 1 to W 0.5) balanced the two half-cycles at DC but cut the transfer's gain
by 17 %, because z sits near 0.5 V and the nfet cascodes into it left triode only with
the lower bias. Fix: the diode stays W 1 L 4; the 3 % imbalance between the halves that
remains is carried by the ripple row.

**Slow crossover at z.** The output pair at z (n2 and p2) ran at about 0.02 uA of
quiescent current. At each zero crossing z had to slew about 0.5 V on about 75 fF with
only the small signal current, so the rectified current's rise came 60 to 70 degrees
late at 84 mV. A scratch run of the rect bench circuit with irect held at 1.0 V gave a
lag of its 13.56 MHz component of 73 degrees at 30 mV, 38 at 84 mV and 18 at 300 mV.
Raising the quiescent current to about 0.3 uA (source L 1) cut the lag but left 0.74 uA
of Ires on the output (rect bench), 41 mV at zero carrier in the detector. Fix: the
source is L 4 (about 0.08 uA quiescent) and n2 and p2 are a quarter of their first area,
which gave 49, 30 and 16 degrees in the same scratch run. The lag at 30 mV is still above
the architecture's 20 degrees; it is printed by the rect bench and listed in
signoff/pending.


**The rectifier rework (corners).** The first cut's second crossover at z was replaced.
A design with the four class-AB input paths summed at weight one half and a replica
subtracting the quiescent current was dropped before it was built: with a class-AB input
the push and pull currents obey Ipush·Ipull = Iq², so the sum of the paths is
sqrt(s² + 4Iq²) and the subtraction leaves irect low by up to 2Iq at the peaks, 37 % at
30 mV with Iq = 0.2 uA (design review, V2). The rectifier is now commutated. Two equal
class-AB input stages take the OTA outputs through transmission gates driven by pol,
so that the output carrying the positive half-wave is always on the first stage, and both
half-waves pass the same stage and the same output mirror. irect is that stage's push less
its pull current. The input rest voltage is set by a res_high_po in the bias chain in
place of a diode (0.80 / 0.76 / 0.73 V at ss / tt / ff, against 1.02 / 0.85 / 0.58 V).
Result (rect bench, ss / tt): halves 0.22 / 0.04 %, lag 24.9 / 12.7 degrees, rest
current −0.030 / 0.078 uA, gain 0.936 / 1.010.

**The rectifier stops at ff (open).** At ff_1v98_125C the rect bench stops in its own
checks: no irect peak is found at 30 mV and irect is 30 nA in power-down. From the run's
log, the rest current is 0.90 uA and the gain 1.106. Cause: the output mirror's
diode-side cascode is in triode, because the lvt pfet's Vsg at 125 C (0.24 V at 2.7 uA)
leaves no room under its cascode line. Attempts, each a scratch run of the rect bench:
an lvt output mirror W 2 L 0.5 without the keep-alive (Ires 0.57 uA at ff); a local
cascode line from an lvt diode and 68 kOhm (Ires 0.57 uA, and 4.69 uA at 300 mV at ss);
denser cascodes W 1 (30 mV peaks 2.00 and 2.98 uA at ff); a standard-Vt output mirror
(negative 30 mV peaks at ff); three diode-connected cascode lines, the best of which
gave Ires 0.21 uA at ff but a 30 mV lag of 18.6 degrees at tt and 29.8 at ss. The next
step is a regulated output cascode.

**The rectifier's rest current does not match (open).** Over ten mismatch samples at
tt the rest current spreads −0.74 to +0.69 uA against 0.78 uA of signal at 30 mV, so in
seven samples pol and the commutator lose the zero crossing at 30 mV and the rect bench
stops. Cause: the push and pull copies of the first stage are single pairs of 1 to 2 um²
lvt devices at Iq = Iu/2, about 10 % one sigma each in weak inversion. Not yet resized.

OTA (eripa_ota)
---------------

**Degeneration followed gm.** B·Gm·Rdeg was 0.383 / 0.397 / 0.430 against 0.5 (ota
bench), because the pair's 2/gm was 16 to 31 % of Rdeg and followed the reference current.
Fix: a constant-gm core inside the OTA, built of the pair's own device (nfet_01v8_lvt
L 0.5, ratio 1:4, Rs res_high_po), feeds the tails, so the pair's gm is a fixed multiple
of 1/Rs and B·Gm·Rdeg a ratio of like parts. B is 1 with Rdeg 35.5 kOhm (W 1 L 108), so
2/(gm·Rdeg) is about 0.10 at 25 uA a side; with B = 0.5 the same ratio needed 138 uA at
tt and compressed 1.66 % at ss (scratch run). Result (ota bench): 0.891 / 0.906 / 0.904,
within −1.7 % and +0 % of tt.

**The pair's body effect took 22 % of the degeneration.** With the body on vss the
source follows the gate by gm/(gm + gmb), and B·Gm·Rdeg came out 0.78 of the value that
the core's gm gave (scratch run of the OTA at tt). Fix: each input device's body is tied
to its source, which needs an isolated p-well on deep n-well in the layout; a 40 fF
estimate of that well's junction sits on each source.

**Output offset.** The first cut added a deliberate offset of about 0.3 uA and took the
pair's current against a sink from a different reference, 0.43 / 0.52 / 1.73 uA in all.
Fix: the deliberate source is gone, and the sinks copy the tail line, so each output's
offset is a ratio of like groups (design review, V1). Result (ota bench): −0.007 /
−0.007 / +0.173 uA. The ff figure comes from the degenerated pfet mirror at 125 C.

**Mismatch offset 1.1 uA one sigma.** Over ten samples at tt the first rework's outputs
were offset by −2.05 to +2.27 uA (ota bench), so the rectifier's halves differed by 12 to
40 %. Cause: every unit group was W 4 L 1 in moderate inversion without degeneration.
Fix: each group of eight units stands on res_high_po (about 0.12 V at tt), the nfet units
are W 8 L 2, and the OTA makes its own cascode lines, because the bias block's pcas and
ncas do not follow degenerated sources. A 72 fF MIM across Rdeg cancels most of the load
mirror's lag. Result (ota bench, ten samples at tt): 0.231 and 0.148 uA one sigma on ip
and in; halves 4.4 % one sigma (rect bench). More drop or larger pfet units cost 13 to
41 % compression at ss or 19 to 23 degrees of lag (scratch runs), so the target of about
0.1 uA is not reached.

**Power-down current at ff.** The L 0.15 pfet of the local pd inverter leaked 0.37 uA at
125 C. Fix: L 0.5. Result: ota_ipd_ua 0.263 at ff.
