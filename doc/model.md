# Numerical model

The model predicts what the core decides at a given RF level: the detector's step, the noise on it, the bit error rate, the sensitivity, the offset and the yield. It is a small numpy and scipy package (`model/`) whose parameters come from block simulations at the corner under test. The command bench `model` in `signoff/wake.toml` (`python3 -m model.bench`) writes its own ngspice decks around `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, fits the parameters, compares the model's step with a transient of the extracted core and prints the figures. Nothing is cached and no result comes from another bench. One corner takes about 100 s of CPU on one thread.

## Equations

At a level L (dBm) the carrier's amplitude at the RF gate is

    a = 316 uV * 10^((L + 60)/20) * G

where G is the chain's voltage gain, the worst over 902 to 928 MHz. The rows define the -60 dBm step at a = 31.6 mV, so the agreement figure uses that amplitude, and the sensitivity uses the chain's own G.

A subthreshold device with its source held moves as if its gate had a DC step of

    step = n * UT * ln I0(a / (n * UT)),      UT = kT/q

which is a^2/(4 n UT) for small a. We take n from the curvature of the RF transistor's own current at its bias in the core,

    n = Id' / (UT * Id'')

from a cubic fit of ln Id over 30 mV either side of the bias. For an exponential device this is the familiar Id/(gm UT). The pair sits near moderate inversion, where the current bends toward a square law, and the curvature then gives a larger n than gm/Id does. Both are printed (`slope_factor` and `exponential_slope_factor`), and `conversion_per_v` is 1/(4 n UT), the small-signal step per volt squared.

Noise is referred to the detector input. The detector and preamp give sigma_det. The RF chain's noise near the carrier adds to the envelope in phase with the carrier and passes through the detector's slope d(step)/da = I1/I0(a/(n UT)), which is zero without a carrier:

    sigma_rf  = sqrt(2 * S_gate * B)
    sigma_on  = sqrt(sigma_det^2 + (I1/I0 * sigma_rf)^2)
    sigma_off = sigma_det

S_gate is the chain's noise density at the gate at 915 MHz and B is the noise bandwidth of the detector and preamp, the integral of |H(f)/H(0)|^2.

With the threshold at half the step and equal priors,

    P(0 | carrier) = Q((step - threshold - offset) / sigma_on)
    P(1 | no carrier) = Q((threshold + offset) / sigma_off)
    BER = (P(0 | carrier) + P(1 | no carrier)) / 2

and the sensitivity is the level at which the BER is 1e-3 with zero offset.

The offset is the root sum of squares of each side's threshold mismatch, A_VT/sqrt(WL), referred to the detector input. The pair's four devices count fully, because a DC transistor's mismatch moves the pair's current exactly as much as the RF gate does. The diode loads and the preamp inputs act on the comparison behind the detector's gain A_det, and the latch behind A_det times the preamp's gain. The latch's cross-coupled pairs are counted at the weight of its input pair, which is an upper bound. Current-factor mismatch is left out. In weak inversion it adds about 0.02 mV at these areas.

The yield is the fraction of 20000 offset draws (seed `SIGNOFF_SEED`, or 1) whose BER meets 1e-3 at -60 dBm and at -66 dBm. The specification asks for it at 1.08 V, which is ss_hot and ss_cold, and the bench prints it at every corner.

## Where the parameters come from

| Parameter | Block run (deck in the run folder) |
|---|---|
| the pair's bias (gate, source, drain) | `core.sp`: operating point of the extracted core in a steady window, en high, 3 mV threshold |
| n, pair current | `pair.sp`: the RF transistor's own instance lines, copied from the netlist, alone at that bias, gate swept 60 mV either side |
| A_det, preamp gain, quiet comparison | `core.sp`: DC sweep of VTHR 0.5 mV either side of 3 mV |
| drive for 31.6 mV at the gate | `core.sp`: .ac at 915 MHz through the last stage's 500 ohm |
| sigma_det, B | `core.sp`: .noise of the preamp output, referred to VTHR, 125 Hz to 10 GHz |
| G, S_gate | `chain.sp`: .ac and .noise from the 50 ohm source through the coil, the RF stages (schematic) and the extracted core |
| A_VT | the kit's `sg13g2_moslv_mismatch.lib` beside the corner library that the header names: 3.9 mV um (nmos) and 2.2 mV um (pmos) for one device |
| device areas | the netlist, each side's fingers summed |
| transistor step | `step.sp`: transient of the extracted core with 31.6 mV at 915 MHz on the gate from the steady window |

Noise below 125 Hz, one frame of eight bits, drifts the trip point from frame to frame as offset does and is left to the offset budget. The .noise figures are estimates, since ngspice has no periodic noise analysis and the window is a switched circuit. The latch's noise is not included. The rectified RF noise is filtered with the replica input's response, which also holds the replica gate's bias filter (a pole near 0.9 MHz, above the 0.3 MHz of the detector's low-pass), so B is slightly low for that part. The RF noise mixing with itself is left out. It shifts both decisions by the same mean and is small against the step.

The transient runs 0.9 us at 25 points a carrier cycle. From 0.4 us the comparison settles on one time constant of about 0.5 us, and the bench fits an exponential to 10-cycle means and takes its final value, less the quiet level, over A_det. A fit that does not settle on one time constant fails the run. At ss_hot 25 points a cycle read about 2% low: 12, 25, 50 and 100 points gave 4.61, 4.82, 4.90 and 4.91 mV (scratch runs of the same deck, 1.2 us long).

## Results

From `signoff sim signoff/wake.toml model --corner tt,ss_hot,ss_cold,ff_hot -j 2 --out build/signoff/model_model` (model figures, against the extracted core):

| Figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| model step (mV) | 5.80 | 5.12 | 6.38 | 5.07 |
| core step (mV) | 5.42 | 4.82 | 5.96 | 4.73 |
| step_error_pct | 7.1 | 6.2 | 7.1 | 7.1 |
| n | 1.606 | 1.606 | 1.593 | 1.623 |
| Id/(gm UT) | 1.397 | 1.395 | 1.389 | 1.407 |
| RF transistor (uA) | 0.947 | 0.918 | 0.868 | 1.020 |
| G (dB) | 43.7 | 41.5 | 45.5 | 41.0 |
| sigma_det (uV) | 48.7 | 54.1 | 45.1 | 58.4 |
| sigma_rf (uV) | 84.9 | 67.9 | 97.8 | 71.9 |
| B (MHz) | 0.345 | 0.311 | 0.338 | 0.362 |
| sensitivity (dBm) | -76.6 | -73.5 | -79.3 | -72.6 |
| offset sigma (mV) | 0.681 | 0.711 | 0.667 | 0.743 |
| offset/step | 0.117 | 0.139 | 0.104 | 0.147 |
| yield -60 dBm | 1.0000 | 1.0000 | 1.0000 | 1.0000 |
| yield -66 dBm | 0.9787 | 0.7257 | 1.0000 | 0.6226 |

After the RF stages were re-sized for the RF model and the core benches took the output stage's present source, the CI run of commit 090e55f (`.ci/run` on a clean clone with an empty HOME and CI=true, 2026-12-21) gave:

| Figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| model step (mV) | 5.80 | 5.09 | 6.39 | 5.06 |
| core step (mV) | 5.36 | 4.74 | 5.91 | 4.67 |
| step_error_pct | 8.15 | 7.38 | 8.17 | 8.24 |
| n | 1.608 | 1.615 | 1.592 | 1.626 |
| G (dB) | 53.5 | 53.8 | 58.6 | 47.5 |
| sigma_rf (uV) | 291 | 308 | 481 | 163 |
| sensitivity (dBm) | -85.9 | -85.2 | -90.8 | -78.8 |
| yield -66 dBm | 1.0000 | 1.0000 | 1.0000 | 1.0000 |

The chain's noise at the RF gate grows with its gain, so the sensitivity gains less than the 10 to 13 dB of gain. The table above it is the earlier run.

With every block drawn, the CI run of commit b3bd113 gave model steps of 5.77 / 5.06 / 6.35 / 5.04 mV against core steps of 5.34 / 4.72 / 5.88 / 4.66 mV at tt / ss_hot / ss_cold / ff_hot, a step_error_pct of 8.11 / 7.08 / 8.12 / 8.14, and sensitivities of -85.6 / -84.6 / -90.6 / -78.4 dBm. The model's chain decks now simulate the extracted RF stages and tree as well as the core.

In the earlier run the model read 6 to 7% above the core at every corner, and in the later one 7 to 8%, inside the specification's 15%. At ss_hot the difference splits into three parts. The exact quasi-static average of the same DC curve over a carrier cycle gives 5.00 mV, 2% below the Bessel form with one n. The core with the quasi-static device model (`rfmode=0`) gives 5.04 mV and with the kit's RF model 4.82 mV, so the non-quasi-static channel of the 5 um device takes about 4%. And 25 points a cycle read the core about 2% low. The last two figures come from scratch runs of `step.sp` with `rfmode` changed in a copy of the extracted netlist, which are not part of the bench.

The pair deck copies the RF transistor's instance lines from the netlist it is given, because the drawn device is two 15 um fingers and the kit's model gives it 0.92 uA at the bias where one 30 um device carries 1.47 uA (ss_hot). A hand-written device would have put the model at the wrong current density.

The model's offset over its step at ss_hot, 0.139, is close to the 0.135 that the offset bench measured on 40 extracted samples. The sensitivity stretch row (-66 dBm at ss_hot and ss_cold) is met by about 7 dB at ss_hot.

## Planted fault

`tests/faults/detector_source_cap.patch` leaves the source-hold capacitor out of the detector cell and the layout script, so the pair's common source follows part of the carrier (about 3 mV against 0.5 mV in scratch transients at ss_hot) and the core's step falls by about 18%. The model's n comes from a DC run, which the missing capacitor does not change, so the model keeps its step and the agreement row fails. `signoff run signoff/wake.toml --only faults` reruns every row of the configuration clean before it plants the faults, so we ran the fault from a scratch copy of the configuration that holds only the library, the model bench and this fault (`signoff run build/model/fault.toml --only faults -j 2`, 7 minutes). The clean row passed and the planted one failed at every corner:

| Corner | model (mV) | core without the hold capacitor (mV) | step_error_pct |
|---|---|---|---|
| tt | 5.80 | 4.41 | 31.7 |
| ss_hot | 5.12 | 3.95 | 29.6 |
| ss_cold | 6.38 | 4.90 | 30.3 |
| ff_hot | 5.07 | 3.82 | 32.7 |

## Bit decisions for the sequencer bench

`model/link.py` turns a parameter set into decisions:

| Function | Returns |
|---|---|
| `load_parameters(path)` | the parameter set that the bench wrote (`model_parameters.json` in its run folder), checked |
| `error_probabilities(level_dbm, parameters)` | (P(0 with carrier), P(1 without)), zero offset, threshold at half the step |
| `received_bits(sent, level_dbm, parameters, rng)` | the decided bits for a sequence of 0 and 1, drawn with a `numpy.random.Generator` |

`tests/cases/model_parameters_tt.json` is the set written at tt by the run above. At tt the errors stay below 1e-40 down to -70 dBm and reach 1e-3 at the sensitivity, -76.6 dBm, so a frame only shows errors within a few dB of it.
