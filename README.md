# ERIPA

ERIPA is an amplitude detector for the 6.78 MHz receive path of a wireless-charging
chip, on SKY130 with 1.8 V devices. It turns the differential carrier on inp and inn
into a ground-referenced DC voltage on out equal to the carrier's peak amplitude, from
30 to 300 mV, untrimmed. This holds without mismatch. Under mismatch the rectifier's rest
current and the OTA's output offsets are about as large as the signal current at 30 mV,
so on some dies a 30 mV carrier reads no higher than no carrier (rect_mismatch in
signoff/pending). out is unbuffered, with about 80 kOhm of source resistance (RL and R2
in series). Every figure here is for a 1 pF load with no DC path. The signal travels as
a current from the OTA to the output resistor, and a dual peak hold lets one hold
capacitor hold while the other discharges, so the output releases within 2 us after a
20 dB drop.

```
 inp ──┬──────────────► OTA ══ip/in══► RECT ──irect, pol──► HOLD ──► out
 inn ──┼─┬────────────►  (B·Gm≈25 uS) |x|                 A/B, IL windows,
       │ └─► CTRL path B ──vc2─────────────────────────────►│ two-section RC
       └───► CTRL path A ──vc1, lost───────────────────────►│
 pd  ──► every block          BIAS ── nbias ncas pbias pcas bias_ok ──► all
```

## Results

The figures below come from `signoff run signoff/eripa.toml` on 2026-12-25 (the same
configuration that `.ci/run` runs), with eripa_hold and eripa_ctrl simulated from their
extracted layouts and the OTA, rectifier and bias block from their schematics (xschem,
junction areas set, estimated wire loads between blocks). None is from the model, which
does not exist yet. "Own" rows are the project's, taken from the architecture and its
design reviews. The rows of the transfer, ripple and supply benches and the transfer
table below come from `signoff sim` of those three benches at the three corners on the
same day, with the same netlists.

| Row | Limit | ss_1v62_m40C | tt_1v80_27C | ff_1v98_125C | Bench | Status |
|---|---|---|---|---|---|---|
| accuracy_typical | at most 5 % | | 3.47 % | | transfer | met |
| accuracy | at most 10 % | 5.26 % | 3.47 % | 8.56 % | transfer | met |
| transfer_error | at most 4 % | 1.62 % | 0.84 % | 0.80 % | transfer | met |
| ripple | at most 2 % | 0.22 % | 0.31 % | 0.31 % | ripple | met |
| ripple_mismatch (10 seeds at tt) | at most 2 % | | 0.93 % worst | | ripple | met |
| release | at most 2 us | 1.01 us | 0.89 us | 0.77 us | release | met |
| supply_disturbance | at most 2 % | 2.35 % | 1.21 % | 1.10 % | supply | missed at ss |
| wakeup | at most 5 us | 2.32 us | 1.25 us | 0.88 us | wakeup | met |
| pd_current | at most 3 uA | | | 1.16 uA | wakeup | met |
| op_current | at most 400 uA | | 295.8 uA | | ripple | met |
| hold_stability | at least 45 deg | 52.7 deg | 50.4 deg | 51.1 deg | holdloop | met |
| reference_startup | at most 2 us | 0.13 us | 0.12 us | 0.11 us | startup | met |
| model_agreement | at most 5 % | | | | | not built |
| release_stretch (stretch) | at most 1 us | 1.01 us | 0.89 us | 0.77 us | release | missed at ss |
| ripple_stretch (stretch) | at most 0.7 % | 0.22 % | 0.31 % | 0.31 % | ripple | met |
| carrier_loss (own) | at most 2 us | 1.28 us | 0.93 us | 0.81 us | carrier_loss | met |
| control_lateness_min (own) | at least 0 deg | 29.7 deg | 23.7 deg | 21.4 deg | ctrl | met |
| control_lateness_max (own) | at most 45 deg | 42.4 deg | 37.7 deg | 33.6 deg | ctrl | met |
| control_lateness_typical (own) | at most 30 deg at tt | | 37.7 deg | | ctrl | missed |
| control_lateness_mismatch (own, 10 seeds at tt) | at least 0 deg | | 22.8 deg earliest | | ctrl | met |
| hold_timing_margin (own) | at least 0 deg | 56.8 deg | 25.9 deg | 20.6 deg | timing | met |
| hold_timing_margin_max (own) | at most 90 deg | 84.5 deg | 43.8 deg | 21.9 deg | timing | met |
| ota_gain (own) | 0.8786 to 0.9330 | 0.890 | 0.904 | 0.903 | ota | met |
| hold_current_gain (own) | 0.97 to 1.03 | 0.941 | 0.964 | 1.028 | hold | missed at ss and tt |
| hold_capture (own) | within 3 % | +3.14 % | +4.54 % | +2.46 % | hold | missed at ss and tt |
| hold_headroom (own) | at least 0.35 V | 0.42 V | 0.73 V | 1.08 V | hold | met |
| rect_halves (own) | at most 2 % | 0.17 % | 0.01 % | 0.03 % | rect | met |
| rect_excursion, rect_excursion_in (own) | at most 100 mV | 96.2, 96.3 mV | 53.7, 53.7 mV | 38.5, 38.6 mV | rect | met |
| rect_lag (own) | at most 20 deg | 15.7 deg | 12.9 deg | 18.8 deg | rect | met |
| rect_ires (own) | at most 0.1 uA | −0.005 uA | 0.055 uA | 0.239 uA | rect | missed at ff |

The detector's output against the input amplitude (transfer bench). Each point is the
mean of out over ten carrier periods after the level has settled, and the bench prints
the drift between the two halves of each window (at most 0.40 mV in these runs). At ss
the 30 mV point reads 26.5 mV, and the accuracy there is set by the 300 mV point.

| A (mV) | 30 | 84 | 138 | 192 | 246 | 300 |
|---|---|---|---|---|---|---|
| out at ss_1v62_m40C (mV) | 26.5 | 81.1 | 136.9 | 189.3 | 238.2 | 284.2 |
| out at tt_1v80_27C (mV) | 33.0 | 88.7 | 146.2 | 202.4 | 256.2 | 307.9 |
| out at ff_1v98_125C (mV) | 44.6 | 96.8 | 153.2 | 211.6 | 269.4 | 325.7 |

The drawn blocks, from their own configurations (`signoff run signoff/eripa_hold.toml`
and `signoff/eripa_ctrl.toml`, same day, extracted):

| Block | Area | DRC | LVS | Own row | ss_1v62_m40C | tt_1v80_27C | ff_1v98_125C |
|---|---|---|---|---|---|---|---|
| eripa_hold | 33629 um2 (337 x 100 um) | pass | pass | capture_tenth, within 3 % | +7.13 % | +4.81 % | −2.63 % |
| eripa_ctrl | 14938 um2 (453 x 33 um) | pass | pass | ctrl_lateness, at most 45 deg | 38.5 deg | 37.8 deg | 40.0 deg |

Every row that is missed anywhere, and every part not built yet, is listed with its
figure and reason in signoff/pending, which CI prints. The runs kept outside CI are
recorded in doc/mismatch.rst (`make mismatch`, ripple over 50 seeds: 1.870 % worst,
0.456 % mean) and doc/crossings.rst (`make crossings`, misses listed in signoff/pending),
both run on 2026-12-25 on this design.

## Set-up

The project needs xschem, ngspice, Magic, the SKY130 kit under `$PDK_ROOT`, Python 3
with NumPy and pytest, and `signoff`, the project's sign-off command. The layout plots
need a Python with the klayout module (`$PYTHON_EXE`). Only a run of `signoff`
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is
listed in signoff/pending.

Run the detector at typical and print its output against the input amplitude:

    make detector

Pass the tests:

    make test

`make layout` draws eripa_hold and eripa_ctrl into build/gds/, `make sim BENCH=ripple`
runs one bench at tt_1v80_27C, `make signoff` runs the whole sign-off (the drawn blocks'
own configurations, then the detector), and `.ci/run` is what CI runs. Two longer runs
are kept outside CI: `make mismatch` runs the ripple bench over 50 fixed seeds at
tt_1v80_27C, and `make crossings` runs each block's shortest bench at the crossings of
the specification's ranges (benches/crossings.toml adds those corners to the detector's
configuration).

## Files

| Path | Contents |
|---|---|
| xschem/ | the five leaf blocks; eripa_ota, eripa_rect, eripa_hold and eripa_ctrl are typed out by the script of the same name through typeout.py, eripa_bias.sch is hand-written |
| netlist/eripa.spice | hand-written top level with wire loads between the blocks |
| layout/ | Magic Tcl scripts that draw eripa_hold and eripa_ctrl with the kit's generators, and plot.py for their PNGs in doc/ |
| benches/ | ngspice decks, one for each figure group |
| eripa/measure.py | post-processing of the transfer and supply benches |
| eripa/records.py | records of `make mismatch` and `make crossings` |
| tests/faults/ | planted faults, patches that the sign-off applies to a copy |
| signoff/ | sign-off configurations (the detector, and one for each drawn block with DRC, LVS and its own row), locked limits, pending list |
| doc/design_review.rst | findings of the design review and what covers them |
| doc/design_notes.rst | design failures met so far, with cause and fix |
