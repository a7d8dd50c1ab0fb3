# Measurement library

The benches turn ngspice waveforms and logs into figures with two Python modules, `gabilo.measure` and `gabilo.ngspice`. They use numpy and scipy only. Every function checks its input and raises `MeasureError` (a `ValueError`) or `SimulationError` (a `RuntimeError`) with a message that names what is wrong, so a bench never prints a figure from an empty, non-finite, ragged or reversed waveform.

## Waveform measurements

Times are in seconds and frequencies in hertz. Waveforms are the time and value arrays of an ngspice transient, with uneven steps. Time may repeat a point but must never step back.

| function | result | method |
|---|---|---|
| `read_wrdata(path, names)` | dict of arrays, with `"time"` | reads a `wrdata` file written with `set wr_singlescale` and `set wr_vecnames`, matching names in any case (`out` also finds `v(out)`) |
| `crossings(t, v, level, edge)` | array of times | linear interpolation between the samples on either side of the level, for `edge` `"rise"` or `"fall"` |
| `frequency(t, v, level, start, stop)` | Hz | (n − 1)/(last − first) over the n rising crossings inside the window, with at least 3 |
| `duty(t, v, level, start, stop)` | percent high | high time over whole periods between the first and last rising crossing in the window |
| `band_margin(f_target, bands)` | (percent, band) | 100·min(x, 1 − x) with x the target's place between code 0 and code 255 of each band, largest margin first (negative when no band holds the target) |
| `spur_dbc(t, v, f_carrier, f_offset, start, stop)` | dBc | FFT of the resampled waveform, described below |
| `djpp(edges, period)` | s | peak-to-peak residual of the edges about a least-squares line in offset and period |
| `spur_from_djpp(djpp_s, t_out_s)` | dBc | inverse of DJpp = (2/π)·T_out·10^(spur/20) |
| `settling_fit(t, err)` | (tau, amplitude, offset) | least squares of err = offset + amplitude·exp(−(t − t[0])/tau) |
| `phase_error(edges, period, t0)` | array of s | each edge minus t0 + k·period, with k counting the edges |

`band_margin` takes each band as the pair (f at code 0, f at code 255). Code 255 is the fastest, so a pair whose first value is not the lower one is refused as a sign of swapped columns.

## Reference spur

`spur_dbc` resamples the waveform on a uniform grid over [start, stop], with at least 64 points a carrier period and no coarser than the median ngspice step. It removes the mean, applies a periodic Hann window and takes the power spectrum. The carrier is the largest bin within a quarter of the offset of `f_carrier`, and the spur is the larger of the same search at `f_carrier − f_offset` and `f_carrier + f_offset`. Each tone's power is the sum of its peak bin and the two neighbours.

The window must hold a whole number of reference periods (1/f_offset), at least 4 of them. Every tone of a locked output then falls exactly on a bin, and a Hann window leaks an on-bin tone into its two neighbouring bins only, so the spur bins four or more bins away see none of the carrier. A flat-top window was not chosen, because its main lobe reaches four bins and would put the carrier 36 dB below itself into the spur bin of a four-period record. A tone off a bin, as from an unlocked ring, still falls at 18 dB per octave. The function raises when the window is short, holds a fraction of a period, lies outside the data, or when another tone is larger than the carrier (for example a wrong `f_carrier`). An ideal waveform gives a floor of −300 dBc instead of minus infinity.

A carrier phase-modulated with index m at f_ref has spurs at 20·log10(m/2) dBc. The tests read this to within 0.1 dB for sine and square carriers at −30 and −45 dBc. Through `djpp` and `spur_from_djpp` the same waveforms give a spur 0.7 dB higher. The offset-and-period fit tilts slightly on a sinusoidal deviation over ten periods, so the cross-check agrees to about 1 dB, not better.

## Settling

`settling_fit` solves offset and amplitude by linear least squares for each tau, scans tau over 401 log-spaced values from 10⁻⁴ to 10 times the record length, and refines between the neighbours of the best. A best tau at either end of the scan is reported as a fit that did not converge, which is what a growing or linear error gives. The amplitude keeps its sign, so an error that decays from above has a positive amplitude and one that decays from below has a negative amplitude. You need at least 5 points.

`phase_error` numbers the edges consecutively. Without t0 the grid offset is the mean over the last half of the edges, so the settled part reads zero. With t0, the first edge takes the nearest grid index.

## Running ngspice

`run(deck_text, folder, name)` writes `folder/name.sp`, runs `ngspice -b name.sp` in the folder with both output streams in `folder/name.log`, and returns the log. It raises `SimulationError` naming the deck and quoting the first five error lines when:

- ngspice exits non-zero.
- A line starts with `Error`, or contains `fatal`, `singular matrix`, `timestep too small`, `no such vector`, `aborted`, `simulation interrupted`, `no simulations run`, `iteration limit reached`, `could not find` or `unable to find definition`.
- A measure is reported as failed.
- The log has no `No. of Data Rows` line with a positive count.

Warnings that ngspice recovers from (a resistor set to its minimum, gmin stepping that gives way to source stepping) are not errors. The `Circuit:` line is skipped, so a title that contains one of these words does no harm. Pass `allow_failed_measures=True` when a bench expects some measures to fail and checks them with `require`.

`measures(log)` returns a dict of every `name = number` line, as written by `.meas`, `meas` and `print`, with lower-case names. A measure that ngspice reports as failed anywhere in the log is left out, even when a later `print` shows a value, because a failed `meas` keeps its old value. `require(found, names)` returns the named values and raises `SimulationError` listing those that are missing.

## Hazards

In batch mode ngspice-45 runs the analysis a second time after the `.control` section when the deck also holds `.meas` cards, which doubles the CPU time. Put the measures either as `.meas` cards beside a `.tran` card with no `.control` run, or as `meas` commands inside `.control`, never both.
