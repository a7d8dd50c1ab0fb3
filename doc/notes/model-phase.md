# Behavioural loop lost lock after PHASE

After ctrl began to hold band and code at their preset values through RESET and PRESET, the behavioural loop at N = 12 no longer locked. PHASE took three steps, TRACK read hit 0 in its first periods, lol was set and a second, long PHASE followed. The same ctrl in an Icarus bench with an ideal divider took exactly two steps and then tracked.

The cause was in the behavioural divider. Its hit flop sampled window A on the inj edge itself, and its counter started on the first divider clock edge after the release. With the ring in lock state 2, the divider clock edge that opens window A lands about 20 ps after the inj edge (the ring edge a quarter period before the pulse centre, plus D = 300 ps). While the injection pulled the ring toward that point, the edge crossed the inj edge, so the state seen by the hit flop fell from 1 to 0 without a step. The release time also ignored the ring phase, which put the first injection in state 4 instead of 3 and cost the extra step. The printed table made this harder to see, because each row showed the sequencer state of the period before next to the hit of its own period.

The behavioural divider now matches the transistor divider. A two-flop synchroniser holds the counter until the third divider clock edge after the release, the step passes through two flops and an edge detector that holds the count for one cycle, and the hit flop is clocked 150 ps after the inj edge. The release is computed from the ring's start phase so that the first sample sees state 3, and the run is refused if a divider edge lies within 50 ps of that sample before or after the ring locks. Each table row is now logged just after ctrl reads hit, so every column belongs to the same reference period. With these changes PHASE takes two steps and TRACK holds hit and lock to the end of the run.
