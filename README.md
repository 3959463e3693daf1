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

The figures below come from the run of `.ci/run` (which runs `signoff run
signoff/eripa.toml`) on a clean clone of main on 2026-12-25, on the schematic netlists (xschem, junction areas
set, estimated wire loads). None is from an extracted layout or from the model, neither
of which exists yet. "Own" rows are the project's, taken from the architecture and its
design reviews.

| Row | Limit | ss_1v62_m40C | tt_1v80_27C | ff_1v98_125C | Bench | Status |
|---|---|---|---|---|---|---|
| accuracy_typical | at most 5 % | | 2.16 % | | transfer | met |
| accuracy | at most 10 % | 16.4 % | 2.16 % | 14.5 % | transfer | missed at ss and ff |
| transfer_error | at most 4 % | 1.52 % | 1.59 % | 2.53 % | transfer | met |
| ripple | at most 2 % | 0.16 % | 0.08 % | 0.66 % | ripple | met |
| ripple_mismatch (10 seeds at tt) | at most 2 % | | 1.65 % worst | | ripple | met |
| release | at most 2 us | 0.92 us | 0.84 us | 0.73 us | release | met |
| supply_disturbance | at most 2 % | 3.58 % | 2.00 % | 3.30 % | supply | missed |
| wakeup | at most 5 us | 1.36 us | 1.06 us | 0.67 us | wakeup | met |
| pd_current | at most 3 uA | | | 0.855 uA | wakeup | met |
| op_current | at most 400 uA | | 243.4 uA | | ripple | met |
| hold_stability | at least 45 deg | 60.4 deg | 58.1 deg | 57.6 deg | holdloop | met |
| reference_startup | at most 2 us | 0.13 us | 0.12 us | 0.11 us | startup | met |
| model_agreement | at most 5 % | | | | | not built |
| release_stretch (stretch) | at most 1 us | 0.92 us | 0.84 us | 0.73 us | release | met |
| ripple_stretch (stretch) | at most 0.7 % | 0.16 % | 0.08 % | 0.66 % | ripple | met |
| carrier_loss (own) | at most 2 us | 1.24 us | 1.44 us | 0.65 us | carrier_loss | met |
| control_lateness_min (own) | at least 0 deg | 28.4 deg | 21.4 deg | 19.6 deg | ctrl | met |
| control_lateness_typical (own) | at most 30 deg | | 33.2 deg | | ctrl | missed |
| control_lateness_max (own) | at most 45 deg | 37.9 deg | 33.2 deg | 30.4 deg | ctrl | met |
| control_lateness_mismatch (own, 10 seeds) | at least 0 deg | | 20.5 deg worst | | ctrl | met |
| hold_timing_margin (own) | at least 0 deg | −1.2 deg | 7.8 deg | −0.6 deg | timing | missed at ss and ff |
| hold_timing_margin_max (own) | at most 90 deg | 23.2 deg | 16.5 deg | 103.0 deg | timing | missed at ff |
| ota_gain (own) | 0.8786 to 0.9330 | 0.891 | 0.906 | 0.904 | ota | met |
| hold_current_gain (own) | 0.97 to 1.03 | 0.917 | 0.983 | 1.030 | hold | missed at ss and ff |
| hold_capture (own) | within 3 % | +3.3 % | +4.7 % | +8.9 % | hold | missed |
| hold_headroom (own) | at least 0.35 V | 0.43 V | 0.76 V | 1.12 V | hold | met |
| rect_halves (own) | at most 2 % | 0.22 % | 0.04 % | no value | rect | missed at ff |
| rect_excursion, rect_excursion_in (own) | at most 100 mV | 108.3, 107.7 mV | 78.8, 78.0 mV | no value | rect | missed at ss and ff |
| rect_lag (own) | at most 20 deg | 24.9 deg | 12.7 deg | no value | rect | missed at ss and ff |
| rect_ires (own) | at most 0.1 uA | −0.030 uA | 0.078 uA | no value | rect | missed at ss and ff |

At ff_1v98_125C the rect bench stops on a real fault (no irect peak at 30 mV, irect 30 nA
in power-down), so its rows have no value there. The detector's output against the input
amplitude (transfer bench, same run):

| A (mV) | 30 | 84 | 138 | 192 | 246 | 300 |
|---|---|---|---|---|---|---|
| out at ss_1v62_m40C (mV) | 21.3 | 61.0 | 109.2 | 160.7 | 207.7 | 250.7 |
| out at tt_1v80_27C (mV) | 31.9 | 78.1 | 131.5 | 187.4 | 243.9 | 298.4 |
| out at ff_1v98_125C (mV) | 73.6 | 115.1 | 165.8 | 221.7 | 281.3 | 339.1 |

Every row that is missed anywhere, and every part not built yet, is listed with its
figure and reason in signoff/pending, which CI prints. The runs kept outside CI are
recorded in doc/mismatch.rst (`make mismatch`) and doc/crossings.rst (`make crossings`).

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
sign-off, and `.ci/run` is what CI runs. Two longer runs are kept outside CI: `make
mismatch` runs the ripple bench over 50 fixed seeds at tt_1v80_27C, and `make crossings`
runs each block's shortest bench at the crossings of the specification's ranges
(benches/crossings.toml adds those corners to the detector's configuration).

## Files

| Path | Contents |
|---|---|
| xschem/ | the five leaf blocks; eripa_ota, eripa_rect, eripa_hold and eripa_ctrl are typed out by the script of the same name through typeout.py, eripa_bias.sch is hand-written |
| netlist/eripa.spice | hand-written top level with wire loads between the blocks |
| benches/ | ngspice decks, one for each figure group |
| eripa/measure.py | post-processing of the transfer and supply benches |
| eripa/records.py | records of `make mismatch` and `make crossings` |
| tests/faults/ | planted faults, patches that the sign-off applies to a copy |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/design_review.rst | findings of the design review and what covers them |
| doc/design_notes.rst | design failures met so far, with cause and fix |
