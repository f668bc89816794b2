# Candidates for the next change (not signed off)

Files here are not cells and no bench includes them. They hold work that ran on block benches
but not yet in the lane, kept for the next change to take in place of the listed leaf.

- `pi.sp`: the interpolator's second attempt (attempts 8 and 9 in docs/failures.md): each first
  inverter AC-coupled from its mixing node (20 fF) and self-biased (150 kΩ), fine unit 0.27 fF.
  It runs all 128 codes and the wrap at tt, ss_hot and ss_cold, where the listed pi stops at
  ss_hot; static figures from its own bench (max step / reversals): tt 7.87 ps / 0, ss_hot
  10.46 ps / 14, ss_cold 9.73 ps / 12 — both slow-corner rows still missed. Not run in the lane;
  its start-up settles more slowly than the listed pi's. Its bench, with mux4 instances as the
  phases' load, is benches/pi/next/pi_bench.py (to be moved over benches/pi/pi_bench.py with it).
