Design notes
============

Each failure met while building the detector, with its cause and its fix. Figures name
the run that made them. "Bench" means a committed deck under benches/ run with
``signoff sim signoff/eripa.toml BENCH --corner CORNER`` on the schematic netlists.
"Scratch run" means a deck that was run once to find a cause and is not kept; its
circuit and conditions are given so that it can be repeated. Figures without a corner
are at tt_1v80_27C. Every figure here is from the schematic unless the entry says
"extracted": eripa_hold and eripa_ctrl are drawn (section Layout) and their extracted
netlists replace their schematics in every detector bench; nothing is from the model.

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
at ff_1v98_m40C then gives 57.9 degrees. The crossings record of 2026-12-25
(doc/crossings.rst) was made after it, with the drawn hold and control paths; every block
gives its figures at every crossing there.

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

**A layout script that stopped still passed the build.** ``make layout`` checked only
that build/gds/CELL.gds existed after Magic ran. A script that stopped on its own check
(the track row test in layout/eripa_ctrl.tcl) left the previous GDS in place, and one
ctrl bench run simulated that older layout. Fix: the rule removes the GDS before Magic
runs, so a stopped script leaves no GDS and the build fails.

**The records called runs with drawn blocks "schematic".** signoff's netlist column reads
"schematic" whenever any block comes from its schematic, and eripa/records.py copied
that word into doc/mismatch.rst and doc/crossings.rst. Fix: both records say that the
blocks with a layout key in signoff/eripa.toml come from their extracted layouts.

Resistors
---------

**The layout generators draw res_high_po only at fixed widths.** Magic's generators in
the kit draw res_high_po at 0.35, 0.69, 1.41, 2.85 and 5.73 um and ignore any other
width, and the extraction names each its own device (res_high_po_0p69 and so on), so a
W 1 or W 2 resistor of the schematic could neither be drawn nor pass LVS (scratch Magic
run). Fix: every resistor is now the kit's fixed-width device. Each length was chosen for
the same resistance at tt_1v80_27C (scratch operating points of each old and new size):
W 1 and W 0.5 became res_high_po_0p69, W 2 became res_high_po_1p41, and W 0.35
became res_high_po_0p35. The 0p69 device is about 7 % higher per square than the W 1
one, and its temperature coefficient agrees within 0.1 % between −40 and 125 C. RL,
R_deg, R_s and the bias resistor are all res_high_po_0p69, so the gain stays a ratio of
like parts. RL was then set to 80.2 um for out = A at tt (transfer bench: gain 0.962 with
the resistance of the old RL, accuracy 1.01 % after). The planted fault keeps its form,
RZ at a tenth of its length.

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

**The control paths oscillated with no carrier at ff and −40 C.** At ff_1v98_m40C the
ctrl bench gave 30 mV edges 88.6 degrees before the peak and lost never rose (crossings
run). Cause: with no carrier the DC-coupled chain rests at its trip, and both paths
oscillated in phase at about 31 MHz. The switching stages kicked the shared bias lines
(pbias 18 mV p-p, scratch run of the ctrl bench), and the loads of stages 1 and 2 on
pbias closed the loop. With those two loads on an ideal, quiet pbias the edges came 18.6
to 29.8 degrees late and lost rose (scratch run). Fix: stages 1 and 2 take their loads
from pbf, a copy of pbias through 600 kOhm (res_high_po_0p35) with 0.5 pF to vdd,
pulled to vdd in power-down. The resistor carries no DC current, so Iu and the trip
match of stage 2 are unchanged. 200 kOhm still oscillated, and 1 MOhm slowed wake-up to
2.42 us at ss (the drawn block needed 3 pF and 100 kOhm, section Layout). Result
(ctrl bench, ff_1v98_m40C): 18.7 to 29.8 degrees, lost 0.33 us
after the last peak.

**The filter's resistor body set the supply coupling.** With the body of that resistor
on vss, pbf had its capacitance to ground, and a supply edge moved the loads' Vsg for the
whole filter time: 11.6 degrees worst edge shift at 30 mV against 4.0 with the body on
vdd (scratch deck with two bias and control blocks, one on a steady vdd and one on the
supply square, 108 edges a path). The resistor is drawn over an n-well at vdd.

**A supply edge moved the 30 mV edges by 8.9 degrees.** Cause: the load's drain-well and
gate-drain capacitance puts a kick on o1. Fix: MD1, an off pfet of the load's geometry
(W 4 L 1, gate and source at vdd) with its drain on a1, puts the same kind of charge on
the stage input, and stage 1 answers with the opposite step on o1. An lvt copy was a
little better but leaked into RF at 125 C (edges −7.0 degrees at ff_1v98_125C), so MD1
is standard Vt. Result (same scratch deck): 1.2 degrees worst at tt and 0.9 at ss. The
detector's supply row did not follow (2.15 % at tt against 2.00 %, supply bench), so the
control edges no longer set it.

**Latest edge at tt, more attempts.** At tt and 30 mV stage 1 accounts for 16.7 degrees
and stages 2 and 3 for the rest (scratch run, crossing of each node). Attempts (ctrl
bench at tt, latest edge): input devices W 4 L 2 (51.0) and W 2 L 2 (43.6); stage 1 and
2 loads cascoded from pcas (38.9, and lost never rose); stage 3 at 2 Iu with MN3 doubled
(33.9); a fully differential second stage (37.9); an advance network, res_high_po and
MIM from the other input into a1 (27.9 with 1.25 MOhm and 128 fF). The advance network
met every ctrl row but was withdrawn, because it moves every edge earlier by
RX·CX·ω (2 to 8 degrees over the corners) without shortening the 30 mV crossing, one
mismatch sample came within 1.7 degrees of the peak, and the supply row read 2.41 %.
With the circuit as kept, the latest edge at tt is 33.4 degrees and the mismatch run's
earliest 19.5 (ctrl bench).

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

**The hold bench read a tenth 3.5 % high by its own divisor.** The bench's clean
currents are 0.03 uA plus the amplitude times abs(sin), and it divided the held outputs
by the amplitudes alone (7.6 and 0.76 uA). An exact peak hold then read +3.5 % on
hold_capture and +0.4 % on hold_current_gain. Fix: the gains are taken against the
input's peak (7.63 and 0.79 uA). Result (hold bench, block unchanged): capture −0.19 /
+1.17 / +5.22 % at ss / tt / ff (+3.3 / +4.7 / +8.9 with the old divisor), current gain
0.913 / 0.979 / 1.026. Part of the capture error that the entry above put on the output
mirror was this divisor.

**Where the current gain goes at ss.** A DC hold (scratch deck, holder A tracks a DC
current and then drives out) gives 1.008 from input to output at ss, so the mirror,
the copies and RL are not the cause: the copies match M1a within 0.3 % and the mirror
adds 1.1 %. The DC mirror ratios at ff are 1.020 at 7.6 uA and 1.027 at 0.76 uA with
MOD and MOO W 8 L 3 (the 1.051 and 1.134 above were for the L 1 mirror). In a scratch copy
of the hold bench at ss the loss is dynamic and lies in two places: M1a reaches only
0.942 of the input peak, because while X climbs back after M3 was off, RZ and CZ take
0.2 to 0.45 uA of the input near the peak; and the hold capacitor trails T by about
8 ns through RS and the W 0.84 switch, so it is 2.2 mV short when the switch opens
(0.953). At ff a tenth reads high for another reason: IL_high (2.6 uA) is three times
that peak, M3 never turns off, and when IL_high stops at the zero crossing M3 keeps
charging T past the peak.

**Attempts on hold_current_gain at ss and hold_capture at ff** (reduced scratch copy of
the hold bench, gain / capture at ss | tt | ff; main's block reads 0.913 / −1.3 | 0.979 /
+1.1 | 1.026 / +5.2 there):

- three output mirrors with equal Vsd by construction (a cascode mirror with both devices
  as diodes, the same at W 16, and self-cascodes): two stacked lvt diodes take 1.60 V of
  1.62 V at ss and −40 C (0.29 of the DC gain), and the self-cascodes read a tenth 2.7 to
  11.4 % high;
- M3's limit at four units: 0.912 | 0.979 | 1.026, the limit is not reached;
- RZ 200 kOhm: 0.936 / −5.5 | 1.003 / −0.2 | 1.040 / +5.7;
- IL_low 8 and 16 units: 0.924 / −2.5 | 0.982 / −0.3 | 1.018 / +3.2 and 0.939 / −4.0 |
  0.980 / −2.6 | 1.001 / −0.5;
- RS 2.5 kOhm: 0.944 / −1.4 | 1.003 / +1.8 | 1.044 / +6.2;
- hold switches W 2 with six IL_low units: 0.937 / −2.2 | 0.989 / −0.6 | 1.019 / +2.4 on
  the hold bench, but the detector's ripple at tt rose from 0.08 to 0.46 % (ripple bench
  on a scratch copy), which would take the margin of ripple_mismatch, so it was taken
  back;
- IL_low 16, RS 1.7 kOhm, W 2 switches and the M1a family at L 1.5: 0.974 / +1.2 at ss
  and 0.998 / +1.0 at tt on the hold bench, but the held value fell 7 to 9 % between 15
  and 35 degrees of lateness (about 1 % on the block as kept), so the droop after the
  peak would reach the transfer; taken back.

The next step is an X that recovers after M3 was off without the RZ and CZ path taking
current at the peak.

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

**The output mirror's cascode line follows the mirror.** The fixed diode line sat 0.74 V
below vdd, outside the window that the lvt mirror's Vsg leaves at ff hot (op point: the
diode-side cascode at 34 mV Vsd, the mirror copying 3.48 uA for 2.87 uA). Fix: the
keep-alive current flows from the mirror's gate node q through R_q into its sink, so the
cascode gates sit Ik·R_q below q (about 0.12 V at ff hot, 0.07 V at tt) whatever the
mirror's Vsg, and the mirror devices are L 1 against DIBL (at L 0.5, 1.5 to 6 % copy
error for 20 to 50 mV of Vsd difference at 125 C, scratch op points). A regulated
cascode was built first and cannot work at ss, where q sits at 0.99 V, below the
1.1 V output. Result: the rect bench gives its figures at ff_1v98_125C.

**The 30 mV peak at ff was a switching spike.** pol rose one gate delay before polb
fell, so all four transmission gates conducted together at every rising edge of pol and
the spike was read as the peak. Fix: pol and polb come from cross-coupled NOR3 gates and
never overlap, and the gates are W 4 nfet and W 8 L 0.35 pfet. Result (rect bench, ff
hot): lag 20.6 degrees, now the real lag.

**ff −40 C rang.** t1 and b1, high-impedance bias nodes loaded by the followers' gates,
rang with r1 and r2 at about 30 MHz once the carrier started (227 mV p-p on ip30, scratch
rerun of the rect bench), which gave the 200 mV excursion and 110 degree lag on record.
Fix: 0.5 pF MIM on each, with power-down switches on b1, gp1 and gp2 so that irect is off
in power-down. Result (rect bench, ff_1v98_m40C): excursion 63.3 mV, lag 12.8 degrees,
halves 0.31 %.

**Excursion and lag at ss.** The class-AB input's own swing set the excursion (117 mV at
ss), and the lag at 30 mV stayed above 20 degrees. Fix: the quiescent current is Iu
(R_b1 halved, so the rest voltage stays), and the keep-alive Iu/2 with R_q halved,
returned at 96.5 % through a cascoded pair (ratio 0.980 against 0.98 nominal at ff hot).
Result (rect bench, ss / tt / ff / ff −40 C): excursion 93.4 / 52.9 / 38.1 / 63.3 mV, lag
19.2 / 16.0 / 18.6 / 12.8 degrees, halves 0.11 / 0.03 / 0.02 / 0.31 %, rest current
+0.0006 / 0.076 / 0.298 / 0.185 uA, before the resistor widths above; operating current
251 uA at tt (230 before).

**The rest current at ff is mostly the OTA's (open).** 0.298 uA at ff_1v98_125C against
0.1. About 0.18 uA is the OTA's own common-mode output offset at ff hot (ota bench 0.173,
op point 0.178 into r1), which the commutated rectifier passes straight to irect. At ss
the rest current is positive only through the 96.5 % return (96 % gave +0.013 uA and a
lag of 20.2 degrees). Attempts (rect bench at ff hot): L 1 mirrors with the tracking
line and Iu/4 keep-alive (0.248); Iq = Iu (0.407) and with a cascoded keep-alive pair
(0.381); a mirror diode of twice the density (0.157, but −0.003 at tt and −0.033 at ss);
rejection of the OTA's common mode in the rectifier with r2's pull current from q (0.044
at ff hot, but at ss it leaves 47 mV of Vds and 208 mV of excursion); r2's pull copy
through a cascode on pcl (−0.34, copy in triode); five OTA cascode-line and load sizings
(0.131 to 0.42 uA of OTA offset, the best at 13.8 degrees of OTA lag at ff), all taken
back. The OTA's diode-side cascode is in triode at ff hot with a window closed to about
3 mV, so the offset needs another load structure.

**Rest-current mismatch, attempt.** Over ten samples at tt (rect bench with samples) the
rest current read 0.324, 0.505, −0.283, −0.547 and 0.083 uA in five samples, and the other
five stopped the bench (pol late or chattering, or no peaks). Doubling Iq doubled the
copies' absolute spread. A four times larger push and pull area costs about 5 degrees of
lag at tt, which ss has no room for, and degeneration has no headroom at ss.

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

**The OTA's pfet units set the ripple over mismatch.** ripple_mismatch read 2.23 % in
sample 1 (signoff run of 2026-12-25, limit 2 %): the irect peaks alternated 9.45 and
8.50 uA between the half-waves. A scratch rerun of that sample with the OTA's output offset
cancelled by two ideal currents split the first harmonic of the ripple (1.107 % of the
output) into the OTA's differential output offset (1.00 uA in that sample, 0.534 % or
48 %), the rectifier's halves (about −0.05 %) and, as the remainder, the hold block and
control timing (about 0.62 %). Inside the OTA, switching each group's mismatch off in turn
over 60 seeds at tt showed that the lvt pfet load and output units carry about 0.33 of
the 0.356 uA one-sigma offset between ip and in; the kit gives them 10.9 mV um of Vt
spread against 3.4 for the nfet units. Fix: the load and output units are W 8 L 1 (twice
the area) and their degeneration segments (R_load, R_mirror, R_pcl) L 50, about 0.15 V at
tt against 0.127. The lower Vsg of the wider units pays for the extra drop, so the pair
keeps its Vds at ss (0.132 V at full scale against 0.119). Result (scratch op over 60
seeds at tt): 0.267 to 0.289 uA one sigma.

**The larger units added lag at d.** With W 8 units alone the OTA's lag at 6.78 MHz was
4.07 / 3.61 / 9.94 degrees at tt / ss / ff against 1.42 / 0.73 / 5.08, and rect_lag at ff
has under 2 degrees to spare. Fix: two 128 fF MIMs in antiparallel between mirror_a and
mirror_b (C_mirror_lead_a, C_mirror_lead_b), which bypass part of R_mirror above a few MHz
for the differential signal only. A MIM from each mirror node to vdd gave the same lag but
also raised the gain for the common-mode kick of a supply edge (supply bench 2.90 / 2.06 /
1.95 % at ss / tt / ff against 2.74 / 2.03 / 1.94), and was withdrawn. The lead does not
track the corners: it is strongest at ss (OTA lag −2.99 degrees) and weakest at ff (5.71).
With the W 4 units and this lead alone the supply bench read 2.93 % at ss, with the W 8
units alone 2.64 %, so the lead costs the supply row at ss. Ten variants are recorded
with the change; the next step is a lead that acts as strongly at ff as at ss.

Result of the change, before the supply edge changes below were merged (ripple bench with
ten samples at tt): 0.978 % worst against 2.23 %. Part of that drop is new mismatch draws:
the samples are drawn in netlist order, so every device added before a block redraws it,
and the margin to 2 % is judged by the 50-seed record (doc/mismatch.rst). With the
supply edge changes merged, the ten samples of the ripple bench read 0.93 % worst, and
the 50 seeds of ``make mismatch`` 1.870 % worst, 0.456 % mean and 0.315 % standard
deviation (both runs of 2026-12-25), so the worst seed lies 4.5 standard deviations
above the mean and 0.13 points under the limit.

Supply disturbance
------------------

**Supply edges reached both OTA outputs as common mode.** With its outputs held at 0.76 V
and the inputs at rest, the OTA put a 0.76 uA common-mode pulse on ip and in for every
5 ns, 50 mV supply edge at tt (0.75 uA at ss, 0.99 uA at ff), and the commutated
rectifier passes common mode to irect at full weight (OTA scratch with the outputs
held). Cause: the load diode's gate d lags vdd by about 7 mV during the edge, because the
diode has to charge the capacitance from d to ground, and the output mirror copies that
current onto both outputs. Fix: a capacitance from each pair source to vdd. The source is
held by its gate, so the edge draws about the same current out of the pair instead. It is
the 40 fF estimate of the pair's well junction, now tied to vdd (the deep n-well under
the pair must be tied to vdd), and an 80 fF MIM per side (C_shunt_a, C_shunt_b). C_lead
goes from 72 to 32 fF, so that each source still sees 184 fF for the differential signal
and Gm and its phase do not move (ota_gain unchanged to the printed digit, ota bench).
Attempts (scratch deck with every block on the square, delays 0 / 30 ns, tt): no shunt
2.33 / 2.27 %, 80 fF in all 1.61 / 1.16 %, 120 fF 1.18 / 0.97 %, 160 fF 1.16 / 1.35 %.

**The rectifier's output mirror copied the same kind of edge onto irect.** With the bias
block and the rectifier on the square and ±3 uA steady inputs, irect moved by ±0.46 uA at
every edge at ss. Cause: the mirror's gate q lags vdd by 7.6 mV, because M_qd has to
charge the ground capacitance at q and pcl. Fix: C_qka, a 10 fF MIM from the keep-alive
cascode's source to vdd, so that the edge takes that charge out of the keep-alive. 40 fF
and 20 fF put rect_lag at ss one step of the bench's time grid over its limit (20.04
against 20 degrees). Result of both changes (supply bench on the schematic blocks before
the hold and control paths were drawn): 1.64 / 3.31 / 1.29 % at tt / ss / ff, against 2.21 /
3.49 / 3.30 %; with the drawn blocks 1.26 / 2.60 / 1.16 % (signoff sim of the supply bench).

**At ss the row is set by the supply level, not by the edges.** The difference waveform
at ss follows the supply level with the output filter's time constant, about +2.5 /
−3.6 mV for ±25 mV, and the edge spikes are small next to it. 2 % at ss is 5.6 mV of out,
so the sensitivity must fall from about 3.5 to 2.6 mV per 25 mV. A scratch deck of the
detector at ss with one supply per block, each consumer with its own copy of eripa_bias
on its own supply (with one shared bias block the shares do not add, because every
consumer then sees pbias move against its own vdd), and a steady +25 mV on one block:

.. list-table::
   :header-rows: 1

   * - Block on vdd + 25 mV, ss
     - Change of out
   * - every block
     - +3.51 mV
   * - eripa_hold
     - +1.71 mV
   * - eripa_rect
     - +1.11 mV
   * - eripa_ota
     - +0.46 mV
   * - eripa_ctrl
     - +0.14 mV

The rectifier's share comes from its output mirror (M_qd, M_qo, W 2 L 1 lvt), which needs
1.06 V of Vsg at 7 uA at ss and runs in triode with about 0.22 V of Vsd, so its copy ratio
follows the output cascode's Vsd and with it vdd (0.74 % per 25 mV with irect at 1.2 V).
Attempts on the row at ss (supply bench, worst of the seven delays):

- A cascoded constant-gm core in the OTA (M_c1c on M_c1, M_c2c on M_c2, R_s 30 um): the
  DIBL of the L 0.5 M_c2 had raised the core current 0.78 % per 25 mV at ss, 0.21 % with
  the cascode. Row 2.58 % against 2.60 %, because the OTA holds only about 13 % of the level
  error. Not kept: M_cp1 is left with 0.51 V at ss, and rect_lag at ss rose to 19.69
  degrees.
- The same and the rectifier's output mirror and pull units at W 3: 2.44 % at ss, but the
  rest current at ff rose by 0.02 uA and accuracy at ff went from 9.70 to 10.30 % (at most
  10). Taken back.
- Other mirror sizings broke rect_lag at ss (20.5 to 27.5 degrees) or raised the rest
  current.

The design review of these changes (Y1) found that C_shunt overcompensates the OTA's own
supply kick at tt and at cold corners and proposed removing it with C_lead back at 72 fF.
In the detector that variant read 2.95 % at ss and 1.53 % at tt on the supply bench,
against 2.96 and 1.23 % with C_shunt (signoff sim on a scratch copy, same day), so C_shunt
stays; the OTA's supply transfer at 6.78 MHz is listed as open.

The supply bench figures in this section were read with the wave starting at 2.5 us,
while the output at ss was still settling from wake-up, and the attempts were not rerun.
With the wave at 5.0 us the design as kept reads 2.35 / 1.21 / 1.10 % at ss / tt / ff
(signoff sim of the supply bench, 2026-12-25, extracted hold and control paths).

The row at ss needs the hold block's and the rectifier's supply level sensitivity reduced
at their output mirrors, with the rectifier's rest current at ff (rect_ires) held.

Layout
------

eripa_hold and eripa_ctrl are drawn by layout/eripa_hold.tcl and layout/eripa_ctrl.tcl
with the kit's generators. Each device's terminals reach horizontal m3 tracks through m2
stubs, and every port is labelled on its track. Both pass Magic's full rules, KLayout's
DRC and LVS (``signoff run signoff/eripa_hold.toml`` and ``signoff/eripa_ctrl.toml``).
The wire loads of the two schematics are gone, because LVS refuses ideal elements and
extraction replaces them. The wire loads between blocks in netlist/eripa.spice stay,
because no top level is drawn yet.

.. list-table::
   :header-rows: 1

   * - Block
     - Area, um2
     - Size, um
     - Matching
   * - eripa_ctrl
     - 14938
     - 453 x 33
     - path A drawn as the mirror image of path B about the centre line, each in its own
       p-tap ring; extracted wiring capacitances of a1, o1, o2 and o3 agree between the
       paths to 0.01 fF, of pc3 and n4 to 0.07 fF
   * - eripa_hold
     - 33629
     - 337 x 100
     - M1A, M1BA and M1BB as four W 4 L 2 units each in the order A BA BB A BA BB BB BA
       A BB BA A with a dummy at each end; CLA and CLB as four 8 x 8 MIM units each in
       the order A B B A B A A B; MOD and MOO side by side

**The first control paths layout was 90 degrees late.** On its extracted netlist the
block bench (benches/ctrl_block.sp, the block alone with ideal Iu of 5.5 uA) gave the
latest edge 90.6 / 88.6 / 105.7 degrees after the peak at tt / ss / ff, against 29.5 on
the schematic without wire loads. Cause: wiring capacitance on the stage outputs and
the coupling from a1 to o1 (7.6 fF on neighbouring tracks), which stage 1 multiplies by
its gain. Without the extracted capacitance on o2 alone the tt figure fell by 14 degrees.
Fixes, each checked with the block bench on the extracted netlist: a1 on a track beside
vss only and devices top-aligned so that stubs are about 2 um (66.9 / 69.5 / 75.0); RF
with its a1 end towards the centre and its ends facing the tracks, loads beside their
stages (50.9 / 47.7 / 54.4); the stage outputs on the lowest tracks with vss between o1
and o2 (46.8 / 45.9 / 49.9); the stage devices, loads and MD1 split into two fingers with a
shared drain, which halves the drain junction on o1, o2 and o3 (42.4 / 42.4 / 44.2); the
MIMs moved over the devices (41.2 / 41.8 / 43.3, area 18349 to 12098 um2). The block row
(ctrl_lateness, at most 45 degrees) is met with 1.7 degrees to spare at ff; the same
bench gives 27.2 / 28.5 / 26.4 on the schematic.

**The hold block's capture at a tenth follows its node capacitance.** The block bench
(benches/hold_block.sp, the block alone with ideal Iu) reads the capture error at a tenth
of full scale +3.76 / +2.69 / +0.57 % at ss / tt / ff on the schematic with its old wire
loads and +4.85 / +4.18 / +2.42 % without them. Layout attempts, extracted: every net on
one full-width track (−72.9 / −49.1 % at ss / tt, from 58 fF between irect and t and
51 fF between ca and cb); a channel split by rows with vss shields between analog tracks
(+5.37 / +4.02 / −3.21 %, 46923 um2); the same compacted, as kept (+7.13 / +4.81 /
−2.63 %, 33629 um2); the analog row ordered along the loop, which took irect from 57 to
29 fF (+10.78 / +9.52 / +1.29 %); RZ in four legs (+7.24 / +4.94 / −2.53 %). Less
capacitance on irect makes the error larger, so the row is a matter of the loop's
compensation at a tenth (RZ and CZ at X, RS and CL) sized with the extracted node
capacitances (irect 57, t 85, ca and cb 103, od 69 fF), not of the layout alone.

**On the extracted hold block the track switch opens late.** The logic nets carry 70 to
90 fF of extracted wiring each (q, qd, ta, tb and their complements, which run on tracks
across the block), so the track switch opens 10.6 / 6.5 / 4.8 ns after the control edge
at ss / tt / ff and IL_high starts 13.2 to 14.0 / 8.2 to 8.6 / 6.0 to 6.4 ns after it
(scratch copy of the hold bench with q, ta, tb and ilh written), against 1.25 to 1.39 /
0.9 / 0.70 to 0.76 ns on the schematic (above). The hold therefore comes 42 / 32 / 28
degrees after the current's peak in the hold bench, not 15. At full scale the RZ–CZ branch
at X still draws about 0.7 uA at the peak at ss (9 % of 7.63 uA) and 0.43 uA at ff, which
never reaches M1A; at ff T rises another 2.5 mV after the peak and the hold keeps it. The
capture at a tenth follows the absolute bias current: +3.14 / +4.55 / +2.46 % with the
detector's bias block, +7.13 / +4.81 / −2.63 % with the block bench's ideal 5.5 uA.
Attempts on scratch copies of the extracted netlist (hold bench gain and capture, block
bench capture, holdloop margin, each at ss / tt / ff):

- RZ 1.5 times longer, CZ 1.5 times smaller: 0.957 / 0.980 / 1.043, +4.62 / +5.11 /
  +2.48 %, +10.15 / +5.53 / −4.34 %, 51.9 / 49.0 / 49.0 degrees.
- RSA and RSB half as long: 0.964 / 0.992 / 1.055, +3.68 / +4.78 / +2.68 %, +8.86 /
  +5.16 / −3.82 %.
- The IL_high window taken from qd and qdb, after the non-overlap delay: 0.920 / 0.997 /
  1.043, −4.49 / −4.59 / −4.61 %, −1.31 / −4.30 / −9.65 %.
- IL_low of eight units: 0.934 / 0.963 / 1.017, +3.70 / +4.12 / +2.04 %, +7.44 / +4.39 /
  −3.45 %, 58.6 / 58.4 / 58.3 degrees; sixteen units with RS halved: 0.932 / 0.963 /
  0.999, +6.82 / +6.79 / +4.18 %.
- Every logic gate at L 0.15 (a trend test, so that the switch opens sooner): 0.889 /
  0.945 / 1.020, +6.68 / +5.25 / +2.90 %. Part of the gain comes from ca settling
  within the late opening, so faster logic alone lowers it, most at ss.

None narrows the spread between ss and ff (about 9 % in gain, 8 to 10 points in the block
capture against the 6 points the row allows), and none was drawn. The next steps are
IL_low and IL_high as a fixed ratio of the signal path's own current, a switch opening at
a fixed fraction of the period on the drawn block, and an RZ–CZ branch that carries no
current at the peak.

**The hold bench took 13 minutes per corner on the extracted block.** It simulated seven
extracted hold blocks and four references in one 4 us transient; the time points are set
by the 0.2 ns step, but the cost of each point grew faster than the block count (0.39 ms
of device load per iteration for the A/B block alone, 5.6 ms for all seven, ngspice
rusage at tt). Fix: the main pair is read at 15, 5 and 35 degrees in turn. vc1 and vc2
are B sources that pick among the three pulse pairs by time, each change half a period
after a vc1 edge, where the three pairs agree. Each lateness is read over a 1 us window
moved by a whole number of periods and at least 1.4 us after its change (the held tenth
settles with about 0.2 us at ss), and KLU is the solver. The early and late pairs and
their references are gone. Result (signoff sim on the same extracted netlist): 205 / 223
/ 188 s at ss / tt / ff against 715 / 776 / 710 s. The figures that feed rows moved by at
most 0.008 points (capture) and 0.0001 (gain), the size of the step error (0.1 ns step:
0.963628 and 4.5457 % at tt against 0.963619 and 4.5489 %); the 5 and 35 degree figures
at ss by +0.021 and +0.030 points, within the 0.02 points they wander from one window to
the next in an 8 us run. A 0.5 ns step moved the capture by 0.05 points and was not used.

**Resistors drawn bent.** The generator's snake of res_high_po extracts as one device
whose length does not scale exactly with the leg length (nx 20 of 32.76 um gave 645.09
against 655.3, 1.6 % short; 4 legs of 19.905 um gave 80.66 and of 19.85 um 79.97), so
each leg length was found by extraction: RF 48 legs of 13.65 um (657.15 against
655.29), RPF 48 of 11.82 (569.31 against 567.38), RZ 8 of 24.55 (196.13 against
196.14), RL and R2 4 of 19.9 (80.17 against 80.2).

**Generator traps.** The FIXED_BBOX of cap_mim_m3_1 leaves out the bottom-plate strip,
so the cell's origin sits 0.73 um off the box centre and the first LVS found every bottom
plate open; the scripts place MIMs by that offset. ``n_guard 1`` on res_high_po_0p35
fails Magic's rpm.3 on its own, so RPF is drawn with ``guard 0`` inside the n-well of the
neighbouring pfets, which ties its body to vdd (the extracted netlist shows it so).

**The extracted control paths oscillated with no carrier.** With both drawn blocks in
the detector the ctrl bench gave no value at any corner (signoff run of 2026-12-25):
after the carrier stopped, vc1 and vc2 kept toggling every 25 ns and lost never rose. On
the schematic the chain rested quietly. With no carrier the DC-coupled chain rests at its
trip, so any coupling from a switching node back to a1, o1 or the loads' gate line pbf
closes a loop. We found the loops by rerunning the ctrl bench on the extracted netlist
with one group of extracted capacitors removed at a time:

- At tt, 0.62 fF between the o1 and o3 tracks, which ran side by side for 11 um with no
  track between. o3 is in phase with o1. Without that one capacitor lost rose 0.33 us
  after the last peak; without the 17 fF between pbf and pcas it did not. Fix: the stage
  loads are drawn between stages 1 and 2, so that the o1 track ends at the stage 2 gate
  before any o3 stub.
- At ff_1v98_m40C (a crossings corner) the loop ran through pbf, which reaches o2
  through the stage 2 load at the full stage gain (1 mV on pbf moves o2 by about 50 mV).
  The edges reached pbf through pdi and pdb (weakly driven, kicked 170 mV p-p by vc1
  three tracks away), through pcas, vc1 and the stage outputs, and as pbias kicks from
  the stage 3 devices (16 to 19 mV p-p) through RPF. Removing any one of these couplings
  did not stop it, removing five together did. A new track order puts pbf and pbias
  between vdd tracks (two vdd shields, tied to vdd by m4 jumpers), all switching tracks
  above them and vc1 on top. That cut pbf's couplings, but pbf still moved 1.5 mV p-p
  and the paths kept oscillating. Capacitance added on pbf in the extracted netlist:
  0.25 and 0.5 pF more still oscillated, 1.06 pF more was quiet. With 2 pF drawn (three
  units over the timers) the paths relaxed every 1.8 periods, because the drops from
  those units to pbf crossed the timer tracks (2 fF of switching nodes on pbf). Fix: pbf
  carries 3 pF, CPF and five 16 x 16 units of CPFB beyond the left end of the block with
  their vdd plate below, where only quiet tracks lie under pbf, and RPF is 100 kOhm, so
  the filter's time constant stays 0.3 us. With 200 kOhm (0.6 us) wake-up at ss took
  3.0 us, and the ripple, timing and supply benches at ss, whose windows then opened
  earlier, read the output still settling (ripple 2.53 %, supply 5.0 %, a timing edge
  missing; signoff run of 2026-12-25 on that version).

Result (ctrl bench on the extracted block, the rest schematic, runs of the configuration
as committed): lost rises 0.49 / 0.33 / 0.27 us after the last peak at ss / tt / ff, and
0.46 us at ff_1v98_m40C, 0.30 at ff_1v62_125C and 0.25 at ss_1v62_125C. In the extracted
netlist at ff_1v98_m40C o2 settles to 42 mV p-p within two periods of the carrier's end
with 100 kOhm and 3 pF. Over the ten mismatch samples at tt the earliest edge is 22.8
degrees and every sample gives its figures (signoff run of 2026-12-25). Wake-up takes
1.25 / 2.32 / 0.88 us at tt / ss / ff in the same run. The block grew to 14938 um2.

With no carrier a supply edge still flips the chain: on the 50 mV, 1 MHz supply square
each edge gives one pulse on vc1 and vc2 and pulls lost low, at tt, ss, ff and at
ff_1v98_m40C and ff_1v62_125C (scratch deck of the ctrl bench with the carrier off after
ten periods). The design review's X2 stays open.

**Lateness on the drawn control paths.** Extraction added about 15 degrees to the latest
edge at ss (31.7 degrees on the schematic without wire loads, 47.9 extracted, ctrl bench
at ss_1v62_m40C). Rerunning with the extracted capacitance of one node removed: o2's
wiring (6.5 fF) cost about 7 degrees, o3's (8.6 fF) 3 to 7 and o1's (9.3 fF) 2. o2 alone
has only about 2.6 fF of device capacitance, so its wiring set the stage 2 pole (15.6 MHz
extracted against 51 MHz on the schematic, from an .ac run of the ctrl bench circuit at
tt). At ss the unit current is 0.66 times its tt value (ctrl_i_ua 19.4 against 29.6 uA),
and the stage outputs slew on it. Attempts (ctrl bench at ss, latest edge): loads between
the stages as above (47.9); a wider spacing around o2 and o1 (47.9); the o3 devices of
stage 3 first, so that o3 is 18 um long (47.4); gate bars of MN2 and MN3 shortened from
2.0 to 0.6 um (47.1); o3 as the inner terminal of MN3, which took the o2 to o3
capacitance from 0.36 to 0.08 fF (46.9); o2 on an m3 strap over its devices, below the
tracks, 3.9 fF (45.3); o3 on a second strap, 4.6 fF (42.3). With the pbf filter above:
42.4 at ss, 37.7 at tt and 33.6 at ff. o1 on a strap as well (5.9 fF) gave 40.4 at tt,
because its coupling to o2 rose from 0.28 to 0.73 fF, and was taken back. The bound of 45
degrees is met; the typical bound of 30 degrees at tt is not.

**The planted hold fault moved to the layout.** The slip on RZ (a tenth of its length)
was a patch to the schematic script, which no bench simulates once the block is drawn, so
it was no longer caught (signoff run of 2026-12-25). The same slip in the layout script
(legs of 2.455 um for 24.55 um) gives hold_stability 28.4 / 29.3 / 28.5 degrees at ss /
tt / ff (holdloop bench on a patched copy), against at least 45. Both faults stay listed,
the schematic one as a miss in signoff/pending.
