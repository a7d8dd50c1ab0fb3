# Loop on the extracted ring core at ff_cold

The loop bench ran on the extracted ring core at every corner in the sign-off run at 66ddefa. At tt and ss_hot the spur run sat at its balance (mean advance less the 4 ps offset +0.013 and +0.008 quanta) and `loop.locked` read 1. At ff_cold it read 0.

## Failure

Every period of the ff_cold spur window held 12 output cycles and the miss flag read no miss, so the injection still held the ring. The output phase, however, drifted 133 ps over the eight periods of the window, the mean advance less the offset read −0.178 quanta against the bound of 0.05, and the code step read 79.4 ps against 6.1 ps predicted from the run's vfine. The twin did not follow the phase step (it ended −4.04 steps from the spur run), so the settling has no transistor figure there. The spur was −39.5 dBc and its cross-check 2.87 dB. The ring's natural frequency therefore moved between the balance run and the spur window.

In an earlier run of the same deck at ff_cold outside CI, the balance run's A − B read +0.32, +0.18, +0.11, +0.05, +0.10 and +0.14 quanta over periods 1 to 6, still moving where the schematic ring had been flat.

## Cause

Not confirmed. The repaired bank holds its off plates at vmid through resistors of ωRC 10 at 400 MHz, and after a band change the free-running ring drifts by 0.162 % at ff_cold between 20 ns and 1 us on the extraction (row `band_drift`), with vmid sagging 27 mV and recovering over about 100 ns. Every loop run starts from the rest point at band 0 and is moved to band 7 by the programming burst, so the ring is still settling from that change while the balance and spur windows are read. A drift of a few hundredths of a percent over the run is enough for the window that the balance run reads to miss the spur window.

## Second run: stiffer vmid and vlow

vmid and vlow were the first suspects. After the burst's change from band 0 to band 7, vlow rose from 277 to 458 mV and took about 150 ns to return, with the ring 0.25 % fast meanwhile (diagnostic run at ff_cold on the extraction). Both followers now run at ten times their current and return within 20 to 30 ns (the bank plate note).

The loop bench at ff_cold on that design (`signoff sim` at 942e593, extracted ring core) read worse: mean A − B over the spur window −0.60 quanta, drift 378 ps, spur −23.0 dBc, cross-check 2.96 dB, and the twin ended −3.40 steps from the spur run. The balance run balanced at code 122.763 (+0.063 quanta at 122.805). The ring's own period, read from pair-0 crossings between injections, stayed within 0.05 % of 1666.7 ps in every period of the spur run, so its natural frequency did not move. What moved was its lock point:

| period of the spur run | 0 | 2 | 4 | 5 | 6 | 7 | 8 to 15 |
|---|---|---|---|---|---|---|---|
| next upward pair-0 crossing after the injection (ps) | 1416 | 1392 | 1361 | 1322 | 1231 | 1043 | 1006 to 1013 |

The first injection landed 251 ps after an upward crossing, where the bench planned 80 ps (PHASE_ERROR), and the ring slid away from that point by about a quarter of an output cycle into the other lock point. The balance run, placed by the same procedure, landed 110 ps before a crossing and held with the crossing 50 ps after the injection over its periods 1 to 6. The TDC read the slide as the growing A − B (−0.21 to −2.33 quanta over periods 2 to 7), and ctrl's correction followed it. At tt (sign-off run at 66ddefa) the spur run started 81 ps after a crossing and held with the crossing about 100 ps after the injection from period 2.

## Cause

The first injection is placed from a timing run, which runs the ring through the programming burst without the TDC and with ctrl's lines held at their expected levels, and predicts the ring's pair-0 crossings after the burst. In the whole deck the ring's phase at the first injection differed from that prediction by +190 ps in the balance run and −171 ps in the spur run. At ff_cold an error of −171 ps, on top of the planned 80 ps, put the start past the edge of the lock point's basin. The first run at ff_cold (66ddefa) read a drift of 133 ps and −0.178 quanta, most likely the start of the same slide.

## What to try

Place the spur run's first injection from the ring's pair-0 crossings in the balance run's own deck before its first injection: the two decks differ before that point only in the code's fraction and the checked step, so the crossings carry over within a few ps, where the timing run's deck differs by the TDC and ctrl. Not built yet.

## Fix: the spur run placed from the balance run's deck

Before its first injection the spur run's deck differs from the balance run's only in the code, its fraction and the checked step, so the ring's crossings carry over once they are moved by the code's frequency difference. A higher vfine runs the ring faster by the tuning gain from the start of the run, so a crossing at time t comes earlier by volts_gain × Δvfine × t. Read on the decks of the sign-off run at 5317461, the spur run's crossings at 20 to 73 ns lay +8 to +34 ps (tt), −16 to −68 ps (ss_hot) and +11 to +32 ps (ff_cold) from the balance run's, and the rule predicted +33, −70 and +33 ps at 73 ns. Applied to those decks it placed the spur run's crossings within 1.5 ps at every corner, where the timing run had missed by 100 to 190 ps.

The loop bench now places the spur run and its twin from the balance run. It fits a grid to the balance run's pair-0 crossings and output clock over the 8 ns before its first injection, moves it by the rule, and puts the first injection at the lock point that the balance run held over periods 3 to 6, read as the time by which the injection comes ahead of the next upward pair-0 crossing (87.9, 191.4 and 49.1 ps at tt, ss_hot and ff_cold). It prints where the first injection landed against that plan. The balance run itself is still placed from the timing run, now aimed 100 ps ahead of an upward crossing (PHASE_ERROR), where the lock points of the three corners lie (50 to 190 ps), instead of 80 ps after one.

| `signoff sim signoff/gabilo.toml loop` at 7424246, extracted ring core | tt | ss_hot | ff_cold |
|---|---|---|---|
| first injection ahead of an upward crossing, planned and landed | 87.9, 92.9 ps | 191.4, 189.4 ps | 49.1, 55.8 ps |
| correction in periods 1 to 3 | −5.7, −4.1, −5.0 ps | +31.0, +4.1, +5.0 ps | +7.1, +1.2, −4.2 ps |
| loop.locked | 1 | 1 | 1 |
| drift over the spur window | 4.2 ps | 2.5 ps | 3.8 ps |
| mean advance over the spur window, less the offset | −0.019, +0.018 quanta | +0.036, +0.009 quanta | +0.009, +0.056 quanta |
| code step, measured against predicted | 3.80 against 4.49 ps | 4.51 against 3.89 ps | 4.81 against 3.79 ps |
| spur, cross-check | −52.5 dBc, 3.79 dB | −46.9 dBc, 3.78 dB | −53.4 dBc, 2.46 dB |
| settling, transistors against model (β), agreement | 0.945 against 0.927 ns (1.034), 1.85 % | 1.101 against 1.071 ns (0.996), 2.74 % | 0.824 against 0.805 ns (1.071), 2.27 % |
| transistor part, whole bench | 32.1, 40.9 CPU-minutes | 26.4, 34.3 CPU-minutes | 35.6, 49.1 CPU-minutes |

At ff_cold the spur window's mean advance (+0.009 quanta) lies near zero, but the preset had been offset to −0.047 quanta for the settled error's share, so the run sits 0.056 quanta from its plan, on the faster side. This is the residue of the spur run's deck running faster than the balance run's estimate (`balance_cause`).
