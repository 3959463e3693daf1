# ERIPA

ERIPA is an amplitude detector for the 6.78 MHz receive path of a wireless-charging
chip, on SKY130 with 1.8 V devices. It turns the differential carrier on inp and inn
into a ground-referenced DC voltage on out equal to the carrier's peak amplitude, from
30 to 300 mV, untrimmed. The signal travels as a current from the OTA to the output
resistor, and a dual peak hold lets one hold capacitor hold while the other discharges,
so the output releases within 2 us after a 20 dB drop.

```
 inp ──┬──────────────► OTA ══ip/in══► RECT ──irect, pol──► HOLD ──► out
 inn ──┼─┬────────────►  (B·Gm≈25 uS) |x|                 A/B, IL windows,
       │ └─► CTRL path B ──vc2─────────────────────────────►│ two-section RC
       └───► CTRL path A ──vc1, lost───────────────────────►│
 pd  ──► every block          BIAS ── nbias ncas pbias pcas bias_ok ──► all
```

## Results

The first cut works at the typical corner. The figures below come from the run of
`signoff run signoff/eripa.toml` of 2026-12-24, at tt_1v80_27C, on the schematic
netlists (xschem, junction areas set, estimated wire loads). None is from an extracted
layout or from the model, neither of which exists yet. The same run covers the slow and
fast corners and the mismatch samples. "Own" rows are the project's, taken from the
architecture and its design review.

| Row | Limit | tt_1v80_27C | Bench | Status |
|---|---|---|---|---|
| accuracy_typical | at most 5 % | 1.90 % | transfer | met |
| accuracy | at most 10 % | 1.90 % | transfer | met at tt, missed at ss and ff |
| transfer_error | at most 4 % | 1.43 % | transfer | met |
| ripple | at most 2 % | 0.36 % | ripple | met at tt, missed at ff |
| ripple_mismatch (10 seeds) | at most 2 % | 3.45 % worst | ripple | missed |
| release | at most 2 us | 1.05 us | release | met |
| supply_disturbance | at most 2 % | 2.37 % | supply | missed |
| wakeup | at most 5 us | 1.19 us | wakeup | met |
| pd_current (ff_1v98_125C) | at most 3 uA | 0.009 uA (3.89 uA at ff) | wakeup | missed at ff |
| op_current | at most 400 uA | 230 uA | ripple | met |
| hold_stability | at least 45 deg | 29.0 deg | holdloop | missed |
| reference_startup | at most 2 us | 0.11 us | startup | met |
| model_agreement | at most 5 % | no model yet | | not built |
| release_stretch (stretch) | at most 1 us | 1.05 us | release | missed |
| ripple_stretch (stretch) | at most 0.7 % | 0.36 % | ripple | met at tt |
| carrier_loss (own) | at most 2 us | 1.34 us | carrier_loss | met |
| control_lateness_min (own) | at least 0 deg | 11.5 deg | ctrl | met at tt |
| control_lateness_typical (own) | at most 30 deg | 27.6 deg | ctrl | met |
| control_lateness_max (own) | at most 45 deg | 27.6 deg | ctrl | met at tt |
| control_lateness_mismatch (own, 10 seeds) | at least 0 deg | 10.3 deg worst | ctrl | met |
| hold_timing_margin (own) | at least 0 deg | 18.3 deg | timing | met at tt |
| hold_headroom (own) | at least 0.35 V | 0.43 V | hold | met at tt |
| rect_excursion, rect_excursion_in (own) | at most 100 mV | 95.3, 95.2 mV | rect | met at tt |
| rect_lag (own) | at most 20 deg | 47.9 deg (30 mV) | rect | missed |
| rect_ires (own) | at most 0.1 uA | 0.215 uA | rect | missed |

The detector's output against the input amplitude (transfer bench, same run):

| A (mV) | 30 | 84 | 138 | 192 | 246 | 300 |
|---|---|---|---|---|---|---|
| out (mV) | 24.3 | 84.5 | 142.7 | 195.8 | 248.1 | 300.2 |

Every row that is missed anywhere, and every part not built yet, is listed with its
figure and reason in signoff/pending, which CI prints.

## Set-up

The project needs xschem, ngspice, the SKY130 kit under `$PDK_ROOT`, Python 3 with
NumPy and pytest, and `signoff`, the project's sign-off command. Only a run of `signoff`
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is
listed in signoff/pending.

Run the detector at typical and print its output against the input amplitude:

    make detector

Pass the tests:

    make test

`make sim BENCH=ripple` runs one bench at tt_1v80_27C, `make signoff` runs the whole
sign-off, and `.ci/run` is what CI runs.

## Files

| Path | Contents |
|---|---|
| xschem/ | the five leaf blocks; eripa_hold.sch is typed out by eripa_hold.py |
| netlist/eripa.spice | hand-written top level with wire loads between the blocks |
| benches/ | ngspice decks, one for each figure group |
| eripa/measure.py | post-processing of the transfer and supply benches |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/design_review.rst | findings of the design review and what covers them |
| doc/design_notes.rst | design failures met so far, with cause and fix |
