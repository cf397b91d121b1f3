# Loop model

The loop model in `pll/model.py` follows the time error at the detector once every reference cycle. The time error e is the divider edge minus the reference edge, so a positive error means a slow DCO. Every quantity is in SI units, and the filter gains are the integer register values that the logic loads, in fine LSB with 16 fractional bits. Where the logic as built still differs from the plan, the model follows the plan, for example in its 7-bit coarse code, its sequencer and its re-centring.

## Time-domain loop

Each cycle n runs these steps, with the filter and modulator bit for bit as in the logic:

```
early[n]         = e[n] - offset + noise[n] < 0,   s[n] = +1 if early else -1
I[n]             = clamp(I[n-1] + Ki s[n])                 (0 to 64 << 16)
c[n]             = clamp(I[n] + Kp s[n])
code[n], r[n+1]  = split((c[n] >> 8) + r[n])               (first-order error feedback)
f[n]             = law(coarse[n-L], code[n-L]) + step errors + drift (T[n] - 27 C)
d[n+1]           = d[n] + N / f[n] - T_ref + w[n],   e[n] = d[n] - x_ref[n]
law:             1/f^2 = a + b coarse + d fine
```

The latency L is the number of cycles from the detector's decision to the bank update, so the decision at edge n first changes e[n + L + 1]. The netlist has one cycle. The detector noise and the DCO's period noise w come from one seeded generator. The DCO's period variance is 2 pi^2 S(f1) f1^2 T_ref for a 1/f^2 phase noise S at offset f1.

In tracking, the integrator is re-centred when it passes 48 or 16 LSB. The coarse code steps by one and the integrator moves by that step's coarse-to-fine ratio in the same cycle, both through the same latency. The loop then runs 32 cycles in gear 0 and 64 each in gears 1 and 2, after which the ratio of the crossed step is corrected by the integrator's settled change. Every ratio starts at b/d from the tuning law.

## Linearised loop

```
Kbb  = sqrt(2/pi) / sigma
g    = T_ref K_fine / f0                                  (s per LSB and cycle)
A(z) = Kbb g (Kp + Ki / (1 - 1/z)) z^-(L+1) / (1 - 1/z)
H    = A / (1 + A)
```

The bandwidth is the first frequency at which |H| falls below 1/sqrt(2), and the peaking is the largest |H|. The sign sees

```
v = (1 - H) (x_dco + x_modulator - x_reference + n_detector + n_divider) + (H / Kbb) q
```

where q is the part of the sign that the linear gain leaves out, white with a variance of 1 - 2/pi. Sigma is the rms of v from 1 kHz to the Nyquist frequency. Because Kbb depends on sigma, sigma is iterated to a fixed point, at most 100 times and to 1 ppm, and the model fails if it does not settle.

## Noise sources

| Source | One-sided PSD of time error | Path to the output |
|---|---|---|
| Reference | the profile in dBc/Hz at 125 MHz, log-linear between its points and 20 dB a decade beyond the last, folded into the Nyquist band (256 aliases each side and the rest of the tail as an integral) | H |
| DCO | 1/f^2 phase noise as a random walk sampled at the reference, 2 w^2 / fs / (4 sin^2(pi f / fs)) with w^2 the period variance | 1 - H |
| Modulator | white, variance g^2 / 12 (the residue uniform over one LSB) | 1 - H |
| Limit cycle | q, white, variance 1 - 2/pi | H / Kbb |
| Detector | white, its input-referred rms | H |
| Dividers | white, their rms at the detector | H |
| Buffer | white over the Nyquist band | 1 |

The output jitter is integrated from 10 kHz to 62.5 MHz. The reference floor's folding depends on how far the floor extends, so the model prints that corner as `reference_noise_bandwidth_mhz` together with the sampled reference's rms.

## Cold start

| Step | Model |
|---|---|
| Start-up | one check for each bias code from the default to the first that oscillates, each a 100 ns wait and two 64-cycle counts, then a 100 ns wait for the margin code. A DCO that needs more than code 15 ends in a calibration failure. |
| Band search | latched counts floor(phase + f/2 N T_ref) - floor(phase) with a random phase, at codes 0 and 127 and mid fine code, then a secant from the two counts nearest the target and at most two refinements. The start-up counts are not reused because the margin code changes the bias after them. |
| Acquisition | the time-domain loop in gear 0 from the searched code, the integrator at mid-range and a restart phase of +500 ps and -500 ps, until the dwell has passed and a 64-cycle window balances within 16 signs. The slower of the two runs counts. |
| Gain measurement | the fine code steps to the farther rail. With M cycles for one 500 ps move, it stays there 2M cycles, because the first move can take a whole step, then steps the same distance the other way, clipped at the near rail, until the phase returns. K_fine is 250 MHz over M times the step. |
| Gear ladder | gears 0 to 2, each for its dwell and until a window balances, and the integrator is loaded with the window's mean control word at each shift |
| Lock detect | tracking windows until one balances, the integrator's integer part moves by at most one LSB, and the time error stays within one latched count (500 ps) |

## What the model leaves out

The time-domain loop has an ideal reference apart from the applied phase step, and carries no divider or buffer noise. The fine units match exactly, and the coarse steps differ from the law only by the table of step errors. The bank's code holds for a whole divider period, although it changes at the reference edge. The detector is an ideal sign with Gaussian noise and offset, with no metastability. Supply noise, spurs and loss-of-lock detection are not modelled.

## Running the model

You run the model with a JSON parameter file:

```
python3 -m pll.model --params tests/cases/model_tt.json [--ramp] [--seed N]
```

It prints `name = number` lines on stdout and its progress on stderr. A parameter outside its domain, a missing or garbled file, or a step that cannot finish stops the run with a message and no figures. `--ramp` adds a drift ramp from -40 to 125 °C and back at 40 Hz a cycle, which takes about 20 s.

| Key | Meaning |
|---|---|
| `tuning` | either `frequency_hz`, `coarse`, `fine`, `coarse_step_hz` and `fine_lsb_hz` at one point, or `fit_file`, a JSON file with the law's a, b and d (as the closed-loop bench writes it), relative to the parameter file |
| `coarse_step_error_hz` | optional, the extra frequency drop of each coarse step over the law (127 entries) |
| `detector` | `offset_s` (the time error at which the sign balances) and `noise_s` |
| `latency_cycles` | from decision to bank update, at least 1 |
| `gears` | `kp` and `ki` as register values and `dwell` in cycles, tracking last |
| `recentre_dwell` | cycles in gears 0, 1 and 2 after a re-centring |
| `recentre_residual_hz` | the step error assumed at a re-centring for `recentre_hit_ps` |
| `noise` | reference profile points, DCO phase noise at one offset, divider and buffer rms |
| `startup`, `search`, `restart_phase_s` | the cold-start sequence |

## Results at tt from the plan's numbers

These figures come from the model with the plan's numbers, not from fits to the block benches, in the run `python3 -m pll.model --params tests/cases/model_tt.json --ramp` (seed 1). The jitter figures are estimates from the plan's noise numbers, not from simulated sensitivities and device noise.

| Figure | Value |
|---|---|
| Sampled reference, 10 kHz to 62.5 MHz (floor to 62.5 MHz) | 0.360 ps |
| Sigma at the detector | 0.399 ps |
| Tracking bandwidth, -3 dB with one cycle of latency | 1.55 MHz |
| Peaking | 0.75 dB |
| Bandwidth and peaking at half sigma | 3.34 MHz, 0.43 dB |
| Bandwidth and peaking at 1.5 times sigma | 1.05 MHz, 1.03 dB |
| Output jitter, 10 kHz to 62.5 MHz | 0.231 ps |
| Start-up, search, acquisition | 1.224, 2.56, 2.048 us |
| Gain measurement, gear ladder, lock detect | 1.28, 1.536, 0.512 us |
| Lock from cold start | 9.16 us |
| Measured K_fine (law 200 kHz) | 194.25 kHz |
| Largest re-centring hit with a 1.6 MHz step error | 11.1 ps |
| Drift ramp: re-centrings, largest time error, integrator at a rail | 20, 9.1 ps, never |

| Source | ps rms | Share of the variance |
|---|---|---|
| Reference | 0.080 | 12.0 % |
| DCO | 0.084 | 13.2 % |
| Modulator | 0.118 | 25.9 % |
| Limit cycle | 0.059 | 6.6 % |
| Detector | 0.010 | 0.2 % |
| Dividers | 0 (placed with the buffer) | 0 % |
| Buffer | 0.150 | 42.1 % |

## Where the results differ from the plan

Sigma is 0.40 ps rather than about 0.3 ps, because the reference's floor folds together with its 20 dB a decade tail. The tracking gear of 15.6 kHz therefore gives 1.55 MHz, and at 1.5 times sigma the bandwidth is 1.05 MHz, close to the specification's 1 MHz limit. The final tracking gain should be set from the fitted sigma at each corner, as the plan intends.

The output jitter is lower than the plan's 0.33 ps because the reference reaches the output only through H, while the plan's table counts the floor over the whole band. The modulator's 0.12 ps is larger than the plan's 0.07 ps because the model takes its residue as uniform over one LSB.

Acquisition takes four windows (2.05 us against 1.5 us). With Ki = Kp/16 the 2 MHz gear overshoots after slewing 500 ps, and the first balanced window is the fourth.

The gain measurement takes 1.28 us from code 32. Away from the centre the step back is clipped at the near rail and lasts longer. From code 10 it is 48 cycles out and 259 back, or 2.46 us (`pytest tests/test_model.py -s`, gain measurement tests).

A coarse step 1.6 MHz larger than nominal spans 34.5 LSB, more than the 32 LSB between the re-centring thresholds. Each jump then lands beyond the opposite threshold and the coarse code toggles, with 8 moves in 2500 cycles of the re-centring run. The phase hit stays near 11 ps. The thresholds must lie further apart than the largest step, or the fine range must grow.
