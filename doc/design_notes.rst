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

**lost comes late (open).** lost rises 1.15 us after the last peak (ctrl bench), against
the architecture's "about 0.5 us". Cause: after the carrier stops, the bias loop of the
second stage rings for about 0.9 us and keeps toggling the timer reset. Next step: a
resistor of about 64 kOhm in series with the loop's capacitor, then retune. The
carrier_loss row shows its effect on the output.

Peak hold (eripa_hold)
----------------------

**The loop rang and held 10 % high at full scale.** Cause: the follower's load was the
bare hold capacitor, so the two integrators of the loop (X and T) gave almost no phase
margin. Fix: 5 kOhm in series with each hold capacitor puts a zero near 60 MHz, so M1a
sees T before the capacitor does.

**X could not return in time at small signals.** An lvt level shift put the clamp 0.35 V
below the level where M3 conducts at a tenth of full scale, and X could not slew back
before the hold instant. Fix: a standard-Vt level shift puts the clamp about 0.4 V above T.

**Phase margin below 45 degrees (open).** The first hold block gave 15.4 and 7.0 degrees
at 30 mV (pol low and high) and 23.3 and 12.0 degrees at 300 mV (holdloop bench). The
hold block as it now stands, with the series resistors and the standard-Vt clamp shift,
gives 34.6, 80.5, 52.9 and 29.0 degrees in the same cases. The loop has two integrators
(X and T) and one zero. A series RC at X cannot hold the margin over the 10:1 current
range, because the loop's crossover moves with the square of the current when X is made
resistive. Listed in signoff/pending.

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

