# ctrl PHASE read a stale hit on a cold start

FINE raised inj_en at the clk edge where it handed over to PHASE, and PHASE read hit on the falling edge of that same period. The first enabled injection comes only just before the next rising edge, so that read returned the hit flop's value from before the injection was turned on, and PHASE stepped on it. With an old 0 and the first injection in state 2, the search took the first 1 as the extra step and ended with the injection in state 0, outside window A. CHECK then failed, PHASE ran again and passed, and lock came about 12 us late (76.7 against 64.2 us in the logic bench's model). The logic bench cases phase_first_n8_state2 and phase_first_n12_state2 showed it, and a cold start met it in about one start in N.

PHASE now counts a check only when inj_en was already high at the rising edge before it (a flop that copies inj_en on each rising edge). A cold start skips the first falling edge and starts the search one period later, and every later check follows a step that swallowed its cycle before the next injection. After PRESET, and on a rerun from CHECK or TRACK, inj_en has been on for at least a period, so the search runs exactly as before. The logic bench at 69bc35e reads failures = 0, both cases lock in 64.3 and 64.4 us with CHECK passed at its first run, and every preset case leaves PHASE at the same period as before.
