
## channel: fit script aborted (attempt 1)
- What failed: make_channel.py stopped with "cells leave no room for the main L or C" before
  writing channel.sp.
- Cause: the root search for the loss scale was bracketed up to 2x the matched-line estimate;
  at that scale the dielectric cells' own capacitance at 8 GHz exceeded the section's whole
  odd-mode C (the ladder holds only tens of ps of delay, so its effective loss tangent is large).
- Fix: bracket 0.5x-1.5x (the root lies near 0.98x); the check that aborts stays in.

## cmlmux: select crossover of the clocked tails (attempts 1-3)
- What failed: with the clocks running the tail current fell far below 8 mA. Attempt 1 (tail-gate
  pass gate 8 + 16 fins, pull-down 8): 3.4 mA average at tt, tail gates reaching only 0.38 V of
  0.43 V within the half period. Attempt 2 (pass 24 + 48, pull-down 16): 8 mA settled but a dip
  to 3.5 mA at each select edge (6.4 mA average). Attempt 3 (pass 32 + 64, pull-down 8): dip to
  6.6 mA at tt, but 11 mA of overlap at ss_hot and 27 ps pad edges there.
- Cause: the pass devices see only Vsg = vbn (pmos) and Vgs = vdd - vbn (nmos), so they are weak
  against ~40 fF of tail gate, and they conduct only late in the clock ramp while the pull-down
  conducts early: break-before-make, whose balance moves with vbn (0.43 V tt, 0.52 V ss_hot).
- Fix (first cut): pass 32 + 64 fins, pull-down 12 fins. The crossover still moves with corner
  (time-average 7.2 mA at tt, 8.5 mA at ss_hot, settled 8 mA at both); open for the lane's eye.

## bias: vbn sagged at ss_hot with the clocks running (attempt 1)
- What failed: vbn 0.503 V with the clocks running against 0.525 V static at ss_hot; settled tail
  7.7 mA.
- Cause: the OTA's output (5T, 1:1 pmos mirror) sources at most its tail current and sits only
  0.14 V below vdda at ss_hot, while the clocked tails draw ~0.3 mA of gate charge (design
  review, R11).
- Fix: 1:2 pmos mirror (40 : 80 fins), so the output sources up to twice the input side's
  current; vbn then holds within 1 mV of static.

## bbpd: aperture delay of the sense amplifier gave a 7-12 ps offset (attempts 1-3)
- What failed: attempt 1 (StrongARM clocked by ckr, pair gates on ck_n/ck_p directly) flipped
  early with ckr's rise 9.1 ps before ck_p's mid-point at tt, 6.9 ps at ff_cold and 12.4 ps at
  ss_cold (bench bbpd, vernier sweeps), against a 3 ps budget.
- Cause: the sense amplifier decides at the end of its integration, some picoseconds after
  ckr's mid-point; with rail-to-rail clocks crossing at about 56 mV/ps a voltage offset does
  not matter, but this timing offset does, and it scales with device speed.
- Fix: the clock pair reaches the pair through two inverters (one rising and one falling stage
  a path, so the crossing stays at ck_p's mid-point), a delay that tracks the aperture. Attempt
  2 (2/2 fins) left +3.1 ps at tt, ss_cold and ff_cold alike (tracking confirmed, delay too
  long); attempt 3 (6/2 fins) gave +0.6 ps at tt, -0.3 ss_hot, -0.1 ss_cold, +1.1 ff_cold.
  The compensation assumes ckr's 20 ps edge of the bench; a slower replica edge moves it.

## bbpd and sampler behavioural views: race through at the clock's fall (attempt 1)
- What failed: the behavioural flip-flop's early/q glitched near ck8's rise coinciding with
  ckr's fall, and a 1 ps master time constant put the flip 0.6 ps late.
- Cause: master and slave switches overlapped for a fraction of a picosecond around the
  mid-point; the master lagged its data.
- Fix: the slave tracks only above mid-point + 30 mV (non-overlapping), 0.1 ps master time
  constant, regenerated slave input, a 2 ps output edge (no numerical ringing).
