# Closed-loop design notes

## CPU time of the transistor loop
The transistor deck (every analog block, the kit cells and the logic in d_cosim) was timed at tt
on one thread. At 5 ps steps (50 a DCO cycle) the ten-cycle transistor run of 122 ns took 1028 s of
CPU, or 8.4 s per simulated ns (`benches/loop.py`, transistor run). At 1.25 ps steps (200 a cycle)
a 30 ns run of the same deck took 28.3 s per simulated ns (a 30 ns run through the `cpu_probe` function of `benches/loop.py`, which `--cpu-probe 30` runs after the fit).
The 1.5 us settling that the loop needs would then take about 12 hours a corner, so the
loop bench takes the two-run form: a settling run with a behavioural oscillator and dividers fitted
at the corner, and ten reference cycles on transistors. `make loop-full` keeps the whole settling
on transistors as a target, and it has not been run to its end.

## The fit assumed a linear coarse code
The first fit took 1/f^2 as linear in the coarse code from the band ends. At tt code 111 gave
3.983 GHz at mid fine code, so the preset fine code clipped at its rail and the settling run could
not reach 4 GHz. The fit now finds the lock code by secants on 1/f^2 at mid fine code and measures
both fine ends at that code.

## LOCK came too late in the settling run
Through the gear ladder from the 500 kHz gear, LOCK rises after about 190 reference cycles at tt and
257 at ss, so a 200-cycle run ended with LOCK high for fewer than 32 cycles although the phase had
settled within 1.5 ps. The settling run is now 320 cycles.

## Eleven register writes before the loop closed
The co-simulation wrapper wrote the preset over the register bus on the first eleven reference
cycles, which cost 88 ns of transistor simulation. The wrapper can now load the preset as the
registers' reset values (parameter PRELOAD), so the loop closes on the first clock after reset.

## The DCO died after its kick in the closed loop
At the operating point the logic's bias code is not yet driven, so the tail DAC's mirror gates start
discharged and charge from the 100 uA reference for about 20 ns. A kick at time zero decayed and the
DCO started only at 40 ns. The kick now comes 18 ns into the run, and the reset is released 6 ns later.

## The divider restart leaves a phase error
After the restart the divider's edge lands about 1.7 ns after the reference at tt, because the restart
passes through the logic, its bridge and the divider's synchroniser. The ten transistor cycles
therefore show the count and the sign of the correction from that error, not from lock.

## The behavioural DCO was fitted on an ideal bias
The settling run's oscillator was fitted to the dco bench's runs, which bias the core from an
ideal 100 uA and load the taps with an equivalent of the divider and mux inputs. On bias_gen the
DCO runs about 10 MHz higher a bias code and drifts the other way with temperature, so the preset
missed the transistor DCO. The loop bench now takes its fit from the model bench's DCO runs, with
bias_gen and the CML divider and output mux on the taps, at the bias code that the logic drives
(code 10 at tt gives coarse 104, fine 37).

## Repeated time points in the settling run
At an event ngspice can take steps shorter than the 10 fs that wrdata prints, so two rows of the
settling run's waveform had the same time and the crossing search refused them. Every waveform
read by the bench now drops a repeated time point and keeps the last sample.
