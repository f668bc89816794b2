
## channel: fit script aborted (attempt 1)
- What failed: make_channel.py stopped with "cells leave no room for the main L or C" before
  writing channel.sp.
- Cause: the root search for the loss scale was bracketed up to 2x the matched-line estimate;
  at that scale the dielectric cells' own capacitance at 8 GHz exceeded the section's whole
  odd-mode C (the ladder holds only tens of ps of delay, so its effective loss tangent is large).
- Fix: bracket 0.5x-1.5x (the root lies near 0.98x); the check that aborts stays in.
